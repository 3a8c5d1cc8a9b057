"""The capture of the second version before layout: three ways of regenerating a split capture, compared at tt and ss.

Each way is the hand-written schematic or an edit of it. The edge bench of study/edge.py sweeps D across the closing
GATE edge in 10 ps steps and bisects every split boundary; char/'s constraint search gives the setup time and the
least GATE pulse at 100 ps slews; the upset bench strikes the nodes that the capture touches. All of it runs on the
schematic, flattened where the upset bench needs device lines.

    python -m study.latch_prelayout.capture [--jobs N]
"""

import argparse
import concurrent.futures
import json
import os
import re
import sys
from pathlib import Path

from char import cells, constraints, corners, spice
from char.errors import CharError
from study import edge, upset

from . import bench

WAYS = ("bridge", "loop", "regenerator")
CORNERS = ("tt", "ss")
WORK = bench.WORK / "capture"
STEP_PS = 10
SLEW = 0.1e-9
STRUCK = (("qb",), ("n3",), ("n3b",), ("xkeep_nm1",), ("xkeep_nm2",), ("xkeep_pm1",), ("xkeep_pm2",), ("g3b",), ("g3e",),
          ("g3d",), ("g3a",), ("g3ab",), ("n3", "qb"))
# A private cross-coupled regenerator on n3, enabled only between the GATE fall and the late close
REGENERATOR = """XN3XN n3x n3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN3XP n3x n3 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XRGNA xrg_nm1 n3x VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XRGNB xrg_nm2 g3b xrg_nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XRGNC n3 g3a xrg_nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XRGPA xrg_pm1 n3x VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XRGPB xrg_pm2 GATE xrg_pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XRGPC n3 g3ab xrg_pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
"""


def way(name, text=None):
    """The schematic of one way of regenerating: the bridges of the schematic, the C-elements' own loop with the
    bridges taken out, or that loop with a private regenerator on n3."""
    text = bench.schematic() if text is None else text
    if name == "bridge":
        return text
    if name not in WAYS:
        raise CharError(f"unknown way {name!r}; the ways are {', '.join(WAYS)}")
    bridges = re.compile(r"(?m)^X[NP]X \S+ CKB? \S+ \S+ sg13_lv_[np]mos[^\n]*\n")
    if len(bridges.findall(text)) != 4:
        raise CharError("the schematic does not hold the four bridge devices of CE_A and CE_B")
    text = bridges.sub("", text)
    if name == "regenerator":
        marker = "* output side\n"
        if text.count(marker) != 1:
            raise CharError("the schematic has no output side to put the regenerator before")
        text = text.replace(marker, "* private regenerator on n3\n" + REGENERATOR + "\n" + marker)
    return text


def flat(text, cell=bench.CELL):
    """The cell as one subcircuit of device lines, inner nets named as signoff's extraction names them (XCEA/pm is
    xcea_pm), for the upset bench."""
    library = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text):
        library[match[1].lower()] = (match[2].split(), [line for line in match[3].splitlines()
                                                          if line.strip() and not line.lstrip().startswith("*")])
    if cell.lower() not in library:
        raise CharError(f"the schematic holds no .subckt {cell}")

    def expand(name, prefix, nets):
        ports, lines = library[name.lower()]
        found = []
        for line in lines:
            words = line.split()
            arguments = [word for word in words[1:] if "=" not in word]
            model, connections = arguments[-1], arguments[:-1]
            local = [nets.get(net, f"{prefix}{net}".lower() if prefix else net) for net in connections]
            if model.lower() in library:
                inner_ports = library[model.lower()][0]
                found += expand(model, f"{prefix}{words[0]}_".lower(), dict(zip(inner_ports, local)))
            elif model.startswith("sg13_"):
                found.append(" ".join([f"{prefix}{words[0]}", *local, model, *(word for word in words[1:] if "=" in word)]))
            else:
                raise CharError(f"{words[0]} is an instance of {model}, which the schematic does not define")
        return found

    ports = library[cell.lower()][0]
    devices = expand(cell, "", {port: port for port in ports})
    return f"* {cell} flattened\n.subckt {cell} {' '.join(ports)}\n" + "\n".join(devices) + f"\n.ends {cell}\n"


def prepare(name, corner, kind):
    folder = WORK / f"{name}-{corner.name}-{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.startup())
    (folder / "header.sp").write_text(spice.header(corner))
    return folder


def edges(name, corner_name, rising):
    """The 10 ps sweep and the bisected boundaries of one D direction."""
    corner = corners.corner(corner_name)
    folder = prepare(name, corner, f"edge-{'rise' if rising else 'fall'}")
    netlist = folder / f"{bench.CELL}.spice"
    netlist.write_text(way(name))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    saved = edge.STEP_PS
    edge.STEP_PS = STEP_PS
    try:
        sweep, bisected = edge.direction(folder / "run", str(folder / "header.sp"), str(netlist), corner.vdd, rising)
    finally:
        edge.STEP_PS = saved
    slowest = edge.slowest(bisected)
    return {"disagree_ps": [run.offset_ps for run in sweep if run.disagree],
            "boundaries_ps": [[a.offset_ps, b.offset_ps] for a, b in edge.boundaries(sweep)],
            "slowest_offset_ps": slowest.offset_ps, "settle_ps": slowest.settle_s * 1e12, "close_ps": slowest.close_s * 1e12,
            "margin_ps": slowest.margin_s * 1e12}


def timing(name, corner_name, constraint):
    """Setup of D for one edge, or the least GATE pulse, at 100 ps slews."""
    corner = corners.corner(corner_name)
    folder = prepare(name, corner, constraint)
    netlist = folder / "schematic.spice"
    netlist.write_text(way(name))
    cell = cells.cell(bench.CELL)
    item = constraints.constraint(cell, constraint)
    values, record, _ = constraints.table(cell, corner, netlist, folder / "run", item, slews=(SLEW,))
    return {"value_ps": float(values.flat[0]) * 1e12, "runs": record[0]["runs"]}


def strikes(name, corner_name, stored):
    """The critical charge of each struck net or pair, at one stored value."""
    corner = corners.corner(corner_name)
    folder = prepare(name, corner, f"upset-{stored}")
    netlist = folder / "flat.spice"
    netlist.write_text(flat(way(name)))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    one = upset.Bench(upset.HARDENED, str(folder / "header.sp"), netlist, stored, corner.vdd, folder / "run")
    one.read_senses()
    found = one.search([item for item in STRUCK if all(net in one.kinds for net in item)])
    return {"+".join(item): upset.critical({charge: outcome.upset for charge, outcome in results.items()})
            for item, results in found.items()}


def tasks():
    found = []
    for name in WAYS:
        for corner in CORNERS:
            found += [("edge", name, corner, rising) for rising in (True, False)]
            found += [("timing", name, corner, kind) for kind in ("setup_rise", "setup_fall", "pulse")]
            found += [("strikes", name, corner, stored) for stored in (0, 1)]
    return found


def perform(task):
    kind, name, corner, detail = task
    try:
        if kind == "edge":
            return edges(name, corner, detail)
        if kind == "timing":
            return timing(name, corner, detail)
        return strikes(name, corner, detail)
    except (CharError, edge.EdgeError, upset.UpsetError) as error:
        return {"error": str(error)}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m study.latch_prelayout.capture")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(argv)
    chosen = tasks()
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max(1, min(options.jobs, len(chosen)))) as pool:
        for task, found in zip(chosen, pool.map(perform, chosen)):
            kind, name, corner, detail = task
            key = f"{name}/{corner}/{kind}/" + (("fall", "rise")[detail] if kind == "edge" else f"stored {detail}" if kind == "strikes" else detail)
            results[key] = found
            print(key, json.dumps(found), flush=True)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return 1 if any("error" in found for found in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
