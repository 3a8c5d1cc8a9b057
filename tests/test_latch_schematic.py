"""The hand-written schematic of sfg_dlhq_1: sizes, branch rules and logic polarity."""

import re
from pathlib import Path

import pytest

from study.latch_prelayout import bench

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/sfg_dlhq_1.spice"
PINS = {"D", "GATE", "Q", "VDD", "VSS"}
COPIES = ({"n1", "n1b"}, {"n2", "n2b"}, {"n3", "n3b", "qb", "qs"})
KEEPER = "xkeep"
OUTPUT = ("xqn", "xqp")
LATE = "xg3dn"
LATE_CAP = "xg3dcap"


def subcircuits(text):
    """{name: (ports, [lines])} of every .subckt in the text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text):
        lines = [line.split() for line in match[3].splitlines() if line.strip() and not line.startswith("*")]
        found[match[1].lower()] = (match[2].split(), lines)
    return found


def flatten(text, name="sfg_dlhq_1", path="", nets=None):
    """[(device path, model, drain, gate, source, bulk, {parameter: value})] with nets named as at the top."""
    library = subcircuits(text)
    ports, lines = library[name.lower()]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in lines:
        arguments = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        model, connections = arguments[-1].lower(), arguments[:-1]
        local = [nets[net] if net in nets else f"{path}{net}" for net in connections]
        if model.startswith("sg13_lv_"):
            devices.append((f"{path}{words[0].lower()}", model, *local, parameters))
        else:
            inner_ports = library[model][0]
            devices += flatten(text, model, f"{path}{words[0].lower()}.", dict(zip(inner_ports, local)))
    return devices


@pytest.fixture(scope="module")
def devices():
    return flatten(SCHEMATIC.read_text())


def microns(value):
    match = re.fullmatch(r"([\d.]+)u", value)
    assert match, f"{value} is not in um"
    return float(match[1])


def test_ports_in_order():
    assert bench.schematic(SCHEMATIC)
    ports = subcircuits(SCHEMATIC.read_text())["sfg_dlhq_1"][0]
    assert ports == ["D", "GATE", "Q", "VDD", "VSS"]


def test_primitives_come_before_the_latch():
    names = list(subcircuits(SCHEMATIC.read_text()))
    assert names[-1] == "sfg_dlhq_1"


def test_paper_nodes_at_top(devices):
    top = {net for device in devices for net in device[2:6] if "." not in net}
    assert set(bench.STORAGE) <= top


@pytest.mark.parametrize("rule", ["width", "length", "bulk"])
def test_device_rules(devices, rule):
    broken = []
    for path, model, drain, gate, source, bulk, parameters in devices:
        width, length = microns(parameters["w"]), microns(parameters["l"])
        assert parameters["ng"] == "1" and parameters["m"] == "1", path
        nmos = model == "sg13_lv_nmos"
        if rule == "width" and path not in OUTPUT and not 0.30 <= width <= (0.50 if nmos else 0.76):
            broken.append(path)
        if rule == "length" and not (length == 0.13 or (path.startswith(f"{KEEPER}.") and length <= 2.0) or path in (LATE, LATE_CAP)):
            broken.append(path)
        if rule == "bulk" and bulk != ("VSS" if nmos else "VDD"):
            broken.append(path)
    assert not broken


def test_keeper_is_a_c_element_of_n3_and_qb_behind_long_devices_on_the_late_clock(devices):
    keeper = [device for device in devices if device[0].startswith(f"{KEEPER}.")]
    assert len(keeper) == 6
    long = [device for device in keeper if microns(device[6]["l"]) > 0.13]
    assert {(device[1], device[3]) for device in long} == {("sg13_lv_nmos", "g3ab"), ("sg13_lv_pmos", "g3a")}
    assert {device[2] for device in long} == {"n3b"}
    short = [device for device in keeper if device not in long]
    assert sorted(device[3] for device in short) == ["n3", "n3", "qb", "qb"]
    assert {device[4] for device in short if device[3] == "n3"} == {"VDD", "VSS"}
    inner = {device[4] for device in long}
    assert {device[2] for device in short if device[3] == "qb"} == inner and not inner & {"n3b", "VDD", "VSS"}


def test_the_late_clock_bridges_ce_a_and_ce_b_only(devices):
    bridges = [device for device in devices if device[3] in ("g3a", "g3ab") and device[0].startswith(("xcea.", "xceb."))]
    assert sorted(device[0] for device in bridges) == ["xcea.xnx", "xcea.xpx", "xceb.xnx", "xceb.xpx"]
    assert not [device for device in devices if device[0].startswith("xcec.") and device[3] in ("g3a", "g3ab")]


def test_ce_b_and_ce_c_drive_only_in_hold(devices):
    """Their devices at the rails are the clock devices, on while GATE is low."""
    for name, clock in (("xceb", "g1b"), ("xcec", "g2b")):
        rails = [device for device in devices if device[0].startswith(f"{name}.") and {device[2], device[4]} & {"VDD", "VSS"}]
        assert sorted((device[1], device[3]) for device in rails) == [("sg13_lv_nmos", clock), ("sg13_lv_pmos", "GATE")], name


def reached(devices, net):
    """The storage nodes on the channel of any device that the net touches."""
    found = set()
    for _, _, drain, gate, source, _, _ in devices:
        if net in (drain, gate, source):
            found |= {drain, source} & set(bench.STORAGE)
    return found


def internal(devices):
    nets = {net for device in devices for net in device[2:5]}
    return sorted(nets - PINS - set(bench.STORAGE))


def test_no_internal_net_reaches_three_copies(devices):
    for net in internal(devices):
        assert not all(reached(devices, net) & copy for copy in COPIES), net


def test_no_internal_net_reaches_n3b_and_qb(devices):
    for net in internal(devices):
        assert not {"n3b", "qb"} <= reached(devices, net), net


def gates_of(devices, output):
    return {device[3] for device in devices if device[2] == output or device[4] == output}


def chain(devices, net):
    """Every net in the fan-in of net through device gates, stopping at GATE."""
    seen, todo = set(), [net]
    while todo:
        current = todo.pop()
        if current in seen or current in PINS:
            continue
        seen.add(current)
        todo += [device[3] for device in devices if current in (device[2], device[4]) and device[3] not in bench.STORAGE]
    return seen


def test_the_late_clock_comes_from_the_gate_pin_through_a_slow_stage(devices):
    cg_inv1 = {device[3] for device in devices if device[0].startswith("xcginv1.")} - {"n3"}
    cg_inv2 = {device[3] for device in devices if device[0].startswith("xcginv2.")} - {"qb"}
    tg3 = {device[3] for device in devices if device[0].startswith("xtg3.")}
    assert cg_inv1 == {"g3a", "g3ab"}
    assert cg_inv2 == {"g3a", "g3ab", "g3b", "GATE"}
    assert tg3 == {"GATE", "g3b"}
    assert chain(devices, "g3a") == {"g3a", "g3ab", "g3d", "g3b", "g3e"}
    slow = [device for device in devices if device[0] == LATE]
    assert len(slow) == 1 and slow[0][2:5] == ("g3dn", "VDD", "VSS") and microns(slow[0][6]["l"]) >= 3.0
    switch = [device for device in devices if "g3d" in (device[2], device[4]) and device[1] == "sg13_lv_nmos"]
    assert len(switch) == 1 and {switch[0][2], switch[0][4]} == {"g3d", "g3dn"} and switch[0][3] == "g3e"
    assert microns(switch[0][6]["l"]) == pytest.approx(0.13)
    capacitor = [device for device in devices if device[0] == LATE_CAP]
    assert len(capacitor) == 1 and capacitor[0][1:6] == ("sg13_lv_nmos", "VSS", "g3d", "VSS", "VSS")
    # the switch hangs on an inverter of its own, not on g3b, which clocks TG3
    assert not [device for device in devices if device[3] == "g3b" and device[1] == "sg13_lv_nmos" and "g3d" in device[2:5]]


def test_cg_inv2_is_off_while_gate_is_high_and_its_hold_devices_stand_inside(devices):
    """On each side the stack runs rail, qb, the hold device (NMOS on g3b, PMOS on GATE, both off while GATE is high),
    the late device, qs: the node next to each late device lies between it and a hold device."""
    own = [device for device in devices if device[0].startswith("xcginv2.")]
    for model, rail, hold, late in (("sg13_lv_nmos", "VSS", "g3b", "g3ab"), ("sg13_lv_pmos", "VDD", "GATE", "g3a")):
        side = {device[3]: {device[2], device[4]} for device in own if device[1] == model}
        assert set(side) == {"qb", hold, late}
        assert rail in side["qb"] and "qs" in side[late]
        assert side["qb"] & side[hold] - {rail} and side[hold] & side[late] - {"qs"}


@pytest.mark.parametrize("value", [0, 1])
def test_transparent_polarity(tmp_path, value):
    """With GATE high every storage node sits at the level that the hold state keeps."""
    corner = bench.corner("tt")
    names = ["q", *bench.STORAGE]
    body = [f"vd d 0 {value * corner.vdd}", f"vgate gate 0 {corner.vdd}", ".control", "op"]
    for node in names:
        body += [f"let level_{node} = {bench.probe(node)}", f"print level_{node}"]
    text = bench.deck(corner, f"transparent with D = {value}", body)
    values, _ = bench.simulate("polarity", corner, text, [f"level_{node}" for node in names], work=tmp_path)
    wanted = bench.levels(value) | {"q": value}
    assert {node: round(values[f"level_{node}"] / corner.vdd) for node in names} == wanted
