import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from char import corners, liberty, run, spice
from char.errors import CharError
from study import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
SLEWS, LOADS, STEPS = [1e-11, 3e-11, 1e-10, 3e-10, 1e-9], [5e-16, 2e-15, 1e-14, 4e-14, 1e-13], [3e-11, 1e-10, 3e-10]
NETLIST = """* two cells
.subckt sfg_dlhq_1 D GATE Q VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends sfg_dlhq_1
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends sg13g2_dlhq_1
"""
CORNER = {"name": "tt", "vdd": 1.2, "temp": 25.0}


# Records made up for the arithmetic

def made_up(cell, scale=1.0, netlist=NETLIST):
    """A complete record in which every figure is scale times a plain value."""
    grid = lambda value: [[value * scale] * len(LOADS) for _ in SLEWS]
    square = lambda value: [[value * scale] * len(STEPS) for _ in STEPS]
    tables = {arc: {"cell_rise": grid(200e-12), "cell_fall": grid(210e-12), "rise_power": grid(20e-15), "fall_power": grid(22e-15),
                    "rise_transition": grid(50e-12), "fall_transition": grid(40e-12)} for arc in ("GATE->Q", "D->Q")}
    return {
        "corner": {"name": "tt", "vdd_v": 1.2, "temp_c": 25.0},
        "netlist_sha256": spice.fingerprint(netlist, cell),
        "slews_s": SLEWS, "loads_f": LOADS, "constraint_slews_s": STEPS,
        "leakage_w": {state: 0.3e-9 * scale for state in kit.STORED} | {"!D&GATE&!Q": 0.3e-9, "D&GATE&Q": 0.3e-9},
        "capacitance_f": {pin: {"rise_capacitance": 2e-15 * scale, "fall_capacitance": 2e-15 * scale} for pin in kit.PINS},
        "tables": tables,
        "quiet_j": {pin: {"rise_power": [4e-15 * scale] * len(SLEWS), "fall_power": [3e-15 * scale] * len(SLEWS)} for pin in kit.PINS},
        "constraints_s": {kit.SETUP: {"rise_constraint": square(100e-12), "fall_constraint": square(40e-12)},
                          kit.PULSE: {"rise_constraint": [90e-12 * scale] * len(STEPS)}},
    }


def compared(ours, theirs, areas=None):
    return kit.ratios(kit.figures(ours, "ours"), kit.figures(theirs, "kit"), areas or {kit.OURS: 100.0, kit.KIT: 30.8448})


def test_slower_edge_wins_in_either_order():
    theirs = made_up(kit.KIT)
    for edge, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        ours = made_up(kit.OURS)
        ours["tables"]["GATE->Q"][edge][2][2] = 400e-12
        ours["tables"]["GATE->Q"][other][2][2] = 300e-12
        assert compared(ours, theirs)["dlhq_gq_ratio"] == pytest.approx(400 / 210)
    for edge in ("cell_rise", "cell_fall"):
        theirs = made_up(kit.KIT)
        theirs["tables"]["D->Q"][edge][2][2] = 250e-12
        assert compared(made_up(kit.OURS), theirs)["dlhq_dq_ratio"] == pytest.approx(210 / 250)


def test_the_figure_is_read_at_100_ps_and_10_ff_only():
    ours = made_up(kit.OURS)
    ours["tables"]["GATE->Q"]["cell_rise"][2][3] = 900e-12
    ours["tables"]["GATE->Q"]["cell_rise"][3][2] = 900e-12
    assert compared(ours, made_up(kit.KIT))["dlhq_gq_ratio"] == pytest.approx(1.0)


def test_larger_pin_ratio_wins_in_either_order():
    for pin, other in (("D", "GATE"), ("GATE", "D")):
        ours = made_up(kit.OURS)
        ours["capacitance_f"][pin]["fall_capacitance"] = 7e-15
        ours["capacitance_f"][other]["rise_capacitance"] = 5e-15
        assert compared(ours, made_up(kit.KIT))["dlhq_pin_cap_ratio"] == pytest.approx(3.5)


def test_kit_pin_with_the_smaller_capacitance_gives_the_larger_ratio():
    theirs = made_up(kit.KIT)
    theirs["capacitance_f"]["GATE"] = {"rise_capacitance": 1e-15, "fall_capacitance": 1.2e-15}
    assert compared(made_up(kit.OURS), theirs)["dlhq_pin_cap_ratio"] == pytest.approx(2 / 1.2)


def test_worst_setup_over_both_edges_and_every_slew():
    for table, place in (("rise_constraint", (0, 2)), ("fall_constraint", (2, 0))):
        ours = made_up(kit.OURS)
        ours["constraints_s"][kit.SETUP][table][place[0]][place[1]] = 500e-12
        assert compared(ours, made_up(kit.KIT))["dlhq_setup_ratio"] == pytest.approx(5.0)


def test_longest_pulse_over_the_slews():
    ours = made_up(kit.OURS)
    ours["constraints_s"][kit.PULSE]["rise_constraint"] = [90e-12, 270e-12, 180e-12]
    assert compared(ours, made_up(kit.KIT))["dlhq_min_pulse_ratio"] == pytest.approx(3.0)


def test_energy_of_one_gate_cycle_by_hand():
    found = kit.figures(made_up(kit.OURS), "ours")
    # GATE->Q rise and fall 20 and 22 fJ, D quiet 4 and 3 fJ, half of each pair, and one GATE fall of 3 fJ
    assert found["energy"] == pytest.approx((20 + 22 + 4 + 3) / 2 * 1e-15 + 3e-15)


def test_leakage_ratio_is_the_worst_stored_state():
    ours = made_up(kit.OURS)
    ours["leakage_w"]["D&!GATE&!Q"] = 1.5e-9
    assert compared(ours, made_up(kit.KIT))["dlhq_leakage_ratio"] == pytest.approx(5.0)


def test_ratio_just_past_a_limit_prints_past_it():
    ours = made_up(kit.OURS)
    ours["constraints_s"][kit.SETUP]["rise_constraint"][0][0] = 300.03e-12
    raw = {kit.OURS: kit.figures(ours, "ours"), kit.KIT: kit.figures(made_up(kit.KIT), "kit")}
    areas = {kit.OURS: 5.0001 * 30.8448, kit.KIT: 30.8448}
    printed = "\n".join(kit.report(raw, areas, kit.ratios(raw[kit.OURS], raw[kit.KIT], areas)))
    assert float(re.search(r"^dlhq_setup_ratio = (\S+)$", printed, re.M)[1]) > 3.0
    assert float(re.search(r"^dlhq_area_ratio = (\S+)$", printed, re.M)[1]) > 5.0


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("spoil", ["missing", "text", "nan", "none", "bool", "short"])
def test_missing_or_garbled_figure_fails(side, spoil):
    records = {"ours": made_up(kit.OURS), "kit": made_up(kit.KIT)}
    capacitance = records[side]["capacitance_f"]["GATE"]
    if spoil == "missing":
        del capacitance["fall_capacitance"]
    elif spoil == "short":
        records[side]["tables"]["D->Q"]["cell_fall"][2] = [1e-10]
    else:
        capacitance["fall_capacitance"] = {"text": "2e-15", "nan": float("nan"), "none": None, "bool": True}[spoil]
    with pytest.raises(kit.KitError):
        compared(records["ours"], records["kit"])


@pytest.mark.parametrize("key", ["tables", "quiet_j", "constraints_s", "leakage_w", "slews_s"])
def test_missing_table_fails_for_either_cell(key):
    for side in ("ours", "kit"):
        records = {"ours": made_up(kit.OURS), "kit": made_up(kit.KIT)}
        del records[side][key]
        with pytest.raises(kit.KitError, match=key):
            compared(records["ours"], records["kit"])


def test_grid_without_the_reference_point_fails():
    ours = made_up(kit.OURS)
    ours["slews_s"] = [1e-11, 3e-11, 1.01e-10, 3e-10, 1e-9]
    with pytest.raises(kit.KitError, match="no point at 1e-10"):
        compared(ours, made_up(kit.KIT))


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_kit_figure_that_is_not_positive_gives_no_ratio(value):
    theirs = made_up(kit.KIT)
    theirs["constraints_s"][kit.SETUP] = {"rise_constraint": [[value] * 3] * 3, "fall_constraint": [[value] * 3] * 3}
    with pytest.raises(kit.KitError, match="no ratio"):
        compared(made_up(kit.OURS), theirs)
    theirs["constraints_s"][kit.SETUP]["rise_constraint"][1] = [1e-15] * 3
    assert compared(made_up(kit.OURS), theirs)["dlhq_setup_ratio"] == pytest.approx(100e-12 / 1e-15)


# The tie to the netlist and the corner

def test_figures_of_another_netlist_fail():
    record = made_up(kit.OURS)
    changed = NETLIST.replace("w=0.5u", "w=0.6u")
    with pytest.raises(kit.KitError, match="another netlist"):
        kit.check_source(record, kit.OURS, changed, CORNER, "ours")
    kit.check_source(record, kit.OURS, NETLIST, CORNER, "ours")
    kit.check_source(made_up(kit.KIT), kit.KIT, changed, CORNER, "kit")


def test_figures_without_a_fingerprint_or_of_another_corner_fail():
    record = made_up(kit.OURS)
    del record["netlist_sha256"]
    with pytest.raises(kit.KitError, match="netlist_sha256"):
        kit.check_source(record, kit.OURS, NETLIST, CORNER, "ours")
    with pytest.raises(kit.KitError, match="corner 'tt', not 'ss'"):
        kit.check_source(made_up(kit.OURS), kit.OURS, NETLIST, {"name": "ss", "vdd": 1.08, "temp": 125.0}, "ours")
    with pytest.raises(kit.KitError, match="vdd_v"):
        kit.check_source(made_up(kit.OURS), kit.OURS, NETLIST, CORNER | {"vdd": 1.08}, "ours")


def test_netlist_without_the_cell_fails():
    with pytest.raises(kit.KitError, match="has no sg13g2_dlhq_1"):
        kit.check_source(made_up(kit.KIT), kit.KIT, NETLIST.split(".subckt sg13g2")[0], CORNER, "kit")


# The command, on files in tmp_path

def bench(tmp_path, monkeypatch, ours=None, theirs=None, netlist=NETLIST):
    for name, record in (("ours", ours), ("kit", theirs)):
        if record is not None:
            folder = tmp_path / name / "tt"
            folder.mkdir(parents=True, exist_ok=True)
            cell = kit.OURS if name == "ours" else kit.KIT
            (folder / "figures.json").write_text(json.dumps({cell: record, "sfg_inv_1": {}}))
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "ours.lef").write_text("MACRO sfg_dlhq_1\n  SIZE 9.6 BY 5.04 ;\nEND sfg_dlhq_1\n")
    (tmp_path / "kit.lef").write_text("MACRO sg13g2_dlhq_1\n  SIZE 8.16 BY 3.78 ;\nEND sg13g2_dlhq_1\n")
    for name, value in (("CORNER", "tt"), ("VDD", "1.2"), ("TEMP", "25"), ("NETLIST", str(tmp_path / "cells.spice")), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return kit.main(["--ours", str(tmp_path / "ours/{corner}/figures.json"), "--kit", str(tmp_path / "kit/{corner}/figures.json"),
                     "--our-lef", str(tmp_path / "ours.lef"), "--kit-lef", str(tmp_path / "kit.lef")])


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, made_up(kit.OURS, 2.0), made_up(kit.KIT)) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    names = ["setup_ps", "min_pulse_ps", "d_cap_ff", "gate_cap_ff", "gq_rise_ps", "gq_fall_ps", "dq_rise_ps", "dq_fall_ps",
             "energy_fj", "leak_d0_q0_nw", "leak_d0_q1_nw", "leak_d1_q0_nw", "leak_d1_q1_nw", "area_um2"]
    ratios = ["setup", "min_pulse", "pin_cap", "gq", "dq", "energy", "leakage", "area"]
    assert set(printed) == {f"{prefix}_{name}" for prefix in ("sfg", "kit") for name in names} | {f"dlhq_{name}_ratio" for name in ratios}
    assert all(math.isfinite(float(value)) for value in printed.values())
    assert float(printed["kit_setup_ps"]) == pytest.approx(100)
    assert float(printed["sfg_gq_rise_ps"]) == pytest.approx(400) and float(printed["sfg_gq_fall_ps"]) == pytest.approx(420)
    assert float(printed["dlhq_gq_ratio"]) == pytest.approx(2.0)
    assert float(printed["dlhq_area_ratio"]) == pytest.approx(9.6 * 5.04 / 30.8448, rel=1e-5)


@pytest.mark.parametrize("missing", ["ours", "kit"])
def test_command_without_either_cells_figures_fails_and_prints_no_ratio(tmp_path, monkeypatch, capsys, missing):
    records = {"ours": made_up(kit.OURS), "kit": made_up(kit.KIT)}
    records[missing] = None
    assert bench(tmp_path, monkeypatch, records["ours"], records["kit"]) == 1
    out, err = capsys.readouterr()
    assert "ratio" not in out and "is missing" in err


def test_command_with_unreadable_figures_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, made_up(kit.OURS), made_up(kit.KIT))
    capsys.readouterr()
    (tmp_path / "kit" / "tt" / "figures.json").write_text('{"sg13g2_dlhq_1": {"tables": ')
    assert bench(tmp_path, monkeypatch) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not readable JSON" in err


def test_command_without_the_signoff_netlist_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, made_up(kit.OURS), made_up(kit.KIT))
    capsys.readouterr()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert kit.main(["--ours", str(tmp_path / "ours/{corner}/figures.json"), "--kit", str(tmp_path / "kit/{corner}/figures.json")]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# The kit latch as our benches see it, against the kit's own Liberty

def built(corner, cell=kit.KIT):
    path = ROOT / (kit.KIT_FIGURES if cell == kit.KIT else kit.OUR_FIGURES).format(corner=corner)
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: make characterises {cell} before the tests run")
    return kit.load(path, cell)


def kit_netlist(cell=kit.KIT):
    path = ROOT / f"build/extracted/{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: make extracts {cell} before the tests run")
    return path


def kit_cell(corner):
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", KIT_LIBERTY[corner])
    return liberty.read(path).one("cell", kit.KIT)


def timing(cell, pin, related, timing_type):
    found = [group for group in cell.one("pin", pin).all("timing")
             if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == timing_type]
    assert len(found) == 1, (pin, related, timing_type)
    return found[0]


def interpolated(group, first, second):
    """A Liberty table in ns or pF, read at (first, second) by linear interpolation along each index."""
    rows, columns, values = liberty.table(group)
    along = np.array([np.interp(second, columns, line) for line in values])
    return float(np.interp(first, rows, along))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_setup_against_its_liberty(corner):
    record, cell = built(corner), kit_cell(corner)
    at = kit.index(record["constraint_slews_s"], 100e-12, "constraint slews")
    group = timing(cell, "D", "GATE", "setup_falling")
    for table in ("rise_constraint", "fall_constraint"):
        ours = record["constraints_s"][kit.SETUP][table][at][at] * 1e9
        theirs = interpolated(group.one(table), 0.1, 0.1)
        assert 0.7 < ours / theirs < 1.4, (corner, table, ours, theirs)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_d_capacitance_against_its_liberty(corner):
    record, pin = built(corner), kit_cell(corner).one("pin", "D")
    for kind in ("rise_capacitance", "fall_capacitance"):
        ours = record["capacitance_f"]["D"][kind] * 1e12
        theirs = float(pin.attributes[kind])
        assert 0.7 < ours / theirs < 1.4, (corner, kind, ours, theirs)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_gate_to_q_against_its_liberty(corner):
    record = built(corner)
    group = timing(kit_cell(corner), "Q", "GATE", "rising_edge")
    slew = kit.index(record["slews_s"], 100e-12, "slews")
    light, heavy = (kit.index(record["loads_f"], load, "loads") for load in (10e-15, 100e-15))
    for edge in ("rise", "fall"):
        ours = record["tables"]["GATE->Q"][f"cell_{edge}"][slew][light] * 1e9
        theirs = interpolated(group.one(f"cell_{edge}"), 0.1, 0.01)
        assert 0.7 < ours / theirs < 1.4, (corner, edge, ours, theirs)
    # At 100 fF the rising Q is the slower by about 10% in both, which a swapped edge would turn round.
    ours = [record["tables"]["GATE->Q"][f"cell_{edge}"][slew][heavy] for edge in ("rise", "fall")]
    theirs = [interpolated(group.one(f"cell_{edge}"), 0.1, 0.1) for edge in ("rise", "fall")]
    assert ours[0] > 1.04 * ours[1] and theirs[0] > 1.04 * theirs[1], (corner, ours, theirs)


# The D pin of the kit latch by hand

# PSP 103 constants of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in sg13g2_moslv_parm.lib, with pre_layout = 0 as the
# extracted netlist sets it: TOXO and TOXOVO (oxide), LAP, DLQ and LVARO with LVARL (length for CV), WOT and DWQ (width
# for CV), LOV (overlap per side) and CFRW (fringe per side for 1 um). EPSROXO is 3.9 in both.
DEVICES = {
    "sg13_lv_nmos": dict(tox=2.2404e-9, lap=2.9423e-8, dlq=-1.3721e-8 - 2e-8, lvaro=0.0, lvarl=0.0, wot=-1e-8, dwq=-1e-8,
                         lov=2.9423e-8 - 9e-9, cfrw=2e-16),
    "sg13_lv_pmos": dict(tox=1.9704e-9, lap=2.5254e-8, dlq=-9.5922e-8 - 3e-8, lvaro=9.695e-8, lvarl=-0.03438, wot=1.5e-8, dwq=1.5e-8,
                         lov=2.5254e-8 - 8.85e-9, cfrw=1e-16),
}
EPSILON_OXIDE = 3.9 * 8.8541878e-12


def gate_charge_capacitance(model, width, length):
    """Gate capacitance of one device seen over a full swing of an inverter's input, in farads.

    As PSP computes it, the channel covers LEcv = L + LVARO (1 + LVARL 1um / L) - 2 LAP + DLQ by WEcv = W - 2 WOT + DWQ,
    and each overlap LOV by WEcv, all at EPSROXO / TOXO; the fringe is CFRW per um of W + DWQ. We count the whole
    channel once, the source overlap and fringe once, and the drain overlap and fringe twice, since the drain swings
    the other way (Miller).
    """
    part = DEVICES[model]
    per_area = EPSILON_OXIDE / part["tox"]
    channel = length + part["lvaro"] * (1 + part["lvarl"] * 1e-6 / length) - 2 * part["lap"] + part["dlq"]
    wide = width - 2 * part["wot"] + part["dwq"]
    overlap = per_area * wide * part["lov"] + part["cfrw"] * (width + part["dwq"]) / 1e-6
    return per_area * wide * channel + 3 * overlap


def test_kit_d_capacitance_by_hand():
    """sg13g2_dlhq_1's D drives one inverter (to db); its wires to the rails count once, and to db twice."""
    text = kit_netlist().read_text()
    devices = re.findall(r"(?m)^X\S+ (\S+) D (\S+) \S+ (sg13_lv_[np]mos) .*?\bw=(\S+?)u l=(\S+?)u", text)
    assert sorted(model for *_, model, _, _ in devices) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert {drain for drain, *_ in devices} == {"db"}
    by_hand = sum(gate_charge_capacitance(model, float(width) * 1e-6, float(length) * 1e-6) for _, _, model, width, length in devices)
    for first, second, farads in re.findall(r"(?m)^C\S+ (\S+) (\S+) (\S+)$", text):
        if "D" in (first, second):
            other = second if first == "D" else first
            assert other in ("VDD", "VSS", "db"), other
            by_hand += float(farads) * (2 if other == "db" else 1)
    # 2.50 fF of devices and 0.70 fF of wire. The whole channel is an upper bound, since a channel holds less than its
    # whole oxide charge near the threshold.
    assert by_hand == pytest.approx(3.20e-15, rel=0.01)
    simulated = kit.figures(built("tt"), "kit")["d_cap"]
    assert 0.7 < simulated / by_hand < 1.3, (simulated, by_hand)


# The energy of a GATE cycle, simulated whole

def cycle_deck(corner, netlist, ports, cell=kit.KIT):
    """Four GATE cycles of a latch at 100 ps and 10 fF; D toggles 10 ns before each GATE rise, and every edge has
    10 ns to settle, which covers the late clock of sfg_dlhq_1 at ss."""
    vdd, ramp, period = corner.vdd, 100e-12 / 0.6, 30e-9
    data, gate, level = [(0, 0)], [(0, vdd), (2e-9, vdd), (2e-9 + ramp, 0)], 0
    for cycle in range(4):
        start = 5e-9 + cycle * period
        data += [(start, level * vdd), (start + ramp, (1 - level) * vdd)]
        gate += [(start + 10e-9, 0), (start + 10e-9 + ramp, vdd), (start + 20e-9, vdd), (start + 20e-9 + ramp, 0)]
        level = 1 - level
    points = lambda found: " ".join(f"{time:.9g} {volts:.6g}" for time, volts in found)
    first, last = 4e-9 + 2 * period, 4e-9 + 4 * period
    lines = [f"* {cell} GATE cycles at {corner.name}", spice.header(corner).rstrip(), f".include {netlist.name}",
             f"xdut {' '.join(map(spice.node, ports))} {cell}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "cl q 0 10f",
             f"vd d 0 pwl({points(data)})", f"vgate gate 0 pwl({points(gate)})", ".option klu method=gear reltol=1e-3 abstol=1e-10",
             ".control", f"tran 5p {last + 1e-9:.9g} 0 50p", f"meas tran charge integ i(vvdd) from={first:.9g} to={last:.9g}",
             f"meas tran first find v(q) at={first:.9g}", f"meas tran last find v(q) at={last:.9g}", f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("cell", [kit.KIT, kit.OURS])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cycle_energy_against_a_whole_simulation(tmp_path, corner, cell):
    """The energy that the Liberty tables give one GATE cycle, against the supply's charge over two whole cycles.

    For sfg_dlhq_1 this stands in for signoff's energy comparison of GATE at tt and ss, whose runs end 2 to 4 ns after
    a GATE edge, before the late clock's slow stage has settled."""
    chosen = corners.corner(corner)
    netlist, ports = spice.prepared(kit_netlist(cell), cell, tmp_path, 0.05)
    text, _ = spice.run(cycle_deck(chosen, netlist, ports, cell), tmp_path, "cycles")
    values = spice.read(text, ["charge", "first", "last"])
    assert abs(values["first"]) < 0.05 and abs(values["last"]) < 0.05
    # Two whole cycles, less the 10 fF load's CV2/2 of each
    simulated = -values["charge"] * chosen.vdd / 2 - 10e-15 * chosen.vdd ** 2 / 2
    from_tables = kit.figures(built(corner, cell), cell)["energy"]
    assert 0.9 < from_tables / simulated < 1.1, (from_tables, simulated)


# The fingerprint that char.run records

def test_fingerprint_is_the_block_alone():
    alone = NETLIST.split("* two cells\n")[1].split(".subckt sg13g2")[0]
    assert spice.fingerprint(NETLIST, kit.OURS) == spice.fingerprint(alone, kit.OURS)
    assert spice.fingerprint(alone.replace("\n", "  \r\n"), kit.OURS) == spice.fingerprint(alone, kit.OURS)
    assert spice.fingerprint(NETLIST, kit.OURS) != spice.fingerprint(NETLIST.replace("w=0.5u", "w=0.6u"), kit.OURS)
    assert spice.fingerprint(NETLIST, kit.OURS) != spice.fingerprint(NETLIST, kit.KIT)
    with pytest.raises(CharError, match="no .subckt sfg_dlhq_10"):
        spice.fingerprint(NETLIST, "sfg_dlhq_10")
    with pytest.raises(CharError, match="that ends"):
        spice.fingerprint(alone.replace(".ends sfg_dlhq_1", ""), kit.OURS)


def characterise(tmp_path, netlists):
    return run.main(["--cell", "sfg_tap_1", "--corner", "tt", "--netlists", str(netlists), "--lef", str(CASES),
                     "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])


def test_char_run_records_the_netlist_and_the_corner(tmp_path):
    assert characterise(tmp_path, CASES) == 0
    record = json.loads((tmp_path / "work/tt/figures.json").read_text())["sfg_tap_1"]
    assert record["netlist_sha256"] == spice.fingerprint((CASES / "sfg_tap_1.spice").read_text(), "sfg_tap_1")
    assert record["corner"] == {"name": "tt", "vdd_v": 1.2, "temp_c": 25.0}
    assert record["slews_s"][2] == 100e-12 and record["loads_f"][2] == 10e-15 and record["constraint_slews_s"][1] == 100e-12


def test_char_run_fails_when_the_netlist_changes_during_the_run(tmp_path, monkeypatch, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    netlist = netlists / "sfg_tap_1.spice"
    netlist.write_text((CASES / "sfg_tap_1.spice").read_text())
    performed = run.perform

    def changing(*arguments):
        found = performed(*arguments)
        netlist.write_text(netlist.read_text().replace(".ends", "C9 VDD VSS 1f\n.ends"))
        return found

    monkeypatch.setattr(run, "perform", changing)
    assert characterise(tmp_path, netlists) == 1
    assert "netlist of sfg_tap_1 changed while it was characterised" in capsys.readouterr().err
    assert not (tmp_path / "work/tt/figures.json").exists()
