import klayout.db as db
import pytest

from obt import layers, pcells, template
from obt.pcells import dffr


def _region(layout, cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds(name, purpose))))


def _dffr(**widths):
    pcells.library()
    layout = db.Layout()
    layout.dbu = template.DBU
    params = dict(pcells.CELLS["DFFR_X1"][1], **widths)
    return layout, layout.create_cell("DFFR", pcells.LIBRARY, params)


@pytest.fixture(scope="module")
def listed():
    layout = db.Layout()
    layout.dbu = template.DBU
    return layout, pcells.make(layout, "DFFR_X1")


def test_listed_cell_draws(listed):
    layout, cell = listed
    assert not _region(layout, cell, "GatPoly").is_empty()
    labels = {text.string for text in db.Texts(cell.begin_shapes_rec(layout.layer(*layers.gds("Metal1", "text"))))
              .each()}
    assert labels == {"D", "CLK", "RN", "Q", "QN", "VDD", "VSS"}


def test_listed_widths_are_the_defaults():
    defaults = {name: width for n_name, p_name, _, wn, wp in dffr.ROLES.values()
                for name, width in ((n_name, wn), (p_name, wp))}
    assert pcells.CELLS["DFFR_X1"][1] == defaults


@pytest.mark.parametrize("name, width", [("wn_nand", 1.6), ("wp_q", 2.0)])
def test_width_beyond_its_band_draws_nothing(name, width):
    _, cell = _dffr(**{name: width})
    assert cell.bbox().area() == 0


@pytest.mark.parametrize("name, width", [("wn_nand", 1.0), ("wp_hold", 1.2)])
def test_width_the_routing_cannot_take_draws_nothing(name, width):
    _, cell = _dffr(**{name: width})
    assert cell.bbox().area() == 0


@pytest.mark.parametrize("widths", [{"wn_q": 1.18, "wp_q": 1.18}, {"wn_clock": 1.18, "wp_clock": 1.18},
                                    {"wn_input": 0.76, "wp_nand": 0.76, "wn_hold": 0.86}])
def test_wider_devices_keep_the_cell_width(widths):
    layout, cell = _dffr(**widths)
    boundary = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
    assert boundary.width() == 25 * template.SITE
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    assert gates.count() == 28


@pytest.mark.parametrize("name, widest", [("wn_nand", 0.77), ("wp_q", 1.19), ("wn_hold", 0.86)])
def test_routing_limit_and_just_past_it(name, widest):
    layout, cell = _dffr(**{name: widest})
    assert cell.bbox().area() > 0
    layout, cell = _dffr(**{name: round(widest + 0.01, 2)})
    assert cell.bbox().area() == 0
