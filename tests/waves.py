"""Shared pieces of the characterisation tests: PWL stimuli, a stand-in for an ngspice session, and a read of a Liberty
by OpenSTA and Yosys."""

import re
import shutil
import subprocess


def edge(start, middle, ramp, vdd):
    """PWL points of an edge from start to the other rail, crossing half the supply at middle."""
    return [(middle - ramp / 2, vdd * start), (middle + ramp / 2, vdd * (1 - start))]


def pwl(level, vdd, *edges):
    points = [(0.0, vdd * level)] + [point for pair in edges for point in pair] + [(1e-3, edges[-1][-1][1] if edges else vdd * level)]
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])), "edges of one input must not overlap"
    return "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


class Quiet:
    """Stands in for the ngspice session."""

    seconds = 0.0

    def __init__(self, deck, folder, stem, kit):
        self.folder = folder

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def ask(self, commands, wanted=()):
        return {}


def read_cleanly(path, cells, folder):
    """OpenSTA and Yosys read the Liberty at path, finding that many cells, with no warning or error."""
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    sta = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = sta.stdout + sta.stderr
    assert f"CELLS {cells}" in said
    assert not re.findall(r"(?im)^\[?(warning|error).*", said)
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0
    assert not re.findall(r"(?im)(warning|error)", yosys.stdout + yosys.stderr)
