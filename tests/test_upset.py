import math
import pathlib
import types

import pytest

from study import upset
from study.upset import Strike, UpsetError

VDD = 1.2


# the pulse

def test_pulse_holds_its_charge_against_the_double_exponential_by_hand():
    # The double exponential Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr)) has the area Q (tf - tr) / (tf - tr) = Q,
    # and its tail past 12 fall times holds Q exp(-12), 6 ppm of it.
    charge = 37e-15
    points = upset.pulse(charge)
    assert upset.area(points) == pytest.approx(charge, rel=0.01)
    exact = charge * (1 - math.exp(-12))
    assert upset.area(points) == pytest.approx(exact, rel=0.01)


def test_pulse_peaks_where_the_double_exponential_peaks():
    charge, rise, fall = 100e-15, upset.RISE, upset.FALL
    peak_time = rise * fall / (fall - rise) * math.log(fall / rise)
    peak = charge / (fall - rise) * (math.exp(-peak_time / fall) - math.exp(-peak_time / rise))
    points = upset.pulse(charge)
    time, current = max(points, key=lambda point: point[1])
    assert time == pytest.approx(peak_time, rel=1e-6)
    assert current == pytest.approx(peak, rel=0.05)
    assert points[0] == (0.0, 0.0) and points[-1][1] == 0.0
    assert points[-1][0] == pytest.approx(12 * fall)


def test_pulse_scales_with_its_charge():
    small, large = upset.pulse(10e-15), upset.pulse(20e-15)
    assert [t for t, _ in small] == [t for t, _ in large]
    assert all(b == pytest.approx(2 * a) for (_, a), (_, b) in zip(small, large))


@pytest.mark.parametrize("charge, rise, fall", [(0, 1e-13, 3e-12), (-1e-15, 1e-13, 3e-12), (1e-15, 3e-12, 1e-13), (float("nan"), 1e-13, 3e-12)])
def test_a_bad_pulse_is_refused(charge, rise, fall):
    with pytest.raises(UpsetError):
        upset.pulse(charge, rise, fall)


# junctions and sense

NETLIST = """* made-up cell
.subckt cell D GATE Q VDD VSS
X0 y a xn VSS sg13_lv_nmos w=0.5u l=0.13u
X1 xn b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 y a xp VDD sg13_lv_pmos w=0.76u l=0.13u
X3 xp b VDD VDD sg13_lv_pmos w=0.76u l=0.13u
X4 Q y VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u
C0 y 0 1f
.ends cell
"""


def test_junctions_of_each_net():
    kinds = upset.junctions(NETLIST, "cell")
    assert kinds["y"] == {"n", "p"}
    assert kinds["xn"] == {"n"} and kinds["xp"] == {"p"}
    assert upset.internal(kinds, upset.PORTS) == ["xn", "xp", "y"]


def test_a_device_that_is_no_mos_fails():
    with pytest.raises(UpsetError, match="no sg13 MOS"):
        upset.junctions(NETLIST.replace("X4 Q y VSS VSS sg13_lv_nmos", "X4 Q y VSS VSS sg13_xx_nmos"), "cell")


def test_a_missing_subcircuit_fails():
    with pytest.raises(UpsetError, match="no .subckt other"):
        upset.junctions(NETLIST, "other")


@pytest.mark.parametrize("kinds, level, want", [
    ({"n", "p"}, 1, "down"), ({"n", "p"}, 0, "up"),      # both kinds: against the level
    ({"n"}, 0, "down"), ({"n"}, 1, "down"),              # NMOS stack node: only what an n+ drain collects
    ({"p"}, 1, "up"), ({"p"}, 0, "up"),                  # PMOS stack node: only what a p+ drain collects
])
def test_sense_follows_the_junction(kinds, level, want):
    assert upset.sense(kinds, level) == want


def test_sense_needs_a_level_where_both_junctions_meet():
    with pytest.raises(UpsetError):
        upset.sense({"n", "p"}, None)
    with pytest.raises(UpsetError):
        upset.sense(set(), 1)


# judgement

LATCH = upset.Latch("cell", {"a": 1, "b": 0}, write_ns=1.0, settle_ns=1.0, watch_ns=1.0)


def values(stored, after=None, before=None, charges=None, slots=1):
    """Printed figures of a run in which every node sat at its rail, with some moved."""
    found = {}
    for slot in range(slots):
        for node in LATCH.judged:
            level = VDD * LATCH.level(node, stored)
            found[f"b{slot}_{node.lower()}"] = (before or {}).get((slot, node), level)
            found[f"a{slot}_{node.lower()}"] = (after or {}).get((slot, node), level)
        for k in range(2):
            found[f"q{slot}_{k}"] = (charges or {}).get((slot, k), 50e-15)
    return found


def test_a_single_strike_that_leaves_a_node_off_its_rail_upsets():
    strikes = [Strike(("a",), 50), Strike(("a",), 50)]
    found = upset.judged(LATCH, values(1, after={(0, "b"): 0.13 * VDD, (1, "b"): 0.09 * VDD}, slots=2), strikes, 1, VDD)
    assert [outcome.upset for outcome in found] == [True, False]
    assert found[0].off == ("b",)


def test_a_pair_upsets_only_when_q_is_wrong():
    strikes = [Strike(("a", "b"), 50), Strike(("a", "b"), 50)]
    moved = {(0, "b"): VDD, (1, "Q"): 0.8 * VDD}
    found = upset.judged(LATCH, values(1, after=moved, slots=2), strikes, 1, VDD)
    assert [outcome.upset for outcome in found] == [False, True]


@pytest.mark.parametrize("strike", [Strike(("a",), 50), Strike(("a", "b"), 50)], ids=["single", "pair"])
def test_a_latch_not_holding_before_the_strike_is_upset_by_any_charge(strike):
    rail = VDD * LATCH.level("b", 0)
    moved = values(0, before={(0, "b"): abs(rail - 0.11 * VDD)}, slots=2)
    found = upset.judged(LATCH, moved, [strike, strike], 0, VDD)
    assert [outcome.upset for outcome in found] == [True, False]
    assert found[0].off == ("b",)


def test_a_node_just_inside_its_rail_before_the_strike_holds():
    rail = VDD * LATCH.level("b", 0)
    found = upset.judged(LATCH, values(0, before={(0, "b"): abs(rail - 0.09 * VDD)}), [Strike(("a",), 50)], 0, VDD)
    assert [outcome.upset for outcome in found] == [False]


def test_a_node_beyond_its_rail_before_the_strike_counts_too():
    rail = VDD * LATCH.level("a", 1)
    found = upset.judged(LATCH, values(1, before={(0, "a"): rail + 0.11 * VDD if rail else -0.11 * VDD}), [Strike(("b",), 50)], 1, VDD)
    assert found[0].upset and found[0].off == ("a",)


@pytest.mark.parametrize("delivered", [49.45e-15, 50.55e-15, -50.55e-15])
def test_a_strike_that_delivers_another_charge_fails(delivered):
    with pytest.raises(UpsetError, match="delivered"):
        upset.judged(LATCH, values(1, charges={(0, 0): delivered}), [Strike(("a",), 50)], 1, VDD)


@pytest.mark.parametrize("delivered", [49.55e-15, -50.45e-15])
def test_a_strike_within_one_percent_of_its_charge_is_judged(delivered):
    upset.judged(LATCH, values(1, charges={(0, 0): delivered}), [Strike(("a",), 50)], 1, VDD)


def test_a_missing_printed_value_fails():
    found = values(1)
    del found["a0_b"]
    with pytest.raises(KeyError):
        upset.judged(LATCH, found, [Strike(("a",), 50)], 1, VDD)


def test_reading_ngspice_output_is_strict(tmp_path):
    from char import spice
    good = "q0_0 = 5.0e-14\nb0_q = 1.2\n" + spice.DONE + "\n"
    assert upset.spice.read(good, ["q0_0", "b0_q"]) == {"q0_0": 5e-14, "b0_q": 1.2}
    with pytest.raises(spice.CharError, match="missing"):
        spice.read(good, ["q0_0", "a0_q"])
    with pytest.raises(spice.CharError, match="finite"):
        spice.read(good.replace("1.2", "nan"), ["b0_q"])
    with pytest.raises(spice.CharError):
        spice.read("q0_0 = 5.0e-14\n", ["q0_0"])


# ladder, bisection and least picks

def search(upsets_from):
    """Run the search against a net that upsets at upsets_from fC and above; returns (critical charge, strikes)."""
    results = {}
    while (charge := upset.next_charges(results)) is not None:
        assert charge not in results
        results[charge] = charge >= upsets_from
    return upset.critical(results), sorted(results)


def test_a_net_that_holds_at_the_top_is_struck_once():
    assert search(1000) == (100.0, [100])


def test_a_net_that_upsets_just_under_100_fc_misses():
    charge, struck = search(100)
    assert charge == 99.0 and charge < 100
    assert 99 in struck and 100 in struck


@pytest.mark.parametrize("threshold", [1.5, 3, 7, 13, 37, 64])
def test_bisection_ends_within_one_fc_below_the_threshold(threshold):
    charge, _ = search(threshold)
    assert threshold - 1 <= charge < threshold


def test_a_net_that_upsets_at_every_charge_reads_zero():
    assert search(0)[0] == 0.0


def test_an_unfinished_search_is_no_figure():
    with pytest.raises(UpsetError, match="not finished"):
        upset.critical({100: True})
    with pytest.raises(UpsetError, match="never struck"):
        upset.critical({50: False})


def test_least_picks_the_lower_in_either_order():
    assert upset.least({"a": 12.0, "b": 40.0}) == ("a", 12.0)
    assert upset.least({"a": 40.0, "b": 12.0}) == ("b", 12.0)
    with pytest.raises(UpsetError):
        upset.least({})


def found(latch, stored, item, charge, when="hold"):
    return upset.Found(latch, stored, item, charge, (), when)


def every(charges):
    entries = [found("sfg_dlhq_1", stored, ("n1",), 100.0) for stored in (0, 1)]
    entries += [found("sfg_dlhq_1", stored, pair, 100.0) for stored in (0, 1) for pair in upset.PAIRS + (upset.UNPROTECTED,)]
    entries += [found("sfg_dlhq_1", stored, ("qs",), 100.0) for stored in (0, 1)]
    entries += [found("sg13g2_dlhq_1", stored, ("qint",), 6.0) for stored in (0, 1)]
    for entry in entries:
        entry.critical_fc = charges.get((entry.stored, entry.item), entry.critical_fc)
    entries += [found("sfg_dlhq_1", stored, item, charges.get(("window", stored, item), 100.0), "window")
                for stored in (0, 1) for item in upset.WINDOW_NETS]
    return entries


def test_figures_take_the_least_over_nets_and_stored_values_in_either_order():
    one, _ = upset.figures(every({(0, ("qs",)): 40.0, (1, ("n1",)): 60.0}), {0: None, 1: 3e-6})
    two, setters = upset.figures(every({(1, ("qs",)): 40.0, (0, ("n1",)): 60.0}), {0: 3e-6, 1: None})
    assert one["dlhq_snu_qcrit_fc"] == two["dlhq_snu_qcrit_fc"] == 40.0
    assert one["dlhq_qs_qcrit_fc"] == 40.0
    assert setters["dlhq_snu_qcrit_fc"].item == ("qs",) and setters["dlhq_snu_qcrit_fc"].stored == 1
    assert one["dlhq_n1_n2_safe_us"] == two["dlhq_n1_n2_safe_us"] == pytest.approx(3.0)
    assert one["kit_dlhq_qcrit_fc"] == 6.0


def test_pairs_do_not_count_as_single_strikes_and_the_unprotected_pair_gates_nothing():
    values, _ = upset.figures(every({(0, ("n3b", "qb")): 2.0, (1, ("n1", "n2")): 30.0}), {0: None, 1: None})
    assert values["dlhq_snu_qcrit_fc"] == 100.0
    assert values["dlhq_dnu_qcrit_fc"] == 30.0
    assert values["dlhq_n3b_qb_qcrit_fc"] == 2.0
    assert values["dlhq_n1_n2_safe_us"] == upset.SAFE_WINDOW_US


def test_window_strikes_give_their_own_least_in_either_order_and_leave_dlhq_snu_alone():
    one, setters = upset.figures(every({("window", 0, ("n1",)): 10.0, ("window", 1, ("n3",)): 16.0}), {0: None, 1: None})
    two, _ = upset.figures(every({("window", 0, ("n1",)): 16.0, ("window", 1, ("n3",)): 10.0}), {0: None, 1: None})
    assert one["dlhq_window_qcrit_fc"] == two["dlhq_window_qcrit_fc"] == 10.0
    assert setters["dlhq_window_qcrit_fc"].item == ("n1",) and setters["dlhq_window_qcrit_fc"].when == "window"
    assert one["dlhq_snu_qcrit_fc"] == two["dlhq_snu_qcrit_fc"] == 100.0


def test_figures_without_the_window_strikes_fail():
    entries = [entry for entry in every({}) if entry.when == "hold"]
    with pytest.raises(UpsetError):
        upset.figures(entries, {0: None, 1: None})


def test_the_window_strike_falls_before_the_late_close_and_is_watched_past_it():
    data, gate, hit, judge = upset.timeline(upset.WINDOW, 0, 1, 1.08)
    fall = gate[-1][0] - upset.RAMP_NS * 1e-9
    assert hit - fall == pytest.approx(0.6e-9) and judge - fall > 4.5e-9


def test_figures_without_the_safe_watch_fail():
    with pytest.raises(UpsetError, match="both stored values"):
        upset.figures(every({}), {0: None})


# how long Q stays right

def test_safe_time_is_the_first_crossing_after_the_strike(tmp_path):
    path = tmp_path / "safe.txt"
    path.write_text("0 1.2\n1e-9 1.2\n2e-6 0.7\n3e-6 0.5\n4e-6 0.1\n2.1e-5 0.0\n")
    assert upset.safe_time(path, 1e-9, 2.1e-5, 1, VDD) == pytest.approx(3e-6 - 1e-9)
    path.write_text("0 1.2\n1e-9 1.2\n2.1e-5 1.19\n")
    assert upset.safe_time(path, 1e-9, 2.1e-5, 1, VDD) is None


@pytest.mark.parametrize("text", ["", "0 1.2\n", "0 1.2\n1e-9 x\n", "0 1.2\n5e-6 1.2\n", "0 1.2 3\n2.1e-5 1.2 3\n", "0 nan\n2.1e-5 1.2\n"])
def test_a_garbled_safe_watch_fails(tmp_path, text):
    path = tmp_path / "safe.txt"
    path.write_text(text)
    with pytest.raises(UpsetError):
        upset.safe_time(path, 1e-9, 2.1e-5, 1, VDD)


class Watches:
    """Stands in for the safe watch's deck and ngspice: each run fails with the next of failures, or passes."""

    def __init__(self, failures):
        self.failures, self.steps = list(failures), []

    def deck(self, *arguments):
        self.steps.append(arguments[-1])
        return f"tran {arguments[-1]}", 1e-9, 2.1e-5

    def simulate(self, text, wanted, folder, stem):
        if self.failures:
            raise UpsetError(self.failures.pop(0))
        return {}, 2.0


def watched(monkeypatch, failures):
    watches = Watches(failures)
    monkeypatch.setattr(upset, "safe_deck", watches.deck)
    monkeypatch.setattr(upset, "simulate", watches.simulate)
    bench = types.SimpleNamespace(netlist=pathlib.Path("cell.spice"), ports=upset.PORTS, senses={}, folder=pathlib.Path("."))
    return watches, lambda: upset.safe_run(upset.HARDENED, "header.spice", bench, 1, VDD)


STALL = "ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 6.3676e-06"


def test_a_safe_watch_that_stalls_once_runs_again_at_half_the_step(monkeypatch):
    watches, run = watched(monkeypatch, [STALL])
    assert run() == (2.0, 1e-9, 2.1e-5)
    assert watches.steps == [upset.SAFE_STEP, upset.SAFE_STEP / 2]


def test_a_safe_watch_that_stalls_twice_or_fails_otherwise_fails(monkeypatch):
    _, run = watched(monkeypatch, [STALL, STALL])
    with pytest.raises(UpsetError, match="Timestep too small"):
        run()
    watches, run = watched(monkeypatch, ["ngspice exited with 1"])
    with pytest.raises(UpsetError, match="exited"):
        run()
    assert watches.steps == [upset.SAFE_STEP]


def test_a_missing_safe_watch_fails(tmp_path):
    with pytest.raises(UpsetError, match="missing"):
        upset.safe_time(tmp_path / "none.txt", 1e-9, 2.1e-5, 1, VDD)


# the deck

def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def sources(text, name):
    import re
    words = re.search(rf"(?m)^{name} \S+ \S+ pwl\((.*)\)$", text)[1].split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    return points


@pytest.mark.parametrize("stored", [0, 1])
def test_every_slot_writes_the_stored_value_and_holds_with_d_at_the_other(tmp_path, stored):
    strikes = [Strike(("a",), 20)] * 3
    text, _ = upset.deck(LATCH, "h.sp", tmp_path / "n.sp", list(upset.PORTS), strikes, {"a": "down"}, stored, VDD)
    data, gate = sources(text, "vd"), sources(text, "vgate")
    for slot in range(3):
        start = slot * LATCH.slot_ns * 1e-9
        rise = start + (upset.LEAD_NS + upset.RAMP_NS) * 1e-9
        fall = start + (upset.LEAD_NS + LATCH.write_ns) * 1e-9
        _, _, hit, judge = upset.timeline(LATCH, slot, stored, VDD)
        for time in (rise, (rise + fall) / 2, fall):
            assert level_at(gate, time) == pytest.approx(VDD)
            assert level_at(data, time) == pytest.approx(VDD * stored)
        for time in (hit, judge - 1e-12):
            assert level_at(gate, time) == pytest.approx(0)
            assert level_at(data, time) == pytest.approx(VDD * (1 - stored))


def test_deck_strikes_each_net_in_its_own_slot_with_its_sense(tmp_path):
    strikes = [Strike(("a",), 20), Strike(("a", "b"), 30)]
    text, wanted = upset.deck(LATCH, "h.sp", tmp_path / "n.sp", list(upset.PORTS), strikes, {"a": "down", "b": "up"}, 1, VDD)
    assert "is0_0 s0_0 0 pwl(" in text          # down: from the net to ground
    assert "is1_1 0 s1_1 pwl(" in text          # up: from ground into the net
    assert "vs1_0 xdut.a s1_0 0" in text
    assert {"q0_0", "q1_0", "q1_1", "a0_q", "b1_b"} <= set(wanted)
    slot = LATCH.slot_ns * 1e-9
    _, _, hit, judge = upset.timeline(LATCH, 1, 1, VDD)
    assert slot < hit < judge <= 2 * slot


# a second simulation with ngspice's own EXP source

class ExpBench(upset.Bench):
    """The bench with each strike given as ngspice's EXP source and a fine time step over the whole run."""

    def run(self, strikes, watched=()):
        import re
        text, wanted = upset.deck(self.latch, self.header, self.netlist.resolve(), self.ports, strikes, self.senses,
                                  self.stored, self.vdd, watched)
        for slot, strike in enumerate(strikes):
            _, _, hit, _ = upset.timeline(self.latch, slot, self.stored, self.vdd)
            peak = strike.charge_fc * 1e-15 / (upset.FALL - upset.RISE)
            for k in range(len(strike.nets)):
                source = f"exp(0 {peak:.9g} {hit:.12g} {upset.RISE:.6g} {hit:.12g} {upset.FALL:.6g})"
                text, count = re.subn(rf"(?m)^(is{slot}_{k} \S+ \S+) pwl\(.*\)$", lambda match: f"{match[1]} {source}", text)
                assert count == 1
        text, count = re.subn(r"(?m)^tran .*$", f"tran 0.05p {(len(strikes) * self.latch.slot_ns + upset.LEAD_NS) * 1e-9:.12g} 0 0.2p", text)
        assert count == 1
        values, seconds = upset.simulate(text, wanted, self.folder, f"exp{self.runs}")
        self.runs += 1
        self.seconds += seconds
        return values


def test_a_critical_charge_agrees_with_the_exp_source_at_a_fine_step(tmp_path, monkeypatch):
    from pathlib import Path

    from char import corners, spice
    netlist = Path(__file__).resolve().parent.parent / "build/extracted/sg13g2_dlhq_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; make extracts the kit latch before the tests run"
    corner = corners.corner("tt")
    (tmp_path / ".spiceinit").write_text(spice.startup())
    header = tmp_path / "header.sp"
    header.write_text(spice.header(corner))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    latch = upset.Latch("sg13g2_dlhq_1", upset.KIT.storage, write_ns=1.0, settle_ns=1.0, watch_ns=2.0)
    bench = upset.Bench(latch, header, netlist, 1, corner.vdd, tmp_path / "pwl")
    bench.read_senses()
    results = bench.search([("qint",)])[("qint",)]
    charge = upset.critical({charge: outcome.upset for charge, outcome in results.items()})
    assert 2 <= charge <= 20

    # The EXP source must hold two thirds of that charge and be upset by half again the least charge that upset.
    check = ExpBench(latch, header, netlist, 1, corner.vdd, tmp_path / "exp")
    check.senses = bench.senses
    strikes = [upset.Strike(("qint",), round(charge * 2 / 3, 3)), upset.Strike(("qint",), round((charge + 1) * 1.5, 3))]
    outcomes = upset.judged(latch, check.run(strikes), strikes, 1, corner.vdd)
    assert [outcome.upset for outcome in outcomes] == [False, True]


# the report's table

def record(entries):
    return {"found": [{"latch": latch, "stored": stored, "item": list(item), "critical_fc": charge, "flipped": list(flipped)}
                      for latch, stored, item, charge, flipped in entries]}


def test_table_gives_each_net_a_row_and_each_corner_and_value_a_column():
    tt = record([("sfg_dlhq_1", 0, ("qb",), 45.0, ("n3b", "qb")), ("sfg_dlhq_1", 1, ("qb",), 100.0, ()),
                 ("sfg_dlhq_1", 0, ("n1", "qb"), 32.0, ("Q",))])
    ss = record([("sfg_dlhq_1", 0, ("qb",), 37.0, ("n3b",))])
    text = upset.table({"tt": tt, "ss": ss})
    lines = text.split("\n")
    assert lines[1].split() == ["Cell", "Net", "or", "pair", "tt,", "Q", "=", "0", "tt,", "Q", "=", "1", "ss,", "Q", "=", "0", "ss,", "Q", "=", "1"]
    qb = next(line for line in lines if line.split()[1:2] == ["qb"])
    assert "45 (n3b qb)" in qb and "none" in qb and "37 (n3b)" in qb and "not struck" in qb
    assert lines.index(qb) < next(k for k, line in enumerate(lines) if "n1, qb" in line)


def test_table_keeps_a_window_strike_apart_from_the_same_net_in_hold():
    tt = {"found": [{"latch": "sfg_dlhq_1", "stored": 0, "item": ["n1"], "critical_fc": 100.0, "flipped": []},
                    {"latch": "sfg_dlhq_1", "stored": 0, "item": ["n1"], "critical_fc": 11.0, "flipped": ["Q"], "when": "window"}]}
    lines = upset.table({"tt": tt}).split("\n")
    assert [line.split()[2:] for line in lines if line.split()[1:2] == ["n1"]] == [["none", "not", "struck"]]
    assert any("after the GATE fall" in line and "11 (Q)" in line for line in lines)


def test_table_of_nothing_fails():
    with pytest.raises(UpsetError):
        upset.table({"tt": {"found": []}})


def test_table_of_a_garbled_record_fails():
    with pytest.raises(KeyError):
        upset.table({"tt": {"found": [{"latch": "sfg_dlhq_1", "stored": 0}]}})


# the bench's inputs

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(UpsetError, match="missing"):
        upset.Bench(upset.HARDENED, "h.sp", tmp_path / "none.spice", 1, VDD, tmp_path)


def test_a_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("D GATE Q VDD VSS", "D CLK Q VDD VSS"))
    with pytest.raises(UpsetError, match="ports"):
        upset.Bench(upset.Latch("cell", {"y": 1}, 1, 1, 1), "h.sp", path, 1, VDD, tmp_path)


def test_a_storage_node_without_diffusion_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    with pytest.raises(UpsetError, match="storage nodes a"):
        upset.Bench(upset.Latch("cell", {"y": 1, "a": 0}, 1, 1, 1), "h.sp", path, 1, VDD, tmp_path)
    bench = upset.Bench(upset.Latch("cell", {"y": 1}, 1, 1, 1), "h.sp", path, 1, VDD, tmp_path)
    assert bench.nets == ["xn", "xp", "y"]
