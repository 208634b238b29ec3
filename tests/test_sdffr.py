import klayout.db as db
import pytest

from obt import check, layers, pcells, template
from obt.pcells import sdffr


def _layout():
    layout = db.Layout()
    layout.dbu = template.DBU
    return layout


def _drawn(**params):
    pcells.library()
    layout = _layout()
    return layout, layout.create_cell("SDFFR", pcells.LIBRARY, dict(pcells.CELLS["SDFFR_X1"][1], **params))


def _region(layout, cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds(name, purpose))))


def _shapes(layout, cell, dx=0, left=None, skip=()):
    """(layer, datatype, box) of every shape but texts and those in skip, moved by dx, and only right of left where
    given."""
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text() or (index, str(shape)) in skip:
                continue
            box = shape.bbox().moved(dx, 0)
            if left is None or box.left >= left:
                found.add((info.layer, info.datatype, str(box)))
    return found


@pytest.fixture(scope="module")
def listed():
    layout = _layout()
    return layout, pcells.make(layout, "SDFFR_X1")


def test_listed_cell_is_clean_at_35_sites(listed):
    layout, cell = listed
    boundary = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
    assert boundary.width() == 35 * template.SITE
    assert check.check_cell(layout, cell) == []
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    assert gates.count() == 40


def test_listed_cell_has_the_scan_pins(listed):
    layout, cell = listed
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*layers.gds("Metal1", "text"))))
    assert sorted(text.string for text in texts.each()) == sorted(
        ["D", "SI", "SE", "CLK", "RN", "Q", "QN", "VDD", "VSS"])


def test_listed_widths_are_the_defaults():
    defaults = {name: default for name, (_, _, default) in sdffr.MUX.items()}
    defaults.update({name: width for n_name, p_name, _, wn, wp in pcells.dffr.ROLES.values()
                     for name, width in ((n_name, wn), (p_name, wp))})
    assert pcells.CELLS["SDFFR_X1"][1] == defaults


def test_flop_part_is_dffr_x1_moved(listed):
    layout, cell = listed
    flop_layout = _layout()
    flop = pcells.make(flop_layout, "DFFR_X1")
    mux_width = sdffr.MUX_SITES * template.SITE
    ours = _shapes(layout, cell, left=mux_width)
    width = flop.bbox_per_layer(flop_layout.layer(*layers.gds("prBoundary", "boundary"))).width()
    theirs = _shapes(flop_layout, flop, dx=mux_width, skip=sdffr.base_shapes(flop_layout, width))
    pin = layers.gds("Metal1", "pin")
    boundary = layers.gds("prBoundary", "boundary")

    # DFFR_X1's D pin shape and its boundary are the only shapes the scan flop leaves out
    missing = {shape for shape in theirs - ours if (shape[0], shape[1]) not in (pin, boundary)}
    assert missing == set()
    assert len({shape for shape in theirs - ours if (shape[0], shape[1]) == pin}) == 1


def test_jumper_lands_on_metal1_at_both_ends(listed):
    layout, cell = listed
    vias = _region(layout, cell, "Via1")
    assert vias.count() == 2
    assert (vias - _region(layout, cell, "Metal1")).is_empty()
    assert (vias - _region(layout, cell, "Metal2")).is_empty()
    assert _region(layout, cell, "Metal2").merged().count() == 1


@pytest.mark.parametrize("name, width", [("wn_branch", 1.6), ("wp_mux", 2.0), ("wp_q", 2.0)])
def test_width_beyond_its_band_draws_nothing(name, width):
    _, cell = _drawn(**{name: width})
    assert cell.bbox().area() == 0


@pytest.mark.parametrize("name, width", [("wn_nand", 1.0), ("wp_hold", 1.2)])
def test_flop_width_the_routing_cannot_take_draws_nothing(name, width):
    _, cell = _drawn(**{name: width})
    assert cell.bbox().area() == 0
