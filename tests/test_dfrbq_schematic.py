"""The hand-written schematic of sfg_dfrbq_1: its branch and reset rules, and its function on the schematic."""

from pathlib import Path

import numpy as np
import pytest

from char import corners, spice
from study import branches

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sfg_dfrbq_1.spice"
CASES = ROOT / "tests" / "cases"


def test_the_schematic_keeps_every_rule():
    assert branches.violations(SCHEMATIC.read_text()) == []


@pytest.mark.parametrize("case, wanted", [
    ("dfrbq_cross_branch.spice", "cb1 of branch 1 reaches m_n2"),
    ("dfrbq_n3b_qb.spice", "r1 reaches both m_n3b and m_qb"),
    ("dfrbq_no_reset.spice", "s_n3b has no reset device"),
])
def test_each_broken_rule_is_found(case, wanted):
    assert wanted in branches.violations((CASES / case).read_text())


def test_main_fails_on_a_broken_rule(capsys):
    assert branches.main([str(CASES / "dfrbq_no_reset.spice")]) == 1
    assert branches.main([str(SCHEMATIC)]) == 0


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace(".subckt sfg_dfrbq_1 CLK", ".subckt sfg_dfrbq_2 CLK"), "no .subckt sfg_dfrbq_1"),
    (lambda text: text.replace("XMTG1 mdi1 m_n1 cb1 CLK VDD VSS sfg_dfrbq_1_tg", "XMTG1 mdi1"), "cannot read"),
    (lambda text: text.replace("VDD VSS sfg_dfrbq_1_filter\n", "VDD VSS sfg_dfrbq_1_filtre\n", 1), "does not define"),
    (lambda text: text.replace("cb2", "ckb2"), "no net cb2"),
])
def test_a_garbled_or_foreign_netlist_fails(spoil, message):
    with pytest.raises(branches.RuleError, match=message):
        branches.violations(spoil(SCHEMATIC.read_text()))


def test_a_missing_schematic_fails(tmp_path):
    assert branches.main([str(tmp_path / "none.spice")]) == 2


# Function on the schematic

PERIOD, RAMP = 20e-9, 50e-12
DATA = (1, 0, 1, 1, 0, 1, 0, 0)
RESETS = (75e-9, 121e-9)       # RESET_B low for 2 ns with CLK high (Q = 1 before), then with CLK low


def points(pairs):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs)


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_q_takes_d_at_the_rising_edge_stays_at_the_falling_edge_and_resets_in_both_phases(tmp_path, corner_name):
    corner = corners.corner(corner_name)
    vdd = corner.vdd
    rises = [10e-9 + k * PERIOD for k in range(len(DATA))]
    clock = [(0, 0)]
    for rise in rises:
        clock += [(rise, 0), (rise + RAMP, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + RAMP, 0)]
    data = [(0, 0)]
    for rise, level in zip(rises, DATA):
        data += [(rise - 5e-9, data[-1][1]), (rise - 5e-9 + RAMP, level * vdd)]
    reset = [(0, 0), (3e-9, 0), (3e-9 + RAMP, vdd)]
    for start in RESETS:
        reset += [(start, vdd), (start + RAMP, 0), (start + 2e-9, 0), (start + 2e-9 + RAMP, vdd)]
    end = rises[-1] + PERIOD
    lines = [f"* sfg_dfrbq_1 function at {corner_name}", spice.header(corner).rstrip(), f".include {SCHEMATIC}",
             "xdut clk d rb q vdd 0 sfg_dfrbq_1", f"vvdd vdd 0 {vdd}", f"vclk clk 0 pwl({points(clock)})",
             f"vd d 0 pwl({points(data)})", f"vrb rb 0 pwl({points(reset)})", "cq q 0 5f",
             ".option klu method=gear reltol=1e-3 abstol=1e-10", ".control", f"tran 10p {end:.6g} 0 100p",
             "wrdata wave.txt v(q)", f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, "function")
    wave = np.loadtxt(tmp_path / "wave.txt")
    time, q = wave[:, 0], wave[:, 1] / vdd

    def level(at):
        return float(np.interp(at, time, q))

    expected = 0
    for rise, wanted in zip(rises, DATA):
        fall = rise + PERIOD / 2
        reset_here = [start for start in RESETS if rise < start < rise + PERIOD]
        assert abs(level(rise + 5e-9) - wanted) < 0.1, f"Q after the rising edge at {rise * 1e9:g} ns"
        expected = 0 if reset_here else wanted
        window = (time > fall - 0.1e-9) & (time < fall + 5e-9)
        if not reset_here:
            assert np.all(np.abs(q[window] - wanted) < 0.1), f"Q moved at the falling edge at {fall * 1e9:g} ns"
        assert abs(level(rise + PERIOD - 0.5e-9) - expected) < 0.1, f"Q before the rising edge at {(rise + PERIOD) * 1e9:g} ns"
