import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obt import check, layers, pcells, rules, template
from obt.build import build_cell

ROOT = Path(__file__).resolve().parent.parent
ROW = template.row()
HEIGHT = template.HEIGHT
CONT_REACH = template.nm(rules.load()["Cnt_b"]) // 2
FREE_Y = 1500


def _shapes(layout, cell, name, purpose="drawing"):
    return cell.shapes(layout.layer(*layers.gds(name, purpose)))


def _add(name, box, purpose="drawing"):
    def edit(layout, cell):
        _shapes(layout, cell, name, purpose).insert(db.Box(*box))
    return edit


def _replace(name, old, new, purposes=("drawing",)):
    def edit(layout, cell):
        for purpose in purposes:
            shapes = _shapes(layout, cell, name, purpose)
            found = [shape for shape in shapes.each() if shape.is_box() and shape.box == db.Box(*old)]
            assert found, f"no {name}.{purpose} box {old}"
            for shape in found:
                shapes.replace(shape, db.Box(*new))
    return edit


def _remove(name, purpose, keep):
    def edit(layout, cell):
        shapes = _shapes(layout, cell, name, purpose)
        doomed = [shape for shape in shapes.each() if not keep(shape)]
        assert doomed
        for shape in doomed:
            shapes.erase(shape)
    return edit


def _label(text, x, y):
    def edit(layout, cell):
        _shapes(layout, cell, "Metal1", "text").insert(db.Text(text, db.Trans(x, y)))
    return edit


def _under_label(layout, cell, net, purposes):
    texts = _shapes(layout, cell, "Metal1", "text")
    label = next(shape for shape in texts.each() if shape.text.string == net)
    point = label.text.trans.disp.to_p()
    found = [(shapes, shape) for shapes in (_shapes(layout, cell, "Metal1", p) for p in purposes)
             for shape in shapes.each() if shape.box.contains(point)]
    assert found, f"no Metal1 box under label {net}"
    return texts, label, found


def _move_pin(net, dx, dy):
    """Moves the Metal1 and pin boxes under the label of net, with the label."""
    def edit(layout, cell):
        texts, label, found = _under_label(layout, cell, net, ("drawing", "pin"))
        for shapes, shape in found:
            shapes.replace(shape, shape.box.moved(dx, dy))
        texts.replace(label, label.text.moved(dx, dy))
    return edit


def _move_label(net, dx, dy):
    def edit(layout, cell):
        texts, label, _ = _under_label(layout, cell, net, ("drawing",))
        texts.replace(label, label.text.moved(dx, dy))
    return edit


def _trim_metal(net, right):
    """Pulls in the right edge of the drawn Metal1 under the label of net, leaving its pin."""
    def edit(layout, cell):
        for shapes, shape in _under_label(layout, cell, net, ("drawing",))[2]:
            box = shape.box
            shapes.replace(shape, db.Box(box.left, box.bottom, box.right - right, box.top))
    return edit


def _notched_boundary(layout, cell):
    shapes = _shapes(layout, cell, "prBoundary", "boundary")
    shapes.clear()
    shapes.insert(db.Polygon([db.Point(0, 0), db.Point(WIDTH, 0), db.Point(WIDTH, HEIGHT),
                              db.Point(template.SITE, HEIGHT), db.Point(template.SITE, HEIGHT - 100),
                              db.Point(0, HEIGHT - 100)]))


def _width(name):
    layout, cell = build_cell(name)
    return cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary"))).width()


WIDTH = _width("INV_X1")


def _rail(y, bottom=0, top=0):
    return (0, y - ROW.rail_width // 2 + bottom, WIDTH, y + ROW.rail_width // 2 + top)


def _tap(bottom=0, right=0):
    return (0, -ROW.tap_activ_half + bottom, WIDTH + right, ROW.tap_activ_half)


def _nwell(left=0, bottom=0):
    return (-ROW.nwell_overhang + left, ROW.nwell_bottom + bottom, WIDTH + ROW.nwell_overhang, ROW.nwell_top)


def _psd_band(top=0):
    return (0, ROW.psd_bottom, WIDTH, ROW.psd_top + top)


def test_listed_cells_pass():
    for name in pcells.CELLS:
        layout, cell = build_cell(name)
        assert check.check_cell(layout, cell) == []


@pytest.mark.parametrize("fingers", [2, 4])
def test_wider_inverters_pass(fingers, monkeypatch):
    monkeypatch.setitem(pcells.CELLS, f"INV_X{fingers}", ("INV", {"fingers": fingers, "wn": 0.74, "wp": 1.12}))
    layout, cell = build_cell(f"INV_X{fingers}")
    assert check.check_cell(layout, cell) == []


# shapes that touch a limit but do not pass it
AT_LIMIT = {
    "metal1_at_keepout": _add("Metal1", (ROW.edge_metal, FREE_Y, ROW.edge_metal + 200, FREE_Y + 200)),
    "activ_at_keepout": _add("Activ", (WIDTH - ROW.edge_activ - 200, FREE_Y, WIDTH - ROW.edge_activ, FREE_Y + 200)),
    "poly_at_keepout": _add("GatPoly", (ROW.edge_poly, FREE_Y, ROW.edge_poly + 130, FREE_Y + 300)),
    "cont_at_keepout": _add("Cont", (WIDTH - CONT_REACH - 160, FREE_Y, WIDTH - CONT_REACH, FREE_Y + 160)),
    "pactiv_at_keepout": _add("Activ", (ROW.edge_pactiv, 3000, ROW.edge_pactiv + 200, 3200)),
}


@pytest.mark.parametrize("edit", AT_LIMIT.values(), ids=AT_LIMIT.keys())
def test_shape_at_limit_passes(edit):
    layout, cell = build_cell("INV_X1")
    edit(layout, cell)
    assert check.check_cell(layout, cell) == []


# each case goes just past one limit of the INV_X1 layout
FAULTS = {
    "width_not_whole_sites": (_replace("prBoundary", (0, 0, WIDTH, HEIGHT), (0, 0, WIDTH + 5, HEIGHT), ("boundary",)),
                              "not a whole number of 0.48 um sites"),
    "boundary_off_origin": (_replace("prBoundary", (0, 0, WIDTH, HEIGHT), (5, 0, WIDTH, HEIGHT), ("boundary",)),
                            "not at the origin"),
    "boundary_too_tall": (_replace("prBoundary", (0, 0, WIDTH, HEIGHT), (0, 0, WIDTH, HEIGHT + 5), ("boundary",)),
                          "height is 5.045 um"),
    "boundary_not_a_box": (_notched_boundary, "prBoundary .* is not a box"),
    "second_boundary": (_add("prBoundary", (0, 0, template.SITE, HEIGHT), "boundary"), "one box, found 2"),
    "vss_rail_narrower": (_replace("Metal1", _rail(0), _rail(0, top=-5)), "VSS rail .* lacks Metal1 over"),
    "vss_rail_wider": (_replace("Metal1", _rail(0), _rail(0, top=5)), "VSS rail is wider"),
    "vdd_rail_shifted": (_replace("Metal1", _rail(HEIGHT), _rail(HEIGHT, 5, 5), ("drawing", "pin")),
                         "Metal1 outside the cell's Metal1 extent"),
    "vdd_rail_unpinned": (_remove("Metal1", "pin", lambda shape: shape.box != db.Box(*_rail(HEIGHT))),
                          "VDD rail .* lacks Metal1 pin"),
    "vss_label_missing": (_remove("Metal1", "text", lambda shape: shape.text.string != "VSS"),
                          "VSS rail .* carries no VSS label"),
    "vdd_label_on_vss_rail": (_move_label("VDD", 0, -HEIGHT), "VDD label .* is off its rail"),
    "tap_activ_shorter": (_replace("Activ", _tap(), _tap(right=-5)), "Activ tap strip .* not covered"),
    "tap_activ_lower": (_replace("Activ", _tap(), _tap(bottom=5)), "Activ tap strip .* not covered"),
    "nwell_bottom_lower": (_replace("NWell", _nwell(), _nwell(bottom=-5)), "NWell has extra .* x .* um"),
    "nwell_missing": (_remove("NWell", "drawing", lambda shape: False), "NWell lacks"),
    "nwell_extra_inside": (_add("NWell", (600, 600, 900, 900)), "NWell has extra"),
    "nwell_overhang_short": (_replace("NWell", _nwell(), _nwell(left=5)), "NWell lacks"),
    "psd_band_top_lower": (_replace("pSD", _psd_band(), _psd_band(top=-5)), "pSD lacks"),
    "psd_extra_inside": (_add("pSD", (600, 600, 900, 900)), "pSD has extra"),
    "pin_a_off_track_y": (_move_pin("A", 0, 5), "pin A .* holds no 0.29 x 0.21 um Via1 landing"),
    "pin_y_off_track_x": (_move_pin("Y", -5, 0), "pin Y .* holds no"),
    "pin_not_on_metal1": (_trim_metal("A", 5), "pin .* is not on drawn Metal1"),
    "pin_without_label": (_add("Metal1", (600, FREE_Y, 800, FREE_Y + 200), "pin"), "has no label"),
    "label_off_pins": (_label("B", 700, FREE_Y), r"label B at \(0.7, 1.5\) um is not on a Metal1 pin shape"),
    "pin_with_two_labels": (_label("B", 300, 2310), "carries labels A, B"),
    "metal1_in_keepout": (_add("Metal1", (ROW.edge_metal - 5, FREE_Y, 300, FREE_Y + 200)),
                          "Metal1 within 0.09 um of the left side"),
    "metal1_outside_cell": (_add("Metal1", (WIDTH + 100, FREE_Y, WIDTH + 300, FREE_Y + 200)),
                            "Metal1 within 0.09 um of the right side"),
    "activ_in_keepout": (_add("Activ", (WIDTH - 300, FREE_Y, WIDTH - ROW.edge_activ + 5, FREE_Y + 200)),
                         "Activ within 0.105 um of the right side"),
    "pactiv_in_keepout": (_add("Activ", (WIDTH - ROW.edge_pactiv - 200, 3000, WIDTH - ROW.edge_pactiv + 5, 3200)),
                          "Activ within 0.18 um of the right side"),
    "poly_in_keepout": (_add("GatPoly", (ROW.edge_poly - 5, FREE_Y, ROW.edge_poly + 125, FREE_Y + 300)),
                        "GatPoly within 0.09 um of the left side"),
    "cont_in_keepout": (_add("Cont", (CONT_REACH - 5, FREE_Y, CONT_REACH + 155, FREE_Y + 160)),
                        "Cont within 0.09 um of the left side"),
}


@pytest.mark.parametrize("edit, message", FAULTS.values(), ids=FAULTS.keys())
def test_fault_fails(edit, message):
    layout, cell = build_cell("INV_X1")
    edit(layout, cell)
    problems = check.check_cell(layout, cell)
    assert problems
    assert all(problem.startswith("INV_X1: ") for problem in problems)
    assert any(re.search(message, problem) for problem in problems), problems


def test_database_unit_other_than_nm_fails():
    layout, cell = build_cell("TAP")
    layout.dbu = 0.005
    assert check.check_cell(layout, cell) == ["TAP: database unit is 0.005 um, not 0.001 um"]


def test_tap_width_not_whole_sites():
    layout, cell = build_cell("TAP")
    edit = _replace("prBoundary", (0, 0, template.SITE, HEIGHT), (0, 0, template.SITE + 5, HEIGHT), ("boundary",))
    edit(layout, cell)
    assert any("0.485 um is not a whole number" in problem for problem in check.check_cell(layout, cell))


# command line
@pytest.fixture
def gds_dir(tmp_path):
    for name in pcells.CELLS:
        layout, _ = build_cell(name)
        layout.write(str(tmp_path / f"{name}.gds"))
    return tmp_path


def test_cli_clean(gds_dir, capsys):
    assert check.main(["--gds", str(gds_dir)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{name}: clean" for name in pcells.CELLS]


def test_cli_violation(tmp_path, capsys):
    layout, cell = build_cell("INV_X1")
    FAULTS["nwell_bottom_lower"][0](layout, cell)
    layout.write(str(tmp_path / "INV_X1.gds"))
    assert check.main(["INV_X1", "--gds", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "INV_X1: 1 violation"
    assert "NWell has extra" in lines[0]


def test_cli_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, "-m", "obt.check", "INV_X1", "--gds", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "layout missing" in result.stderr


def test_cli_garbled_gds(gds_dir, capsys):
    (gds_dir / "INV_X1.gds").write_bytes(random.Random(1).randbytes(64))
    assert check.main(["--gds", str(gds_dir)]) == 2
    captured = capsys.readouterr()
    assert "cannot be read" in captured.err
    assert "TAP: clean" in captured.out


def test_cli_cell_not_in_gds(gds_dir, capsys):
    (gds_dir / "TAP.gds").rename(gds_dir / "INV_X2.gds")
    assert check.main(["INV_X2", "--gds", str(gds_dir)]) == 2
    assert "has no cell INV_X2" in capsys.readouterr().err


def test_cli_layer_missing_from_kit(gds_dir, monkeypatch, capsys):
    known = dict(layers.table())
    del known["NWell.drawing"]
    monkeypatch.setattr(layers, "table", lambda kit=None: known)
    assert check.main(["TAP", "--gds", str(gds_dir)]) == 2
    assert "NWell.drawing" in capsys.readouterr().err


def test_cli_rule_missing(gds_dir, monkeypatch, capsys):
    table = dict(rules.load())
    del table["V1_c1"]
    monkeypatch.setattr(rules, "load", lambda: table)
    assert check.main(["TAP", "--gds", str(gds_dir)]) == 2
    assert "V1_c1" in capsys.readouterr().err
