"""Node spacing: the least distance between the source and drain diffusions of two nets in a cell's layout.

The MOS devices and nets of the GDS are extracted with klayout.db and matched to the hand-written schematic, so each
layout net takes its schematic name; an inner net of a subcircuit is named as signoff's extraction names it, by its
instance path joined with "_" (XCEA/pm is xcea_pm). A pair's distance is the least Euclidean edge-to-edge separation
between the two nets' diffusion shapes, taken from a separation check and evaluated exactly on its nearest edge pair.
"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import klayout.db as db

from sfg.layers import layer

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclasses.dataclass(frozen=True)
class Target:
    prefix: str
    cell: str
    gds: str
    schematic: str
    pairs: tuple


# the key pairs of the HLDUT paper, the unprotected one first
LATCH_PAIRS = (("n3b", "qb"), ("n1", "qs"), ("n3", "qs"), ("qb", "qs"), ("n1", "qb"), ("n3", "qb"), ("n1", "n2"),
               ("n1", "n3"), ("n2", "n3"), ("n1", "n3b"), ("n3b", "qs"))
TARGETS = (Target("dlhq", "sfg_dlhq_1", "build/gds/sfg_dlhq_1.gds", "cells/sfg_dlhq_1.spice", LATCH_PAIRS),)


class SpacingError(RuntimeError):
    pass


# Schematic

class _Devices(db.NetlistSpiceReaderDelegate):
    """Reads an X line of a kit MOS model as a four-terminal device of that model's class."""

    def wants_subcircuit(self, name):
        return name.lower() in MODELS

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X" or model.lower() not in MODELS:
            return super().element(circuit, element, name, model, value, nets, params)
        if len(nets) != 4:
            self.error(f"{model.lower()} device X{name} has {len(nets)} terminals, not 4")
        for key, expected in (("M", 1), ("NG", 1)):
            if params.get(key, expected) != expected:
                self.error(f"{model.lower()} device X{name} has {key.lower()} = {params[key]:g}; only single devices are read")
        if "W" not in params or "L" not in params:
            self.error(f"{model.lower()} device X{name} has no w or l")
        device = circuit.create_device(device_class(circuit.netlist(), model), name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * 1e6)
        device.set_parameter("L", params["L"] * 1e6)
        return True


def device_class(netlist, model):
    found = netlist.device_class_by_name(model.upper())
    if found is None:
        found = db.DeviceClassMOS4Transistor()
        found.name = model.upper()
        netlist.add(found)
    return found


def signoff_name(path, net):
    """The name signoff's extraction gives a net: the lower-case instance path and net joined, runs of other
    characters made "_"."""
    word = "/".join([*path, net]).lower()
    return re.sub(r"[^\w!\[\]]+", "_", word.replace("-", "n")).strip("_")


def read_schematic(path, cell):
    """(netlist with the cell's circuit flattened, {flattened net name: signoff name})."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpacingError(f"no schematic {path}")
    # KLayout's reader accepts a file cut short inside a subcircuit, so the nesting is counted here
    depth = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        word = line.split()[0].lower() if line.split() else ""
        depth += (word == ".subckt") - (word == ".ends")
        if depth < 0:
            raise SpacingError(f"the schematic {path} has an .ends without a .subckt at line {number}")
    if depth:
        raise SpacingError(f"the schematic {path} ends inside a subcircuit")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_Devices()))
    except RuntimeError as error:
        raise SpacingError(f"can't read the schematic {path}: {error}") from None
    top = netlist.circuit_by_name(cell.upper())
    if top is None:
        raise SpacingError(f"the schematic {path} has no subcircuit {cell}")

    # signoff names of the inner nets, before flattening takes the instances away
    names = {}

    def walk(circuit, flat_prefix, path):
        for net in circuit.each_net():
            if not path:
                names[net.name] = net.name.lower()
            elif net.pin_count() == 0:
                names[flat_prefix + net.name] = signoff_name(path, net.name)
        for subcircuit in circuit.each_subcircuit():
            # the reader drops the X of an instance name
            walk(subcircuit.circuit_ref(), f"{flat_prefix}{subcircuit.name}.", [*path, "x" + subcircuit.name])

    walk(top, "", [])
    below, index = [circuit.name for circuit in top.each_child()], 0
    while index < len(below):
        below += [child.name for child in netlist.circuit_by_name(below[index]).each_child() if child.name not in below]
        index += 1
    for name in below:
        netlist.flatten_circuit(netlist.circuit_by_name(name))
    for circuit in [circuit for circuit in netlist.each_circuit() if circuit.name != top.name]:
        netlist.remove(circuit)
    unnamed = [net.expanded_name() for net in top.each_net() if net.name not in names]
    if unnamed:
        raise SpacingError(f"flattening the schematic left nets of no known name: {', '.join(sorted(unnamed)[:5])}")
    twice = sorted({name for name in names.values() if list(names.values()).count(name) > 1})
    if twice:
        raise SpacingError(f"the schematic {path} gives more than one net the name {', '.join(twice)}")
    return netlist, names


# Layout

class Extraction:
    """The layout's netlist and the diffusion shapes of each of its nets."""

    def __init__(self, path, cell):
        path = pathlib.Path(path)
        if not path.is_file():
            raise SpacingError(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise SpacingError(f"can't read the layout {path}: {error}") from None
        if not self.layout.has_cell(cell):
            raise SpacingError(f"the layout {path} has no cell {cell}")
        self.cell = self.layout.cell(cell)
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(cell, self.dbu)
        self._extract()

    def region(self, name):
        index = self.layout.find_layer(*layer(name))
        return db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name):
        index = self.layout.find_layer(*layer(name))
        return db.Texts() if index is None else db.Texts(self.cell.begin_shapes_rec(index))

    def _extract(self):
        l2n = self.l2n
        activ, poly, psd, nwell = (self.region(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
        if activ.is_empty() or poly.is_empty():
            raise SpacingError(f"cell {self.cell.name} has no Activ or no GatPoly, so no device")

        # diffusion kinds
        plus = activ & psd
        minus = activ - psd
        nactiv, ntap = minus - nwell, minus & nwell
        pactiv, ptap = plus & nwell, plus - nwell
        stray = (ntap + ptap) & poly
        if not stray.is_empty():
            box = stray.bbox()
            raise SpacingError(f"GatPoly crosses tie diffusion near ({box.center().x * self.dbu:g}, {box.center().y * self.dbu:g}) um, "
                               "which is no sg13_lv device")
        substrate = db.Region(self.cell.bbox().enlarged(1000)) - nwell

        self.ngate, self.pgate = nactiv & poly, pactiv & poly
        self.nsd, self.psd = nactiv - poly, pactiv - poly
        layers = {"ntap": ntap, "ptap": ptap, "nwell": nwell, "substrate": substrate, "poly": poly,
                  "ngate": self.ngate, "pgate": self.pgate, "nsd": self.nsd, "psd": self.psd,
                  "cont": self.region("Cont"), "metal1": self.region("Metal1") + self.region("Metal1.pin"),
                  "via1": self.region("Via1"), "metal2": self.region("Metal2") + self.region("Metal2.pin")}
        for name, shapes in layers.items():
            l2n.register(shapes, name)
        labels = {"metal1": self.texts("Metal1.text"), "metal2": self.texts("Metal2.text")}
        for name, shapes in labels.items():
            l2n.register(shapes, name + "_text")

        # devices
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("SG13_LV_NMOS"),
                            {"SD": self.nsd, "G": self.ngate, "P": poly, "W": substrate})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("SG13_LV_PMOS"),
                            {"SD": self.psd, "G": self.pgate, "P": poly, "W": nwell})

        # connectivity
        for shapes in layers.values():
            l2n.connect(shapes)
        for below in (self.nsd, self.psd, ntap, ptap, poly):
            l2n.connect(below, layers["cont"])
        l2n.connect(layers["cont"], layers["metal1"])
        l2n.connect(layers["metal1"], layers["via1"])
        l2n.connect(layers["via1"], layers["metal2"])
        l2n.connect(ntap, nwell)
        l2n.connect(ptap, substrate)
        for name, shapes in labels.items():
            l2n.connect(layers[name], shapes)

        # Pins are drawn in pieces that the block's router joins, so like-named labels are one net here.
        l2n.join_net_names(cell_pattern=self.cell.name, pattern="*")
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.netlist.make_top_level_pins()
        self.netlist.combine_devices()
        self.top = self.netlist.circuit_by_name(self.cell.name)
        if self.top is None:
            raise SpacingError(f"extraction of {self.cell.name} gave no circuit")

    def diffusion(self, net):
        """The net's source and drain shapes, merged."""
        shapes = self.l2n.shapes_of_net(net, self.nsd, True) + self.l2n.shapes_of_net(net, self.psd, True)
        return shapes.merged()


# Match

class Match:
    """Layout nets by schematic name, from a netlist comparison that must pass."""

    def __init__(self, extraction, schematic_path):
        self.extraction = extraction
        cell = extraction.cell.name
        schematic, names = read_schematic(schematic_path, cell)
        schematic.combine_devices()
        layout = extraction.netlist

        comparer = db.NetlistComparer()
        for model in MODELS:
            ours, theirs = layout.device_class_by_name(model.upper()), schematic.device_class_by_name(model.upper())
            if ours and theirs:
                comparer.same_device_classes(ours, theirs)
        comparer.same_circuits(extraction.top, schematic.circuit_by_name(cell.upper()))
        cross = db.NetlistCrossReference()
        matched = comparer.compare(layout, schematic, cross)
        if not matched:
            raise SpacingError(f"the layout of {cell} does not match its schematic {schematic_path}: {differences(cross)}")

        self.nets, self.ambiguous = {}, set()
        for circuits in cross.each_circuit_pair():
            for pair in cross.each_net_pair(circuits):
                ours, theirs = pair.first(), pair.second()
                if ours is None or theirs is None:
                    continue
                name = names.get(theirs.name)
                if name is None:
                    raise SpacingError(f"schematic net {theirs.expanded_name()} has no name after flattening")
                if pair.status() == db.NetlistCrossReference.Match:
                    self.nets[name] = ours
                else:
                    self.ambiguous.add(name)

    def net(self, name):
        key = name.lower()
        if key in self.nets:
            return self.nets[key]
        if key in self.ambiguous:
            raise SpacingError(f"net {name} of {self.extraction.cell.name} matches only among equal candidates, so its layout net is not known")
        raise SpacingError(f"the match of {self.extraction.cell.name} gives no net {name}")

    def names(self):
        """{layout net: schematic name}."""
        return {net: name for name, net in self.nets.items()}


def differences(cross, most=8):
    found = []
    for circuits in cross.each_circuit_pair():
        for kind, pairs in (("net", cross.each_net_pair(circuits)), ("device", cross.each_device_pair(circuits))):
            for pair in pairs:
                if pair.status() in (db.NetlistCrossReference.Mismatch, db.NetlistCrossReference.NoMatch):
                    found.append(f"{kind} {_shown(pair.first())} against {_shown(pair.second())}")
    if not found:
        return "the comparer found no net or device to blame"
    return "; ".join(found[:most]) + (f" and {len(found) - most} more" if len(found) > most else "")


def _shown(item):
    return "nothing" if item is None else item.expanded_name()


# Distance

def least_distance(first, second):
    """Least Euclidean distance in dbu between two regions: 0 where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise SpacingError("a region to measure is empty")
    if not first.interacting(second).is_empty():
        return 0.0
    reach = first.bbox() + second.bbox()
    limit = reach.width() + reach.height() + 1
    pairs = first.separation_check(second, limit, metrics=db.Metrics.Euclidian, shielded=False)
    if pairs.is_empty():
        raise SpacingError("the separation check found no edge pair between two disjoint regions")
    return min(_edge_distance(pair.first, pair.second) for pair in pairs.each())


def _edge_distance(a, b):
    if a.intersects(b):
        return 0.0
    return min(_point_distance(a.p1, b), _point_distance(a.p2, b), _point_distance(b.p1, a), _point_distance(b.p2, a))


def _point_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - (edge.p1.x + t * dx), point.y - (edge.p1.y + t * dy))


class Spacing:
    """Reads a cell's layout and schematic once and measures pairs of its nets."""

    def __init__(self, gds, schematic, cell):
        self.extraction = Extraction(gds, cell)
        self.match = Match(self.extraction, schematic)

    def diffusion(self, name):
        shapes = self.extraction.diffusion(self.match.net(name))
        if shapes.is_empty():
            raise SpacingError(f"net {name} of {self.extraction.cell.name} has no source or drain diffusion")
        return shapes

    def distance(self, first, second):
        """Least distance in um between the diffusions of two named nets."""
        if first.lower() == second.lower():
            raise SpacingError(f"a pair needs two nets, not {first} twice")
        return least_distance(self.diffusion(first), self.diffusion(second)) * self.extraction.dbu

    def write_netlist(self, path):
        """The extracted netlist, with the schematic's names on the matched nets."""
        top = self.extraction.top
        for net, name in self.match.names().items():
            if not net.name:
                top.net_by_cluster_id(net.cluster_id).name = name
        self.extraction.netlist.write(str(path), db.NetlistSpiceWriter())


def extracted_nets(path, cell):
    """Lower-case net names of the cell's subcircuit in a netlist that signoff extracted."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpacingError(f"no extracted netlist {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets, inside = set(), False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            nets.update(word.lower() for word in words[2:] if "=" not in word)
            inside = True
        elif first == ".ends":
            if inside:
                return nets
        elif inside and first[0] in "xmrcdv":
            nodes = [word for word in words[1:] if "=" not in word]
            nets.update(word.lower() for word in (nodes[:-1] if first[0] in "xm" else nodes[:2]))
    raise SpacingError(f"the extracted netlist {path} has no complete subcircuit {cell}")


def figures(target, folder=None, extracted=None):
    """{figure name: um} of every pair of a target. With signoff's extracted netlist, each measured net must be named
    there too, so that a figure and a strike on the same name mean the same node."""
    if extracted is not None:
        known = extracted_nets(extracted, target.cell)
        missing = sorted({name for pair in target.pairs for name in pair if name.lower() not in known})
        if missing:
            raise SpacingError(f"signoff's extraction of {target.cell} ({extracted}) has no net {', '.join(missing)}")
    spacing = Spacing(target.gds, target.schematic, target.cell)
    found = {f"{target.prefix}_{first}_{second}_um": spacing.distance(first, second) for first, second in target.pairs}
    if folder is not None:
        spacing.write_netlist(pathlib.Path(folder) / f"{target.cell}_layout.spice")
    return found


def pair(text):
    names = text.split(",")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"a pair is two net names joined by a comma, not '{text}'")
    return tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.spacing", description=__doc__.splitlines()[0])
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--cell")
    parser.add_argument("--prefix", help="start of each figure's name (default: the known cell's, else the cell name)")
    parser.add_argument("--pair", type=pair, action="append", help="two nets as a,b; may be repeated")
    parser.add_argument("--extracted", help="signoff's extracted netlist, whose names the pairs must use (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    given = [args.gds, args.schematic, args.cell]
    if any(given) and not all(given):
        parser.error("--gds, --schematic and --cell go together")
    folder = os.environ.get("SIGNOFF_DIR")
    extracted = args.extracted or os.environ.get("SIGNOFF_NETLIST")
    if all(given):
        known = {target.cell: target for target in TARGETS}.get(args.cell)
        pairs = tuple(args.pair or (known.pairs if known else ()))
        if not pairs:
            parser.error(f"no pairs are known for {args.cell}; give them with --pair")
        targets = [Target(args.prefix or (known.prefix if known else args.cell), args.cell, args.gds, args.schematic, pairs)]
    else:
        if not folder or not extracted:
            sys.exit("spacing: the bench needs SIGNOFF_DIR and SIGNOFF_NETLIST")
        targets = TARGETS
    if folder:
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)

    try:
        found = {}
        for target in targets:
            found |= figures(target, folder, extracted)
    except SpacingError as error:
        sys.exit(f"spacing: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
