import re
from pathlib import Path

import klayout.db as db
import pytest

from obt import layers, pcells, template
from obt.devices import C, Canvas, G, Placement
from obt.build import build_cell

ROOT = Path(__file__).resolve().parent.parent
RULE = Canvas.rules()
ROW = template.row()
GATE, CONT = RULE["Gat_a"], RULE["Cnt_a"]


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds(name))))


def _placed(columns):
    return Placement(columns, RULE, ROW)


def _gap(placed, left, right, left_half, right_half):
    return placed.x[right] - placed.x[left] - left_half - right_half


def test_shared_contacted_and_broken_diffusion_spacing():
    placed = _placed([(C("a"), None), (G("g", 0.5), None), (G("h", 0.5), None), (C("b"), None),
                      (C("c"), None), (G("k", 0.5), None), (C("d"), None)])
    assert _gap(placed, 1, 2, GATE // 2, GATE // 2) == RULE["Gat_b"]
    assert _gap(placed, 0, 1, CONT // 2, GATE // 2) == RULE["Cnt_f"]
    assert _gap(placed, 3, 4, CONT // 2, CONT // 2) == 2 * RULE["Cnt_c"] + RULE["Act_b"]
    assert len(placed.islands["n"]) == 2


def test_extra_space_adds_to_the_rule():
    plain = _placed([(C("a"), None), (G("g", 0.5), None), (G("h", 0.5), None), (C("b"), None)])
    spaced = _placed([(C("a"), None), (G("g", 0.5), None), (G("h", 0.5, space=200), None), (C("b"), None)])
    assert spaced.x[2] - spaced.x[1] == plain.x[2] - plain.x[1] + 200


def test_the_tighter_row_sets_a_shared_column():
    # the PMOS contact between the gates pushes the NMOS gates apart
    placed = _placed([(C("a"), C("b")), (G("g", 0.5), G("g", 0.5)), (None, C("c")), (G("h", 0.5), G("h", 0.5)),
                      (C("d"), C("e"))])
    assert placed.x[3] - placed.x[1] == GATE + 2 * RULE["Cnt_f"] + CONT


def test_islands_sit_on_their_rails():
    placed = _placed([(C("a"), C("b")), (G("g", 0.5), G("g", 0.8)), (C("c"), C("d"))])
    n, p = placed.islands["n"][0], placed.islands["p"][0]
    assert (n.bottom, n.top) == (ROW.nmos_bottom, ROW.nmos_bottom + 500)
    assert (p.bottom, p.top) == (ROW.pmos_top - 800, ROW.pmos_top)


@pytest.mark.parametrize("columns, message", [
    ([(G("g", 0.5), None), (C("a"), None)], "begin and end with a contact"),
    ([(C("a"), None), (G("g", 0.5), None)], "begin and end with a contact"),
    ([(C("a"), None), (G("g", 0.5), None), (C("b"), None), (G("h", 0.6), None), (C("c"), None)], "one width"),
    ([(C("a"), None), (None, None)], "at least one row"),
    ([(C("a"), None), ("g", None)], "unknown item"),
    ([], "at least one column"),
])
def test_bad_columns_fail(columns, message):
    with pytest.raises(ValueError, match=message):
        _placed(columns)


@pytest.mark.parametrize("row, band", [("n", ROW.nmos_max_width), ("p", ROW.pmos_max_width)])
def test_device_just_past_its_band_fails(row, band):
    def columns(w):
        item = [(C("a"), G("g", w), C("b"))][0]
        return [(i, None) if row == "n" else (None, i) for i in item]
    _placed(columns(band / 1000))
    with pytest.raises(ValueError, match="does not fit"):
        _placed(columns((band + 5) / 1000))


def _schematic_devices(name):
    """(kind, width, length) in nm of every transistor of the cell's schematic."""
    devices = []
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        match = re.match(r"^M\S+(?:\s+\S+){4}\s+sg13_lv_([np])mos\s", line, re.I)
        if match:
            width = re.search(r"\bw=([\d.]+)u", line).group(1)
            length = re.search(r"\bl=([\d.]+)u", line).group(1)
            devices.append((match.group(1).lower(), template.nm(float(width)), template.nm(float(length))))
    return sorted(devices)


@pytest.mark.parametrize("name, sites", [("XOR2_X1", 8), ("MUX2_X1", 10), ("DFFR_X1", 25)])
def test_gates_are_the_schematic_devices_and_width(name, sites):
    layout, cell = build_cell(name)
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    nwell = _region(layout, cell, "NWell")
    drawn = []
    for gate in gates.each():
        box = gate.bbox()
        assert gate.is_box()
        drawn.append(("p" if nwell.interacting(db.Region(box)).count() else "n", box.height(), box.width()))
    assert sorted(drawn) == _schematic_devices(name)
    boundary = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
    assert boundary.width() == sites * template.SITE


def test_mux2_that_does_not_fit_its_sites_draws_nothing():
    pcells.library()
    layout = db.Layout()
    layout.dbu = template.DBU
    params = dict(pcells.CELLS["MUX2_X1"][1], sites=9)
    cell = layout.create_cell("MUX2", pcells.LIBRARY, params)
    assert cell.bbox().area() == 0
