"""Two-input multiplexer, Y = S ? A1 : A0: two gated branches into XN and an output inverter."""

from obt import template
from obt.devices import C, Canvas, CellPCell, G


PARAMETERS = ("wn", "wp", "wn_sel", "wp_sel", "wn_out", "wp_out", "sites")


class Mux2(CellPCell):
    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "Branch NMOS width (um)", default=0.74)
        self.param("wp", self.TypeDouble, "Branch PMOS width (um)", default=1.12)
        self.param("wn_sel", self.TypeDouble, "Select inverter NMOS width (um)", default=0.57)
        self.param("wp_sel", self.TypeDouble, "Select inverter PMOS width (um)", default=0.64)
        self.param("wn_out", self.TypeDouble, "Output NMOS width (um)", default=0.74)
        self.param("wp_out", self.TypeDouble, "Output PMOS width (um)", default=1.12)
        self.param("sites", self.TypeInt, "Width in sites", default=10)

    def display_text_impl(self):
        return f"MUX2(branch {self.wn}/{self.wp}, sel {self.wn_sel}/{self.wp_sel}, out {self.wn_out}/{self.wp_out})"

    def draw(self):
        draw(self.layout, self.cell, {name: getattr(self, name) for name in PARAMETERS})


def draw(layout, cell, sizes):
    """The multiplexer on cell, with its widths (um) and width in sites by parameter name."""
    canvas = Canvas(layout, cell, sizes["sites"] * template.SITE)
    canvas.base()
    rule = canvas.rule
    wn, wp = sizes["wn"], sizes["wp"]

    # The two select columns cross S and SN between the rows. They sit one poly space
    # further from A0 and A1 than shared diffusion needs, so that their pads clear those gates.
    step = rule["Cnt_a"] + 2 * rule["Cnt_f"] - rule["Gat_b"]
    placed = canvas.place([
        (C("Y"), C("Y")),
        (G("XN", sizes["wn_out"]), G("XN", sizes["wp_out"])),
        (C("VSS"), C("VDD")),
        (C("XN"), C("XN")),
        (G("A0", wn), G("A0", wp)),
        (G("SN", wn, space=step), G("S", wp, space=step)),
        (C("VSS"), C("VDD")),
        (G("S", wn), G("SN", wp)),
        (G("A1", wn, space=step), G("A1", wp, space=step)),
        (C("XN"), C("XN")),
        (C("VSS"), C("VDD")),
        (G("S", sizes["wn_sel"]), G("S", sizes["wp_sel"])),
        (C("SN"), C("SN")),
    ])
    tracks = template.m1_tracks()
    low, lower, middle, upper, high = tracks[3:8]
    x = placed.x
    reach = canvas.pad_reach
    half = rule["M1_a"] // 2
    clear = 2 * half + rule["M1_b"]

    # supplies
    for column in (2, 6, 10):
        canvas.diffusion_strap(placed, column, "n", to=0)
        canvas.diffusion_strap(placed, column, "p", to=template.HEIGHT)

    # XN: branch drains on a low and a high bar, joined at the output gate
    for column in (3, 9):
        canvas.diffusion_strap(placed, column, "n", to=low)
        canvas.diffusion_strap(placed, column, "p", to=high)
    joint = x[1] + reach
    canvas.gate_pad(placed, 1, "n", middle, dx=reach)
    canvas.wire([(joint, low), (joint, high)])
    canvas.wire([(joint, low), (x[9], low)])
    canvas.wire([(joint, high), (x[9], high)])

    # SN crosses from the left NMOS gate to the right PMOS gate in poly
    gate = rule["Gat_a"] // 2
    n_top = placed.island_of[("n", 5)].top
    p_bottom = placed.island_of[("p", 7)].bottom
    canvas.box("GatPoly", x[5] - gate, n_top, x[5] + gate, middle + gate)
    canvas.box("GatPoly", x[5] - gate, middle - gate, x[7] + gate, middle + gate)
    canvas.box("GatPoly", x[7] - gate, middle - gate, x[7] + gate, p_bottom)
    canvas.gate_pad(placed, 7, "p", upper)
    canvas.diffusion_strap(placed, 12, "n", to=upper)
    canvas.diffusion_strap(placed, 12, "p", to=upper)
    canvas.wire([(x[7], upper), (x[12], upper)])

    # S: left PMOS gate down to the right NMOS gate and on to the select inverter
    canvas.gate_pad(placed, 5, "p", upper)
    canvas.gate_pad(placed, 7, "n", lower)
    canvas.gate_pad(placed, 11, "n", lower, dx=-reach)
    s_bar = canvas.wire([(x[5], upper), (x[5], lower), (x[11] - reach, lower)])[1]

    # data inputs on the middle track, each between its neighbours' Metal1
    canvas.gate_pad(placed, 4, "n", middle)
    canvas.gate_pad(placed, 8, "n", middle)
    a0_room = (joint + clear, middle, x[5] - clear, middle)
    a1_room = (x[5] + clear, middle, x[12] - clear, middle)

    # output
    canvas.diffusion_strap(placed, 0, "n", to=middle)
    y_strap = canvas.diffusion_strap(placed, 0, "p", to=middle)

    # pins
    for net, column, room in (("A0", 4, a0_room), ("A1", 8, a1_room)):
        bar = (room[0] - half, room[1] - half, room[2] + half, room[3] + half)
        at = canvas.landing_x(bar, middle, x[column])
        canvas.wire([(room[0], middle), (room[2], middle)])
        canvas.landing_pin(net, at, middle)
    at = canvas.landing_x(s_bar, lower, x[9])
    canvas.landing_pin("S", at, lower)
    at = min(template.m2_tracks(canvas.width), key=lambda track: abs(track - x[0]))
    canvas.landing_pin("Y", at, lower, join=y_strap)
