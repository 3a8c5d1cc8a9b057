"""The latch's hold state: how far its storage nodes sit from their rails, for each stored value.

Two latches are written, one with D = 0 and one with D = 1, then held with GATE low for HOLD_US,
ten times the time an unkept n3b takes to drift, so the end of the run is the hold state at DC.
Run by signoff as a bench command (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_DIR);
prints 'dlhq_worst_pct = P', the largest distance of any storage node from its rail in percent
of VDD, and each node's distance for the record.
"""

import os
import pathlib
import re
import subprocess
import sys

HOLD_US = 200
HIGH_WHEN_ZERO = ("n1", "n2", "n3b", "qs")   # at VDD when the latch holds D = 0
LOW_WHEN_ZERO = ("n1b", "n2b", "n3", "qb")
NODES = HIGH_WHEN_ZERO + LOW_WHEN_ZERO


class RetentionError(RuntimeError):
    pass


def deck(header, netlist):
    lines = ["* sfg_dlhq_1 held after a write, both stored values", f".include {header}", f".include {netlist}",
             "x0 d0 gate q0 vdd 0 sfg_dlhq_1", "x1 d1 gate q1 vdd 0 sfg_dlhq_1", "vsupply vdd 0 {vdd}",
             "vgate gate 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)", "vd0 d0 0 0", "vd1 d1 0 {vdd}",
             # Newton's default tolerance of 0.1% of VDD is as large as the offsets read here
             ".option reltol=1e-6 vntol=1e-9",
             f".tran 10n {HOLD_US}u 0 1u", ".control", "run", "let last = length(time) - 1"]
    for stored in (0, 1):
        for node in NODES:
            lines.append(f"let held{stored}_{node} = v(x{stored}.{node})[last]")
        lines.append("print " + " ".join(f"held{stored}_{node}" for node in NODES))
    lines += ["let held_vdd = v(vdd)[last]", "print held_vdd", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text):
    """({stored value: {node: volts}}, vdd); a missing or garbled value is an error."""
    found = {}
    for match in re.finditer(r"^held(\w+?) = (\S+)\s*$", text, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RetentionError(f"garbled value '{match[2]}' for held{match[1]}") from None
    missing = [f"{stored}_{node}" for stored in (0, 1) for node in NODES if f"{stored}_{node}" not in found]
    if missing or "_vdd" not in found:
        raise RetentionError(f"ngspice printed no value for {', '.join(missing or ['vdd'])}")
    return {stored: {node: found[f"{stored}_{node}"] for node in NODES} for stored in (0, 1)}, found["_vdd"]


def distances(values, vdd):
    """{(stored value, node): distance from the node's rail in percent of VDD}."""
    found = {}
    for stored, nodes in values.items():
        for node, volts in nodes.items():
            high = (node in HIGH_WHEN_ZERO) == (stored == 0)
            found[stored, node] = 100 * ((vdd - volts) if high else volts) / vdd
    return found


def worst(found):
    """(key, percent) of the node farthest from its rail."""
    if not found:
        raise RetentionError("no storage node to judge")
    key = max(found, key=lambda item: found[item])
    return key, found[key]


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"retention: the bench needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "retention.sp").write_text(deck(header, netlist))
    done = subprocess.run(["ngspice", "-b", "retention.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "retention.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout):
        sys.exit(f"retention: ngspice failed in {folder}; see retention.out")
    values, vdd = read(done.stdout)
    found = distances(values, vdd)
    (stored, node), percent = worst(found)
    print(f"note: the farthest node is {node} holding D = {stored}")
    print(f"dlhq_n3b_pct = {max(found[0, 'n3b'], found[1, 'n3b']):.6g}")
    print(f"dlhq_worst_pct = {percent:.6g}")


if __name__ == "__main__":
    main()
