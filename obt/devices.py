"""Shared device generator: row base, MOS stacks, contacts, poly and Metal1."""

from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from obt import layers, rules, template


@lru_cache(maxsize=None)
def _r():
    return {name: template.nm(value) for name, value in rules.load().items()}


class CellPCell(db.PCellDeclarationHelper):
    """PCell base: a drawing that fails leaves an empty cell, never a partial one."""

    def produce_impl(self):
        try:
            self.draw()
        except Exception:
            self.cell.clear()
            raise


@dataclass
class Stack:
    kind: str
    bottom: int
    top: int
    left: int
    right: int
    gates: list = field(default_factory=list)
    contacts: list = field(default_factory=list)


class Canvas:
    """Draws one cell on the kit's layers, in nm."""

    def __init__(self, layout, cell, width):
        self.layout = layout
        self.cell = cell
        self.width = width
        self.rule = _r()
        self.area = {name: round(rules.load()[name] * 1e6) for name in ("M1_d",)}
        self.row = template.row()
        self.index = {}

    @staticmethod
    def rules():
        return _r()

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.index:
            number, datatype = layers.gds(name, purpose)
            self.index[key] = self.layout.layer(number, datatype)
        return self.index[key]

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        self.cell.shapes(self.layer(name, purpose)).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y):
        self.cell.shapes(self.layer("Metal1", "text")).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, net, left, bottom, right, top, label_at=None):
        """Metal1 of a port; a label is placed where label_at is given."""
        self.box("Metal1", left, bottom, right, top)
        self.box("Metal1", left, bottom, right, top, "pin")
        if label_at:
            self.label(net, *label_at)

    # row base
    def base(self):
        row, rule, width, height = self.row, self.rule, self.width, template.HEIGHT
        half = row.rail_width // 2
        self.box("prBoundary", 0, 0, width, height, "boundary")
        self.pin("VSS", 0, -half, width, half, (width // 2, 0))
        self.pin("VDD", 0, height - half, width, height + half, (width // 2, height))

        self.box("Activ", 0, -row.tap_activ_half, width, row.tap_activ_half)
        self.box("pSD", -row.tap_psd_overhang, -row.tap_psd_half, width + row.tap_psd_overhang, row.tap_psd_half)
        self.box("Activ", 0, height - row.tap_activ_half, width, height + row.tap_activ_half)
        self.box("NWell", -row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang, row.nwell_top)
        self.box("pSD", 0, row.psd_bottom, width, row.psd_top)

        c = rule["Cnt_a"] // 2
        for x in range(row.tap_cont_pitch // 2, width, row.tap_cont_pitch):
            self.box("Cont", x - c, -c, x + c, c)
            self.box("Cont", x - c, height - c, x + c, height + c)

    # devices
    def stack(self, kind, left, terms, w, align="rail"):
        """A diffusion strip from the left: 'c' contacted diffusion, 's' shared without contact, 'g' a gate."""
        rule, row = self.rule, self.row
        if kind == "n":
            bottom = row.nmos_bottom if align == "rail" else row.nmos_top - w
        else:
            top = row.pmos_top if align == "rail" else row.pmos_bottom + w
            bottom = top - w
        top = bottom + w
        if bottom < (row.nmos_bottom if kind == "n" else row.pmos_bottom) or \
                top > (row.nmos_top if kind == "n" else row.pmos_top):
            raise ValueError(f"{kind}mos of {w} nm does not fit its band")
        if terms[0] != "c" or terms[-1] != "c":
            raise ValueError("a stack begins and ends with contacted diffusion")

        out = Stack(kind, bottom, top, left, left)
        x = left
        for i, term in enumerate(terms):
            if term == "g":
                out.gates.append((x, x + rule["Gat_a"]))
                x += rule["Gat_a"]
            elif term == "c":
                start = x + (rule["Cnt_c"] if i == 0 else rule["Cnt_f"])
                out.contacts.append(start + rule["Cnt_a"] // 2)
                x = start + rule["Cnt_a"] + (rule["Cnt_c"] if i == len(terms) - 1 else rule["Cnt_f"])
            elif term == "s":
                x += rule["Gat_b"]
            else:
                raise ValueError(f"unknown stack term {term!r}")
        out.right = x
        self.box("Activ", left, bottom, x, top)
        for centre in out.contacts:
            self.contact_column(centre, bottom, top)
        return out

    def contact_span(self, bottom, top):
        """Lowest and highest edge of the contact column that fits [bottom, top] of diffusion."""
        rule = self.rule
        size, space, enclosure = rule["Cnt_a"], rule["Cnt_b"], rule["Cnt_c"]
        count = (top - bottom - 2 * enclosure + space) // (size + space)
        if count < 1:
            raise ValueError("diffusion too narrow for a contact")
        span = count * size + (count - 1) * space
        low = bottom + (top - bottom - span) // 2
        low -= low % self.row.grid
        return low, low + span

    def contact_column(self, centre, bottom, top):
        size, space = self.rule["Cnt_a"], self.rule["Cnt_b"]
        low, high = self.contact_span(bottom, top)
        for y in range(low, high, size + space):
            self.box("Cont", centre - size // 2, y, centre + size // 2, y + size)

    def min_length(self, width):
        """Shortest Metal1 of this width that meets the minimum area (M1.d)."""
        return template.snap_up(-(-self.area["M1_d"] // width), self.row.grid)

    def gate(self, gate, bottom, top):
        """Poly finger over [bottom, top] of diffusion, with end caps."""
        cap = self.rule["Gat_c"]
        self.box("GatPoly", gate[0], bottom - cap, gate[1], top + cap)

    def poly_contact(self, x, y):
        """Cont on a poly pad centred at (x, y); returns the pad."""
        rule = self.rule
        c = rule["Cnt_a"] // 2
        pad = c + rule["Cnt_d"]
        self.box("Cont", x - c, y - c, x + c, y + c)
        self.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        return (x - pad, y - pad, x + pad, y + pad)

    def strap(self, centre, bottom, top, extra=0):
        """Metal1 over a contact column, with the end cap enclosure."""
        rule = self.rule
        low, high = self.contact_span(bottom, top)
        half = rule["Cnt_a"] // 2 + extra
        cap = rule["M1_c1"]
        return (centre - half, low - cap, centre + half, high + cap)

    def via_landing(self, x, y):
        """Metal1 that a Via1 at (x, y) needs, long side along x."""
        rule = self.rule
        half = rule["V1_a"] // 2
        return (x - half - rule["V1_c1"], y - half - rule["V1_c"], x + half + rule["V1_c1"], y + half + rule["V1_c"])
