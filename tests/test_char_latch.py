"""The latch benches on the kit's sg13g2_dlhq_1 (read from $PDK_ROOT), each against a second bench built another way."""

import os
from pathlib import Path

import numpy as np
import pytest

import waves
from char import cells, constraints, corners, measure, spice
from char.errors import CharError

CASES = Path(__file__).parent / "cases"
CORNER = corners.corner("tt")
VDD = CORNER.vdd
KIT = cells.cell("sg13g2_dlhq_1")
SLEW = 0.1e-9
RAMP = SLEW / 0.6


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The kit's netlist of every standard cell, under the name that the characteriser looks for."""
    source = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert source.is_file(), f"{source} is missing"
    folder = tmp_path_factory.mktemp("kit")
    (folder / "sg13g2_dlhq_1.spice").symlink_to(source)
    return folder / "sg13g2_dlhq_1.spice"


def simulate(folder, title, body, names=(), netlist=None):
    deck = "\n".join([f"* {title}", spice.header(CORNER).rstrip(), f".include {netlist}", "xdut q d gate vdd vss sg13g2_dlhq_1",
                      f"vvdd vdd 0 {VDD}", "vvss vss 0 0", body, f"echo {spice.DONE}", "quit", ".endc", ".end", ""])
    text, _ = spice.run(deck, folder, "bench")
    return spice.read(text, list(names), folder / "bench.out")


def edge(start, middle, ramp=RAMP):
    return waves.edge(start, middle, ramp, VDD)


def pwl(level, *edges):
    return waves.pwl(level, VDD, *edges)


# Constraints, against their own definition

def one_point(netlist, tmp_path, name, slew=SLEW):
    """(the table's entry, the greatest offset at which the characteriser saw the cell fail), at one slew."""
    item = constraints.constraint(KIT, name)
    values, record, _ = constraints.table(KIT, CORNER, netlist, tmp_path / name, item, slews=(slew,))
    assert record[0]["runs"] == 1 + constraints.FIRST_NARROWINGS
    value = float(np.max(values))
    failing = max(point["failing_s"] for point in record if point["working_s"] == value)
    assert value - failing < 4e-12
    return value, failing


def watch(tmp_path, netlist, title, data, gate, end):
    """Q's time and volts in one plain run."""
    simulate(tmp_path, title, "\n".join([f"vd d 0 {data}", f"vgate gate 0 {gate}", "cq q 0 0.5f", ".option klu method=gear reltol=1e-4",
                                          ".control", "set wr_singlescale", f"tran 1p {end:.6g} 0 5p", "wrdata q.txt v(q)"]), netlist=netlist)
    found = np.loadtxt(tmp_path / "q.txt")
    return found[:, 0], found[:, 1]


def last_crossing(time, volts, rising):
    over = (volts - VDD / 2) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at[-1]] + (time[at[-1] + 1] - time[at[-1]]) * over[at[-1]] / (over[at[-1]] - over[at[-1] + 1]) if len(at) else np.inf


@pytest.mark.parametrize("edge_of_d", [1, 0])
def test_setup_against_single_runs(netlist, tmp_path, edge_of_d):
    """2 ps later than the table, D to Q is no more than 10% later than with GATE falling 2 ns after D; 2 ps earlier
    than the last failure the search saw, it is later than that, or Q never turns."""
    setup, failing = one_point(netlist, tmp_path, f"setup_{('fall', 'rise')[edge_of_d]}")
    old, tick = 1 - edge_of_d, 1e-9

    def delay(offset):
        time, volts = watch(tmp_path / f"run{offset:.4g}", netlist, "setup", pwl(old, edge(old, tick)), pwl(1, edge(1, tick + offset)), tick + offset + 1.5e-9)
        ends = abs(volts[-1] - VDD * edge_of_d) < 0.1 * VDD
        return last_crossing(time, volts, edge_of_d) - tick if ends else np.inf

    unhindered = delay(2e-9)
    assert delay(setup + 2e-12) <= 1.1 * unhindered < delay(failing - 2e-12)


@pytest.mark.parametrize("edge_of_d", [1, 0])
def test_hold_against_single_runs(netlist, tmp_path, edge_of_d):
    """2 ps later than the table, Q strays less than 10% of the supply beyond its stray with D moving 2 ns after GATE
    falls; 2 ps earlier than the last failure the search saw, more."""
    hold, failing = one_point(netlist, tmp_path, f"hold_{('fall', 'rise')[edge_of_d]}")
    old, tick = 1 - edge_of_d, 1e-9

    def stray(offset):
        time, volts = watch(tmp_path / f"run{offset:.4g}", netlist, "hold", pwl(old, edge(old, tick + offset)), pwl(1, edge(1, tick)), tick + max(offset, 0) + 1.5e-9)
        return np.max(np.abs(volts - VDD * old)) / VDD

    far = stray(2e-9)
    assert stray(hold + 2e-12) <= far + 0.1 < stray(failing - 2e-12)


def test_pulse_width_against_single_runs(netlist, tmp_path):
    """With GATE slews of 30 ps, a high GATE pulse 2 ps longer than the table moves Q to either level no more than
    10% later than a pulse of 2 ns does; 2 ps shorter than the last failure the search saw, one of the levels is
    later than that or not taken at all."""
    slew = 0.03e-9
    width, failing = one_point(netlist, tmp_path, "pulse", slew)
    tick = 1e-9
    late = {}
    for level in (1, 0):
        def delay(length):
            quick = measure.QUICK / 0.6
            data = pwl(1 - level, edge(1 - level, tick / 2, quick))
            gate = pwl(1, edge(1, tick / 4, quick), edge(0, tick, slew / 0.6), edge(1, tick + length, slew / 0.6))
            time, volts = watch(tmp_path / f"run{level}{length:.4g}", netlist, "pulse", data, gate, tick + length + 1.5e-9)
            ends = abs(volts[-1] - VDD * level) < 0.1 * VDD
            return last_crossing(time, volts, level) - tick if ends else np.inf

        unhindered = delay(2e-9)
        late[level] = (delay(width + 2e-12) <= 1.1 * unhindered, delay(failing - 2e-12) > 1.1 * unhindered)
    assert all(works for works, _ in late.values())
    assert any(fails for _, fails in late.values())


def test_latch_that_never_captures_fails_loudly(tmp_path):
    item = constraints.constraint(cells.cell("sfg_dlhq_1"), "setup_rise")
    with pytest.raises(CharError, match="never takes its new level"):
        constraints.table(cells.cell("sfg_dlhq_1"), CORNER, CASES / "sfg_dlhq_1_stuck.spice", tmp_path, item, slews=(SLEW,))


def test_latch_that_never_closes_fails_loudly(tmp_path):
    item = constraints.constraint(cells.cell("sfg_dlhq_1"), "hold_rise")
    with pytest.raises(CharError, match="does not keep its level"):
        constraints.table(cells.cell("sfg_dlhq_1"), CORNER, CASES / "sfg_dlhq_1_open.spice", tmp_path, item, slews=(SLEW,))


# Capacitance, energy and leakage

@pytest.fixture(scope="module")
def figures(netlist, tmp_path_factory):
    """{(input, input edge, side, stored): figures} at slew 0.1 ns and the lightest load, from the characteriser."""
    chosen = [trial for trial in measure.trials(KIT, 1) + measure.trials(KIT, 0) + measure.trials(KIT, None)
              if trial.slew == SLEW and trial.load == measure.LOADS[0]]
    found, _ = measure.timing(KIT, CORNER, netlist, tmp_path_factory.mktemp("figures"), None, chosen=chosen)
    return {(arc.input, arc.input_edge, tuple(arc.side), tuple(arc.stored)): values for (arc, _, _), values in found.items()}


@pytest.mark.parametrize("pin, others, rising", [("D", "GATE", 1), ("D", "GATE", 0), ("GATE", "D", 1)])
def test_capacitance_against_a_constant_current(netlist, figures, tmp_path, pin, others, rising):
    """9 uA swings the pin in about 400 ps, with the other input low; 10 Mohm holds it at its rail in DC."""
    amperes, ohms = 9e-6, 1e7
    rail, sign = (0, 1) if rising else (VDD, -1)
    values = simulate(tmp_path, "capacitance by a constant current", "\n".join([
        f"rhold {pin.lower()} rail {ohms}", f"vrail rail 0 {rail}", f"iin 0 {pin.lower()} pwl(0 0 100p 0 101p {sign * amperes})",
        f"v{others.lower()} {others.lower()} 0 0", "cq q 0 0.5f", f".option {measure.TIMING_OPTIONS}", ".control", "tran 1p 1.5n 0 2p",
        f"meas tran reach when v({pin.lower()})={VDD - rail} {('fall', 'rise')[rising]}=1",
        f"meas tran lost integ v({pin.lower()}) from=101p to=reach"]), ["reach", "lost"], netlist)
    held = (values["lost"] - rail * (values["reach"] - 101e-12)) / ohms
    farads = (amperes * (values["reach"] - 100.5e-12) - sign * held) / VDD
    key = next(key for key in figures if key[0] == pin and key[1] == rising and dict(key[2]).get(others) == 0)
    assert figures[key]["capacitance"] == pytest.approx(farads, rel=0.02, abs=0)
    assert 1e-15 < farads < 6e-15


def window_energy(values, name, span):
    supplied = -(values[f"qvdd_{name}"] - values[f"ivdd_{name}"] * span)
    returned = values[f"qvss_{name}"] - values[f"ivss_{name}"] * span
    return VDD * (supplied + returned) / 2


def cycle(netlist, tmp_path, data, gate, windows, load=0.5e-15):
    lines = [f"vd d 0 {data}", f"vgate gate 0 {gate}", f"cq q 0 {load}", f".option {measure.TIMING_OPTIONS}", ".control",
             f"tran 1p {max(end for _, end in windows.values()) + 0.1e-9:.6g} 0 5p"]
    for name, (begin, end) in windows.items():
        lines += [f"meas tran q{source}_{name} integ i(v{source}) from={begin:.6g} to={end:.6g}" for source in ("vdd", "vss")]
        lines += [f"meas tran i{source}_{name} find i(v{source}) at={end:.6g}" for source in ("vdd", "vss")]
    values = simulate(tmp_path, "energy by windows", "\n".join(lines),
                      [f"{kind}{source}_{name}" for kind in "qi" for source in ("vdd", "vss") for name in windows], netlist)
    return {name: window_energy(values, name, end - begin) for name, (begin, end) in windows.items()}


def test_quiet_gate_energy_by_edge(netlist, figures, tmp_path):
    """D high; GATE, high from the operating point on, falls at 1 ns and rises at 3 ns; a window of 2 ns about each."""
    gate = pwl(1, edge(1, 1e-9), edge(0, 3e-9))
    energy = cycle(netlist, tmp_path, pwl(1), gate, {"fall": (0.5e-9, 2.5e-9), "rise": (2.5e-9, 4.5e-9)})
    side, stored = (("D", 1),), (("Q", 1),)
    fall, rise = figures["GATE", 0, side, stored]["energy"], figures["GATE", 1, side, stored]["energy"]
    assert abs(rise - fall) > 0.08 * fall, "the two edges must differ here for a swap to show"
    assert rise == pytest.approx(energy["rise"], rel=0.02, abs=0)
    assert fall == pytest.approx(energy["fall"], rel=0.02, abs=0)


def test_quiet_data_energy_by_edge(netlist, figures, tmp_path):
    """GATE low after writing 0; D rises at 3 ns and falls at 11 ns, each with a window from 0.5 ns before its edge to
    7.5 ns after it. char/ integrates 7 ns past the edge (measure.SETTLE_AFTER), and with the 2 ns windows that this test
    once used the fall came out 2.2% below the table, since the kit latch's supply current still decays 1.5 ns after
    a D fall in hold."""
    gate = pwl(1, edge(1, 1e-9))
    data = pwl(0, edge(0, 3e-9), edge(1, 11e-9))
    energy = cycle(netlist, tmp_path, data, gate, {"rise": (2.5e-9, 10.5e-9), "fall": (10.5e-9, 18.5e-9)})
    side, stored = (("GATE", 0),), (("Q", 0),)
    fall, rise = figures["D", 0, side, stored]["energy"], figures["D", 1, side, stored]["energy"]
    assert abs(rise - fall) > 0.08 * fall, "the two edges must differ here for a swap to show"
    assert rise == pytest.approx(energy["rise"], rel=0.02, abs=0)
    assert fall == pytest.approx(energy["fall"], rel=0.02, abs=0)


def test_gate_to_q_energy_by_edge(netlist, figures, tmp_path):
    """GATE closes on 0, D rises, GATE opens at 3 ns and Q rises; then the same for a fall, GATE opening at 7 ns. Less
    the load's CV2 over two, each window's energy is the rising_edge trial's."""
    gate = pwl(1, edge(1, 1e-9), edge(0, 3e-9), edge(1, 5e-9), edge(0, 7e-9))
    data = pwl(0, edge(0, 2e-9), edge(1, 6e-9))
    load = 0.5e-15
    energy = cycle(netlist, tmp_path, data, gate, {"rise": (2.5e-9, 4.5e-9), "fall": (6.5e-9, 8.5e-9)}, load)
    rise = figures["GATE", 1, (("D", 1),), (("Q", 0),)]["energy"]
    fall = figures["GATE", 1, (("D", 0),), (("Q", 1),)]["energy"]
    assert rise == pytest.approx(energy["rise"] - load * VDD ** 2 / 2, rel=0.02, abs=0)
    assert fall == pytest.approx(energy["fall"] - load * VDD ** 2 / 2, rel=0.02, abs=0)


def test_leakage_of_each_stored_level_against_nodesets(netlist, tmp_path):
    """Each state in its own copy, held by a nodeset on the kit latch's storage node qint, which equals Q."""
    found, _ = measure.leakage(KIT, CORNER, netlist, tmp_path / "cell")
    lines = ["* leakage by nodesets", spice.header(CORNER).rstrip(), f".include {netlist}"]
    names = []
    for at, levels in enumerate(cells.stored_states(KIT)):
        lines += [f"x{at} q{at} d{at} g{at} p{at} 0 sg13g2_dlhq_1", f"vp{at} p{at} 0 {VDD}", f"vd{at} d{at} 0 {VDD * levels['D']}",
                  f"vg{at} g{at} 0 {VDD * levels['GATE']}", f".nodeset v(x{at}.qint)={VDD * levels['Q']} v(x{at}.qint_b)={VDD * (1 - levels['Q'])}"]
        names.append(f"alone{at}")
    lines += [f".option {measure.LEAKAGE_OPTIONS}", ".control", "op"]
    for at, levels in enumerate(cells.stored_states(KIT)):
        lines += [f"let alone{at} = -({VDD} * i(vp{at}) + {VDD * levels['D']} * i(vd{at}) + {VDD * levels['GATE']} * i(vg{at}))", f"print alone{at}"]
    text, _ = spice.run("\n".join(lines + [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]), tmp_path / "alone", "alone")
    alone = spice.read(text, names)
    expected = {cells.when(levels): alone[f"alone{at}"] for at, levels in enumerate(cells.stored_states(KIT))}
    assert dict(found) == pytest.approx(expected, rel=0.01, abs=0)
    assert expected["D&!GATE&!Q"] > 1.1 * expected["D&!GATE&Q"], "the stored levels must differ for a swap to show"
