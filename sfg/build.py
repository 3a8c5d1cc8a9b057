"""Writes each cell's GDS from its PCell at the default parameters: python -m sfg.build OUT_FOLDER [CELL ...]."""

import pathlib
import sys

import klayout.db as db

from .cells import CELLS


def write(name, folder, **values):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name].build(layout, **values)
    path = pathlib.Path(folder) / f"{name}.gds"
    layout.write(str(path), db.SaveLayoutOptions())
    return path, cell.bbox()


def main(argv):
    if not argv:
        sys.exit("usage: python -m sfg.build OUT_FOLDER [CELL ...]")
    folder = pathlib.Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:] or CELLS:
        if name not in CELLS:
            sys.exit(f"no cell {name}; the library has {', '.join(CELLS)}")
        path, box = write(name, folder)
        print(f"{path}: {box.width() / 1000:g} x {box.height() / 1000:g} um drawn")


if __name__ == "__main__":
    main(sys.argv[1:])
