"""sfg_dlhq_1's Liberty at the points where signoff's arcs check ends its runs before the late clock has settled.

The second version's late clock closes 1.9 ns (tt) and 3.4 ns (ss) after the GATE fall, and its slow stage still draws
current after that. signoff's arcs check runs each setup case about 2.2 ns past the GATE fall and puts a quiet GATE
edge pair 2 to 4 ns apart, so it finds the cell working 30% short of the setup table at ss and less energy than the
tables give (pending rows under sfg:arcs, each starting 'tool:'). These tests stand in for those items.

Setup: at the table's setup, Q holds D's new level 12 ns after the edge; at 70% of it, Q ends at the old level, since
cg-inv2 drives qs from the old qb once the late clock closes. The grid point is the one that signoff judged: D at
100 ps, GATE at 30 ps.

Energy: the tables' quiet GATE fall plus rise (D equal to Q, 10 ps, 0.5 fF) against the supply's charge over windows
of 20 ns from 0.5 ns before each edge, less the standing current at each window's end."""

from pathlib import Path

import pytest

from char import corners, spice
from study import kit

ROOT = Path(__file__).resolve().parent.parent
D_SLEW, GATE_SLEW = 100e-12, 30e-12
SHORT = 0.7   # signoff's "disturbed 30% short of it"
GAP = 20e-9   # between the quiet GATE edges
END = 12e-9


def table_setup(rising):
    """The table's setup for a D rise or fall at the grid point, in seconds; rows are D's slew, columns GATE's."""
    path = ROOT / kit.OUR_FIGURES.format(corner="ss")
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: make characterises sfg_dlhq_1 before the tests run")
    record = kit.load(path, kit.OURS)
    slews = record["constraint_slews_s"]
    table = record["constraints_s"][kit.SETUP]["rise_constraint" if rising else "fall_constraint"]
    return table[kit.index(slews, D_SLEW, "constraint_slews_s")][kit.index(slews, GATE_SLEW, "constraint_slews_s")]


def final_q(tmp_path, rising, setup):
    """Q at the end of a run that writes the old level, then moves D setup ahead of the GATE fall (50% to 50%)."""
    corner = corners.corner("ss")
    vdd = corner.vdd
    source = ROOT / "build" / "extracted" / "sfg_dlhq_1.spice"
    if not source.is_file():
        pytest.fail("build/extracted/sfg_dlhq_1.spice is missing: make extracts it before the tests run")
    netlist, ports = spice.prepared(source, kit.OURS, tmp_path, 0.05)
    d_ramp, gate_ramp = D_SLEW / 0.6, GATE_SLEW / 0.6
    d_middle = 1e-9
    gate_middle = d_middle + setup
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [f"* setup of sfg_dlhq_1 at ss, D {'rising' if rising else 'falling'} {setup * 1e12:.1f} ps ahead",
             spice.header(corner).rstrip(), f".include {netlist.name}", f"xdut {' '.join(map(spice.node, ports))} {kit.OURS}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "cq q 0 0.5f",
             f"vd d 0 pwl(0 {old} {d_middle - d_ramp / 2:.6g} {old} {d_middle + d_ramp / 2:.6g} {new} 1 {new})",
             f"vgate gate 0 pwl(0 {vdd} {gate_middle - gate_ramp / 2:.6g} {vdd} {gate_middle + gate_ramp / 2:.6g} 0 1 0)",
             ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-10", ".control", f"tran 10p {END:.6g} 0 100p",
             f"meas tran qend find v(q) at={END - 0.1e-9:.6g}", f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    text, _ = spice.run("\n".join(lines), tmp_path, "setup")
    return spice.read(text, ["qend"])["qend"] / vdd


@pytest.mark.parametrize("rising", [True, False], ids=["D rising", "D falling"])
def test_setup_at_the_table_works_and_30_percent_short_fails_past_the_late_close(tmp_path, rising):
    setup = table_setup(rising)
    new = 1.0 if rising else 0.0
    at_table = final_q(tmp_path / "table", rising, setup)
    short = final_q(tmp_path / "short", rising, SHORT * setup)
    assert abs(at_table - new) < 0.1, (setup, at_table)
    assert abs(short - (1 - new)) < 0.1, (setup, short)


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_quiet_gate_energy_of_the_tables_against_edges_20_ns_apart(tmp_path, corner_name):
    corner = corners.corner(corner_name)
    vdd = corner.vdd
    path = ROOT / kit.OUR_FIGURES.format(corner=corner_name)
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: make characterises sfg_dlhq_1 before the tests run")
    record = kit.load(path, kit.OURS)
    row = kit.index(record["slews_s"], 10e-12, "slews_s")
    table = sum(record["quiet_j"]["GATE"][f"{edge}_power"][row] for edge in ("rise", "fall"))
    netlist, ports = spice.prepared(ROOT / "build" / "extracted" / "sfg_dlhq_1.spice", kit.OURS, tmp_path, 0.05)
    ramp, fall, rise = 10e-12 / 0.6, 2e-9, 2e-9 + GAP
    windows = {"fall": (fall - 0.5e-9, rise - 0.5e-9), "rise": (rise - 0.5e-9, rise - 0.5e-9 + GAP)}
    lines = [f"* quiet GATE edges of sfg_dlhq_1 at {corner_name}", spice.header(corner).rstrip(), f".include {netlist.name}",
             f"xdut {' '.join(map(spice.node, ports))} {kit.OURS}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "cq q 0 0.5f", f"vd d 0 {vdd}",
             f"vgate gate 0 pwl(0 {vdd} {fall:.6g} {vdd} {fall + ramp:.6g} 0 {rise:.6g} 0 {rise + ramp:.6g} {vdd} 1 {vdd})",
             ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-10", ".control",
             f"tran 2p {windows['rise'][1] + 0.1e-9:.6g} 0 20p", "meas tran qfirst find v(q) at=1n"]
    for name, (begin, end) in windows.items():
        lines += [f"meas tran q_{name} integ i(vvdd) from={begin:.6g} to={end:.6g}", f"meas tran i_{name} find i(vvdd) at={end:.6g}"]
    lines += [f"meas tran qlast find v(q) at={windows['rise'][1]:.6g}", f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    text, _ = spice.run("\n".join(lines), tmp_path, "quiet")
    values = spice.read(text, ["qfirst", "qlast"] + [f"{kind}_{name}" for name in windows for kind in "qi"])
    assert values["qfirst"] > 0.9 * vdd and values["qlast"] > 0.9 * vdd, "Q must stay at 1 through quiet GATE edges"
    simulated = sum(-(values[f"q_{name}"] - values[f"i_{name}"] * (end - begin)) * vdd for name, (begin, end) in windows.items())
    assert 0.95 < table / simulated < 1.05, (table, simulated)
