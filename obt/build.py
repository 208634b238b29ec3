"""Builds the GDS of every listed cell from the OBT PCells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from obt import layers, pcells, template


def build_cell(name):
    layout = db.Layout()
    layout.dbu = template.DBU
    cell = pcells.make(layout, name)
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obt.build")
    parser.add_argument("cells", nargs="*", help="default: every listed cell")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    names = args.cells or list(pcells.CELLS)
    unknown = [n for n in names if n not in pcells.CELLS]
    if unknown:
        print(f"obt.build: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout, cell = build_cell(name)
        layout.write(str(out / f"{name}.gds"), db.SaveLayoutOptions())
        box = cell.bbox_per_layer(layout.layer(*layers.gds("prBoundary", "boundary")))
        print(f"{name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
