"""The largest voltage across any two terminals of any device of a cell, over writes of both levels.

The kit rates every terminal pair of sg13_lv_nmos and sg13_lv_pmos at 1.6 V. Each run drives the cell's inputs in one
of two ways: through the kit's sg13g2_buf_1 from ramps of 100 ps (20 to 80%), or by ideal ramps on the pins as fast as
the Liberty's smallest input transition (10 ps, 20 to 80%). Q carries 10 fF, and ngspice takes the largest |V(a) - V(b)|
over the run for every pair of the four terminals of every device in the cell. Run by signoff as a bench command, once
per corner (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR); --netlist runs another netlist, such as a schematic.
"""

import argparse
import dataclasses
import itertools
import os
import pathlib
import re
import sys

from char import measure, spice
from char.errors import CharError

from . import local, upset

LIMIT_V = 1.6
LOAD = "10f"
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = tuple(itertools.combinations(range(4), 2))
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
DRIVER = "sg13g2_buf_1"


class SoaError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple    # drain, gate, source, bulk


def devices(text, cell):
    """Every MOS device of the .subckt cell in a netlist; any other instance is an error, so none is left unjudged."""
    try:
        _, lines = upset.subcircuit(text, cell)
    except upset.UpsetError as error:
        raise SoaError(str(error)) from None
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        model = next((index for index, word in enumerate(words) if MOS.fullmatch(word)), None)
        if model is None:
            raise SoaError(f"{cell}: {words[0]} is no sg13 MOS device, and the bench judges only those")
        if model != 5:
            raise SoaError(f"{cell}: {words[0]} has {model - 1} terminals, not drain, gate, source and bulk")
        found.append(Device(words[0], words[model].lower(), tuple(words[1:5])))
    if not found:
        raise SoaError(f"{cell} holds no MOS device")
    return found


@dataclasses.dataclass(frozen=True)
class Plan:
    """The edges of each input of a cell, as (time in ns, level) after the level at time 0, and the run's end."""

    cell: str
    figure: str
    start: dict
    edges: dict
    end_ns: float


# GATE pulses with a 16 ns period. Each level is held, then D moves to the other while the latch is open, so that it
# closes on a level just written (24 and 40 ns); D also moves while the latch is closed, pulses while it is open, and
# is written at the opening edge (68 ns).
LATCH = Plan("sfg_dlhq_1", "dlhq_device_v", {"D": 0, "GATE": 0},
             {"GATE": [(t, level) for cycle in range(5) for t, level in ((4 + 16 * cycle, 1), (12 + 16 * cycle, 0))],
              "D": [(24, 1), (40, 0), (48, 1), (50, 0), (56, 1), (58, 0), (64, 1)]}, 84)

# A 16 ns CLK period: captures of both levels, D moving in both clock phases, RESET_B low in each phase and across a
# rising edge
FLOP = Plan("sfg_dfrbq_1", "dfrbq_device_v", {"CLK": 0, "D": 0, "RESET_B": 0},
            {"CLK": [(t, level) for cycle in range(8) for t, level in ((8 + 16 * cycle, 1), (16 + 16 * cycle, 0))],
             "D": [(4, 1), (12, 0), (18, 1), (20, 0), (28, 1), (100, 0), (116, 1)],
             "RESET_B": [(2, 1), (44, 0), (46, 1), (66, 0), (68, 1), (84, 0), (90, 1)]}, 132)

PLANS = {plan.cell: plan for plan in (LATCH, FLOP)}


@dataclasses.dataclass(frozen=True)
class Drive:
    """How the inputs are driven: ramps of slew_ns from 20 to 80%, through the kit's buffer or straight on the pins, and
    the largest ngspice step. Its suffix follows the plan's figure."""

    suffix: str
    slew_ns: float
    buffered: bool
    step: str

    @property
    def name(self):
        """The drive's name on the command line."""
        return self.suffix.strip("_") or "buffered"

    @property
    def ramp_ns(self):
        """0 to 100% of the ramp."""
        return self.slew_ns / (measure.UPPER - measure.LOWER)


BUFFERED = Drive("", 0.1, True, "10p")
FAST = Drive("_fast", measure.SLEWS[0] * 1e9, False, "2p")
DRIVES = (BUFFERED, FAST)


def pwl(start, edges, ramp_ns):
    """A PWL of a 0/1 input in units of {vdd}, with ramps of ramp_ns centred on the edges' times; edges must be in order
    and apart."""
    points, level, last = [(0.0, start)], start, 0.0
    for time, new in edges:
        if new == level or time - ramp_ns / 2 <= last:
            raise SoaError(f"the edge to {new} at {time} ns does not follow the one before")
        points += [(time - ramp_ns / 2, level), (time + ramp_ns / 2, new)]
        level, last = new, time + ramp_ns / 2
    return "pwl(" + " ".join(f"{time:.6g}n {{vdd*{level}}}" for time, level in points) + ")"


def driver(kit_text):
    """The kit's sg13g2_buf_1 .subckt block, which drives each input."""
    match = re.search(rf"(?ims)^\.subckt\s+{DRIVER}\s.*?^\.ends\b[^\n]*", kit_text)
    if not match:
        raise SoaError(f"the kit's netlist holds no .subckt {DRIVER}")
    return match[0] + "\n"


def probe(net, ports):
    """The ngspice expression of an instance's net: a port's top net, with VSS as 0."""
    top = ports.get(net.upper())
    if top == "0":
        return "0"
    return f"v({top})" if top else f"v(x0.{net.lower()})"


def measures(found, ports):
    """{name: (device, pair)} and the control lines that give each pair's largest |V(a) - V(b)|; pairs on one net are
    left out, since nothing can appear across them."""
    names, lines = {}, []
    for number, device in enumerate(found):
        for first, second in PAIRS:
            a, b = probe(device.nets[first], ports), probe(device.nets[second], ports)
            if a == b:
                continue
            name = f"s{number}_{first}{second}"
            names[name] = (device, (first, second))
            lines.append(f"let {name} = vecmax(abs({a} - {b}))")
            lines.append(f"print {name}")
    return names, lines


def deck(plan, drive, header, netlist, driver_file, cell_ports, found):
    """(deck text, {measure name: (device, pair)}); driver_file holds the kit's buffer for a buffered drive, else None."""
    if drive.buffered != bool(driver_file):
        raise SoaError(f"the {drive.name} drive {'needs' if drive.buffered else 'takes no'} buffer file")
    inputs = [port for port in cell_ports if port.upper() in {name.upper() for name in plan.edges}]
    missing = sorted({name.upper() for name in plan.edges} - {port.upper() for port in cell_ports})
    if missing or not any(port.upper() == "Q" for port in cell_ports):
        raise SoaError(f"{plan.cell} has the ports {' '.join(cell_ports)}, without {' '.join(missing or ['Q'])}")
    ports = {port.upper(): {"VDD": "vdd", "VSS": "0"}.get(port.upper(), port.lower()) for port in cell_ports}
    names, control = measures(found, ports)
    lines = [f"* {plan.cell}: largest voltage across each device's terminals, inputs "
             + (f"through {DRIVER} from {drive.slew_ns * 1e3:g} ps ramps" if drive.buffered else f"ideal {drive.slew_ns * 1e3:g} ps ramps"),
             f".include {header}", f".include {netlist}", *([f".include {driver_file}"] if driver_file else []),
             "vsupply vdd 0 {vdd}", f"x0 {' '.join(ports[port.upper()] for port in cell_ports)} {plan.cell}",
             f"cload {ports['Q']} 0 {LOAD}"]
    for port in inputs:
        key = next(name for name in plan.edges if name.upper() == port.upper())
        source = pwl(plan.start[key], plan.edges[key], drive.ramp_ns)
        if drive.buffered:
            lines += [f"v{port.lower()} {port.lower()}_in 0 {source}",
                      f"xdrive_{port.lower()} {port.lower()} {port.lower()}_in vdd 0 {DRIVER}"]
        else:
            lines.append(f"v{port.lower()} {port.lower()} 0 {source}")
    # ngspice's own sparse solver: with ideal sources on its pins KLU finds the flip-flop's operating point singular
    lines += [".option method=gear", f".tran {drive.step} {plan.end_ns}n 0 {drive.step}", ".control", "run", *control,
              f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def worst(values):
    """(name, volts) of the largest figure."""
    if not values:
        raise SoaError("no device pair to judge")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def judge(plan, drive, folder, header, netlist):
    text = pathlib.Path(netlist).read_text(errors="replace")
    found = devices(text, plan.cell)
    run_folder = pathlib.Path(folder) / f"{plan.cell}{drive.suffix}"
    run_folder.mkdir(parents=True, exist_ok=True)
    driver_file = None
    if drive.buffered:
        driver_file = run_folder / f"{DRIVER}.spice"
        kit_netlist = spice.kit_folder() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        driver_file.write_text(driver(kit_netlist.read_text(errors="replace")))
    text, names = deck(plan, drive, header, netlist, driver_file, spice.subcircuit_ports(text, plan.cell), found)
    log, seconds = spice.run(text, run_folder, "soa")
    values = spice.read(log, list(names), run_folder / "soa.out")
    name, volts = worst(values)
    device, (first, second) = names[name]
    print(f"note: {plan.cell}{drive.suffix}: the largest is {device.name} ({device.model}, drain {device.nets[0]}, gate {device.nets[1]}, "
          f"source {device.nets[2]}), {TERMINALS[first]} to {TERMINALS[second]}, over {len(found)} devices in "
          f"{seconds:.1f} processor seconds")
    over = sorted((value, key) for key, value in values.items() if value > LIMIT_V)
    for value, key in over[::-1][:5]:
        device, (first, second) = names[key]
        print(f"note: {plan.cell}{drive.suffix}: {device.name} {device.model} {TERMINALS[first]} {device.nets[first]} to "
              f"{TERMINALS[second]} {device.nets[second]}: {value:.3f} V")
    print(f"{plan.figure}{drive.suffix} = {volts:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.soa",
                                     description="The largest voltage across any two terminals of any device of a cell.")
    parser.add_argument("--cell", action="append", choices=sorted(PLANS), help="a cell to run (repeat it; default all)")
    parser.add_argument("--drive", action="append", choices=[drive.name for drive in DRIVES],
                        help="a drive to run (repeat it; default both)")
    local.add_options(parser, "soa")
    args = parser.parse_args(argv)
    if run := local.prepare(parser, args, "soa"):
        _, folder, header, netlist = run
    else:
        try:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            sys.exit(f"soa: the bench needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})")
    failures = []
    drives = [drive for drive in DRIVES if not args.drive or drive.name in args.drive]
    for cell in args.cell or sorted(PLANS):
        for drive in drives:
            try:
                judge(PLANS[cell], drive, folder, header, netlist)
            except (OSError, SoaError, CharError) as error:
                failures.append(f"soa: {cell}{drive.suffix}: {error}")
    if failures:
        sys.exit("\n".join(failures))


if __name__ == "__main__":
    main()
