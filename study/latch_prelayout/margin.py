"""How much later cg-inv1 closes than TG1 and TG2, against the CE_A plus cg-inv1 delay (design review finding 5)."""

from char import measure

from . import bench

NS = 1e-9
# D rises at 1 ns and falls at 4 ns while GATE is high, and GATE falls at 7 ns
D_EDGES = [(1, 1), (4, 0)]
FALL = 7
END = 9
# TG1 and TG2 are off once their NMOS gate is below EARLY of the supply; cg-inv1 starts to close when g3a falls below LATE
EARLY, LATE = 0.1, 0.9


def deck(corner):
    vdd = corner.vdd
    half = vdd / 2
    body = [f"vd d 0 {bench.pwl(0, [(time * NS, level) for time, level in D_EDGES], vdd)}",
            f"vgate gate 0 {bench.pwl(1, [(FALL * NS, 0)], vdd)}",
            f".option {measure.TIMING_OPTIONS}", ".control", f"tran 1p {END}n 0 5p"]
    measures = {}
    for name, edge, td in (("rise", "rise", 0.5), ("fall", "fall", 3.5)):
        node_edge = {"rise": "fall", "fall": "rise"}[edge]
        for node, way in (("n1", node_edge), ("n2", node_edge), ("n3", edge), ("n3b", node_edge)):
            measures[f"d_{node}_{name}"] = (f"trig v(d) val={half} {edge}=1 td={td}n "
                                            f"targ {bench.probe(node)} val={half} {way}=1 td={td}n")
    for node, way in (("g1", "fall"), ("g2", "fall"), ("g3a", "fall"), ("g3", "fall"), ("g3b", "rise"), ("g3ab", "rise")):
        measures[f"t_{node}"] = (f"trig v(gate) val={half} fall=1 td={FALL - 1}n "
                                 f"targ {bench.probe(node)} val={half} {way}=1 td={FALL - 1}n")
    for node, fraction in (("g1", EARLY), ("g2", EARLY), ("g3a", LATE)):
        measures[f"t_{node}_{round(100 * fraction)}"] = (
            f"trig v(gate) val={half} fall=1 td={FALL - 1}n targ {bench.probe(node)} val={fraction * vdd:.6g} fall=1 td={FALL - 1}n")
    body += [f"meas tran {name} {text}" for name, text in measures.items()]
    return bench.deck(corner, f"sfg_dlhq_1 closing order at {corner.name}", body), list(measures)


def figures(values):
    """The closing times from the falling GATE, the CE_A plus cg-inv1 delay, and both margins, in s."""
    core = max(values[f"d_n3b_{edge}"] - max(values[f"d_n1_{edge}"], values[f"d_n2_{edge}"]) for edge in ("rise", "fall"))
    closed = max(values["t_g1"], values["t_g2"])
    closed_fully = max(values["t_g1_10"], values["t_g2_10"])
    return {"tg12_closes": closed, "cginv1_closes": values["t_g3a"], "tg3_closes": values["t_g3"],
            "cea_cginv1": core, "margin": values["t_g3a"] - closed - core,
            "margin_strict": values["t_g3a_90"] - closed_fully - core}


def run(corner, work=bench.WORK):
    text, wanted = deck(corner)
    values, folder = bench.simulate("margin", corner, text, wanted, work=work)
    return figures(values) | {"folder": folder}
