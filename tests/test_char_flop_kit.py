"""The flip-flop benches on the kit's sg13g2_dfrbp_1 (schematic, read from $PDK_ROOT), each against a second bench
built another way, and one grid point of each figure against the kit's own Liberty."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

import waves
from char import cells, constraints, corners, liberty, measure, spice
from char.errors import CharError

CASES = Path(__file__).parent / "cases"
CORNER = corners.corner("tt")
VDD = CORNER.vdd
KIT = cells.cell("sg13g2_dfrbp_1")
FLOP = cells.cell("sfg_dfrbq_1")
SLEW, LOAD = 0.1e-9, 0.01e-12
RAMP = SLEW / 0.6
LIGHT = measure.LOADS[0]
# The kit's Liberty is slower than its schematic in our benches; this band catches a factor of 2 or a swapped edge.
BAND = (0.5, 1.5)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The kit's netlist of every standard cell, under the name that the characteriser looks for."""
    source = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert source.is_file(), f"{source} is missing"
    folder = tmp_path_factory.mktemp("kit")
    (folder / "sg13g2_dfrbp_1.spice").symlink_to(source)
    return folder / "sg13g2_dfrbp_1.spice"


@pytest.fixture(scope="module")
def kit_cell():
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    return liberty.read(path).one("cell", "sg13g2_dfrbp_1")


def kit_entry(group, first, second=None):
    """A kit table at a point between its indices, linear along each axis."""
    if second is None:
        return float(np.interp(first, liberty.numbers(group.attributes["index_1"]), liberty.numbers(group.attributes["values"])))
    rows, columns, values = liberty.table(group)
    return float(np.interp(first, rows, [np.interp(second, columns, row) for row in values]))


def kit_timing(kit_cell, pin, related, timing_type):
    return next(group for group in kit_cell.one("pin", pin).all("timing")
                if group.attributes["related_pin"] == related and group.attributes["timing_type"] == timing_type)


def within_band(ours, kit):
    assert BAND[0] * kit <= ours <= BAND[1] * kit, f"{ours * 1e12:.4g} ps against the kit's {kit * 1e12:.4g} ps"


def simulate(folder, title, body, names=(), netlist=None):
    deck = "\n".join([f"* {title}", spice.header(CORNER).rstrip(), f".include {netlist}", "xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1",
                      f"vvdd vdd 0 {VDD}", "vvss vss 0 0", body, f"echo {spice.DONE}", "quit", ".endc", ".end", ""])
    text, _ = spice.run(deck, folder, "bench")
    return spice.read(text, list(names), folder / "bench.out")


def edge(start, middle, ramp=RAMP):
    return waves.edge(start, middle, ramp, VDD)


def pwl(level, *edges):
    return waves.pwl(level, VDD, *edges)


# Delay, slew, energy and capacitance against plain decks

@pytest.fixture(scope="module")
def figures(netlist, tmp_path_factory):
    """{(input, output, input edge, side, stored): figures} from the characteriser: the arcs to Q at slew 0.1 ns and
    10 fF, and every quiet edge at slew 0.1 ns and the lightest load."""
    chosen = [trial for trial in measure.trials(KIT, 1) + measure.trials(KIT, 0) if trial.slew == SLEW and trial.load == LOAD and trial.arc.output == "Q"]
    chosen += [trial for trial in measure.trials(KIT, None) if trial.slew == SLEW]
    found, _ = measure.timing(KIT, CORNER, netlist, tmp_path_factory.mktemp("figures"), 1, chosen=chosen)
    return {(arc.input, arc.output, arc.input_edge, arc.side, arc.stored): values for (arc, _, _), values in found.items()}


def figure(figures, pin, output, input_edge, **levels):
    found = [values for (name, out, way, side, stored), values in figures.items()
             if (name, out, way) == (pin, output, input_edge) and all((dict(side) | dict(stored))[key] == level for key, level in levels.items())]
    assert len(found) == 1, f"{len(found)} runs of {pin} match {levels}"
    return found[0]


# RESET_B rises at 0.5 ns with D high; CLK rises at 3 ns (Q rises); D falls at 7 ns, CLK falls at 8 ns and rises at
# 11 ns (Q falls); D rises at 15 ns, CLK falls at 16 ns and rises at 19 ns (Q rises), and RESET_B falls at 23 ns with
# CLK and D high (Q falls). Each window runs from 0.5 ns before its edge to 3.5 ns after it, and holds no other edge.
CYCLE = {"clk": pwl(0, edge(0, 3e-9), edge(1, 8e-9), edge(0, 11e-9), edge(1, 16e-9), edge(0, 19e-9)),
         "d": pwl(1, edge(1, 7e-9), edge(0, 15e-9)), "reset_b": pwl(0, edge(0, 0.5e-9), edge(1, 23e-9))}
WINDOWS = {"rise": (2.5e-9, 6.5e-9), "fall": (10.5e-9, 14.5e-9), "clear": (22.5e-9, 26.5e-9)}


@pytest.fixture(scope="module")
def cycle(netlist, tmp_path_factory):
    """Delays, slews and window energies of CYCLE, both outputs at 10 fF."""
    middle, low, high = VDD / 2, 0.2 * VDD, 0.8 * VDD
    lines = [f"v{pin} {pin} 0 {wave}" for pin, wave in CYCLE.items()] + [f"cq q 0 {LOAD}", f"cqn q_n 0 {LOAD}", f".option {measure.TIMING_OPTIONS}",
             f".meas tran rise trig v(clk) val={middle} rise=1 targ v(q) val={middle} rise=1",
             f".meas tran fall trig v(clk) val={middle} rise=2 targ v(q) val={middle} fall=1",
             f".meas tran clear trig v(reset_b) val={middle} fall=1 targ v(q) val={middle} fall=2",
             f".meas tran rising trig v(q) val={low} rise=1 targ v(q) val={high} rise=1",
             f".meas tran falling trig v(q) val={high} fall=1 targ v(q) val={low} fall=1",
             f".meas tran clearing trig v(q) val={high} fall=2 targ v(q) val={low} fall=2", ".control", "tran 1p 26.6n 0 5p"]
    names = ["rise", "fall", "clear", "rising", "falling", "clearing"]
    for name, (begin, end) in WINDOWS.items():
        lines += [f"meas tran q{source}_{name} integ i(v{source}) from={begin:.6g} to={end:.6g}" for source in ("vdd", "vss")]
        lines += [f"meas tran i{source}_{name} find i(v{source}) at={end:.6g}" for source in ("vdd", "vss")]
        names += [f"{kind}{source}_{name}" for kind in "qi" for source in ("vdd", "vss")]
    return simulate(tmp_path_factory.mktemp("cycle"), "a CLK and RESET_B cycle", "\n".join(lines), names, netlist)


def window_energy(values, name):
    span = WINDOWS[name][1] - WINDOWS[name][0]
    supplied = -(values[f"qvdd_{name}"] - values[f"ivdd_{name}"] * span)
    returned = values[f"qvss_{name}"] - values[f"ivss_{name}"] * span
    return VDD * (supplied + returned) / 2


def test_clock_to_q_against_a_meas_deck_and_the_kit(figures, cycle, kit_cell):
    rise, fall = figure(figures, "CLK", "Q", 1, D=1), figure(figures, "CLK", "Q", 1, D=0)
    assert abs(cycle["rise"] - cycle["fall"]) > 0.05 * cycle["fall"], "the two edges must differ here for a swap to show"
    assert rise["delay"] == pytest.approx(cycle["rise"], rel=0.01, abs=0)
    assert fall["delay"] == pytest.approx(cycle["fall"], rel=0.01, abs=0)
    assert rise["transition"] == pytest.approx(cycle["rising"], rel=0.01, abs=0)
    assert fall["transition"] == pytest.approx(cycle["falling"], rel=0.01, abs=0)
    arc = kit_timing(kit_cell, "Q", "CLK", "rising_edge")
    within_band(rise["delay"], 1e-9 * kit_entry(arc.one("cell_rise"), 0.1, 0.01))
    within_band(fall["delay"], 1e-9 * kit_entry(arc.one("cell_fall"), 0.1, 0.01))


def test_clear_against_a_meas_deck_and_the_kit(figures, cycle, kit_cell):
    clear = figure(figures, "RESET_B", "Q", 0, CLK=1, D=1)
    assert clear["delay"] == pytest.approx(cycle["clear"], rel=0.01, abs=0)
    assert clear["transition"] == pytest.approx(cycle["clearing"], rel=0.01, abs=0)
    within_band(clear["delay"], 1e-9 * kit_entry(kit_timing(kit_cell, "Q", "RESET_B", "clear").one("cell_fall"), 0.1, 0.01))


def test_energy_by_windows_is_shared_by_q_and_q_n(figures, cycle):
    """Each window's energy, less the two loads' CV2 over two, is twice what each output's arc is given."""
    loads = 2 * LOAD * VDD ** 2 / 2
    for name, arc in (("rise", figure(figures, "CLK", "Q", 1, D=1)), ("fall", figure(figures, "CLK", "Q", 1, D=0)),
                      ("clear", figure(figures, "RESET_B", "Q", 0, CLK=1, D=1))):
        assert 2 * arc["energy"] == pytest.approx(window_energy(cycle, name) - loads, rel=0.02, abs=0), name


def test_quiet_data_energy_by_edge(netlist, figures, tmp_path):
    """CLK low after writing 1, so that the open master takes each D edge: D falls at 3 ns and rises at 11 ns, each
    with a window from 0.5 ns before its edge to 7.5 ns after it."""
    clock = pwl(0, edge(0, 1e-9), edge(1, 2e-9, measure.QUICK / 0.6))
    lines = [f"vclk clk 0 {clock}", f"vd d 0 {pwl(1, edge(1, 3e-9), edge(0, 11e-9))}", f"vreset_b reset_b 0 {pwl(0, edge(0, 0.3e-9))}",
             f"cq q 0 {LIGHT}", f"cqn q_n 0 {LIGHT}", f".option {measure.TIMING_OPTIONS}", ".control", "tran 1p 19n 0 5p"]
    windows = {"fall": (2.5e-9, 10.5e-9), "rise": (10.5e-9, 18.5e-9)}
    names = []
    for name, (begin, end) in windows.items():
        lines += [f"meas tran q{source}_{name} integ i(v{source}) from={begin:.6g} to={end:.6g}" for source in ("vdd", "vss")]
        lines += [f"meas tran i{source}_{name} find i(v{source}) at={end:.6g}" for source in ("vdd", "vss")]
        names += [f"{kind}{source}_{name}" for kind in "qi" for source in ("vdd", "vss")]
    values = simulate(tmp_path, "quiet D edges", "\n".join(lines), names, netlist)
    energy = {}
    for name, (begin, end) in windows.items():
        supplied = -(values[f"qvdd_{name}"] - values[f"ivdd_{name}"] * (end - begin))
        returned = values[f"qvss_{name}"] - values[f"ivss_{name}"] * (end - begin)
        energy[name] = VDD * (supplied + returned) / 2
    fall, rise = figure(figures, "D", "", 0, CLK=0, RESET_B=1, Q=1), figure(figures, "D", "", 1, CLK=0, RESET_B=1, Q=1)
    assert rise["energy"] == pytest.approx(energy["rise"], rel=0.02, abs=0)
    assert fall["energy"] == pytest.approx(energy["fall"], rel=0.02, abs=0)
    closed = figure(figures, "D", "", 1, CLK=1, RESET_B=1, Q=1)["energy"]
    assert rise["energy"] > 1.5 * closed, "D must cost more with the master open for a swapped CLK level to show"


@pytest.mark.parametrize("pin, others, rising", [("D", {"clk": 1, "reset_b": 1}, 1), ("CLK", {"d": 0, "reset_b": 0}, 0),
                                                 ("RESET_B", {"clk": 0, "d": 0}, 1)])
def test_capacitance_against_a_constant_current(netlist, figures, tmp_path, pin, others, rising):
    """9 uA swings the pin in 0.2 to 0.6 ns; 10 Mohm holds it at its rail in DC."""
    amperes, ohms = 9e-6, 1e7
    rail, sign = (0, 1) if rising else (VDD, -1)
    node = pin.lower()
    values = simulate(tmp_path, "capacitance by a constant current", "\n".join([
        f"rhold {node} rail {ohms}", f"vrail rail 0 {rail}", f"iin 0 {node} pwl(0 0 100p 0 101p {sign * amperes})",
        *(f"v{other} {other} 0 {VDD * level}" for other, level in others.items()), f"cq q 0 {LIGHT}", f"cqn q_n 0 {LIGHT}",
        f".option {measure.TIMING_OPTIONS}", ".control", "tran 1p 2n 0 2p",
        f"meas tran reach when v({node})={VDD - rail} {('fall', 'rise')[rising]}=1",
        f"meas tran lost integ v({node}) from=101p to=reach"]), ["reach", "lost"], netlist)
    held = (values["lost"] - rail * (values["reach"] - 101e-12)) / ohms
    farads = (amperes * (values["reach"] - 100.5e-12) - sign * held) / VDD
    levels = {name.upper(): level for name, level in others.items()}
    side = next(values for (name, _, way, side, stored), values in figures.items()
                if (name, way) == (pin, rising) and all(dict(side)[key] == level for key, level in levels.items()))
    assert side["capacitance"] == pytest.approx(farads, rel=0.02, abs=0)
    assert 1e-15 < farads < 6e-15


def test_pin_capacitance_against_the_kit(figures, kit_cell):
    for pin in ("D", "CLK"):
        ours = np.mean([values["capacitance"] for (name, *_), values in figures.items() if name == pin])
        kit = 1e-12 * float(kit_cell.one("pin", pin).attributes["capacitance"])
        assert BAND[0] * kit <= ours <= BAND[1] * kit, f"{pin}: {ours * 1e15:.3g} fF against the kit's {kit * 1e15:.3g} fF"


def test_leakage_of_each_stored_state_against_nodesets(netlist, tmp_path):
    """Each state in its own copy, held by nodesets on the kit flip-flop's slave (net5, which is Q) and master (net4,
    which is D while CLK is low, and 0 under clear)."""
    found, _ = measure.leakage(KIT, CORNER, netlist, tmp_path / "cell")
    lines = ["* leakage by nodesets", spice.header(CORNER).rstrip(), f".include {netlist}"]
    names = []
    for at, levels in enumerate(cells.stored_states(KIT)):
        master = levels["Q"] if levels["CLK"] else levels["D"] * levels["RESET_B"]
        lines += [f"x{at} q{at} qn{at} c{at} d{at} r{at} p{at} 0 sg13g2_dfrbp_1", f"vp{at} p{at} 0 {VDD}"]
        lines += [f"v{pin}{at} {pin}{at} 0 {VDD * levels[name]}" for pin, name in (("c", "CLK"), ("d", "D"), ("r", "RESET_B"))]
        lines += [f".nodeset v(x{at}.net5)={VDD * levels['Q']} v(x{at}.net2)={VDD * (1 - levels['Q'])} "
                  f"v(x{at}.net4)={VDD * master} v(x{at}.net6)={VDD * (1 - master)}"]
        names.append(f"alone{at}")
    lines += [f".option {measure.LEAKAGE_OPTIONS}", ".control", "op"]
    for at, levels in enumerate(cells.stored_states(KIT)):
        lines += [f"let alone{at} = -({VDD} * i(vp{at}) + " + " + ".join(f"{VDD * levels[name]} * i(v{pin}{at})" for pin, name in
                                                                          (("c", "CLK"), ("d", "D"), ("r", "RESET_B"))) + ")", f"print alone{at}"]
    text, _ = spice.run("\n".join(lines + [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]), tmp_path / "alone", "alone")
    alone = spice.read(text, names)
    expected = {cells.when(levels): alone[f"alone{at}"] for at, levels in enumerate(cells.stored_states(KIT))}
    assert dict(found) == pytest.approx(expected, rel=0.01, abs=0)
    assert expected["!CLK&!D&RESET_B&Q&!Q_N"] > 1.1 * expected["!CLK&!D&RESET_B&!Q&Q_N"], "the stored levels must differ for a swap to show"


# Constraints, against their own definition and the kit

def one_point(netlist, tmp_path, name, slew=SLEW):
    """(the table's entry, the greatest offset at which the characteriser saw the cell fail), at one slew."""
    item = constraints.constraint(KIT, name)
    values, record, _ = constraints.table(KIT, CORNER, netlist, tmp_path / name, item, slews=(slew,))
    value = float(np.max(values))
    failing = max(point["failing_s"] for point in record if point["working_s"] == value)
    assert value - failing < 4e-12
    return value, failing


def watch(tmp_path, netlist, title, clock, data, clear, end):
    """Q's time and volts in one plain run, with both outputs at the constraint benches' load."""
    simulate(tmp_path, title, "\n".join([f"vclk clk 0 {clock}", f"vd d 0 {data}", f"vreset_b reset_b 0 {clear}", f"cq q 0 {LIGHT}",
                                          f"cqn q_n 0 {LIGHT}", ".option klu method=gear reltol=1e-4", ".control", "set wr_singlescale",
                                          f"tran 1p {end:.6g} 0 5p", "wrdata q.txt v(q)"]), netlist=netlist)
    found = np.loadtxt(tmp_path / "q.txt")
    return found[:, 0], found[:, 1]


def last_crossing(time, volts, rising, after=0.0):
    time, volts = time[time >= after], volts[time >= after]
    over = (volts - VDD / 2) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at[-1]] + (time[at[-1] + 1] - time[at[-1]]) * over[at[-1]] / (over[at[-1]] - over[at[-1] + 1]) if len(at) else np.inf


def delay_to(tmp_path, netlist, name, clock, data, clear, origin, level):
    """Q's delay from origin to its last crossing towards level, or inf where it does not end there."""
    time, volts = watch(tmp_path / name, netlist, name, clock, data, clear, origin + 1.5e-9)
    ends = abs(volts[-1] - VDD * level) < 0.1 * VDD
    return last_crossing(time, volts, level, origin - 1e-9) - origin if ends else np.inf


# Q is written to 1 by a CLK pulse at 1.5 ns, D high, RESET_B having risen at 0.5 ns; each race starts at TICK.
TICK = 5e-9
QUICK = measure.QUICK / 0.6
WRITE_ONE = [edge(0, 1.5e-9, QUICK), edge(1, 3e-9, QUICK)]
RELEASE = pwl(0, edge(0, 0.5e-9, QUICK))


@pytest.mark.parametrize("edge_of_d", [1, 0])
def test_setup_against_single_runs_and_the_kit(netlist, tmp_path, kit_cell, edge_of_d):
    """2 ps later than the table, CLK to Q is no more than 10% later than with D moving 2 ns ahead of CLK; 2 ps
    earlier than the last failure the search saw, it is later than that, or Q never turns."""
    setup, failing = one_point(netlist, tmp_path, f"setup_{('fall', 'rise')[edge_of_d]}")
    old = 1 - edge_of_d

    def delay(offset):
        clock = pwl(0, *WRITE_ONE * old, edge(0, TICK))
        data = pwl(old, edge(old, TICK - offset))
        return delay_to(tmp_path, netlist, f"setup{offset:.4g}", clock, data, RELEASE, TICK, edge_of_d)

    unhindered = delay(2e-9)
    assert delay(setup + 2e-12) <= 1.1 * unhindered < delay(failing - 2e-12)
    table = kit_timing(kit_cell, "D", "CLK", "setup_rising").one(("fall", "rise")[edge_of_d] + "_constraint")
    within_band(setup, 1e-9 * kit_entry(table, 0.1, 0.1))


def test_hold_against_single_runs(netlist, tmp_path):
    """D falls after CLK rises on a stored 0: 2 ps later than the table, CLK to Q is no more than 10% later than with D
    falling 2 ns after CLK; 2 ps earlier than the last failure, it is later than that, or Q never takes 1."""
    hold, failing = one_point(netlist, tmp_path, "hold_fall")

    def delay(offset):
        clock, data = pwl(0, edge(0, TICK)), pwl(1, edge(1, TICK + offset))
        return delay_to(tmp_path, netlist, f"hold{offset:.4g}", clock, data, RELEASE, TICK, 1)

    unhindered = delay(2e-9)
    assert delay(hold + 2e-12) <= 1.1 * unhindered < delay(failing - 2e-12)
    assert hold < 0


def test_recovery_against_single_runs_and_the_kit(netlist, tmp_path, kit_cell):
    """D high: 2 ps later than the table, CLK to Q is no more than 10% later than with RESET_B rising 2 ns ahead of
    CLK; 2 ps earlier than the last failure, later than that, or Q stays at 0."""
    recovery, failing = one_point(netlist, tmp_path, "recovery_rise")

    def delay(offset):
        clock, clear = pwl(0, edge(0, TICK)), pwl(0, edge(0, TICK - offset))
        return delay_to(tmp_path, netlist, f"recovery{offset:.4g}", clock, pwl(1), clear, TICK, 1)

    unhindered = delay(2e-9)
    assert delay(recovery + 2e-12) <= 1.1 * unhindered < delay(failing - 2e-12)
    within_band(recovery, 1e-9 * kit_entry(kit_timing(kit_cell, "RESET_B", "CLK", "recovery_rising").one("rise_constraint"), 0.1, 0.1))


def test_removal_against_single_runs(netlist, tmp_path):
    """D high and Q cleared: 2 ps later than the table, Q strays less than 10% of the supply beyond its stray with
    RESET_B rising 2 ns after CLK; 2 ps earlier than the last failure, more."""
    removal, failing = one_point(netlist, tmp_path, "removal_rise")

    def stray(offset):
        clock, clear = pwl(0, edge(0, TICK)), pwl(0, edge(0, TICK + offset))
        time, volts = watch(tmp_path / f"removal{offset:.4g}", netlist, "removal", clock, pwl(1), clear, TICK + max(offset, 0) + 1.5e-9)
        return np.max(np.abs(volts)) / VDD

    far = stray(2e-9)
    assert stray(removal + 2e-12) <= far + 0.1 < stray(failing - 2e-12)
    assert removal < 0


@pytest.mark.parametrize("name", ["pulse_clk_high", "pulse_clk_low", "pulse_reset_b_low"])
def test_pulse_widths_against_single_runs(netlist, tmp_path, name):
    """With 30 ps slews, a pulse 2 ps longer than the table does what it must no more than 10% later than a pulse of
    2 ns, at both levels at stake; 2 ps shorter than the last failure the search saw, one of them is later than
    that or never does it."""
    slew = 0.03e-9
    width, failing = one_point(netlist, tmp_path, name, slew)
    ramp = slew / 0.6
    late = {}
    for level in (1, 0):
        def delay(length):
            if name == "pulse_clk_high":
                clock, data, origin = pwl(0, *WRITE_ONE * (1 - level), edge(0, TICK, ramp), edge(1, TICK + length, ramp)), pwl(level), TICK
            elif name == "pulse_clk_low":
                clock = pwl(0, *WRITE_ONE * (1 - level), edge(0, 4e-9, QUICK), edge(1, TICK, ramp), edge(0, TICK + length, ramp))
                data, origin = pwl(1 - level, edge(1 - level, 4.2e-9, QUICK)), TICK + length
            else:
                clock, data, origin = pwl(0, edge(0, 1.5e-9, QUICK), *[edge(1, 3e-9, QUICK)] * (1 - level)), pwl(1), TICK
            clear = pwl(0, edge(0, 0.5e-9, QUICK), *[edge(1, TICK, ramp), edge(0, TICK + length, ramp)] * (name == "pulse_reset_b_low"))
            target = 0 if name == "pulse_reset_b_low" else level
            return delay_to(tmp_path, netlist, f"{name}{level}{length:.4g}", clock, data, clear, origin, target)

        unhindered = delay(2e-9)
        late[level] = (delay(width + 2e-12) <= 1.1 * unhindered, delay(failing - 2e-12) > 1.1 * unhindered)
    assert all(works for works, _ in late.values())
    assert any(fails for _, fails in late.values())


# Cells that are wrong, and inputs that are missing

def wrapped(tmp_path, netlist, instance):
    """A netlist of the kit flip-flop's block and an sfg_dfrbq_1 made of it by the instance line."""
    text = netlist.read_text()
    block = re.search(r"(?ims)^\.subckt\s+sg13g2_dfrbp_1\s.*?^\.ends\b[^\n]*", text)[0]
    path = tmp_path / "sfg_dfrbq_1.spice"
    path.write_text("\n".join([block, ".subckt sfg_dfrbq_1 CLK D RESET_B Q VDD VSS", instance, ".ends sfg_dfrbq_1", ""]))
    return path


def test_flop_that_never_captures_fails_loudly(tmp_path):
    item = constraints.constraint(FLOP, "setup_rise")
    with pytest.raises(CharError, match="never takes its new level"):
        constraints.table(FLOP, CORNER, CASES / "sfg_dfrbq_1_stuck.spice", tmp_path / "setup", item, slews=(SLEW,))
    arc = next(arc for arc in cells.arcs(FLOP) if arc.input == "CLK" and arc.output_edge == 1)
    with pytest.raises(CharError, match="measurement delay0 failed"):
        measure.timing(FLOP, CORNER, CASES / "sfg_dfrbq_1_stuck.spice", tmp_path / "rise", 1, chosen=[measure.Trial(arc, SLEW, LOAD, tuple(
            tuple(vector.items()) for vector in cells.approach(FLOP, arc)))])


def test_flop_that_ignores_its_clear_fails_loudly(netlist, tmp_path):
    path = wrapped(tmp_path, netlist, "x0 Q qn CLK D VDD VDD VSS sg13g2_dfrbp_1")
    arc = next(arc for arc in cells.arcs(FLOP) if arc.input == "RESET_B")
    trial = measure.Trial(arc, SLEW, LOAD, tuple(tuple(vector.items()) for vector in cells.approach(FLOP, arc)))
    with pytest.raises(CharError, match="measurement delay0 failed"):
        measure.timing(FLOP, CORNER, path, tmp_path / "clear", 0, chosen=[trial])
    item = constraints.constraint(FLOP, "removal_rise")
    with pytest.raises(CharError, match="does not keep its level"):
        constraints.table(FLOP, CORNER, path, tmp_path / "removal", item, slews=(SLEW,))


def test_flop_without_its_clear_port_is_refused(netlist, tmp_path):
    path = wrapped(tmp_path, netlist, "x0 Q qn CLK D VDD VDD VSS sg13g2_dfrbp_1")
    path.write_text(path.read_text().replace(".subckt sfg_dfrbq_1 CLK D RESET_B Q VDD VSS", ".subckt sfg_dfrbq_1 CLK D Q VDD VSS"))
    with pytest.raises(CharError, match="lacks the ports RESET_B"):
        measure.leakage(FLOP, CORNER, path, tmp_path / "leakage")
    with pytest.raises(CharError, match="lacks the ports RESET_B"):
        constraints.table(FLOP, CORNER, path, tmp_path / "setup", constraints.constraint(FLOP, "setup_rise"), slews=(SLEW,))


def test_kit_flop_on_a_wrong_kit_is_refused(netlist, tmp_path):
    with pytest.raises(CharError, match="'nokit' is not supported"):
        measure.leakage(KIT, CORNER, netlist, tmp_path, kit="nokit")
