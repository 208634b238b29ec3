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


def _canvas():
    from obt.devices import Canvas
    layout = db.Layout()
    layout.dbu = template.DBU
    return Canvas(layout, layout.create_cell("T"), 4 * template.SITE)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_device_fills_its_band_and_no_more(kind):
    row = template.row()
    band = row.nmos_max_width if kind == "n" else row.pmos_max_width
    _canvas().stack(kind, 300, "cgc", band)
    with pytest.raises(ValueError, match="does not fit"):
        _canvas().stack(kind, 300, "cgc", band + 5)


@pytest.mark.parametrize("terms", ["gcg", "cgs", "cgx"])
def test_bad_stack_terms_fail(terms):
    with pytest.raises(ValueError):
        _canvas().stack("n", 300, terms, 740)


def test_shared_diffusion_puts_gates_at_poly_space():
    stack = _canvas().stack("n", 300, "cgsgc", 740)
    (first, second) = stack.gates
    assert second[0] - first[1] == template.nm(0.18)
    assert len(stack.contacts) == 2


def test_pmos_too_wide_for_the_bars_draws_nothing():
    pcells.library()
    layout = db.Layout()
    layout.dbu = template.DBU
    cell = layout.create_cell("INV", pcells.LIBRARY, {"fingers": 1, "wn": 0.74, "wp": 1.94})
    assert cell.bbox().area() == 0


def test_widest_pmos_keeps_metal1_space_to_the_y_bar():
    # the next 5 nm adds a contact row, which brings the source strap 0.17 um nearer
    pcells.library()
    layout = db.Layout()
    layout.dbu = template.DBU
    widths = [round(1.12 + 0.005 * k, 3) for k in range(0, 165)]
    drawn = [w for w in widths
             if layout.create_cell("INV", pcells.LIBRARY, {"fingers": 1, "wn": 0.74, "wp": w}).bbox().area()]
    widest = max(drawn)
    assert widest < widths[-1] and round(widest + 0.005, 3) not in drawn
    cell = layout.create_cell("INV", pcells.LIBRARY, {"fingers": 1, "wn": 0.74, "wp": widest})
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds("Metal1"))))
    assert metal.space_check(template.nm(0.18)).is_empty()
