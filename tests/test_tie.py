import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from obt import check, devices, layers, pcells, template
from obt.build import build_cell
from obt.charlib.spice import DEVICE_MODELS, CharError, load_netlist
from obt.pcells import tie

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
RAILS = ("VSS", "VDD")
LEVELS = {"TIEHI": True, "TIELO": False}


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.gds(name)))).merged()


def _gates(layout, cell):
    gates = _region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")
    return sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())


def rail_gates(layout, cell):
    """Rails whose net reaches a gate, from the drawing's own connectivity."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*layers.gds(name))
        if index is None:
            raise ValueError(f"{cell.name} has no {name}")
        return l2n.make_layer(index, name)

    activ, poly, cont, metal = (layer(name) for name in ("Activ", "GatPoly", "Cont", "Metal1"))
    diffusion, gate = activ - poly, poly & activ
    l2n.register(diffusion, "diffusion")
    l2n.register(gate, "gate")
    for region in (diffusion, gate, poly, cont, metal):
        l2n.connect(region)
    for lower, upper in ((gate, poly), (poly, cont), (diffusion, cont), (cont, metal)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*layers.gds("Metal1", "text"))))
    found = []
    for rail in RAILS:
        points = [db.Point(text.x, text.y) for text in texts.each() if text.string == rail]
        if not points:
            raise ValueError(f"{cell.name} has no {rail} label")
        for point in points:
            net = l2n.probe_net(metal, point)
            if net is None:
                raise ValueError(f"{cell.name}: {rail} label at {point} is not on Metal1")
            if not l2n.shapes_of_net(net, gate, True).is_empty() and rail not in found:
                found.append(rail)
    return found


def schematic_rail_gates(name, path):
    """Devices of the schematic whose gate is a rail."""
    netlist = load_netlist(name, path)
    devices = [line.split() for line in netlist.text.splitlines()[1:-1]]
    for words in devices:
        # drain, gate, source and bulk, then the model
        if len(words) < 6 or words[5] not in DEVICE_MODELS:
            raise ValueError(f"{path}: device line not read: {' '.join(words)}")
    return [words[0][1:] for words in devices if words[2] in RAILS]


# widths the cell draws, at each end of the range
LIMITS = {"wn": (0.30, 1.52), "wp": (0.30, 1.94)}


def _devices(high, driven, wn, wp):
    """(model, width in nm) of every device: in the driven form the diode shares the output device's strip."""
    devices = [("sg13_lv_nmos", template.nm(wn)), ("sg13_lv_pmos", template.nm(wp))]
    if driven:
        devices.append(devices[1] if high else devices[0])
    return sorted(devices)


def _widths(high, driven, wn, wp):
    """Gate sizes of the drawing, as _gates gives them."""
    return sorted((130, width) for _, width in _devices(high, driven, wn, wp))


@pytest.mark.parametrize("driven", [False, True])
@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("wn, wp", [(0.30, 0.30), (1.52, 1.94), (0.30, 1.94), (1.52, 0.30)])
def test_widths_at_the_limits_draw_clean(high, driven, wn, wp, monkeypatch):
    name = f"TIE_N{template.nm(wn)}_P{template.nm(wp)}"
    monkeypatch.setitem(pcells.CELLS, name, ("TIE", {"high": high, "wn": wn, "wp": wp, "driven": driven}))
    layout, cell = build_cell(name)
    assert check.check_cell(layout, cell) == []
    assert devices.rule_faults(layout, cell) == []
    assert _gates(layout, cell) == _widths(high, driven, wn, wp)
    assert rail_gates(layout, cell) == []


PAST = [("wn", 0.295, "wn 0.295 um is outside 0.3 to 1.52 um"),
        ("wn", 1.525, "wn 1.525 um is outside 0.3 to 1.52 um"),
        ("wp", 0.295, "wp 0.295 um is outside 0.3 to 1.94 um"),
        ("wp", 1.945, "wp 1.945 um is outside 0.3 to 1.94 um"),
        ("wn", 0.742, "wn 0.742 um is off the 0.005 um grid"),
        ("wp", 1.1201, "wp 1.1201 um is off the 0.005 um grid")]


@pytest.mark.parametrize("name, width, message", PAST)
def test_width_past_the_limits_is_refused(name, width, message):
    widths = {"wn": 0.74, "wp": 1.12, name: width}
    with pytest.raises(ValueError, match=f"^{message}$"):
        tie.check_widths(widths["wn"], widths["wp"])


@pytest.mark.parametrize("driven", [False, True])
@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("name, width, message", PAST)
def test_pcell_past_the_limits_draws_nothing(high, driven, name, width, message, monkeypatch, capfd):
    params = {"high": high, "wn": 0.74, "wp": 1.12, "driven": driven, name: width}
    monkeypatch.setitem(pcells.CELLS, "TIE_PAST", ("TIE", params))
    with pytest.raises(RuntimeError, match="did not produce TIE_PAST"):
        pcells.make(db.Layout(), "TIE_PAST")
    # KLayout logs the error of the PCell on stderr
    assert f"ValueError: {message}" in capfd.readouterr().err


def test_limits_are_the_bands():
    row = template.row()
    assert tie.width_range("n") == (template.nm(LIMITS["wn"][0]), row.nmos_max_width)
    assert tie.width_range("p") == (template.nm(LIMITS["wp"][0]), row.pmos_max_width)
    assert (row.nmos_max_width, row.pmos_max_width) == (template.nm(LIMITS["wn"][1]), template.nm(LIMITS["wp"][1]))


@pytest.mark.parametrize("name, sites", [("TIEHI", 4), ("TIELO", 3)])
def test_listed_cell_is_clean_and_its_sites(name, sites):
    pcell, params = pcells.CELLS[name]
    assert pcell == "TIE" and params["high"] is LEVELS[name]
    layout, cell = build_cell(name)
    assert check.check_cell(layout, cell) == []
    assert devices.rule_faults(layout, cell) == []
    boundary = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
    assert boundary.width() == sites * template.SITE
    assert _gates(layout, cell) == _widths(LEVELS[name], params.get("driven", False), params["wn"], params["wp"])
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*layers.gds("Metal1", "text"))))
    assert {text.string for text in texts.each()} == {"HI" if LEVELS[name] else "LO", *RAILS}


@pytest.mark.parametrize("name", LEVELS)
def test_no_gate_of_the_drawing_is_on_a_rail(name):
    layout, cell = build_cell(name)
    assert rail_gates(layout, cell) == []


@pytest.mark.parametrize("name, rail", [("TIEHI", "VSS"), ("TIELO", "VDD")])
def test_x_shorted_to_its_rail_is_found(name, rail):
    layout, cell = build_cell(name)
    row, x_track = template.row(), template.m1_tracks()[template.NWELL_TRACK]
    bottom, top = (0, x_track) if rail == "VSS" else (x_track, template.HEIGHT)
    width = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary"))).width()
    cell.shapes(layout.layer(*layers.gds("Metal1"))).insert(
        db.Box(row.edge_metal, bottom, width - row.edge_metal, top))
    assert rail_gates(layout, cell) == [rail]


def test_drawing_without_a_rail_label_fails():
    layout, cell = build_cell("TIEHI")
    texts = cell.shapes(layout.layer(*layers.gds("Metal1", "text")))
    for shape in [shape for shape in texts.each() if shape.text.string == "VDD"]:
        texts.erase(shape)
    with pytest.raises(ValueError, match="has no VDD label"):
        rail_gates(layout, cell)


@pytest.mark.parametrize("name", LEVELS)
def test_no_gate_of_the_schematic_is_on_a_rail(name):
    assert schematic_rail_gates(name, ROOT / "cells" / f"{name}.cdl") == []


@pytest.mark.parametrize("name", LEVELS)
def test_schematic_widths_are_the_listed_ones(name):
    params = pcells.CELLS[name][1]
    lines = load_netlist(name, ROOT / "cells" / f"{name}.cdl").text.splitlines()[1:-1]
    devices = sorted((words[5], template.nm(float(next(w for w in words if w.startswith("w="))[2:-1])))
                     for words in map(str.split, lines))
    assert devices == _devices(LEVELS[name], params.get("driven", False), params["wn"], params["wp"])


def test_schematic_with_a_gate_on_a_rail_is_found(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "--batch", "--quiet", "-p1", "-d", str(tmp_path),
                    "-i", str(FAULTS / "tiehi_gate_on_rail.patch")], check=True)
    assert schematic_rail_gates("TIEHI", tmp_path / "cells" / "TIEHI.cdl") == ["MP1"]


def test_garbled_or_missing_schematic_fails(tmp_path):
    text = (ROOT / "cells" / "TIEHI.cdl").read_text()
    garbled = tmp_path / "TIEHI.cdl"
    garbled.write_text(text.replace("MP1 HI X VDD VDD sg13_lv_pmos", "MP1 HI X sg13_lv_pmos"))
    with pytest.raises(ValueError, match="device line not read: XMP1 HI X sg13_lv_pmos"):
        schematic_rail_gates("TIEHI", garbled)
    garbled.write_text(text.replace("VDD VDD sg13_lv_pmos", "VDD VDD"))
    with pytest.raises(CharError, match="device line not handled"):
        schematic_rail_gates("TIEHI", garbled)
    with pytest.raises(CharError, match="No such file"):
        schematic_rail_gates("TIEHI", tmp_path / "TIELO.cdl")
