import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "def"
GDS = ROOT / "build" / "gds"

spec = importlib.util.spec_from_file_location("merge_gds", ROOT / "flow" / "merge_gds.py")
merge_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_gds)

LEFS = [f"{merge_gds.os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        ROOT / "views" / "lef" / "obt_site.lef", ROOT / "views" / "lef" / "obt.lef"]
LAYER_MAP = Path(merge_gds.os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "sg13g2.map"


def shapes(layout, cell):
    return sorted((layer.layer, layer.datatype, str(shape.polygon))
                  for index, layer in zip(layout.layer_indexes(), layout.layer_infos())
                  for shape in cell.shapes(index).each() if not shape.is_text())


def test_masters_are_read_from_components():
    assert merge_gds.masters(CASES / "two_cells.def") == ["INV_X1", "TAP"]


def test_def_without_components_fails():
    with pytest.raises(SystemExit, match="no COMPONENTS"):
        merge_gds.masters(CASES / "no_components.def")


def test_cells_come_from_our_gds(tmp_path):
    if not (GDS / "INV_X1.gds").exists():
        pytest.fail("build/gds is not built (make cells)")
    merged = merge_gds.merge(CASES / "two_cells.def", LEFS, GDS, LAYER_MAP, tmp_path / "out.gds")
    for name in ("INV_X1", "TAP"):
        own = db.Layout()
        own.read(str(GDS / f"{name}.gds"))
        assert shapes(merged, merged.cell(name)) == shapes(own, own.cell(name))
        assert shapes(own, own.cell(name))


def test_master_with_no_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="NAND2_X1"):
        merge_gds.merge(CASES / "foreign_master.def", LEFS, GDS, LAYER_MAP, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()
