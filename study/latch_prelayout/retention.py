"""DC retention of sfg_dlhq_1 in hold, and the n3b keeper's current against the leakage that it must beat."""

from pathlib import Path

from char import measure
from char.errors import CharError

from . import bench

DC_OPTIONS = "klu abstol=1e-14 vntol=1e-7 itl1=1000"
# the open latch takes the value, closes at CLOSED, D moves at WRITTEN, and every node is saved at SETTLED
CLOSED, WRITTEN, SETTLED = 2e-9, 4e-9, 10e-9


def write_deck(corner, value, d):
    """Write value through the open latch, close it, move D to d, and save every node voltage at the end."""
    vdd = corner.vdd
    body = [f"vd d 0 {bench.pwl(value, [(WRITTEN, d)], vdd)}", f"vgate gate 0 {bench.pwl(1, [(CLOSED, 0)], vdd)}",
            f".option {measure.TIMING_OPTIONS}", ".control", f"tran 1p {SETTLED:.6g} 0 20p", "wrnodev settled.ic",
            f"meas tran level_q find v(q) at={SETTLED:.6g}"]
    return bench.deck(corner, f"sfg_dlhq_1 writes {value} at {corner.name}", body), ["level_q"]


def nodesets(path):
    """The .ic lines that wrnodev wrote, as .nodeset lines for the operating point."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"the node voltages {path} are missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    if not any("v(xdut.n3b)" in line for line in lines):
        raise CharError(f"{path.name} does not hold the latch's nodes")
    return [".nodeset " + line[4:] for line in lines]


def hold_deck(corner, value, d, guesses):
    vdd = corner.vdd
    wanted = bench.levels(value) | {"q": value}
    body = [f"vd d 0 {d * vdd}", "vgate gate 0 0", *guesses, f".option {DC_OPTIONS}", ".control", "op"]
    names = []
    for node in wanted:
        body += [f"let level_{node} = {bench.probe(node)}", f"print level_{node}"]
        names.append(f"level_{node}")
    return bench.deck(corner, f"sfg_dlhq_1 holding {value} with D = {d} at {corner.name}", body), names


def distances(values, value, vdd):
    """{node: distance from its rail in % of VDD} of every storage node and Q."""
    wanted = bench.levels(value) | {"q": value}
    return {node: 100 * abs(values[f"level_{node}"] - level * vdd) / vdd for node, level in wanted.items()}


def hold(corner, value, d, variant=None, work=bench.WORK):
    netlist = bench.variant(variant)
    name = f"retention-q{value}-d{d}" + (f"-{variant}" if variant else "")
    text, names = write_deck(corner, value, d)
    written, folder = bench.simulate(f"{name}-write", corner, text, names, netlist_text=netlist, work=work)
    if abs(written["level_q"] - value * corner.vdd) > 0.1 * corner.vdd:
        raise CharError(f"the latch did not take {value} at {corner.name}; see {folder}")
    text, names = hold_deck(corner, value, d, nodesets(folder / "settled.ic"))
    values, folder = bench.simulate(name, corner, text, names, netlist_text=netlist, work=work)
    return {"distance": distances(values, value, corner.vdd), "folder": folder}


def run(corner, variant=None, work=bench.WORK):
    """{(value, d): figures} of the four hold states, and the worst distance over them."""
    found = {(value, d): hold(corner, value, d, variant, work) for value in (0, 1) for d in (0, 1)}
    worst = max(max(state["distance"].values()) for state in found.values())
    return {"states": found, "worst": worst}


# Keeper against leakage, one device or stack each

def devices_deck(corner):
    """The keeper's on current with n3b at 10% of VDD from its rail, and the off leakage of cg-inv1's stacks."""
    vdd = corner.vdd
    near = 0.1 * vdd
    lines = [f"* n3b keeper against cg-inv1 leakage at {corner.name}", bench.spice.header(corner).rstrip(),
             f"vvdd vdd 0 {vdd}",
             f"vkn kn 0 {near}", "XKN kn vdd 0 0 sg13_lv_nmos w=0.30u l=1.0u ng=1 m=1",
             f"vkp kp 0 {vdd - near}", "XKP kp 0 vdd vdd sg13_lv_pmos w=0.30u l=1.0u ng=1 m=1",
             "vlp lp 0 0", "XLP1 lpm vdd vdd vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1",
             "XLP2 lp vdd lpm vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1",
             f"vln ln 0 {vdd}", "XLN1 lnm 0 0 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1",
             "XLN2 ln 0 lnm 0 sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1",
             f".option {DC_OPTIONS}", ".control", "op",
             "let keeper_n = -i(vkn)", "let keeper_p = i(vkp)", "let leak_p = -i(vlp)", "let leak_n = i(vln)",
             "print keeper_n keeper_p leak_p leak_n", f"echo {bench.spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), ["keeper_n", "keeper_p", "leak_p", "leak_n"]


def devices(corner, work=bench.WORK):
    """Currents in A: the keeper NMOS and PMOS at 10% of VDD from their rail, and cg-inv1's off PMOS and NMOS stacks."""
    text, names = devices_deck(corner)
    values, _ = bench.simulate("keeper", corner, text, names, work=work)
    return values
