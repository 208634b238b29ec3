"""Row template and pin access check of the OBT cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from obt import layers, pcells, rules, template
from obt.kit import KitError

# rail centres
RAILS = {"VSS": 0, "VDD": template.HEIGHT}


class CheckError(RuntimeError):
    pass


_um = template.um_text


def _span(box):
    return f"[{_um(box.left)}, {_um(box.right)}] x [{_um(box.bottom)}, {_um(box.top)}] um"


def _rule(table, name):
    if name not in table:
        raise rules.RuleError(f"rule {name} is not in the rule table")
    return template.nm(table[name])


class _View:
    """Flattened shapes of one cell, by kit layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, name, purpose="drawing", merged=True):
        index = self.layout.find_layer(*layers.gds(name, purpose))
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        return region.merged() if merged else region

    def labels(self, name):
        index = self.layout.find_layer(*layers.gds(name, "text"))
        if index is None:
            return []
        return [(text.string, db.Point(text.x, text.y))
                for text in db.Texts(self.cell.begin_shapes_rec(index)).each()]


def _missing(region, box):
    return db.Region(box) - region


def _boundary(view, say):
    shapes = view.region("prBoundary", "boundary", merged=False)
    if shapes.count() != 1:
        say(f"prBoundary must be one box, found {shapes.count()} shapes")
        return None
    if not next(iter(shapes.each())).is_box():
        say(f"prBoundary {_span(shapes.bbox())} is not a box")
        return None
    box = shapes.bbox()
    if box.left != 0 or box.bottom != 0:
        say(f"boundary corner is at ({_um(box.left)}, {_um(box.bottom)}) um, not at the origin")
    if box.height() != template.HEIGHT:
        say(f"boundary height is {_um(box.height())} um, not {_um(template.HEIGHT)} um")
    if box.width() % template.SITE:
        say(f"boundary width {_um(box.width())} um is not a whole number of {_um(template.SITE)} um sites")
    return box


def _rails(view, row, width, say):
    half = row.rail_width // 2
    metal = view.region("Metal1")
    pins = view.region("Metal1", "pin")
    rails = {net: db.Box(0, y - half, width, y + half) for net, y in RAILS.items()}

    for net, box in rails.items():
        gap = _missing(metal, box)
        if not gap.is_empty():
            say(f"{net} rail {_span(box)} lacks Metal1 over {_span(gap.bbox())}")
        gap = _missing(pins, box)
        if not gap.is_empty():
            say(f"{net} rail {_span(box)} lacks Metal1 pin over {_span(gap.bbox())}")

    # a full-width strip just inside a rail edge means the rail is wider
    inner = {"VSS": db.Box(0, half, width, half + row.grid),
             "VDD": db.Box(0, template.HEIGHT - half - row.grid, width, template.HEIGHT - half)}
    for net, strip in inner.items():
        if _missing(metal, strip).is_empty():
            say(f"{net} rail is wider than {_um(row.rail_width)} um (Metal1 fills {_span(strip)})")

    envelope = db.Box(0, -half, width, template.HEIGHT + half)
    outside = metal - db.Region(envelope)
    if not outside.is_empty():
        say(f"Metal1 outside the cell's Metal1 extent {_span(envelope)} at {_span(outside.bbox())}")
    return rails


def _exact(view, name, expected, say):
    actual = view.region(name)
    for what, part in (("lacks", expected - actual), ("has extra", actual - expected)):
        if not part.is_empty():
            say(f"{name} {what} {_span(part.bbox())} against its fixed shapes")


def _wells(view, row, width, say):
    height = template.HEIGHT
    activ = view.region("Activ")
    taps = [db.Box(0, -row.tap_activ_half, width, row.tap_activ_half),
            db.Box(0, height - row.tap_activ_half, width, height + row.tap_activ_half)]
    for box in taps:
        gap = _missing(activ, box)
        if not gap.is_empty():
            say(f"Activ tap strip {_span(box)} is not covered over {_span(gap.bbox())}")

    # pSD and NWell must equal their fixed shapes, so every edge lies at a row height
    psd = db.Region(db.Box(-row.tap_psd_overhang, -row.tap_psd_half,
                           width + row.tap_psd_overhang, row.tap_psd_half))
    psd.insert(db.Box(0, row.psd_bottom, width, row.psd_top))
    _exact(view, "pSD", psd, say)
    nwell = db.Region(db.Box(-row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang, row.nwell_top))
    _exact(view, "NWell", nwell, say)
    return taps


def _pins(view, width, rails, landing, say):
    metal = view.region("Metal1")
    pins = view.region("Metal1", "pin")
    labels = view.labels("Metal1")
    shapes = list(pins.each())

    off = pins - metal
    if not off.is_empty():
        say(f"Metal1 pin {_span(off.bbox())} is not on drawn Metal1")

    # group the pin shapes by label
    nets = {}
    for shape in shapes:
        names = sorted({text for text, point in labels if shape.inside(point)})
        if not names:
            say(f"Metal1 pin shape {_span(shape.bbox())} has no label")
        elif len(names) > 1:
            say(f"Metal1 pin shape {_span(shape.bbox())} carries labels {', '.join(names)}")
        else:
            nets.setdefault(names[0], db.Region()).insert(shape)
    for text, point in labels:
        if not any(shape.inside(point) for shape in shapes):
            say(f"label {text} at ({_um(point.x)}, {_um(point.y)}) um is not on a Metal1 pin shape")

    # supply labels on their own rails
    for net, box in rails.items():
        if not any(text == net and box.contains(point) for text, point in labels):
            say(f"{net} rail {_span(box)} carries no {net} label")
    for text, point in labels:
        if text in rails and not rails[text].contains(point):
            say(f"{text} label at ({_um(point.x)}, {_um(point.y)}) um is off its rail")

    # signal pins reach a Via1 landing on a track crossing
    half_x, half_y = landing
    crossings = [(x, y) for y in template.free_m1_tracks() for x in template.m2_tracks(width)]
    for net, region in sorted(nets.items()):
        if net in rails:
            continue
        if not any(_missing(region, db.Box(x - half_x, y - half_y, x + half_x, y + half_y)).is_empty()
                   for x, y in crossings):
            say(f"pin {net} {_span(region.bbox())} holds no {_um(2 * half_x)} x {_um(2 * half_y)} um "
                f"Via1 landing centred on a Metal1 and a Metal2 track")


def _sides(view, width, extent, keepouts, say):
    for name, reach, allowed in keepouts:
        region = view.region(name)
        for side, zone in (("left", db.Box(extent.left, extent.bottom, reach, extent.top)),
                           ("right", db.Box(width - reach, extent.bottom, extent.right, extent.top))):
            inside = (region & db.Region(zone)) - allowed
            if not inside.is_empty():
                say(f"{name} within {_um(reach)} um of the {side} side at {_span(inside.bbox())}")


def check_cell(layout, cell):
    """Violations of the row template and of pin access, one string each."""
    problems = []

    def say(text):
        problems.append(f"{cell.name}: {text}")

    if abs(layout.dbu - template.DBU) > 1e-9:
        say(f"database unit is {layout.dbu} um, not {template.DBU} um")
        return problems

    row = template.row()
    table = rules.load()
    via, via_end, via_side = (_rule(table, name) for name in ("V1_a", "V1_c1", "V1_c"))
    landing = (via // 2 + via_end, via // 2 + via_side)
    cont_reach = _rule(table, "Cnt_b") // 2
    view = _View(layout, cell)

    boundary = _boundary(view, say)
    if boundary is None:
        return problems
    width = boundary.width()
    rails = _rails(view, row, width, say)
    taps = _wells(view, row, width, say)
    _pins(view, width, rails, landing, say)

    extent = (cell.bbox() + db.Box(0, 0, width, template.HEIGHT)).enlarged(1, 1)
    keepouts = [("Metal1", row.edge_metal, db.Region(list(rails.values()))),
                ("Activ", row.edge_activ, db.Region(taps)),
                ("GatPoly", row.edge_poly, db.Region()),
                ("Cont", cont_reach, db.Region())]
    _sides(view, width, extent, keepouts, say)

    # P+ Activ in the pSD band keeps pSD.c from the sides
    outside_band = db.Region(extent) - db.Region(db.Box(extent.left, row.psd_bottom, extent.right, row.psd_top))
    _sides(view, width, extent, [("Activ", row.edge_pactiv, outside_band)], say)
    return problems


def check_file(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"{path} cannot be read: {err}") from err
    cell = layout.cell(name)
    if cell is None or cell.is_ghost_cell():
        raise CheckError(f"{path} has no cell {name}")
    return check_cell(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obt.check")
    parser.add_argument("cells", nargs="*", help="default: every listed cell")
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    status = 0
    for name in args.cells or list(pcells.CELLS):
        try:
            problems = check_file(Path(args.gds) / f"{name}.gds", name)
        except (CheckError, KitError) as err:
            print(f"obt.check: {name}: {err}", file=sys.stderr)
            status = 2
            continue
        for problem in problems:
            print(problem)
        count = len(problems)
        print(f"{name}: {count} violation{'' if count == 1 else 's'}" if problems else f"{name}: clean")
        if problems:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
