import pathlib

import pytest

from char import corners, spice
from study import soa

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

NETLIST = """* two devices
.subckt cell A Q VDD VSS
X0 Q A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Q A VDD VDD sg13_lv_pmos w=0.46u
+ l=0.13u
C0 Q VSS 1f
.ends
"""


def test_devices_reads_every_mos_with_its_four_terminals():
    found = soa.devices(NETLIST, "cell")
    assert [(device.name, device.model, device.nets) for device in found] == [
        ("X0", "sg13_lv_nmos", ("Q", "A", "VSS", "VSS")), ("X1", "sg13_lv_pmos", ("Q", "A", "VDD", "VDD"))]


def test_another_instance_fails():
    with pytest.raises(soa.SoaError, match="no sg13 MOS"):
        soa.devices(NETLIST.replace("C0 Q VSS 1f", "X2 Q VSS inv"), "cell")


def test_a_device_with_three_terminals_fails():
    with pytest.raises(soa.SoaError, match="3 terminals"):
        soa.devices(NETLIST.replace("X0 Q A VSS VSS", "X0 Q A VSS"), "cell")


def test_a_missing_cell_fails():
    with pytest.raises(soa.SoaError, match="no .subckt other"):
        soa.devices(NETLIST, "other")
    with pytest.raises(soa.SoaError, match="no MOS"):
        soa.devices(".subckt cell A VSS\nC0 A VSS 1f\n.ends\n", "cell")


def test_the_worst_pair_wins_in_either_order():
    assert soa.worst({"s0_01": 1.2, "s1_02": 1.7}) == ("s1_02", 1.7)
    assert soa.worst({"s0_01": 1.7, "s1_02": 1.2}) == ("s0_01", 1.7)
    with pytest.raises(soa.SoaError):
        soa.worst({})


def test_pairs_on_one_net_are_left_out_and_ports_reach_the_top_nets():
    device = soa.Device("X0", "sg13_lv_nmos", ("n1", "GATE", "VSS", "VSS"))
    names, lines = soa.measures([device], {"GATE": "gate", "VSS": "0", "VDD": "vdd"})
    assert len(names) == 5
    assert "let s0_01 = vecmax(abs(v(x0.n1) - v(gate)))" in lines
    assert "let s0_12 = vecmax(abs(v(gate) - 0))" in lines


def test_edges_out_of_order_fail():
    assert soa.pwl(0, [(1, 1), (2, 0)], 0.1).startswith("pwl(0n {vdd*0}")
    with pytest.raises(soa.SoaError):
        soa.pwl(0, [(2, 1), (1, 0)], 0.1)
    with pytest.raises(soa.SoaError):
        soa.pwl(0, [(1, 0)], 0.1)
    with pytest.raises(soa.SoaError):
        soa.pwl(0, [(1, 1), (1.1, 0)], 0.1 + 1e-9)


def test_the_fast_drive_puts_10_ps_ramps_on_the_pins(tmp_path):
    """10 ps from 20 to 80% is 16.7 ps from 0 to 100%, with no buffer in the deck; the buffered drive has one per input."""
    assert soa.FAST.ramp_ns == pytest.approx(0.01 / 0.6)
    found = soa.devices(NETLIST, "cell")
    plan = soa.Plan("cell", "kick_v", {"A": 0}, {"A": [(1, 1)]}, 2)
    fast, _ = soa.deck(plan, soa.FAST, "h", "n", None, ["A", "Q", "VDD", "VSS"], found)
    assert "va a 0 pwl(0n {vdd*0} 0.991667n {vdd*0} 1.00833n {vdd*1})" in fast
    assert soa.DRIVER not in fast and ".tran 2p 2n 0 2p" in fast
    buffered, _ = soa.deck(plan, soa.BUFFERED, "h", "n", tmp_path / "buf", ["A", "Q", "VDD", "VSS"], found)
    assert f"xdrive_a a a_in vdd 0 {soa.DRIVER}" in buffered and "0.916667n {vdd*0} 1.08333n {vdd*1}" in buffered
    with pytest.raises(soa.SoaError, match="needs"):
        soa.deck(plan, soa.BUFFERED, "h", "n", None, ["A", "Q", "VDD", "VSS"], found)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    wanted = ["s0_01", "s0_02"]
    with pytest.raises(spice.CharError, match="s0_02"):
        spice.read(f"s0_01 = 1.0\n{spice.DONE}\n", wanted)
    with pytest.raises(spice.CharError, match="s0_02"):
        spice.read(f"s0_01 = 1.0\ns0_02 = nan\n{spice.DONE}\n", wanted)


@pytest.mark.parametrize("drive", [soa.BUFFERED, soa.FAST], ids=["buffered", "fast"])
def test_a_kicked_drain_reads_as_a_hand_calculation(tmp_path, capsys, drive):
    """A steps by VDD, through the kit's buffer or as an ideal ramp, into 10 fF of coupling, against 10 fF inside and
    the bench's 10 fF load, so Q jumps by VDD / 3 and the off NMOS sees that from drain to gate, source and bulk."""
    corner = corners.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner))
    plan = soa.Plan("soa_kick", "kick_v", {"A": 0}, {"A": [(1, 1), (3, 0)]}, 5)
    soa.judge(plan, drive, tmp_path, header, CASES / "soa_kick.spice")
    said = capsys.readouterr().out
    volts = float(said.split(f"kick_v{drive.suffix} = ")[1].split()[0])
    assert volts == pytest.approx(corner.vdd / 3, rel=0.08)
    assert "drain Q" in said
