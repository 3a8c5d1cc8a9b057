"""Rise against fall of the D to Q and GATE to Q delays of sfg_dlhq_1, at the reference point and on the grid."""

import itertools

from char import measure

from . import bench

NS = 1e-9
REFERENCE = (bench.SLEW, bench.LOAD)
GRID = list(itertools.product((30e-12, 100e-12, 300e-12), (2e-15, 10e-15, 40e-15)))
# 50% times in ns: D toggles while GATE is high, then GATE opens onto a D that changed in hold, once for each Q edge
D_EDGES = [(1, 1), (4, 0), (8, 1), (15, 0)]
GATE_EDGES = [(6, 0), (10, 1), (13, 0), (17, 1)]
END = 20
ARCS = {"dq_rise": ("d", "rise", "rise", 0.5), "dq_fall": ("d", "fall", "fall", 3.5),
        "gq_rise": ("gate", "rise", "rise", 9.5), "gq_fall": ("gate", "rise", "fall", 16.5)}


def deck(corner, points):
    vdd = corner.vdd
    half = vdd / 2
    body = ["vd d 0 pwl(0 0 1 0)", "vgate gate 0 pwl(0 0 1 0)", f".option {measure.TIMING_OPTIONS}", ".control"]
    names = []
    for k, (slew, load) in enumerate(points):
        step = min(max(bench.ramp(slew) / 10, 1e-12), 5e-12)
        body += [f"alter @vd[pwl] = [ {bench.points(0, [(time * NS, level) for time, level in D_EDGES], vdd, slew)} ]",
                 f"alter @vgate[pwl] = [ {bench.points(1, [(time * NS, level) for time, level in GATE_EDGES], vdd, slew)} ]",
                 f"alter cload = {load:.6g}", f"tran {step:.4g} {END}n 0 {step:.4g}"]
        for arc, (pin, edge, way, td) in ARCS.items():
            body.append(f"meas tran {arc}{k} trig v({pin}) val={half} {edge}=1 td={td}n targ v(q) val={half} {way}=1 td={td}n")
            names.append(f"{arc}{k}")
        body.append("destroy all")
    return bench.deck(corner, f"sfg_dlhq_1 rise against fall at {corner.name}", body), names


def mismatch(rise, fall):
    """|rise - fall| in % of their mean."""
    return 200 * abs(rise - fall) / (rise + fall)


def figures(values, points):
    """{(slew, load): {arc: delay in s, 'dq' and 'gq': mismatch in %}}."""
    found = {}
    for k, point in enumerate(points):
        delays = {arc: values[f"{arc}{k}"] for arc in ARCS}
        found[point] = delays | {pair: mismatch(delays[f"{pair}_rise"], delays[f"{pair}_fall"]) for pair in ("dq", "gq")}
    return found


def run(corner, grid=False, variant=None, work=bench.WORK):
    points = GRID if grid else [REFERENCE]
    text, names = deck(corner, points)
    name = ("match-grid" if grid else "match") + (f"-{variant}" if variant else "")
    values, folder = bench.simulate(name, corner, text, names,
                                    netlist_text=bench.variant(variant), work=work)
    return figures(values, points) | {"folder": folder}
