"""The characteriser's figures against second benches built another way, on the inverter of tests/cases."""

from pathlib import Path

import pytest

from char import cells, corners, measure, spice

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "sfg_inv_1.spice").resolve()
CORNER = corners.corner("tt")
VDD = CORNER.vdd
INVERTER = cells.cell("sfg_inv_1")
POINTS = [(0.3e-9, 0.0005e-12), (0.1e-9, 0.04e-12)]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """{(output edge, slew, load): figures} from the characteriser itself."""
    found = {}
    for edge in (0, 1):
        arc = next(arc for arc in cells.arcs(INVERTER) if arc.output_edge == edge)
        chosen = [measure.Trial(arc, slew, load) for slew, load in POINTS]
        timing, _ = measure.timing(INVERTER, CORNER, NETLIST, tmp_path_factory.mktemp(f"edge{edge}"), edge, chosen=chosen)
        found |= {(edge, slew, load): values for (_, slew, load), values in timing.items()}
    return found


def simulate(folder, title, body, names):
    deck = "\n".join([f"* {title}", spice.header(CORNER).rstrip(), f".include {NETLIST}", "xdut a y vdd vss sfg_inv_1",
                      f"vvdd vdd 0 {VDD}", "vvss vss 0 0", body, f"echo {spice.DONE}", "quit", ".endc", ".end", ""])
    text, _ = spice.run(deck, folder, "bench")
    return spice.read(text, names, folder / "bench.out")


@pytest.mark.parametrize("edge", [1, 0])
def test_capacitance_against_a_constant_current(figures, tmp_path, edge):
    """A current source swings the input in about 500 ps; a 10 Mohm resistor holds it at its rail in DC."""
    amperes, ohms = 9e-6, 1e7
    rail, sign = (0, 1) if edge else (VDD, -1)
    values = simulate(tmp_path, "capacitance by a constant current", "\n".join([
        f"rhold a rail {ohms}", f"vrail rail 0 {rail}", f"iin 0 a pwl(0 0 100p 0 101p {sign * amperes})", "cl y 0 0.5f",
        f".option {measure.TIMING_OPTIONS}", ".control", "tran 1p 1.5n 0 2p",
        f"meas tran reach when v(a)={VDD - rail} {('fall', 'rise')[edge]}=1",
        f"meas tran lost integ v(a) from=101p to=reach"]), ["reach", "lost"])
    held = (values["lost"] - rail * (values["reach"] - 101e-12)) / ohms
    farads = (amperes * (values["reach"] - 100.5e-12) - sign * held) / VDD
    characterised = figures[1 - edge, *POINTS[0]]["capacitance"]
    assert characterised == pytest.approx(farads, rel=0.02, abs=0)
    assert 2e-15 < farads < 6e-15


def test_energy_against_whole_cycles(figures, tmp_path):
    """A input with a period of 6 ns; the second period is split at its edges, less the standing currents."""
    slew, load = POINTS[0]
    ramp, half = slew / 0.6, 3e-9
    start = 0.5e-9 + 2 * half - 0.2e-9
    windows = {"rise": (start, start + half), "fall": (start + half, start + 2 * half)}
    lines = [f"va a 0 pulse({VDD} 0 0.5n {ramp} {ramp} {half - ramp} {2 * half})", f"cl y 0 {load}",
             f".option {measure.TIMING_OPTIONS}", ".control", f"tran 1p {start + 2.5 * half} 0 5p"]
    for name, (begin, end) in windows.items():
        lines += [f"meas tran q{source}_{name} integ i(v{source}) from={begin} to={end}" for source in ("vdd", "vss")]
        lines += [f"meas tran i{source}_{name} find i(v{source}) at={end}" for source in ("vdd", "vss")]
    values = simulate(tmp_path, "energy over whole cycles", "\n".join(lines),
                      [f"{kind}{source}_{name}" for kind in "qi" for source in ("vdd", "vss") for name in windows])
    energy = {}
    for name in windows:
        supplied = -(values[f"qvdd_{name}"] - values[f"ivdd_{name}"] * half)
        returned = values[f"qvss_{name}"] - values[f"ivss_{name}"] * half
        energy[name] = VDD * (supplied + returned) / 2 - load * VDD ** 2 / 2
    rise, fall = figures[1, slew, load]["energy"], figures[0, slew, load]["energy"]
    assert abs(rise - fall) > 0.08 * fall, "the two edges must differ here for a swap to show"
    assert rise == pytest.approx(energy["rise"], rel=0.02, abs=0)
    assert fall == pytest.approx(energy["fall"], rel=0.02, abs=0)


def test_delay_and_slew_against_a_meas_deck(figures, tmp_path):
    slew, load = POINTS[1]
    ramp, middle, low, high = slew / 0.6, VDD / 2, 0.2 * VDD, 0.8 * VDD
    values = simulate(tmp_path, "delay and slew by .meas", "\n".join([
        f"va a 0 pulse(0 {VDD} 0.5n {ramp} {ramp} 3n 10n)", f"cl y 0 {load}", f".option {measure.TIMING_OPTIONS}",
        f".meas tran fall trig v(a) val={middle} rise=1 targ v(y) val={middle} fall=1",
        f".meas tran rise trig v(a) val={middle} fall=1 targ v(y) val={middle} rise=1",
        f".meas tran falling trig v(y) val={high} fall=1 targ v(y) val={low} fall=1",
        f".meas tran rising trig v(y) val={low} rise=1 targ v(y) val={high} rise=1",
        ".control", "tran 1p 8n 0 5p"]), ["fall", "rise", "falling", "rising"])
    assert abs(values["rise"] - values["fall"]) > 0.08 * values["fall"], "the two edges must differ here for a swap to show"
    assert figures[0, slew, load]["delay"] == pytest.approx(values["fall"], rel=0.01, abs=0)
    assert figures[1, slew, load]["delay"] == pytest.approx(values["rise"], rel=0.01, abs=0)
    assert figures[0, slew, load]["transition"] == pytest.approx(values["falling"], rel=0.01, abs=0)
    assert figures[1, slew, load]["transition"] == pytest.approx(values["rising"], rel=0.01, abs=0)


def test_leakage_against_each_transistor_alone(tmp_path):
    """In each state, the off transistor and the on one, each with its own sources at the state's voltages."""
    found, _ = measure.leakage(INVERTER, CORNER, NETLIST, tmp_path / "cell")
    deck = "\n".join([
        "* each transistor alone", spice.header(CORNER).rstrip(),
        "xn nd ng 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1", "xp pd pg ps ps sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1",
        "vnd nd 0 0", "vng ng 0 0", "vpd pd 0 0", "vpg pg 0 0", f"vps ps 0 {VDD}", f".option {measure.LEAKAGE_OPTIONS}", ".control"]
        + [line for k, (gate, drain) in enumerate(((0, VDD), (VDD, 0))) for line in (
            f"alter vng dc = {gate}", f"alter vpg dc = {gate}", f"alter vnd dc = {drain}", f"alter vpd dc = {drain}", "op",
            f"let alone{k} = -({drain} * i(vnd) + {gate} * i(vng) + {drain} * i(vpd) + {gate} * i(vpg) + {VDD} * i(vps))",
            f"print alone{k}")]
        + [f"echo {spice.DONE}", "quit", ".endc", ".end", ""])
    text, _ = spice.run(deck, tmp_path / "alone", "alone")
    alone = spice.read(text, ["alone0", "alone1"])
    assert dict(found) == pytest.approx({"!A": alone["alone0"], "A": alone["alone1"]}, rel=0.01, abs=0)
    assert alone["alone1"] > 1.5 * alone["alone0"], "the two states must differ for a swap to show"


def test_tap_leakage_by_hand(tmp_path):
    empty, _ = measure.leakage(cells.cell("sfg_tap_1"), CORNER, CASES / "sfg_tap_1.spice", tmp_path / "empty")
    assert empty == [("", 0.0)]
    leaky = tmp_path / "sfg_tap_1.spice"
    leaky.write_text(".subckt sfg_tap_1 VDD VSS\nrleak VDD VSS 1g\n.ends sfg_tap_1\n")
    found, _ = measure.leakage(cells.cell("sfg_tap_1"), CORNER, leaky, tmp_path / "leaky")
    assert found[0][1] == pytest.approx(VDD ** 2 / 1e9, rel=1e-6, abs=0)
