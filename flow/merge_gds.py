"""Writes a routed block's GDS from its DEF, with every cell taken from our cell GDS."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


def masters(def_path):
    text = Path(def_path).read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if section is None:
        raise SystemExit(f"merge_gds: {def_path} has no COMPONENTS")
    return re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), re.M)


def merge(def_path, lefs, gds_dir, layer_map, out):
    cells = db.Layout()
    for gds in sorted(Path(gds_dir).glob("*.gds")):
        cells.read(str(gds))

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.macro_layouts = [cells]
    # 2: every macro from the GDS, and a macro that the GDS lacks is an error below
    config.macro_resolution_mode = 2

    layout = db.Layout()
    layout.read(str(def_path), options)
    missing = sorted(set(masters(def_path)) - {cell.name for cell in cells.each_cell()})
    if missing:
        raise SystemExit(f"merge_gds: no GDS for {', '.join(missing)}")
    layout.write(str(out))
    return layout


def main(argv=None):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(prog="merge_gds.py")
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", nargs="+",
                        default=[f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
                                 "views/lef/obt_site.lef", "views/lef/obt.lef"],
                        help="technology LEF first, then the cells' LEF")
    parser.add_argument("--map", default=f"{flow_home}/platforms/ihp-sg13g2/sg13g2.map")
    args = parser.parse_args(argv)
    layout = merge(args.def_path, args.lef, args.gds, args.map, args.out)
    top = layout.top_cell()
    print(f"{top.name}: {top.bbox().width() * layout.dbu:.2f} x {top.bbox().height() * layout.dbu:.2f} um, "
          f"{sum(1 for _ in top.each_inst())} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
