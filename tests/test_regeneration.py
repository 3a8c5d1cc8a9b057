"""The regeneration window by hand: the time constant of the pair n1 and n3 at ss, from the transconductance of the
bridged CE_A and CE_B and the capacitance of n1 and n3 in the extracted latch, against the time constant that the
edge bench's settle times give near a split boundary.

In the window, CE_A acts as an inverter n1 -> n3 and CE_B as an inverter n3 -> n1, so a small split v grows as
exp(t / tau) with tau = sqrt(C1 C3 / (gm_A gm_B)). gm is taken at each stage's trip point (its output tied to its
inputs) from two operating points 5 mV either side of it, with the output held there; C is the wiring that the
extraction gives the net, the gates on it (W (L + 2 lov) Cox, with the kit's oxide of 2.24 nm and overlap of 20 nm)
and the junctions on it (AD/AS and PD/PS at the kit's zero-bias area and sidewall capacitances). The bench's settle
times come from a fixture that the edge bench wrote at ss (tests/cases/edge_regeneration_ss.json)."""

import json
import math
import os
import re
from pathlib import Path

import pytest

from char import corners, spice
from study import edge

import deck

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sfg_dlhq_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sfg_dlhq_1.spice"
FIXTURE = ROOT / "tests" / "cases" / "edge_regeneration_ss.json"
EPS0 = 8.854e-12
COX = 3.9 * EPS0 / 2.2404e-9             # F/m2, toxo of sg13g2_moslv_parm.lib
LOV = 29.423e-9 - 9e-9                   # m, lov of the same file for a layout (pre_layout = 0)
UNITS = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DELTA = 0.005


def junctions(kind):
    """(area, sidewall) zero-bias junction capacitance of a device kind, read from the kit's parameter file."""
    text = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    name = "sg13g2_lv_nmos" if kind == "sg13_lv_nmos" else "sg13g2_lv_pmos"
    area = re.search(rf"cjorbot\s*=\s*'([0-9.e+-]+)\*{name}_cjorbot'", text)
    side = re.search(rf"cjorsti\s*=\s*'([0-9.e+-]+)\*{name}_cjorsti'", text)
    if not area or not side:
        raise AssertionError(f"the kit's parameter file gives no junction capacitance for {name}")
    return float(area[1]), float(side[1])


def value(word):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([unpf]?)", word)
    if not match:
        raise AssertionError(f"cannot read {word!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def capacitance(text, node):
    """(wiring, gates, junctions) on node, in farads, from an extracted netlist."""
    wiring = gates = diffusion = 0.0
    seen = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and node in words[1:3]:
            wiring += value(words[3].lower())
        if words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv"):
            drain, gate, source, model = words[1], words[2], words[3], words[5]
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = value(params["w"]), value(params["l"])
            if gate == node:
                gates += width * (length + 2 * LOV) * COX
                seen = True
            area, side = junctions(model)
            for terminal, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal == node:
                    diffusion += value(params[a]) * area + value(params[p]) * side
                    seen = True
    if not seen:
        raise AssertionError(f"no device of the extracted latch touches {node}")
    return wiring, gates, diffusion


def ngspice(folder, text):
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)", deck.ngspice(folder, text), re.M)}


def transconductances(folder, corner):
    """(gm of CE_A from n1 to n3, gm of CE_B from n3 to n1), each at its trip point, with the late clock high and the
    latch closed (g3a and g1b at VDD, g3ab and GATE at 0)."""
    head = f".include {folder / 'header.sp'}\n.include {SCHEMATIC}\nvdd vdd 0 {corner.vdd}\n"
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(spice.header(corner))
    trips = ngspice(folder / "trip", "* trip points\n" + head + """xa ta ta ta vdd 0 vdd 0 sfg_dlhq_1_cea
xb tb tb tb vdd 0 vdd 0 vdd 0 sfg_dlhq_1_ceb
.control
op
let trip_a = v(ta)
let trip_b = v(tb)
print trip_a trip_b
.endc
.end
""")
    a, b = trips["trip_a"], trips["trip_b"]
    found = ngspice(folder / "gm", "* transconductances\n" + head + f"""va1 a1 0 {a + DELTA}
va2 a2 0 {a - DELTA}
vab ab 0 {a}
xa1 a1 ab ya1 vdd 0 vdd 0 sfg_dlhq_1_cea
xa2 a2 ab ya2 vdd 0 vdd 0 sfg_dlhq_1_cea
vya1 ya1 0 {a}
vya2 ya2 0 {a}
vb1 b1 0 {b + DELTA}
vb2 b2 0 {b - DELTA}
vbb bb 0 {b}
xb1 bb b1 yb1 vdd 0 vdd 0 vdd 0 sfg_dlhq_1_ceb
xb2 bb b2 yb2 vdd 0 vdd 0 vdd 0 sfg_dlhq_1_ceb
vyb1 yb1 0 {b}
vyb2 yb2 0 {b}
.control
op
let gm_a = abs(i(vya1) - i(vya2)) / {2 * DELTA}
let gm_b = abs(i(vyb1) - i(vyb2)) / {2 * DELTA}
print gm_a gm_b
.endc
.end
""")
    return found["gm_a"], found["gm_b"]


def bench_time_constant():
    record = json.loads(FIXTURE.read_text())
    found = []
    for name in ("rise", "fall"):
        sweep = [edge.Run(**run) for run in record[name]["sweep"]]
        bisected = [edge.Run(**run) for run in record[name]["bisected"]]
        try:
            found.append(edge.time_constant(sweep, bisected))
        except edge.EdgeError:
            continue
    if not found:
        raise AssertionError("the fixture gives no time constant in either direction")
    return found


def test_capacitance_of_a_node_adds_wiring_gates_and_junctions():
    text = "Cw1 n3 VSS 2f\nX1 n3 a VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u\nX2 y n3 VSS VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u\n"
    wiring, gates, diffusion = capacitance(text, "n3")
    area, side = junctions("sg13_lv_nmos")
    assert wiring == pytest.approx(2e-15)
    assert gates == pytest.approx(1e-6 * (0.13e-6 + 2 * LOV) * COX)
    assert diffusion == pytest.approx(0.1e-12 * area + 1e-6 * side)
    with pytest.raises(AssertionError, match="no device"):
        capacitance(text, "n9")


def test_regeneration_time_constant_by_hand_against_the_edge_bench_at_ss(tmp_path):
    if not EXTRACTED.is_file():
        raise FileNotFoundError(f"{EXTRACTED} is made by make; run make before the tests")
    corner = corners.corner("ss")
    text = EXTRACTED.read_text()
    c1, c3 = (sum(capacitance(text, node)) for node in ("n1", "n3"))
    gm_a, gm_b = transconductances(tmp_path, corner)
    by_hand = math.sqrt(c1 * c3 / (gm_a * gm_b))
    for measured in bench_time_constant():
        assert 0.5 < measured / by_hand < 2, (measured, by_hand, c1, c3, gm_a, gm_b)
