import klayout.db as db
import pytest

from obt import layers, pcells, template


def _inverter(fingers):
    pcells.library()
    layout = db.Layout()
    layout.dbu = template.DBU
    return layout, layout.create_cell("INV", pcells.LIBRARY, {"fingers": fingers, "wn": 0.74, "wp": 1.12})


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds(name))))


@pytest.mark.parametrize("fingers, sites", [(1, 3), (2, 4), (4, 6)])
def test_inverter_gates_and_width(fingers, sites):
    layout, cell = _inverter(fingers)
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    assert gates.count() == 2 * fingers
    assert {(g.bbox().width(), g.bbox().height()) for g in gates.each()} == {(130, 740), (130, 1120)}
    boundary = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
    assert boundary.width() == sites * template.SITE


def test_listed_inverter_is_one_finger():
    assert pcells.CELLS["INV_X1"] == ("INV", {"fingers": 1, "wn": 0.74, "wp": 1.12})


def test_zero_fingers_draws_nothing():
    layout, cell = _inverter(0)
    assert cell.bbox().area() == 0


def test_failed_pcell_is_an_error(monkeypatch):
    monkeypatch.setitem(pcells.CELLS, "INV_X0", ("INV", {"fingers": 0}))
    layout = db.Layout()
    with pytest.raises(RuntimeError, match="did not produce INV_X0"):
        pcells.make(layout, "INV_X0")
