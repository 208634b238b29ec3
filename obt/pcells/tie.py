"""Tie cells, HI = 1 or LO = 0, whose output gate X sits at a diode's level or, in the driven form, on the rail."""

from obt import template
from obt.devices import C, Canvas, CellPCell, G


def width_range(kind):
    """Narrowest and widest device (nm) of a row: one contact high, up to the full band."""
    rule, row = Canvas.rules(), template.row()
    narrowest = rule["Cnt_a"] + 2 * rule["Cnt_c"]
    return narrowest, row.nmos_max_width if kind == "n" else row.pmos_max_width


def check_widths(wn, wp):
    """Raises ValueError for a width that the cell cannot draw."""
    grid = template.row().grid
    for name, kind, width in (("wn", "n", wn), ("wp", "p", wp)):
        low, high = width_range(kind)
        drawn = template.nm(width)
        if abs(drawn - width * 1000) > 1e-6 or drawn % grid:
            raise ValueError(f"{name} {width} um is off the {template.um_text(grid)} um grid")
        if not low <= drawn <= high:
            raise ValueError(f"{name} {width} um is outside {template.um_text(low)} to {template.um_text(high)} um")


class Tie(CellPCell):
    def __init__(self):
        super().__init__()
        self.param("high", self.TypeBoolean, "Tie high (HI), else low (LO)", default=True)
        self.param("wn", self.TypeDouble, "NMOS width (um)", default=0.42)
        self.param("wp", self.TypeDouble, "PMOS width (um)", default=1.12)
        self.param("driven", self.TypeBoolean, "Output gate driven to the rail by a second device", default=False)

    def display_text_impl(self):
        form = ", driven" if self.driven else ""
        return f"TIE{'HI' if self.high else 'LO'}(wn={self.wn}, wp={self.wp}{form})"

    def draw(self):
        check_widths(self.wn, self.wp)
        if self.driven:
            self.draw_driven()
            return
        out = "HI" if self.high else "LO"
        diode, driver = ("n", "p") if self.high else ("p", "n")
        drains = {diode: C("X"), driver: C(out)}
        columns = [
            (C("VSS"), C("VDD")),
            (G("X", self.wn), G("X", self.wp)),
            (drains["n"], drains["p"]),
        ]

        rule, row = Canvas.rules(), template.row()
        span = 2 * (rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"]) + rule["Gat_a"]
        width = template.snap_up(span + 2 * row.edge_pactiv, template.SITE)
        canvas = Canvas(self.layout, self.cell, width)
        canvas.base()
        placed = canvas.place(columns)
        x = placed.x

        # sources
        canvas.diffusion_strap(placed, 0, "n", to=0)
        canvas.diffusion_strap(placed, 0, "p", to=template.HEIGHT)

        # The X pad sits on the NWell track, which keeps Cnt.e to both bands at their full
        # width, so every width in range draws the same routing. Its Metal1 cover lies along
        # the wire: one along y leaves a 0.01 um notch (M1.b) beside the drain strap.
        x_track = template.m1_tracks()[template.NWELL_TRACK]
        reach = canvas.pad_reach
        canvas.gate_pad(placed, 1, "n", x_track, dx=reach, across=True)
        canvas.diffusion_strap(placed, 2, diode, to=x_track)
        canvas.wire([(x[1] + reach, x_track), (x[2], x_track)])
        self.output_pin(canvas, placed, 2, driver)

    def draw_driven(self):
        """The output device and the diode share one strip, and the device between them sits in the other
        row: its source on the rail, its drain X brought to the output gate on the middle track."""
        out = "HI" if self.high else "LO"
        driver, other = ("p", "n") if self.high else ("n", "p")
        rails = {"n": "VSS", "p": "VDD"}
        widths = {"n": self.wn, "p": self.wp}
        items = {
            driver: [C("B"), G("B", widths[driver]), C(rails[driver]), G("X", widths[driver]), C(out)],
            other: [C(rails[other]), G("B", widths[other]), C("X"), None, None],
        }
        columns = list(zip(items["n"], items["p"]))

        rule, row = Canvas.rules(), template.row()
        span = 2 * rule["Cnt_c"] + 3 * rule["Cnt_a"] + 2 * (2 * rule["Cnt_f"] + rule["Gat_a"])
        width = template.snap_up(span + 2 * row.edge_pactiv, template.SITE)
        canvas = Canvas(self.layout, self.cell, width)
        canvas.base()
        placed = canvas.place(columns)
        rail_y = {"n": 0, "p": template.HEIGHT}

        # sources
        canvas.diffusion_strap(placed, 0, other, to=rail_y[other])
        canvas.diffusion_strap(placed, 2, driver, to=rail_y[driver])

        # B and X each reach their gate on the track between the rows, through a pad off the gate
        # towards the strap that feeds it. The pad's cover runs along y, which keeps it 0.18 um (M1.b)
        # from the next strap, and the bar from the strap is as tall as the cover, so no notch is left.
        middle = template.m1_tracks()[template.NWELL_TRACK]
        for column, strap_row in ((0, driver), (2, other)):
            strap = canvas.diffusion_strap(placed, column, strap_row, to=middle)
            cover = canvas.gate_pad(placed, column + 1, driver, middle, dx=-canvas.pad_reach)
            canvas.box("Metal1", strap[0], cover[1], cover[2], cover[3])
        self.output_pin(canvas, placed, 4, driver)

    def output_pin(self, canvas, placed, column, row):
        """The output on the Metal2 track nearest its drain, a Metal1 track off the middle on the driver's side."""
        out_track = template.m1_tracks()[template.NWELL_TRACK + (1 if self.high else -1)]
        strap = canvas.diffusion_strap(placed, column, row, to=out_track)
        at = min(template.m2_tracks(canvas.width), key=lambda track: abs(track - placed.x[column]))
        canvas.landing_pin("HI" if self.high else "LO", at, out_track, join=strap)
