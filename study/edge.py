"""Counts the D edges near the closing GATE edge after which the latch's copies disagree.

One latch, its D edge moved in steps of STEP_PS across the falling GATE edge, in both
directions, judged JUDGE_NS after the GATE edge. A step counts when any storage node is more
than 10% of VDD from the level that n1 gives it. Run by signoff as a bench command: it reads
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, works in SIGNOFF_DIR, runs one ngspice
session per edge direction, and prints 'dlhq_disagreements = N'.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

STEP_PS = 5
FIRST_PS, LAST_PS = -600, 200      # D edge times from the start of the GATE fall (negative: before it)
GATE_FALL_NS = 2.0
JUDGE_NS = 5.0                     # after the GATE edge
RAMP_PS = 30                       # D and GATE ramps
SAME = ("n1", "n1a", "n2", "n2a", "n3b", "qs")   # nodes at the level of n1
OTHER = ("n1b", "n2b", "n3", "qb")              # nodes at the other level
NODES = SAME + OTHER


class EdgeError(RuntimeError):
    pass


def offsets():
    return list(range(FIRST_PS, LAST_PS + 1, STEP_PS))


def deck(header, netlist, vdd, rising):
    """One latch; a control loop moves the D edge by alterparam and prints every storage node per step."""
    low, high = (0, vdd) if rising else (vdd, 0)
    ramp = RAMP_PS / 1000
    lines = [
        f"* sfg_dlhq_1 copies after a {'rising' if rising else 'falling'} D edge near the closing GATE edge",
        f".include {header}", f".include {netlist}", ".param toff=0",
        "xdut d gate q vdd 0 sfg_dlhq_1", "cload q 0 5f", "vsupply vdd 0 {vdd}",
        f"vgate gate 0 pwl(0 {vdd} {GATE_FALL_NS}n {vdd} {GATE_FALL_NS + ramp}n 0)",
        f"vd d 0 pwl(0 {low} '{GATE_FALL_NS}n+toff' {low} '{GATE_FALL_NS + ramp}n+toff' {high})",
        f".tran 10p {GATE_FALL_NS + JUDGE_NS}n",
        ".control",
    ]
    for step, offset in enumerate(offsets()):
        lines += [f"alterparam toff={offset}p", "reset", "run"]
        for node in NODES:
            lines.append(f"let s{step}_{node} = v(xdut.{node})[length(time)-1]")
        lines.append("print " + " ".join(f"s{step}_{node}" for node in NODES))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text, steps):
    """[{node: volts}] per step; a missing or garbled value is an error."""
    found = {}
    for match in re.finditer(r"^s(\d+)_(\w+) = (\S+)\s*$", text, re.M):
        try:
            found.setdefault(int(match[1]), {})[match[2]] = float(match[3])
        except ValueError:
            raise EdgeError(f"garbled value '{match[3]}' for step {match[1]} node {match[2]}") from None
    table = []
    for step in range(steps):
        missing = [node for node in NODES if node not in found.get(step, {})]
        if missing:
            raise EdgeError(f"ngspice printed no value at step {step} for {', '.join(missing)}")
        table.append(found[step])
    return table


def disagrees(values, vdd):
    """Whether the storage nodes hold more than one value, taking n1's level as the resilient cell's."""
    high = values["n1"] > vdd / 2
    for node in NODES:
        want = vdd if (node in SAME) == high else 0.0
        if abs(values[node] - want) > 0.1 * vdd:
            return True
    return False


def simulate(folder, header, netlist, vdd, rising):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "edge.sp").write_text(deck(header, netlist, vdd, rising))
    done = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "edge.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout):
        raise EdgeError(f"ngspice failed in {folder}; see edge.out")
    return read(done.stdout, len(offsets()))


def count(tables, vdd):
    """(number of disagreeing steps, [(direction, offset)] of each)."""
    found = []
    for direction, table in tables.items():
        found += [(direction, offset) for offset, values in zip(offsets(), table) if disagrees(values, vdd)]
    return len(found), found


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"edge: the bench needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {direction: pool.submit(simulate, folder / direction, header, netlist, vdd, direction == "rise")
                for direction in ("rise", "fall")}
        tables = {direction: run.result() for direction, run in runs.items()}
    total, where = count(tables, vdd)
    for direction, offset in where:
        print(f"note: the copies disagree after a {direction} of D at {offset} ps from the GATE fall")
    print(f"dlhq_disagreements = {total}")


if __name__ == "__main__":
    main()
