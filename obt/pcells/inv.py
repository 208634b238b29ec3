"""Inverter with one gate column per finger."""

from obt import template
from obt.devices import Canvas, CellPCell


class Inverter(CellPCell):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Gate fingers", default=1)
        self.param("wn", self.TypeDouble, "NMOS finger width (um)", default=0.74)
        self.param("wp", self.TypeDouble, "PMOS finger width (um)", default=1.12)

    def display_text_impl(self):
        return f"INV(f={self.fingers}, wn={self.wn}, wp={self.wp})"

    def draw(self):
        fingers = self.fingers
        if fingers < 1:
            raise ValueError("an inverter needs at least one finger")
        rule = Canvas.rules()
        terms = "c" + "gc" * fingers
        span = 2 * rule["Cnt_c"] + (fingers + 1) * rule["Cnt_a"] + fingers * (2 * rule["Cnt_f"] + rule["Gat_a"])
        edge = template.row().edge_activ
        width = template.snap_up(span + 2 * edge, template.SITE)
        canvas = Canvas(self.layout, self.cell, width)
        grid = canvas.row.grid
        canvas.base()

        # devices, sources and drains alternating
        left = (width - span) // 2
        left -= left % grid
        nmos = canvas.stack("n", left, terms, template.nm(self.wn))
        pmos = canvas.stack("p", left, terms, template.nm(self.wp))
        for gate in nmos.gates:
            canvas.gate(gate, nmos.bottom, pmos.top)
        sources, drains = nmos.contacts[0::2], nmos.contacts[1::2]

        # sources to the rails
        for source in sources:
            strap = canvas.strap(source, nmos.bottom, nmos.top)
            canvas.box("Metal1", strap[0], 0, strap[2], strap[3])
            strap = canvas.strap(source, pmos.bottom, pmos.top)
            canvas.box("Metal1", strap[0], strap[1], strap[2], template.HEIGHT)

        # input A on track 5, reached from the first Metal2 track
        tracks = template.free_m1_tracks()
        y_a = tracks[4]
        x_m2 = template.M2_OFFSET
        landing = canvas.via_landing(x_m2, y_a)
        length = canvas.min_length(landing[3] - landing[1])
        a_right = max(landing[2], landing[0] + length)
        contact_x = a_right - rule["M1_c1"] - rule["Cnt_a"] // 2
        pad = canvas.poly_contact(contact_x, y_a)
        canvas.box("GatPoly", pad[0], pad[1], nmos.gates[-1][1], pad[3])
        canvas.pin("A", landing[0], landing[1], a_right, landing[3], (x_m2, y_a))

        # output Y: drain straps joined by a bar on track 6 that reaches the last Metal2 track
        y_y = tracks[5]
        x_m2 = template.m2_tracks(width)[-1]
        landing = canvas.via_landing(x_m2, y_y)

        # the A and Y bars run between the source straps, so wide devices would short them
        n_top = canvas.strap(sources[0], nmos.bottom, nmos.top)[3]
        p_bottom = canvas.strap(sources[0], pmos.bottom, pmos.top)[1]
        if pad[1] - n_top < rule["M1_b"] or p_bottom - landing[3] < rule["M1_b"]:
            raise ValueError(f"wn {self.wn} or wp {self.wp} leaves no room for the A and Y bars")
        wide = rule["V1_a"] // 2 + rule["V1_c"] - rule["Cnt_a"] // 2
        straps = []
        for drain in drains:
            # drain straps as wide as a Via1 landing
            n_strap = canvas.strap(drain, nmos.bottom, nmos.top, extra=wide)
            p_strap = canvas.strap(drain, pmos.bottom, pmos.top, extra=wide)
            straps.append((n_strap[0], n_strap[1], n_strap[2], p_strap[3]))
            canvas.pin("Y", *straps[-1])
        canvas.pin("Y", straps[0][0], landing[1], max(landing[2], straps[-1][2]), landing[3], (x_m2, y_y))
