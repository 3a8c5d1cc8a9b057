"""The hand-written schematic of sfg_dlhq_1: sizes, branch rules and logic polarity."""

import re
from pathlib import Path

import pytest

from study.latch_prelayout import bench

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/sfg_dlhq_1.spice"
PINS = {"D", "GATE", "Q", "VDD", "VSS"}
COPIES = ({"n1", "n1a", "n1b"}, {"n2", "n2a", "n2b"}, {"n3", "n3b", "qb", "qs"})
KEEPER = "xkeep"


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
        if rule == "width" and not 0.30 <= width <= (0.50 if nmos else 0.76):
            broken.append(path)
        if rule == "length" and not (length == 0.13 or (path.startswith(f"{KEEPER}.") and length <= 1.0)):
            broken.append(path)
        if rule == "bulk" and bulk != ("VSS" if nmos else "VDD"):
            broken.append(path)
    assert not broken


def test_keeper_is_long(devices):
    keeper = [device for device in devices if device[0].startswith(f"{KEEPER}.")]
    assert len(keeper) == 2
    assert all(microns(device[6]["l"]) > 0.13 for device in keeper)
    assert {(device[2], device[3]) for device in keeper} == {("n3b", "qb")}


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


def test_branch_three_has_two_clock_chains(devices):
    cg_inv1 = {device[3] for device in devices if device[0].startswith("xcginv1.")} - {"n3"}
    tg3_side = {device[3] for device in devices if device[0].startswith(("xtg3.", "xcginv2."))} - {"qb"}
    assert cg_inv1 == {"g3a", "g3ab"}
    assert tg3_side == {"g3", "g3b"}
    early = set().union(*(chain(devices, net) for net in tg3_side))
    late = set().union(*(chain(devices, net) for net in cg_inv1))
    assert not early & late
    assert len([net for net in late if not net.startswith("x")]) > len([net for net in early if not net.startswith("x")])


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
