"""Two-input XOR: a NOR2 of A and B into an AOI21, Y = !(A.B + X)."""

from obt import template
from obt.devices import C, Canvas, CellPCell, G, middle


class Xor2(CellPCell):
    def __init__(self):
        super().__init__()
        self.param("wn_nor", self.TypeDouble, "NOR2 NMOS width (um)", default=0.42)
        self.param("wp_nor", self.TypeDouble, "NOR2 PMOS width (um)", default=0.84)
        self.param("wn_aoi", self.TypeDouble, "AOI21 NMOS width (um)", default=0.74)
        self.param("wp_aoi", self.TypeDouble, "AOI21 PMOS width (um)", default=1.12)
        self.param("sites", self.TypeInt, "Width in sites", default=8)

    def display_text_impl(self):
        return f"XOR2(nor {self.wn_nor}/{self.wp_nor}, aoi {self.wn_aoi}/{self.wp_aoi})"

    def draw(self):
        canvas = Canvas(self.layout, self.cell, self.sites * template.SITE)
        canvas.base()
        n_nor, p_nor, n_aoi, p_aoi = self.wn_nor, self.wp_nor, self.wn_aoi, self.wp_aoi

        # NOR2 on the left, then the AOI21 with its gates in the order X, B, A from the right
        placed = canvas.place([
            (C("X"), C("X")),
            (G("A", n_nor), G("A", p_nor)),
            (C("VSS"), None),
            (G("B", n_nor), G("B", p_nor)),
            (C("X"), C("VDD")),
            (C("Y"), C("N3")),
            (G("A", n_aoi), G("A", p_aoi)),
            (None, C("VDD")),
            (G("B", n_aoi), G("B", p_aoi)),
            (C("VSS"), C("N3")),
            (G("X", n_aoi), G("X", p_aoi)),
            (C("Y"), C("Y")),
        ])
        tracks = template.m1_tracks()
        low, a_track, b_track, x_track, n3_track = tracks[3], tracks[4], tracks[5], tracks[6], tracks[7]
        x = placed.x

        # supplies
        for column, row in ((2, "n"), (9, "n")):
            canvas.diffusion_strap(placed, column, row, to=0)
        for column, row in ((4, "p"), (7, "p")):
            canvas.diffusion_strap(placed, column, row, to=template.HEIGHT)

        # X: left column through both rows, low bar to the NOR's other drain, high bar to its gate
        canvas.diffusion_strap(placed, 0, "n", to=x_track)
        canvas.diffusion_strap(placed, 0, "p", to=x_track)
        canvas.diffusion_strap(placed, 4, "n", to=low)
        canvas.wire([(x[0], low), (x[4], low)])
        reach = canvas.pad_reach
        canvas.gate_pad(placed, 10, "n", x_track, dx=-reach)
        canvas.wire([(x[0], x_track), (x[10] - reach, x_track)])

        # N3 below the AOI21's PMOS
        canvas.diffusion_strap(placed, 5, "p", to=n3_track)
        canvas.diffusion_strap(placed, 9, "p", to=n3_track)
        canvas.wire([(x[5], n3_track), (x[9], n3_track)])

        # inputs; neighbouring pads sit a track apart, so they step sideways to keep Gat.b
        a_pads = [canvas.gate_pad(placed, 1, "n", a_track, dx=reach), canvas.gate_pad(placed, 6, "n", a_track, dx=-reach)]
        a_bar = canvas.wire([(middle(a_pads[0]), a_track), (middle(a_pads[1]), a_track)])[0]
        b_pads = [canvas.gate_pad(placed, 3, "n", b_track, dx=reach), canvas.gate_pad(placed, 8, "n", b_track, dx=-reach)]
        b_bar = canvas.wire([(middle(b_pads[0]), b_track), (middle(b_pads[1]), b_track)])[0]

        # output Y: right column through both rows and a low bar to the other NMOS drain
        y_n = canvas.diffusion_strap(placed, 11, "n", to=b_track)
        canvas.diffusion_strap(placed, 11, "p", to=b_track)
        canvas.diffusion_strap(placed, 5, "n", to=low)
        canvas.wire([(x[5], low), (x[11], low)])

        # pins on Via1 landings at track crossings
        a_x = canvas.landing_x(a_bar, a_track, x[4])
        canvas.landing_pin("A", a_x, a_track)
        b_x = canvas.landing_x(b_bar, b_track, x[5])
        canvas.landing_pin("B", b_x, b_track)
        y_x = min(template.m2_tracks(canvas.width), key=lambda c: abs(c - x[11]))
        canvas.landing_pin("Y", y_x, b_track, join=y_n)
