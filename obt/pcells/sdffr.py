"""Scan flip-flop: MUX2_X1's multiplexer, mirrored, in front of DFFR_X1's flop core."""

import klayout.db as db

from obt import layers, template
from obt.devices import Canvas, CellPCell, rule_faults
from obt.pcells import dffr, mux2

# multiplexer parameter: (MUX2 parameter, description, default um)
MUX = {
    "wn_branch": ("wn", "Branch NMOS width (um)", 0.74),
    "wp_branch": ("wp", "Branch PMOS width (um)", 1.12),
    "wn_select": ("wn_sel", "Select inverter NMOS width (um)", 0.57),
    "wp_select": ("wp_sel", "Select inverter PMOS width (um)", 0.64),
    "wn_mux": ("wn_out", "Multiplexer output NMOS width (um)", 0.74),
    "wp_mux": ("wp_out", "Multiplexer output PMOS width (um)", 1.12),
}
MUX_SITES = 10

# pins of the two parts: renamed, or dropped where the jumper joins them
MUX_PINS = {"A0": "D", "A1": "SI", "S": "SE", "Y": None}
FLOP_PINS = {"D": None}


class Sdffr(CellPCell):
    def __init__(self):
        super().__init__()
        for name, (_, description, default) in MUX.items():
            self.param(name, self.TypeDouble, description, default=default)
        for n_name, p_name, devices, wn, wp in dffr.ROLES.values():
            n_devices, p_devices = devices.split(" / ")
            self.param(n_name, self.TypeDouble, f"Flop {n_devices} width (um)", default=wn)
            self.param(p_name, self.TypeDouble, f"Flop {p_devices} width (um)", default=wp)

    def display_text_impl(self):
        return f"SDFFR(mux {self.wn_branch}/{self.wp_branch}, flop {self.wn_clock}/{self.wp_clock})"

    def draw(self):
        sizes = {mux_name: getattr(self, name) for name, (mux_name, _, _) in MUX.items()}
        widths = {role: (getattr(self, n_name), getattr(self, p_name))
                  for role, (n_name, p_name, *_) in dffr.ROLES.items()}
        draw(self.layout, self.cell, sizes, widths)


def base_shapes(layout, width):
    """(layer, shape text) of the row base of a cell of this width."""
    scratch = layout.create_cell("SDFFR_base")
    try:
        Canvas(layout, scratch, width).base()
        return {(index, str(shape)) for index in layout.layer_indexes() for shape in scratch.shapes(index).each()}
    finally:
        layout.delete_cell(scratch.cell_index())


def labels(layout, cell):
    """Metal1 label text -> point."""
    index = layout.layer(*layers.gds("Metal1", "text"))
    return {shape.text.string: db.Point(shape.text.trans.disp) for shape in cell.shapes(index).each() if shape.is_text()}


def copy_part(layout, source, target, trans, pins):
    """Every shape of source but its row base and boundary into target through trans; pins maps a label to its
    new name, or to None to drop the pin's label and pin shape while its Metal1 stays."""
    width = source.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary"))).width()
    skip = base_shapes(layout, width)
    boundary = layout.layer(*layers.gds("prBoundary", "boundary"))
    pin_layer = layout.layer(*layers.gds("Metal1", "pin"))
    text_layer = layout.layer(*layers.gds("Metal1", "text"))
    dropped = [point for name, point in labels(layout, source).items() if name in pins and pins[name] is None]
    for index in layout.layer_indexes():
        if index == boundary:
            continue
        for shape in source.shapes(index).each():
            if (index, str(shape)) in skip:
                continue
            if index == text_layer and shape.is_text() and shape.text.string in pins:
                name = pins[shape.text.string]
                if name is not None:
                    target.shapes(index).insert(db.Text(name, trans * shape.text.trans))
                continue
            if index == pin_layer and any(shape.bbox().contains(point) for point in dropped):
                continue
            target.shapes(index).insert(shape, trans)


def draw(layout, cell, sizes, widths):
    mux_cell = layout.create_cell("SDFFR_mux")
    flop_cell = layout.create_cell("SDFFR_flop")
    try:
        mux2.draw(layout, mux_cell, {**sizes, "sites": MUX_SITES})
        dffr.draw(layout, flop_cell, widths)
        boundary = layout.layer(*layers.gds("prBoundary", "boundary"))
        mux_width = mux_cell.bbox_per_layer(boundary).width()
        flop_width = flop_cell.bbox_per_layer(boundary).width()
        canvas = Canvas(layout, cell, mux_width + flop_width)
        canvas.base()

        # The multiplexer is mirrored, so that its output sits beside the flop's clock inverters.
        mirror = db.Trans(db.Trans.M90, mux_width, 0)
        shift = db.Trans(mux_width, 0)
        start = mirror * labels(layout, mux_cell)["Y"]
        end = shift * labels(layout, flop_cell)["D"]
        copy_part(layout, mux_cell, cell, mirror, MUX_PINS)
        copy_part(layout, flop_cell, cell, shift, FLOP_PINS)
    finally:
        layout.delete_cell(mux_cell.cell_index())
        layout.delete_cell(flop_cell.cell_index())

    # Metal2 jumper from the multiplexer's output to the flop's D; the clock inverters between them leave no
    # Metal1 track or poly path free.
    rule = canvas.rule
    via_half = rule["V1_a"] // 2
    wire_half = rule["Mn_a"] // 2
    # Metal2's end-cap enclosure of Via1 is not in the kit's rule files; Metal1's (V1.c1) has the same value.
    cap = via_half + rule["V1_c1"]
    for point in (start, end):
        canvas.box("Via1", point.x - via_half, point.y - via_half, point.x + via_half, point.y + via_half)
    canvas.box("Metal2", start.x - cap, start.y - wire_half, end.x + wire_half, start.y + wire_half)
    low, high = sorted((start.y, end.y))
    canvas.box("Metal2", end.x - wire_half, low - cap, end.x + wire_half, high + wire_half)

    faults = rule_faults(layout, cell)
    if faults:
        raise ValueError(f"these widths leave no room for the routing: {', '.join(faults)}")
