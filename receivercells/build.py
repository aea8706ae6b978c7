"""Write every layout of the library to build/gds."""

import argparse
import pathlib
import sys

import gdstk

from .library import CELLS


def write(name, folder):
    cell = CELLS[name]()
    library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--out", default="build/gds", type=pathlib.Path)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        print(write(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
