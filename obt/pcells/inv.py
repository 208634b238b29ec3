"""Inverter with one gate column per finger."""

import klayout.db as db

from obt import template
from obt.devices import Canvas


def sites_for(fingers):
    return {1: 3}.get(fingers) or 2 + fingers


class Inverter(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Gate fingers", default=1)
        self.param("wn", self.TypeDouble, "NMOS finger width (um)", default=0.74)
        self.param("wp", self.TypeDouble, "PMOS finger width (um)", default=1.12)

    def display_text_impl(self):
        return f"INV(f={self.fingers}, wn={self.wn}, wp={self.wp})"

    def produce_impl(self):
        if self.fingers != 1:
            raise ValueError("only one finger is drawn so far")
        width = sites_for(self.fingers) * template.SITE
        canvas = Canvas(self.layout, self.cell, width)
        rule, grid = canvas.rule, canvas.row.grid
        canvas.base()

        # devices
        terms = "cgc"
        span = 2 * (rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"]) + rule["Gat_a"]
        left = (width - span) // 2
        left -= left % grid
        nmos = canvas.stack("n", left, terms, template.nm(self.wn))
        pmos = canvas.stack("p", left, terms, template.nm(self.wp))
        gate = nmos.gates[0]
        canvas.gate(gate, nmos.bottom, pmos.top)

        # sources to the rails
        half = template.RAIL_WIDTH // 2
        source, drain = nmos.contacts
        strap = canvas.strap(source, nmos.bottom, nmos.top)
        canvas.box("Metal1", strap[0], 0, strap[2], strap[3])
        strap = canvas.strap(source, pmos.bottom, pmos.top)
        canvas.box("Metal1", strap[0], strap[1], strap[2], template.HEIGHT)

        # input A on track 5, reached from the first Metal2 track
        tracks = template.free_m1_tracks()
        y_a = tracks[4]
        x_m2 = template.M2_OFFSET
        landing = canvas.via_landing(x_m2, y_a)
        height = landing[3] - landing[1]
        a_right = max(landing[2], landing[0] + template.snap_up(rule["M1_d"] * 1000 // height + 1, grid) + 40)
        contact_x = a_right - rule["M1_c1"] - rule["Cnt_a"] // 2
        pad = canvas.poly_contact(contact_x, y_a)
        canvas.box("GatPoly", pad[0], pad[1], gate[1], pad[3])
        canvas.pin("A", landing[0], landing[1], a_right, landing[3], (x_m2, y_a))

        # output Y: drain strap with a bar on track 6 to the last Metal2 track
        n_strap = canvas.strap(drain, nmos.bottom, nmos.top, extra=25)
        p_strap = canvas.strap(drain, pmos.bottom, pmos.top, extra=25)
        y_y = tracks[5]
        x_m2 = template.m2_tracks(width)[-1]
        landing = canvas.via_landing(x_m2, y_y)
        canvas.pin("Y", n_strap[0], n_strap[1], n_strap[2], p_strap[3])
        canvas.pin("Y", n_strap[0], landing[1], landing[2], landing[3], (x_m2, y_y))
