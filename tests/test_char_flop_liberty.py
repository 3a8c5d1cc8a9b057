"""The Liberty writer and the Verilog generator on the flip-flops, on figures made up for the test."""

import re
import shutil
import subprocess

import numpy as np
import pytest

import waves
from char import cells, corners, liberty, verilog
from char.errors import CharError

FLOP = cells.cell("sfg_dfrbq_1")
KIT = cells.cell("sg13g2_dfrbp_1")
GRID = np.add.outer(np.arange(5) * 10e-12, np.arange(5) * 1e-12)
ROWS, COLUMNS = np.meshgrid(np.arange(3), np.arange(3), indexing="ij")
PS = 1e-12


def figures(cell=FLOP):
    """Each constraint entry tells its row (the constrained slew) and its column (the CLK slew)."""
    leakage = [(cells.when(levels), (100 + 10 * at) * 1e-12) for at, levels in enumerate(cells.stored_states(cell))]
    tables = {}
    for output, inverted in cells.flop_outputs(cell):
        tables["CLK", output] = {"cell_rise": 200e-12 + GRID, "cell_fall": 180e-12 + GRID, "rise_transition": 20e-12 + GRID,
                                 "fall_transition": 15e-12 + GRID, "rise_power": 30e-15 + GRID * 1e-4, "fall_power": 25e-15 + GRID * 1e-4}
        way = ("fall", "rise")[inverted]
        tables["RESET_B", output] = {f"cell_{way}": 250e-12 + GRID, f"{way}_transition": 16e-12 + GRID, f"{way}_power": 12e-15 + GRID * 1e-4}
    capacitance = {"CLK": {"rise_capacitance": 3.0e-15, "fall_capacitance": 2.6e-15}, "D": {"rise_capacitance": 1.4e-15, "fall_capacitance": 1.6e-15},
                   "RESET_B": {"rise_capacitance": 5.2e-15, "fall_capacitance": 5.0e-15}}
    limits = {("D", "CLK", "setup_rising"): {"rise_constraint": (100 + 10 * ROWS + COLUMNS) * PS, "fall_constraint": (50 + 10 * ROWS + COLUMNS) * PS},
              ("D", "CLK", "hold_rising"): {"rise_constraint": -(20 + 10 * ROWS + COLUMNS) * PS, "fall_constraint": (5 - 10 * ROWS + COLUMNS) * PS},
              ("RESET_B", "CLK", "recovery_rising"): {"rise_constraint": (120 + 10 * ROWS + COLUMNS) * PS},
              ("RESET_B", "CLK", "removal_rising"): {"rise_constraint": -(90 + 10 * ROWS + COLUMNS) * PS},
              ("CLK", "CLK", "min_pulse_width"): {"rise_constraint": np.array([140, 150, 160]) * PS, "fall_constraint": np.array([150, 160, 170]) * PS},
              ("RESET_B", "RESET_B", "min_pulse_width"): {"fall_constraint": np.array([180, 190, 200]) * PS}}
    quiet = {pin: [{"when": condition} | {("fall_power", "rise_power")[arc.input_edge]: (at + arc.input_edge / 2 + np.arange(1, 6)) * 1e-15
                                        for arc in group} for at, (condition, group) in enumerate(groups)]
             for pin, groups in cells.quiet_groups(cell).items()}
    return liberty.Figures(cell, 52.6176 if cell is KIT else 80.0, leakage, tables, capacitance, limits, quiet)


def written(corner="tt", every=None):
    return liberty.text(corners.corner(corner), every or [figures()], "tests/cases")


def parsed(cell=FLOP, every=None):
    return liberty.parse(written(every=every or [figures(cell)])).one("cell", cell.name)


def timing(pin, timing_type):
    return next(group for group in pin.all("timing") if group.attributes["timing_type"] == timing_type)


def test_ff_group_and_clock_pin():
    cell = parsed()
    ff = cell.one("ff")
    assert ff.names == ["IQ", "IQN"]
    assert ff.attributes == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "D").attributes and "clock" not in cell.one("pin", "RESET_B").attributes
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert not cell.all("latch")


def test_output_arcs_of_a_flop():
    output = parsed().one("pin", "Q")
    arcs = {group.attributes["related_pin"]: (group.attributes["timing_type"], group.attributes["timing_sense"], [table.kind for table in group.groups])
            for group in output.all("timing")}
    assert arcs == {"CLK": ("rising_edge", "non_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
                    "RESET_B": ("clear", "positive_unate", ["cell_fall", "fall_transition"])}
    powers = {group.attributes["related_pin"]: [table.kind for table in group.groups] for group in output.all("internal_power")}
    assert powers == {"CLK": ["rise_power", "fall_power"], "RESET_B": ["fall_power"]}
    _, _, values = liberty.table(timing(output, "clear").one("cell_fall"))
    assert values[2, 2] == pytest.approx(0.272)


def test_inverted_output_of_the_kit_flop():
    output = parsed(KIT).one("pin", "Q_N")
    assert output.attributes["function"] == "IQN"
    preset = timing(output, "preset")
    assert (preset.attributes["related_pin"], preset.attributes["timing_sense"]) == ("RESET_B", "negative_unate")
    assert [table.kind for table in preset.groups] == ["cell_rise", "rise_transition"]
    assert timing(output, "rising_edge").attributes["timing_sense"] == "non_unate"


def test_constraint_groups_of_a_flop():
    cell = parsed()
    data, clear, clock = (cell.one("pin", name) for name in ("D", "RESET_B", "CLK"))
    assert [(group.attributes["related_pin"], group.attributes["timing_type"]) for group in data.all("timing")] == [
        ("CLK", "setup_rising"), ("CLK", "hold_rising")]
    assert [(group.attributes["related_pin"], group.attributes["timing_type"], [table.kind for table in group.groups]) for group in clear.all("timing")] == [
        ("CLK", "recovery_rising", ["rise_constraint"]), ("CLK", "removal_rising", ["rise_constraint"]),
        ("RESET_B", "min_pulse_width", ["fall_constraint"])]
    width = timing(clock, "min_pulse_width")
    assert [table.kind for table in width.groups] == ["rise_constraint", "fall_constraint"]
    assert liberty.numbers(width.one("fall_constraint").attributes["values"]) == pytest.approx([0.15, 0.16, 0.17])
    constrained, related, values = liberty.table(timing(clear, "recovery_rising").one("rise_constraint"))
    assert list(constrained) == list(related) == [0.03, 0.1, 0.3]
    assert values[2, 0] == pytest.approx(0.140) and values[0, 2] == pytest.approx(0.122)


def test_quiet_energy_groups():
    cell = parsed()
    found = {pin: [(group.attributes.get("when"), group.attributes.get("related_pin"), [table.kind for table in group.groups])
                   for group in cell.one("pin", pin).all("internal_power")] for pin in FLOP.inputs}
    both = ["rise_power", "fall_power"]
    assert found["CLK"] == [("D&RESET_B&Q", None, both), ("D&RESET_B&!Q", None, ["fall_power"]), ("D&!RESET_B&!Q", None, both),
                            ("!D&RESET_B&!Q", None, both), ("!D&RESET_B&Q", None, ["fall_power"]), ("!D&!RESET_B&!Q", None, both)]
    assert [when for when, _, _ in found["D"]] == ["CLK&RESET_B&Q", "CLK&RESET_B&!Q", "CLK&!RESET_B&!Q", "!CLK&RESET_B&Q", "!CLK&RESET_B&!Q", "!CLK&!RESET_B&!Q"]
    assert [when for when, _, _ in found["RESET_B"]] == ["CLK&D&!Q", "CLK&!D&!Q", "!CLK&D&!Q", "!CLK&!D&!Q"]
    # The third group of D (at = 2) has its rise 0.5 fJ above its fall, at every slew.
    third = cell.one("pin", "D").all("internal_power")[2]
    assert liberty.numbers(third.one("rise_power").attributes["values"]) == pytest.approx(1e-3 * (3.5 + np.arange(5)))
    assert liberty.numbers(third.one("fall_power").attributes["values"]) == pytest.approx(1e-3 * (3 + np.arange(5)))


def test_leakage_names_every_stored_state():
    cell = parsed(KIT)
    found = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert len(found) == 12
    assert found["!CLK&!D&!RESET_B&!Q&Q_N"] == 100 and found["CLK&D&RESET_B&Q&!Q_N"] == 210
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(155)


@pytest.mark.parametrize("key, table", [(("RESET_B", "CLK", "recovery_rising"), "rise_constraint"),
                                        (("RESET_B", "RESET_B", "min_pulse_width"), "fall_constraint"),
                                        (("CLK", "CLK", "min_pulse_width"), "fall_constraint")])
def test_missing_constraint_table_fails(key, table):
    found = figures()
    del found.constraints[key][table]
    with pytest.raises(CharError, match=f"lacks the {table} of its {key[2]}"):
        written(every=[found])


@pytest.mark.parametrize("name", ["cell_fall", "fall_power"])
def test_missing_clear_table_fails(name):
    found = figures()
    del found.tables["RESET_B", "Q"][name]
    with pytest.raises(CharError, match=f"RESET_B to Q lacks the tables {name}"):
        written(every=[found])


def test_missing_quiet_energy_fails():
    found = figures()
    del found.quiet["D"]
    with pytest.raises(CharError, match="quiet edges of D"):
        written(every=[found])
    found = figures()
    del found.quiet["CLK"][1]["fall_power"]
    with pytest.raises(CharError, match="lacks the fall_power of the quiet edges of CLK when D&RESET_B&!Q"):
        written(every=[found])
    found = figures()
    found.quiet["RESET_B"].pop()
    with pytest.raises(CharError, match="lacks the rise_power and fall_power of the quiet edges of RESET_B when !CLK&!D&!Q"):
        written(every=[found])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_and_yosys_read_it_without_a_warning(tmp_path, corner):
    waves.read_cleanly(liberty.write(corners.corner(corner), [figures(), figures(KIT)], tmp_path, "tests/cases"), 2, tmp_path)


def test_yosys_maps_a_register_onto_the_flop(tmp_path):
    """dfflibmap must read the ff group as a rising-edge flip-flop with an active-low clear."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    path = liberty.write(corners.corner("tt"), [figures()], tmp_path, "tests/cases")
    (tmp_path / "top.v").write_text("module top (input clk, d, rb, output reg q); always @(posedge clk or negedge rb) if (!rb) q <= 0; else q <= d; endmodule\n")
    done = subprocess.run(["yosys", "-p", f"read_verilog {tmp_path / 'top.v'}; synth -top top; dfflibmap -liberty {path}; stat"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert re.search(r"(?m)^\s+1\s+sfg_dfrbq_1\s*$|sfg_dfrbq_1\s+1\b", done.stdout), done.stdout[-2000:]


def test_opensta_checks_setup_hold_recovery_and_removal_at_the_rising_clock(tmp_path):
    """A design of one flip-flop, with 0.1 ns slews on every input: each limit is the table entry at 0.1 ns by 0.1 ns
    of the worse edge, checked against the rising CLK."""
    assert shutil.which("sta"), "sta is not on PATH"
    path = liberty.write(corners.corner("tt"), [figures()], tmp_path, "tests/cases")
    (tmp_path / "top.v").write_text("module top (d, clk, rb, q); input d, clk, rb; output q; "
                                    "sfg_dfrbq_1 flop (.CLK(clk), .D(d), .RESET_B(rb), .Q(q)); endmodule\n")
    script = tmp_path / "check.tcl"
    script.write_text("\n".join([
        f"read_liberty {path}", f"read_verilog {tmp_path / 'top.v'}", "link_design top", "sta::set_recovery_removal_checks_enabled 1",
        "create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]", "set_clock_transition 0.1 [get_clocks clk]",
        "set_input_transition 0.1 [get_ports {d rb}]", "set_input_delay 1 -clock clk [get_ports {d rb}]",
        "report_checks -to flop/D -path_delay max -digits 4", "report_checks -to flop/D -path_delay min -digits 4",
        "report_checks -to flop/RESET_B -path_delay max -digits 4", "report_checks -to flop/RESET_B -path_delay min -digits 4",
        "report_check_types -min_pulse_width -verbose -digits 4", "exit", ""]))
    said = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True).stdout
    found = {kind: re.search(rf"(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {kind} time", said) for kind in ("setup", "hold", "recovery", "removal")}
    assert all(found.values()), said
    # The delay column holds the negated setup and recovery. The rising D's setup (0.111) and the falling D's hold
    # (-0.004) are the worse; RESET_B rises only.
    assert [float(found[kind][1]) for kind in ("setup", "hold", "recovery", "removal")] == pytest.approx([-0.111, -0.004, -0.131, -0.101], abs=1e-4)
    assert re.search(r"Endpoint: flop \(recovery check against rising-edge clock clk\)", said)
    assert re.search(r"Endpoint: flop \(removal check against rising-edge clock clk\)", said)
    assert len(re.findall(r"Endpoint: flop \(rising edge-triggered flip-flop clocked by clk\)", said)) == 2
    # The low pulse of CLK at 0.1 ns is the tighter of the two widths.
    assert re.search(r"0\.1600\s+required pulse width \(low\)", said), said


# Verilog

def model(tmp_path, every=None):
    path = liberty.write(corners.corner("tt"), every or [figures()], tmp_path / "lib", "tests/cases")
    return path, {found.stem: found for found in verilog.write(path, tmp_path / "verilog")}


def test_specify_values_are_the_table_entries(tmp_path):
    _, paths = model(tmp_path)
    text = paths["sfg_dfrbq_1"].read_text()
    specparams = dict(re.findall(r"specparam (\w+) = (\S+);", text))
    # GRID at slew 0.1 ns (row 2) and load 0.01 pF (column 2) is 22 ps; constraints at row 1, column 1.
    assert float(specparams["rise_CLK_Q"]) == pytest.approx(0.222) and float(specparams["fall_CLK_Q"]) == pytest.approx(0.202)
    assert float(specparams["fall_RESET_B_Q"]) == pytest.approx(0.272) and "rise_RESET_B_Q" not in specparams
    assert float(specparams["setup_posedge_D"]) == pytest.approx(0.111) and float(specparams["hold_negedge_D"]) == pytest.approx(-0.004)
    assert float(specparams["recovery_posedge_RESET_B"]) == pytest.approx(0.131)
    assert float(specparams["removal_posedge_RESET_B"]) == pytest.approx(-0.101)
    assert float(specparams["width_posedge_CLK"]) == pytest.approx(0.15) and float(specparams["width_negedge_CLK"]) == pytest.approx(0.16)
    assert float(specparams["width_negedge_RESET_B"]) == pytest.approx(0.19)
    for line in ("always @(posedge CLK or negedge RESET_B)", "if (~RESET_B) IQ <= 1'b0;", "else IQ <= D;",
                 "(posedge CLK => (Q : D)) = (rise_CLK_Q, fall_CLK_Q);", "(negedge RESET_B => (Q : 1'b0)) = fall_RESET_B_Q;",
                 "$setuphold(posedge CLK, posedge D, setup_posedge_D, hold_posedge_D, notifier);",
                 "$setuphold(posedge CLK, negedge D, setup_negedge_D, hold_negedge_D, notifier);",
                 "$recrem(posedge RESET_B, posedge CLK, recovery_posedge_RESET_B, removal_posedge_RESET_B, notifier);",
                 "$width(posedge CLK, width_posedge_CLK, 0, notifier);", "$width(negedge CLK, width_negedge_CLK, 0, notifier);",
                 "$width(negedge RESET_B, width_negedge_RESET_B, 0, notifier);"):
        assert line in text, line


def test_kit_flop_model_presets_the_inverted_output(tmp_path):
    _, paths = model(tmp_path, [figures(KIT)])
    text = paths["sg13g2_dfrbp_1"].read_text()
    assert "wire IQN = ~IQ;" in text and "assign Q_N = IQN;" in text
    assert "(negedge RESET_B => (Q_N : 1'b1)) = rise_RESET_B_Q_N;" in text


def test_icarus_runs_the_flop_with_its_delays(tmp_path):
    """D is captured at the rising CLK edge after rise_CLK_Q, a falling CLK captures nothing, and RESET_B clears
    at once after fall_RESET_B_Q and holds Q low through a CLK edge."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    _, paths = model(tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps", "module bench; reg d = 0, clk = 0, rb = 1; wire q; sfg_dfrbq_1 dut(.Q(q), .CLK(clk), .D(d), .RESET_B(rb));",
        "initial begin #0.5 rb = 0; #0.5 $display(\"CLEARED %b\", q); rb = 1; #1 d = 1; #1 clk = 1; #0.2215 $display(\"EARLY %b\", q); #0.001 $display(\"LATE %b\", q);",
        "#1 d = 0; #1 clk = 0; #1 $display(\"FALLING %b\", q);",
        "rb = 0; #0.2715 $display(\"EARLY %b\", q); #0.001 $display(\"LATE %b\", q);",
        "d = 1; #1 clk = 1; #1 $display(\"HELD %b\", q); $finish; end endmodule", ""]))
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(paths["sfg_dfrbq_1"])],
                              capture_output=True, text=True, check=True)
    # Icarus states that it does not run timing checks, and says nothing else.
    assert not [line for line in (compiled.stdout + compiled.stderr).splitlines() if "Timing checks are not supported" not in line]
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    assert re.findall(r"(\w+) (\w)$", shown, re.M) == [("CLEARED", "0"), ("EARLY", "0"), ("LATE", "1"), ("FALLING", "1"),
                                                        ("EARLY", "1"), ("LATE", "0"), ("HELD", "0")]


def test_icarus_and_yosys_read_the_model_without_a_warning(tmp_path):
    for tool in ("iverilog", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    _, paths = model(tmp_path, [figures(), figures(KIT)])
    for path in paths.values():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(path)], capture_output=True, text=True)
        assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip()
        yosys = subprocess.run(["yosys", "-p", f"read_verilog {path}"], capture_output=True, text=True)
        assert yosys.returncode == 0, yosys.stdout[-2000:]
        assert not re.findall(r"(?im)^.*warning.*$", yosys.stdout + yosys.stderr)


@pytest.mark.parametrize("old, new, says", [
    ('      next_state : "D";\n', "", "must have clocked_on and next_state"),
    ('clocked_on : "CLK";', 'clocked_on : "CLK&D";', "writes one pin or its inverse only"),
    ('      clear : "!RESET_B";\n', '      clear : "!RESET_B";\n      preset : "D";\n', "at most a clear besides"),
    ('next_state : "D";', 'next_state : "D|CLK";', "one data pin only"),
    ("ff (IQ, IQN)", "ff (IQ)", "one ff group with two state names"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "is not the ff's posedge CLK"),
    ('      clear : "!RESET_B";\n', "", "needs an ff whose clear is RESET_B"),
])
def test_garbled_flop_is_refused(tmp_path, old, new, says):
    path, _ = model(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CharError, match=says):
        verilog.write(path, tmp_path / "again")


def test_clear_arc_with_a_rise_is_refused(tmp_path):
    path, _ = model(tmp_path)
    text = path.read_text()
    clear = text.index("timing_type : clear;")
    cut = text.index("cell_fall", clear)
    path.write_text(text[:cut] + "cell_rise" + text[cut + len("cell_fall"):])
    with pytest.raises(CharError, match="clear arc from RESET_B to Q has a cell_rise"):
        verilog.write(path, tmp_path / "again")


@pytest.mark.parametrize("kinds, line", [
    (["recovery"], "$recovery(posedge RESET_B, posedge CLK, recovery_posedge_RESET_B, notifier);"),
    (["removal"], "$removal(posedge RESET_B, posedge CLK, removal_posedge_RESET_B, notifier);"),
    (["removal", "recovery"], "$recrem(posedge RESET_B, posedge CLK, recovery_posedge_RESET_B, removal_posedge_RESET_B, notifier);"),
])
def test_recovery_and_removal_checks(kinds, line):
    assert verilog._checks([(kind, "RESET_B", "posedge", "CLK", "posedge", 0.1) for kind in kinds]) == [f"    {line}"]


def test_limits_that_cannot_be_paired_are_refused():
    with pytest.raises(CharError, match="recovery and setup against the same edge of CLK"):
        verilog._checks([(kind, "RESET_B", "posedge", "CLK", "posedge", 0.1) for kind in ("setup", "recovery")])
