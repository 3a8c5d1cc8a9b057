"""Branch rules of the flip-flop's hand-written schematic.

The schematic is flattened to devices with the top level's net names. A net of a branch (its data nets, its clock
pair and its reset pair) may touch, through a device's channel, only the storage nodes of its own branch; no internal
net may touch both n3b and qb of one latch; and every storage node of both latches must have a reset device, a
device on a reset net between the node and a rail.

    python -m study.branches cells/sfg_dfrbq_1.spice
"""

import argparse
import re
import sys
from pathlib import Path

LATCHES = ("m", "s")
# Storage nodes of each branch, as the reset assigns them: branch 1 forces n1 and qb, branch 2 n2, branch 3 n3, n3b
# and qs, so that no reset net reaches both n3b and qb
OWNED = {1: ("n1", "n1b", "qb"), 2: ("n2", "n2b"), 3: ("n3", "n3b", "qs")}
FORCED = ("n1", "n2", "n3", "n3b", "qb", "qs")
RAILS = ("VDD", "VSS")
# The nets of each branch: data into each latch, the clock pair, the reset pair. The late clocks of the two latches
# are no branch's: they bridge CE_B onto n1 by design, as in sfg_dlhq_1.
BRANCH_NETS = {1: ("mdi1", "sdi1", "cb1", "r1", "rb1"), 2: ("mdi2", "sdi2", "cb2", "r2", "rb2"),
               3: ("mdi3", "sdi3", "cb3", "ck3", "c3", "c3m", "r3", "rb3")}
RESETS = ("r1", "rb1", "r2", "rb2", "r3", "rb3")


class RuleError(ValueError):
    pass


def subcircuits(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text):
        lines = [line.split() for line in match[3].splitlines() if line.strip() and not line.lstrip().startswith("*")]
        found[match[1].lower()] = (match[2].split(), lines)
    return found


def flatten(text, cell):
    """[(path, model, drain, gate, source)] of every device, inner nets of subcircuits prefixed by their path."""
    library = subcircuits(text)
    if cell.lower() not in library:
        raise RuleError(f"the netlist holds no .subckt {cell}")

    def expand(name, path, nets):
        ports, lines = library[name]
        devices = []
        for words in lines:
            arguments = [word for word in words[1:] if "=" not in word]
            if len(arguments) < 2:
                raise RuleError(f"cannot read the instance line {' '.join(words)!r}")
            model, connections = arguments[-1].lower(), arguments[:-1]
            local = [nets.get(net, f"{path}{net}") for net in connections]
            if model.startswith("sg13_"):
                if len(local) != 4:
                    raise RuleError(f"device {words[0]} has {len(local)} terminals, not drain, gate, source and bulk")
                devices.append((f"{path}{words[0].lower()}", model, *local[:3]))
            elif model in library:
                inner = library[model][0]
                if len(inner) != len(local):
                    raise RuleError(f"{words[0]} connects {len(local)} nets to {model}, which has {len(inner)} ports")
                devices += expand(model, f"{path}{words[0].lower()}.", dict(zip(inner, local)))
            else:
                raise RuleError(f"{words[0]} is an instance of {model}, which the netlist does not define")
        return devices

    ports = library[cell.lower()][0]
    return expand(cell.lower(), "", {port: port for port in ports}), ports


def storage():
    return {f"{latch}_{node}" for latch in LATCHES for nodes in OWNED.values() for node in nodes}


def reached(devices, net):
    """The storage nodes on the channel of every device that the net touches."""
    found = set()
    for _, _, drain, gate, source in devices:
        if net in (drain, gate, source):
            found |= {drain, source} & storage()
    return found


def violations(text, cell="sfg_dfrbq_1"):
    """Every broken rule, as a sentence each; an empty list when the schematic keeps them all."""
    devices, ports = flatten(text, cell)
    nets = {net for device in devices for net in device[2:]}
    broken = []

    missing = [net for nets_of in BRANCH_NETS.values() for net in nets_of if net not in nets]
    missing += sorted(node for node in storage() if node not in nets)
    if missing:
        raise RuleError(f"the netlist has no net {', '.join(missing)}, so its branches can't be told apart")

    for branch, own in BRANCH_NETS.items():
        allowed = {f"{latch}_{node}" for latch in LATCHES for node in OWNED[branch]}
        for net in own:
            foreign = reached(devices, net) - allowed
            if foreign:
                broken.append(f"{net} of branch {branch} reaches {', '.join(sorted(foreign))}")

    for net in sorted(nets - set(ports) - storage()):
        for latch in LATCHES:
            if {f"{latch}_n3b", f"{latch}_qb"} <= reached(devices, net):
                broken.append(f"{net} reaches both {latch}_n3b and {latch}_qb")

    for latch in LATCHES:
        for node in FORCED:
            name = f"{latch}_{node}"
            forcing = [path for path, _, drain, gate, source in devices
                       if gate in RESETS and sorted((drain in RAILS, source in RAILS)) == [False, True] and name in (drain, source)]
            if not forcing:
                broken.append(f"{name} has no reset device")
    return broken


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.branches", description=__doc__.splitlines()[0])
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--cell", default="sfg_dfrbq_1")
    args = parser.parse_args(argv)
    try:
        broken = violations(args.schematic.read_text(), args.cell)
    except (OSError, RuleError) as error:
        print(f"branches: {error}", file=sys.stderr)
        return 2
    for line in broken:
        print(f"broken: {line}")
    print(f"{len(broken)} broken rules in {args.schematic}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
