"""Runs the kit's DRC deck on every primitive PCell at both ends of its parameter ranges, and at the odd multiples of
each step next to them.

python -m sfg.primitives_drc OUT_FOLDER. The primitives are no library cells, so signoff does not
check them; this run does, with the kit's own run_drc.py, and fails on any marker or on a run
that leaves no report.
"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

from .primitives import PRIMITIVES
from .variants import ENDS, parameters

TOP = "sfg_primitives"
PITCH = 12_000  # nm between the rows of the test layout, beyond the reach of every rule


def layout(path):
    """Every primitive at each end of ENDS, one above the other; returns the cell names."""
    whole = db.Layout()
    whole.dbu = 0.001
    top = whole.create_cell(TOP)
    names = []
    for number, (name, cls) in enumerate(sorted(PRIMITIVES.items())):
        for end_number, end in enumerate(ENDS):
            part = db.Layout()
            part.dbu = 0.001
            drawn = cls.build(part, **parameters(name, end, PRIMITIVES))
            copy = whole.create_cell(f"{name}_{end}")
            copy.copy_tree(drawn)
            top.insert(db.CellInstArray(copy.cell_index(), db.Trans(0, (len(ENDS) * number + end_number) * PITCH)))
            names.append(copy.name)
    whole.write(str(path))
    return names


def markers(folder):
    """{rule: count} of every report the deck wrote; no report at all is an error."""
    reports = sorted(pathlib.Path(folder).glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"the DRC run left no report in {folder}")
    found = {}
    for report in reports:
        database = rdb.ReportDatabase("")
        database.load(str(report))
        for category in database.each_category():
            if category.num_items():
                found[category.name()] = found.get(category.name(), 0) + category.num_items()
    return found


def run(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{TOP}.gds"
    layout(gds)
    deck = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    if not deck.is_file():
        raise RuntimeError(f"the kit has no DRC runner at {deck}")
    reports = folder / "drc"
    subprocess.run(["rm", "-rf", str(reports)], check=True)
    done = subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--topcell={TOP}", f"--run_dir={reports}", "--no_density",
                           f"--mp={os.cpu_count() or 1}"], cwd=deck.parent, capture_output=True, text=True)
    (folder / "drc.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"run_drc.py exited with {done.returncode}; see {folder / 'drc.log'}")
    return markers(reports)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python -m sfg.primitives_drc OUT_FOLDER")
    found = run(argv[0])
    if found:
        sys.exit("primitives break the kit's rules: " + ", ".join(f"{rule} ({count})" for rule, count in sorted(found.items())))
    print(f"primitives: no DRC marker on {len(PRIMITIVES)} PCells at {', '.join(ENDS)} of their parameter ranges")


if __name__ == "__main__":
    main(sys.argv[1:])
