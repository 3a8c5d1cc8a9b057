"""The Liberty writer and the Verilog generator on a latch, on figures made up for the test."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import waves
from char import cells, corners, liberty, verilog
from char.errors import CharError

CASES = Path(__file__).parent / "cases"
LATCH = cells.cell("sfg_dlhq_1")
GRID = np.add.outer(np.arange(5) * 10e-12, np.arange(5) * 1e-12)
ROWS, COLUMNS = np.meshgrid(np.arange(3), np.arange(3), indexing="ij")
PS = 1e-12


def figures():
    """Each constraint entry tells its row (the D slew) and its column (the GATE slew)."""
    leakage = [(cells.when(levels), (100 + 10 * at) * 1e-12) for at, levels in enumerate(cells.stored_states(LATCH))]
    tables = {(pin, "Q"): {"cell_rise": 200e-12 + GRID, "cell_fall": 180e-12 + GRID, "rise_transition": 20e-12 + GRID,
                           "fall_transition": 15e-12 + GRID, "rise_power": 30e-15 + GRID * 1e-4, "fall_power": 25e-15 + GRID * 1e-4}
              for pin in ("D", "GATE")}
    capacitance = {"D": {"rise_capacitance": 2.0e-15, "fall_capacitance": 2.2e-15}, "GATE": {"rise_capacitance": 3.0e-15, "fall_capacitance": 3.4e-15}}
    limits = {("D", "GATE", "setup_falling"): {"rise_constraint": (100 + 10 * ROWS + COLUMNS) * PS, "fall_constraint": (50 + 10 * ROWS + COLUMNS) * PS},
              ("D", "GATE", "hold_falling"): {"rise_constraint": -(20 + 10 * ROWS + COLUMNS) * PS, "fall_constraint": (5 - 10 * ROWS + COLUMNS) * PS},
              ("GATE", "GATE", "min_pulse_width"): {"rise_constraint": np.array([80, 90, 100]) * PS}}
    quiet = {"D": {"when": "!GATE", "rise_power": np.arange(1, 6) * 1e-15, "fall_power": (np.arange(1, 6) + 0.5) * 1e-15},
             "GATE": {"when": "(D&Q)|(!D&!Q)", "rise_power": (10 + np.arange(5)) * 1e-15, "fall_power": (20 + np.arange(5)) * 1e-15}}
    return liberty.Figures(LATCH, 30.8448, leakage, tables, capacitance, limits, quiet)


def written(corner="tt", every=None):
    return liberty.text(corners.corner(corner), every or [figures()], "tests/cases")


def test_latch_and_constraint_groups_match_the_case():
    lines = written().split("\n")
    start = lines.index("    latch (IQ, IQN) {")
    end = lines.index("    pin (Q) {")
    assert "\n".join(lines[start:end]) + "\n" == (CASES / "sfg_dlhq_1_groups.lib").read_text()


def test_constraint_tables_read_back_by_row_and_column():
    pin = liberty.parse(written()).one("cell", "sfg_dlhq_1").one("pin", "D")
    setup = next(group for group in pin.all("timing") if group.attributes["timing_type"] == "setup_falling")
    constrained, related, values = liberty.table(setup.one("rise_constraint"))
    assert list(constrained) == list(related) == [0.03, 0.1, 0.3]
    assert values[2, 0] == pytest.approx(0.120) and values[0, 2] == pytest.approx(0.102)


def test_leakage_names_the_stored_level():
    cell = liberty.parse(written()).one("cell", "sfg_dlhq_1")
    found = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert found == {"!D&!GATE&!Q": 100, "!D&!GATE&Q": 110, "!D&GATE&!Q": 120, "D&!GATE&!Q": 130, "D&!GATE&Q": 140, "D&GATE&Q": 150}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(125)


def test_output_arcs_of_a_latch():
    output = liberty.parse(written()).one("cell", "sfg_dlhq_1").one("pin", "Q")
    assert output.attributes["function"] == "IQ"
    arcs = {group.attributes["related_pin"]: (group.attributes["timing_type"], group.attributes["timing_sense"]) for group in output.all("timing")}
    assert arcs == {"D": ("combinational", "positive_unate"), "GATE": ("rising_edge", "non_unate")}
    assert [group.attributes["related_pin"] for group in output.all("internal_power")] == ["D", "GATE"]


@pytest.mark.parametrize("key, table", [(("D", "GATE", "hold_falling"), "fall_constraint"), (("GATE", "GATE", "min_pulse_width"), "rise_constraint")])
def test_missing_constraint_table_fails(key, table):
    found = figures()
    del found.constraints[key][table]
    with pytest.raises(CharError, match=f"lacks the {table} of its {key[2]}"):
        written(every=[found])


def test_missing_quiet_energy_fails():
    found = figures()
    del found.quiet["GATE"]
    with pytest.raises(CharError, match="quiet edges of GATE"):
        written(every=[found])


def test_constraint_table_must_be_three_by_three():
    found = figures()
    found.constraints["D", "GATE", "setup_falling"]["rise_constraint"] = np.ones((3, 2)) * PS
    with pytest.raises(CharError, match="3 by 2, not 3 by 3"):
        written(every=[found])


def test_templates_only_where_a_cell_needs_them():
    inverter = liberty.Figures(cells.cell("sfg_inv_1"), 7.2576, [("!A", 40e-12), ("A", 80e-12)],
                               {("A", "Y"): {name: 20e-12 + GRID for name in (*liberty.TIMING_TABLES, *liberty.POWER_TABLES)}},
                               {"A": {"rise_capacitance": 3.0e-15, "fall_capacitance": 3.2e-15}})
    alone = written(every=[inverter])
    assert "constraint_3x3" not in alone and "passive_energy_5" not in alone
    assert "lu_table_template (constraint_3x3)" in written()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_and_yosys_read_it_without_a_warning(tmp_path, corner):
    waves.read_cleanly(liberty.write(corners.corner(corner), [figures()], tmp_path, "tests/cases"), 1, tmp_path)


def test_opensta_checks_setup_and_hold_at_the_falling_gate(tmp_path):
    """A design of one latch, with 0.1 ns slews on D and GATE: OpenSTA lets D borrow up to the high phase less the
    setup, and holds D after the falling GATE, each the table entry at 0.1 ns by 0.1 ns of D's own edge."""
    assert shutil.which("sta"), "sta is not on PATH"
    path = liberty.write(corners.corner("tt"), [figures()], tmp_path, "tests/cases")
    (tmp_path / "top.v").write_text("module top (d, g, q); input d, g; output q; sfg_dlhq_1 latch (.D(d), .GATE(g), .Q(q)); endmodule\n")
    script = tmp_path / "check.tcl"
    script.write_text("\n".join([
        f"read_liberty {path}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        "create_clock -name g -period 10 -waveform {0 5} [get_ports g]", "set_clock_transition 0.1 [get_clocks g]",
        "set_input_transition 0.1 [get_ports d]",
        "set_input_delay 1 -clock g [get_ports d]", "report_checks -to latch/D -path_delay max -fields {slew} -digits 4",
        "report_checks -to latch/D -path_delay min -digits 4", "exit", ""]))
    said = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True).stdout
    setup = re.search(r"library setup time\s+(-?\d+\.\d+)", said)
    borrow = re.search(r"max time borrow\s+(-?\d+\.\d+)", said)
    hold = re.search(r"(-?\d+\.\d+)\s+[-\d.]+\s+library hold time", said)
    assert setup and borrow and hold, said
    # The rising D's setup (0.111) is the worse; the falling D's hold (-0.004) is the worse.
    assert -float(setup[1]) == pytest.approx(0.111, abs=1e-4)
    assert float(borrow[1]) == pytest.approx(5 - 0.111, abs=1e-4)
    assert re.search(r"clock g \(fall edge\)(.*\n){1,4}.*v latch/GATE", said)
    assert float(hold[1]) == pytest.approx(-0.004, abs=1e-4)


# Verilog

def model(tmp_path):
    path = liberty.write(corners.corner("tt"), [figures()], tmp_path / "lib", "tests/cases")
    return path, verilog.write(path, tmp_path / "verilog")[0]


def test_specify_values_are_the_table_entries(tmp_path):
    _, path = model(tmp_path)
    text = path.read_text()
    specparams = dict(re.findall(r"specparam (\w+) = (\S+);", text))
    # GRID at slew 0.1 ns (row 2) and load 0.01 pF (column 2) is 22 ps; constraints at row 1, column 1.
    assert float(specparams["rise_D_Q"]) == pytest.approx(0.222) and float(specparams["fall_GATE_Q"]) == pytest.approx(0.202)
    assert float(specparams["setup_posedge_D"]) == pytest.approx(0.111) and float(specparams["setup_negedge_D"]) == pytest.approx(0.061)
    assert float(specparams["hold_posedge_D"]) == pytest.approx(-0.031) and float(specparams["hold_negedge_D"]) == pytest.approx(-0.004)
    assert float(specparams["width_posedge_GATE"]) == pytest.approx(0.09)
    assert "(D => Q) = (rise_D_Q, fall_D_Q);" in text
    assert "(posedge GATE => (Q : D)) = (rise_GATE_Q, fall_GATE_Q);" in text
    assert "$setuphold(negedge GATE, posedge D, setup_posedge_D, hold_posedge_D, notifier);" in text
    assert "$setuphold(negedge GATE, negedge D, setup_negedge_D, hold_negedge_D, notifier);" in text
    assert "$width(posedge GATE, width_posedge_GATE, 0, notifier);" in text


def test_icarus_runs_the_latch_with_its_delays(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    _, path = model(tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps", "module bench; reg d = 0, g = 1; wire q; sfg_dlhq_1 dut(.Q(q), .D(d), .GATE(g));",
        "initial begin #1 d = 1; #0.2215 $display(\"EARLY %b\", q); #0.001 $display(\"LATE %b\", q);",
        "#1 g = 0; #1 d = 0; #1 $display(\"HELD %b\", q);",
        "#1 g = 1; #0.2015 $display(\"EARLY %b\", q); #0.001 $display(\"LATE %b\", q); $finish; end endmodule", ""]))
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(path)],
                              capture_output=True, text=True, check=True)
    # Icarus states that it does not run timing checks, and says nothing else.
    assert not [line for line in (compiled.stdout + compiled.stderr).splitlines() if "Timing checks are not supported" not in line]
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True).stdout
    assert re.findall(r"(EARLY|LATE|HELD) (\w)", shown) == [("EARLY", "x"), ("LATE", "1"), ("HELD", "1"), ("EARLY", "1"), ("LATE", "0")]


def test_icarus_and_yosys_read_the_model_without_a_warning(tmp_path):
    for tool in ("iverilog", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    _, path = model(tmp_path)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(path)], capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip()
    yosys = subprocess.run(["yosys", "-p", f"read_verilog {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0
    assert not re.findall(r"(?im)^.*warning.*$", yosys.stdout + yosys.stderr)


def test_limit_must_be_in_the_index(tmp_path):
    path, _ = model(tmp_path)
    path.write_text(path.read_text().replace('index_1 ("0.03, 0.1, 0.3");\n          values ("0.08', 'index_1 ("0.03, 0.2, 0.3");\n          values ("0.08'))
    with pytest.raises(CharError, match="no entry at slew 0.1"):
        verilog.write(path, tmp_path / "again")
