import re
from pathlib import Path

import klayout.db as db
import pytest

from obt import layers, pcells, template
from obt.pcells import dffr

ROOT = Path(__file__).resolve().parent.parent


def _region(layout, cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds(name, purpose))))


def _schematic_devices():
    """(kind, width, length) in nm of every transistor of cells/DFFR_X1.cdl."""
    devices = []
    for line in (ROOT / "cells" / "DFFR_X1.cdl").read_text().splitlines():
        match = re.match(r"^M\S+(?:\s+\S+){4}\s+sg13_lv_([np])mos\s", line, re.I)
        if match:
            width = re.search(r"\bw=([\d.]+)u", line).group(1)
            length = re.search(r"\bl=([\d.]+)u", line).group(1)
            devices.append((match.group(1).lower(), template.nm(float(width)), template.nm(float(length))))
    return sorted(devices)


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


def test_width_in_sites(listed):
    layout, cell = listed
    boundary = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
    assert boundary.width() == 25 * template.SITE


def test_gates_are_the_schematic_devices(listed):
    layout, cell = listed
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    nwell = _region(layout, cell, "NWell")
    drawn = []
    for gate in gates.each():
        box = gate.bbox()
        assert gate.is_box()
        drawn.append(("p" if nwell.interacting(db.Region(box)).count() else "n", box.height(), box.width()))
    assert len(drawn) == 28
    assert sorted(drawn) == _schematic_devices()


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
