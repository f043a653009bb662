"""Draws the core's blocks on the kit's PCells and writes a GDS for each."""
import argparse
import importlib
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krespur import layout  # noqa: E402

BLOCKS = ["pfd", "cp", "lf", "core"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    devices = layout.Devices(library, Path(args.out) / "pcells")
    for name in args.blocks:
        module = importlib.import_module(f"krespur.layout.{name}")
        cell = module.draw(devices)
        layout.write(cell, Path(args.out) / f"{name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
