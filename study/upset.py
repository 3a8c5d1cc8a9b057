"""Upset injection on an extracted latch: a charge on one net, or on a pair of nets at once, in hold.

A run is one transient of one ngspice process, laid out as slots. Each slot writes the latch with GATE high, closes
it with D at the other level, lets every node settle (the late branch-3 clock included), strikes, and watches; the
next slot writes again, so every strike starts from the same hold state whatever the one before did. The strike is
a double-exponential current given as a PWL whose area is exactly the charge, with its sense set by the junctions
that the net's diffusions form. Every net is struck first at the top of the ladder; only those that upset there go
down the ladder, and bisection to 1 fC then runs between the highest charge that held and the lowest that upset.
"""

import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from char import spice

RISE, FALL = 0.1e-12, 3e-12            # time constants of the double exponential
TAIL = 12                               # the pulse ends this many fall times after it starts
LADDER_FC = (1, 2, 5, 10, 20, 50, 100)
RESOLUTION_FC = 1
HELD = 0.1                              # of VDD: a node further from its rail has not come back
CHARGE_ERROR = 0.01                     # delivered against nominal charge
LEAD_NS = 0.2                           # slot start to the GATE rise
TURN_NS = 0.5                           # GATE fall to the D change
RAMP_NS = 0.05                          # D and GATE ramps
SAFE_WINDOW_US = 20                     # after the pair <n1, n2>: how long Q is watched
OPTIONS = "klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16"
STEP = 0.3e-9                           # the longest time step; the solver steps on every edge and pulse sample
SAFE_STEP = 10e-9                       # the same over the long watch after <n1, n2>
PORTS = ("D", "GATE", "Q", "VDD", "VSS")


class UpsetError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Latch:
    """A latch under test: its storage nodes with their levels while it holds Q = 1, and its slot timing."""

    name: str
    storage: dict
    write_ns: float       # GATE high, longer than the least pulse that writes every copy
    settle_ns: float      # GATE fall to the strike
    watch_ns: float       # strike to the judgement

    def level(self, node, stored):
        """The level of Q or of a storage node while the latch holds stored."""
        if node == "Q":
            return stored
        if node not in self.storage:
            raise UpsetError(f"{node} is not a storage node of {self.name}")
        return self.storage[node] if stored else 1 - self.storage[node]

    @property
    def slot_ns(self):
        return LEAD_NS + self.write_ns + self.settle_ns + self.watch_ns

    @property
    def judged(self):
        return ("Q", *self.storage)


# A strike waits until the late clock has closed cg-inv1 and turned the keeper on, about 3.4 ns after GATE falls at
# ss. The weak keeper restores n3b, and the slow stage g3d its level, within the watch: at ss both took 3 to 5 ns
# after strikes of 18 to 100 fC on n3b and 11 to 100 fC on g3d (single runs on the extracted latch, 2026-12-20).
HARDENED = Latch("sfg_dlhq_1", {"n1": 0, "n1b": 1, "n2": 0, "n2b": 1, "n3": 1, "n3b": 0, "qb": 1, "qs": 0},
                 write_ns=1.0, settle_ns=4.5, watch_ns=5.0)
# The second version's weakness (doc/design_review.rst, review of the second-version latch, finding 16): from the GATE
# fall to the late close, n1 and n3 are a plain cross-coupled pair that decides every copy. These strikes fall 0.6 ns
# after GATE, the earliest at which qb and qs, bumped by the GATE fall, are back within 10% of their rails at ss, and
# long before the late close; the watch runs past the late close at ss. The first slot starts from the simulator's
# operating point, from which qb takes up to 3 ns at ss to be written. Their figure is for the record; the weakness
# is listed.
WINDOW = dataclasses.replace(HARDENED, write_ns=3.0, settle_ns=0.6, watch_ns=6.0)
WINDOW_NETS = (("n1",), ("n3",))
KIT = Latch("sg13g2_dlhq_1", {"qint": 1, "qint_b": 0}, write_ns=1.0, settle_ns=2.0, watch_ns=3.0)
PAIRS = (("n1", "qs"), ("n3", "qs"), ("qb", "qs"), ("n1", "qb"), ("n3", "qb"), ("n1", "n2"), ("n1", "n3"), ("n2", "n3"),
         ("n1", "n3b"), ("n3b", "qs"))
UNPROTECTED = ("n3b", "qb")


# The pulse

def pulse(charge, rise=RISE, fall=FALL):
    """PWL points (seconds from the strike, amperes) of a double-exponential current whose trapezoids hold exactly
    charge coulombs. Every sample is a breakpoint that the solver must step on, so there are few of them: five on the
    rise and a tail whose steps grow by half each time."""
    if not charge > 0 or not 0 < rise < fall:
        raise UpsetError(f"a pulse needs a positive charge and 0 < rise < fall, not {charge}, {rise}, {fall}")
    peak = rise * fall / (fall - rise) * math.log(fall / rise)
    times = [0.0, peak / 3, 2 * peak / 3, peak, 2 * peak]
    step = peak
    while times[-1] < TAIL * fall:
        step *= 1.5
        times.append(min(times[-1] + step, TAIL * fall))
    values = [(math.exp(-t / fall) - math.exp(-t / rise)) / (fall - rise) for t in times]
    values[-1] = 0.0
    scale = charge / area(list(zip(times, values)))
    return [(t, value * scale) for t, value in zip(times, values)]


def area(points):
    """The integral of a PWL given as [(time, value)], by trapezoids."""
    return sum((a + b) / 2 * (t1 - t0) for (t0, a), (t1, b) in zip(points, points[1:]))


# Junctions and sense

def subcircuit(text, cell):
    """(ports, body lines) of a subcircuit, continuation lines joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b([^\n]*)\n(.*?)^\.ends\b", joined)
    if not match:
        raise UpsetError(f"the netlist holds no .subckt {cell}")
    ports = [word for word in match[1].split() if "=" not in word]
    return ports, [line for line in match[2].split("\n") if line.strip() and not line.lstrip().startswith("*")]


def junctions(text, cell):
    """{net: {"n", "p"}}: the kinds of diffusion (n+ or p+) that each net of the cell touches as a source or drain."""
    _, body = subcircuit(text, cell)
    found = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        if len(words) < 6 or not re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", words[5]):
            raise UpsetError(f"a device line that is no sg13 MOS with four terminals: {line.strip()[:100]}")
        kind = "n" if words[5].endswith("nmos") else "p"
        for net in (words[1], words[3]):
            found.setdefault(net, set()).add(kind)
    if not found:
        raise UpsetError(f"{cell} holds no sg13 MOS device")
    return found


def sense(kinds, level):
    """"down" or "up": an n+ drain pulls its node down and a p+ drain pulls it up. A net with both kinds is struck
    against its level; one with a single kind only by the pulse that its junction collects."""
    kinds = set(kinds)
    if not kinds or not kinds <= {"n", "p"}:
        raise UpsetError(f"a net's junctions are n, p or both, not {sorted(kinds)}")
    if len(kinds) == 1:
        return "down" if kinds == {"n"} else "up"
    if level not in (0, 1):
        raise UpsetError(f"a net with both junctions is struck against its level, and {level!r} is no level")
    return "down" if level else "up"


def internal(kinds, ports):
    """Every net with a diffusion that is no port, in name order."""
    outside = {port.lower() for port in ports}
    return sorted(net for net in kinds if net.lower() not in outside)


# Decks

@dataclasses.dataclass(frozen=True)
class Strike:
    nets: tuple           # one net, or a pair struck at once
    charge_fc: float

    @property
    def single(self):
        return len(self.nets) == 1


def timeline(latch, slot, stored, vdd):
    """(D points, GATE points, strike time, judgement time) of one slot, in seconds."""
    start, ramp = slot * latch.slot_ns * 1e-9, RAMP_NS * 1e-9
    rise = start + LEAD_NS * 1e-9
    fall = rise + latch.write_ns * 1e-9
    turn = fall + TURN_NS * 1e-9
    hit = fall + latch.settle_ns * 1e-9
    judge = hit + latch.watch_ns * 1e-9
    high, low = (vdd, 0.0) if stored else (0.0, vdd)
    gate = [(start, 0.0), (rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    data = [(start, low), (start + ramp, high), (turn, high), (turn + ramp, low)]
    return data, gate, hit, judge


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {value:.9g}" for t, value in points) + ")"


def probe(node):
    return "v(q)" if node == "Q" else f"v(xdut.{node})"


def deck(latch, header, netlist, ports, strikes, senses, stored, vdd, watched=()):
    """(deck text, the figures it prints). Each strike fills one slot; senses gives each struck net's sense."""
    lines = [f"* {latch.name} struck in hold, storing {stored}", f".include {header}", f".include {netlist}",
             f"xdut {' '.join(spice.node(port) for port in ports)} {latch.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "cload q 0 5f"]
    data, gate, measures, wanted = [], [], [], []
    for slot, strike in enumerate(strikes):
        d_points, gate_points, hit, judge = timeline(latch, slot, stored, vdd)
        data += d_points
        gate += gate_points if slot == 0 else gate_points[1:]
        for k, net in enumerate(strike.nets):
            name = f"{slot}_{k}"
            shape = [(0.0, 0.0)] + [(hit + t, current) for t, current in pulse(strike.charge_fc * 1e-15)]
            low, high = (f"s{name}", "0") if senses[net] == "down" else ("0", f"s{name}")
            lines += [f"vs{name} xdut.{net} s{name} 0", f"is{name} {low} {high} {pwl(shape)}"]
            measures.append(f"meas tran q{name} integ i(vs{name}) from={hit:.12g} to={hit + TAIL * FALL:.12g}")
            wanted.append(f"q{name}")
        for node in (*latch.judged, *(net for net in watched if net not in latch.judged)):
            measures += [f"meas tran b{slot}_{node.lower()} find {probe(node)} at={hit - 2e-12:.12g}",
                         f"meas tran a{slot}_{node.lower()} find {probe(node)} at={judge:.12g}"]
            wanted += [f"b{slot}_{node.lower()}", f"a{slot}_{node.lower()}"]
    end = (len(strikes) * latch.slot_ns + LEAD_NS) * 1e-9
    lines += [f"vd d 0 {pwl(data)}", f"vgate gate 0 {pwl(gate)}", f".option {OPTIONS}", ".control",
              f"tran {STEP:.4g} {end:.12g} 0 {STEP:.4g}", *measures, f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), wanted


# Judgement

@dataclasses.dataclass(frozen=True)
class Outcome:
    strike: Strike
    upset: bool
    off: tuple            # judged nodes further than HELD from their rails at the end of the slot


def judged(latch, values, strikes, stored, vdd):
    """[Outcome] of each slot. A judged node already further than HELD from its rail just before the strike means that
    the latch did not hold its state, so the strike counts as an upset whatever its charge, with that node among the
    flipped ones. A strike that delivered another charge than it should is an error."""
    found = []
    for slot, strike in enumerate(strikes):
        before = tuple(node for node in latch.judged
                       if abs(values[f"b{slot}_{node.lower()}"] - vdd * latch.level(node, stored)) > HELD * vdd)
        for k, net in enumerate(strike.nets):
            delivered, nominal = abs(values[f"q{slot}_{k}"]), strike.charge_fc * 1e-15
            if abs(delivered - nominal) > CHARGE_ERROR * nominal:
                raise UpsetError(f"the strike on {net} delivered {delivered * 1e15:.4g} fC, not {strike.charge_fc:g} fC")
        after = tuple(node for node in latch.judged
                      if abs(values[f"a{slot}_{node.lower()}"] - vdd * latch.level(node, stored)) > HELD * vdd)
        off = before + tuple(node for node in after if node not in before)
        found.append(Outcome(strike, bool(before) or "Q" in after or (strike.single and bool(after)), off))
    return found


# Ladder and bisection

def next_charges(results):
    """The charge to strike next for one net or pair, given {charge: upset} so far, or None when it is decided.

    The top of the ladder comes first, and a net that holds there is done. One that upsets goes down the ladder until
    a charge holds, and the bracket between the highest charge that held and the least that upset is then halved
    until it is RESOLUTION_FC wide. Charges are whole fC."""
    if LADDER_FC[-1] not in results:
        return LADDER_FC[-1]
    if not any(results.values()):
        return None
    upsetting = min(charge for charge, upset in results.items() if upset)
    held = [charge for charge, upset in results.items() if not upset and charge < upsetting]
    if not held:
        lower = [charge for charge in LADDER_FC if charge < upsetting]
        return lower[-1] if lower else None
    low = max(held)
    return None if upsetting - low <= RESOLUTION_FC else (low + upsetting) // 2


def critical(results):
    """The critical charge in fC: the highest charge that held below the least that upset, the top of the ladder
    where nothing upset, or 0 where even the lowest charge of the ladder upset."""
    if LADDER_FC[-1] not in results:
        raise UpsetError("the top of the ladder was never struck")
    if next_charges(results) is not None:
        raise UpsetError(f"the search is not finished: {sorted(results.items())}")
    if not any(results.values()):
        return float(LADDER_FC[-1])
    upsetting = min(charge for charge, upset in results.items() if upset)
    held = [charge for charge, upset in results.items() if not upset and charge < upsetting]
    return float(max(held)) if held else 0.0


def least(figures):
    """(key, value) of the least figure; an empty set is an error."""
    if not figures:
        raise UpsetError("no figure to take the least of")
    key = min(figures, key=lambda item: (figures[item], str(item)))
    return key, figures[key]


# Runs

def simulate(text, wanted, folder, stem):
    """Run a deck in its own folder; returns ({figure: value}, processor seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{stem}.sp", folder / f"{stem}.out"
    deck_path.write_text(text)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(log_path, "wb") as stream:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise UpsetError(f"ngspice exited with {process.returncode}; see {log_path}")
    try:
        values = spice.read(log, wanted, log_path)
    except spice.CharError as error:
        raise UpsetError(str(error)) from None
    return values, usage.ru_utime + usage.ru_stime


class Bench:
    """One latch at one corner and stored value: its netlist, the senses of its nets, and its runs."""

    def __init__(self, latch, header, netlist, stored, vdd, folder):
        self.latch, self.header, self.netlist, self.stored, self.vdd = latch, header, Path(netlist), stored, vdd
        self.folder = Path(folder)
        if not self.netlist.is_file():
            raise UpsetError(f"no netlist for {latch.name}: {self.netlist} is missing")
        text = self.netlist.read_text(errors="replace")
        self.ports, _ = subcircuit(text, latch.name)
        if sorted(port.upper() for port in self.ports) != sorted(PORTS):
            raise UpsetError(f"{latch.name} has the ports {' '.join(self.ports)}, not {' '.join(PORTS)}")
        self.kinds = junctions(text, latch.name)
        self.nets = internal(self.kinds, self.ports)
        if missing := [node for node in latch.storage if node not in self.kinds]:
            raise UpsetError(f"{latch.name} has no diffusion on the storage nodes {', '.join(missing)}")
        self.runs, self.seconds, self.slots, self.senses = 0, 0.0, 0, {}

    def run(self, strikes, watched=()):
        text, wanted = deck(self.latch, self.header, self.netlist.resolve(), self.ports, strikes, self.senses,
                            self.stored, self.vdd, watched)
        values, seconds = simulate(text, wanted, self.folder, f"run{self.runs}")
        self.runs += 1
        self.seconds += seconds
        self.slots += len(strikes)
        return values

    def read_senses(self, nets=None):
        """Strike senses from the state at the strike time: a slot with no strike, the nets to strike (every internal
        net unless given) watched."""
        nets = self.nets if nets is None else nets
        if unknown := [net for net in nets if net not in self.kinds]:
            raise UpsetError(f"{self.latch.name} has no net {', '.join(unknown)} to strike")
        values = self.run([Strike((), 0)], nets)
        judged(self.latch, values, [Strike((), 0)], self.stored, self.vdd)
        for net in nets:
            volts = values[f"b0_{net.lower()}"]
            if len(self.kinds[net]) == 2 and HELD * self.vdd < volts < (1 - HELD) * self.vdd:
                raise UpsetError(f"{net} has both junctions but sits at {volts:.3g} V in hold, so its strike has no sense")
            self.senses[net] = sense(self.kinds[net], int(volts > self.vdd / 2))

    def search(self, items):
        """{item: ({charge: Outcome})} for each net or pair of nets, down the ladder and bisected where it upsets."""
        found = {item: {} for item in items}
        while True:
            due = [(item, charge) for item in items if (charge := next_charges({q: o.upset for q, o in found[item].items()})) is not None]
            if not due:
                return found
            strikes = [Strike(item, charge) for item, charge in due]
            outcomes = judged(self.latch, self.run(strikes), strikes, self.stored, self.vdd)
            for (item, charge), outcome in zip(due, outcomes):
                found[item][charge] = outcome


# How long Q stays right after the pair <n1, n2>

def safe_deck(latch, header, netlist, ports, senses, stored, vdd, charge_fc, window_us, step=SAFE_STEP):
    """One slot whose watch runs for window_us after a strike on <n1, n2>; Q is written to safe.txt."""
    text, _ = deck(latch, header, netlist, ports, [Strike(("n1", "n2"), charge_fc)], senses, stored, vdd)
    _, _, hit, _ = timeline(latch, 0, stored, vdd)
    end = hit + window_us * 1e-6
    text = re.sub(r"(?m)^tran .*$", f"tran {step:.4g} {end:.12g} 0 {step:.4g}", text)
    text = re.sub(r"(?m)^meas tran [ab]0_.*\n", "", text)
    return text.replace(f"echo {spice.DONE}", f"wrdata safe.txt v(q)\necho {spice.DONE}"), hit, end


def safe_run(latch, header, bench, stored, vdd):
    """(processor seconds, strike time, end) of the long watch after <n1, n2>.

    Q's flip after microseconds of drift is a fast edge inside steps of SAFE_STEP, where ngspice can give up with a
    time step too small; the watch is then run once more at half the step, and a second failure stands.
    """
    for step in (SAFE_STEP, SAFE_STEP / 2):
        text, hit, end = safe_deck(latch, header, bench.netlist.resolve(), bench.ports, bench.senses, stored, vdd,
                                   LADDER_FC[-1], SAFE_WINDOW_US, step)
        try:
            _, seconds = simulate(text, (), bench.folder, "safe")
            return seconds, hit, end
        except UpsetError as error:
            if step != SAFE_STEP or "timestep too small" not in str(error).lower():
                raise
            print(f"note: {latch.name} holding {stored}: the watch after <n1, n2> stopped at a time step too small, and "
                  f"runs again at {step / 2 * 1e9:g} ns")


def safe_time(path, hit, end, stored, vdd):
    """Seconds from the strike until Q first crosses half the supply away from its stored level, or None where it
    stays right to the end of the window."""
    try:
        rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise UpsetError(f"Q after the pair <n1, n2> is missing or unreadable: {path} ({error})") from None
    if len(rows) < 2 or any(len(row) != 2 or not all(map(math.isfinite, row)) for row in rows):
        raise UpsetError(f"{path} does not hold two finite columns, time and Q")
    if rows[0][0] > hit or rows[-1][0] < end * (1 - 1e-9) or any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise UpsetError(f"{path} does not cover the strike at {hit:.4g} s to the window's end at {end:.4g} s in rising time")
    for time, volts in rows:
        if time >= hit and (volts < vdd / 2 if stored else volts > vdd / 2):
            return time - hit
    return None


# The study

@dataclasses.dataclass
class Found:
    latch: str
    stored: int
    item: tuple
    critical_fc: float
    flipped: tuple        # nodes off their rails at the least charge that upset, or at the top where none did
    when: str = "hold"    # "hold": struck once the latch has settled in hold; "window": struck in the late-clock window

    @property
    def name(self):
        return "+".join(self.item) + (" in the window" if self.when == "window" else "")


def study(latch, header, netlist, vdd, folder, items_of, safe=False, when="hold"):
    """[Found] for both stored values, their benches, and {stored: seconds Q stayed right after <n1, n2>}."""
    def one(stored):
        tag = "" if when == "hold" else f"-{when}"
        bench = Bench(latch, header, netlist, stored, vdd, Path(folder) / f"{latch.name}{tag}-{stored}")
        bench.read_senses(None if when == "hold" else sorted({net for item in items_of(bench) for net in item}))
        found = []
        for item, results in bench.search(items_of(bench)).items():
            charge = critical({q: outcome.upset for q, outcome in results.items()})
            upsetting = [q for q, outcome in results.items() if outcome.upset]
            flipped = results[min(upsetting)].off if upsetting else results[LADDER_FC[-1]].off
            found.append(Found(latch.name, stored, item, charge, flipped, when))
        held = None
        if safe:
            seconds, hit, end = safe_run(latch, header, bench, stored, vdd)
            bench.seconds += seconds
            held = safe_time(bench.folder / "safe.txt", hit, end, stored, vdd)
        return found, bench, held

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        done = [pool.submit(one, stored) for stored in (0, 1)]
        parts = [job.result() for job in done]
    return [item for part in parts for item in part[0]], [part[1] for part in parts], {stored: part[2] for stored, part in enumerate(parts)}


def hardened_items(bench):
    return [(net,) for net in bench.nets] + list(PAIRS) + [UNPROTECTED]


def window_items(bench):
    return list(WINDOW_NETS)


def kit_items(bench):
    return [(node,) for node in bench.latch.storage]


def figures(found, held):
    """The printed figures: {name: value}, and {name: the Found that sets it}."""
    hold = [entry for entry in found if entry.when == "hold"]
    window = {(entry.stored, entry.item): entry for entry in found if entry.when == "window"}
    singles = {(entry.stored, entry.item): entry for entry in hold if entry.latch == HARDENED.name and len(entry.item) == 1}
    pairs = {(entry.stored, entry.item): entry for entry in hold if entry.latch == HARDENED.name and entry.item in PAIRS}
    unprotected = {(entry.stored, entry.item): entry for entry in hold if entry.latch == HARDENED.name and entry.item == UNPROTECTED}
    kit = {(entry.stored, entry.item): entry for entry in hold if entry.latch == KIT.name}
    qs = {key: entry for key, entry in singles.items() if entry.item == ("qs",)}
    values, setters = {}, {}
    for name, group in (("dlhq_snu_qcrit_fc", singles), ("dlhq_qs_qcrit_fc", qs), ("dlhq_dnu_qcrit_fc", pairs),
                        ("dlhq_n3b_qb_qcrit_fc", unprotected), ("kit_dlhq_qcrit_fc", kit), ("dlhq_window_qcrit_fc", window)):
        key, value = least({key: entry.critical_fc for key, entry in group.items()})
        values[name], setters[name] = value, group[key]
    if set(held) != {0, 1}:
        raise UpsetError("the watch after <n1, n2> did not run at both stored values")
    kept = [SAFE_WINDOW_US * 1e-6 if seconds is None else seconds for seconds in held.values()]
    values["dlhq_n1_n2_safe_us"] = min(kept) * 1e6
    return values, setters


# The report's table

def table(records):
    """An RST table of the critical charges, from {corner: the upset.json of the run}, one row per net or pair and
    one column per corner and stored value."""
    columns = [(corner, stored) for corner in records for stored in (0, 1)]
    rows = {}
    for corner, record in records.items():
        for entry in record["found"]:
            key = (entry["latch"], tuple(entry["item"]), entry.get("when", "hold"))
            charge = entry["critical_fc"]
            text = "none" if charge >= LADDER_FC[-1] else f"{charge:g}"
            if entry["flipped"] and charge < LADDER_FC[-1]:
                text += f" ({' '.join(entry['flipped'])})"
            rows.setdefault(key, {})[corner, entry["stored"]] = text
    if not rows:
        raise UpsetError("the records hold no strike")
    order = sorted(rows, key=lambda key: (key[0] != HARDENED.name, key[2] != "hold", len(key[1]), key[1]))
    head = ["Cell", "Net or pair", *(f"{corner}, Q = {stored}" for corner, stored in columns)]
    body = [[latch, ", ".join(item) + ("" if when == "hold" else f", {WINDOW.settle_ns:g} ns after the GATE fall"),
             *(rows[latch, item, when].get(column, "not struck") for column in columns)] for latch, item, when in order]
    widths = [max(len(row[k]) for row in [head] + body) for k in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(word.ljust(width) for word, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join(lines + [rule]) + "\n"


def report(argv):
    """python -m study.upset report CORNER=UPSET.JSON ...: the table, on standard output."""
    records = {}
    for word in argv:
        corner, _, path = word.partition("=")
        try:
            records[corner] = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"upset report: cannot read {path} ({error})")
    if not records:
        sys.exit("usage: python -m study.upset report CORNER=UPSET.JSON ...")
    try:
        print(table(records), end="")
    except (UpsetError, KeyError, TypeError) as error:
        sys.exit(f"upset report: {error}")


def main():
    if sys.argv[1:2] == ["report"]:
        return report(sys.argv[2:])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"upset: the bench needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
    try:
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            ours = pool.submit(study, HARDENED, header, netlist, vdd, folder, hardened_items, True)
            theirs = pool.submit(study, KIT, header, netlist, vdd, folder, kit_items)
            early = pool.submit(study, WINDOW, header, netlist, vdd, folder, window_items, False, "window")
            found, benches, held = ours.result()
            kit_found, kit_benches, _ = theirs.result()
            window_found, window_benches, _ = early.result()
        found += kit_found + window_found
        kit_benches += window_benches
        values, setters = figures(found, held)
    except (UpsetError, spice.CharError) as error:
        sys.exit(f"upset: {error}")

    for entry in found:
        verdict = "none up to" if entry.critical_fc == LADDER_FC[-1] else "holds up to"
        flipped = f", flipped {' '.join(entry.flipped)}" if entry.flipped else ""
        print(f"note: {entry.latch} storing {entry.stored}, {entry.name}: {verdict} {entry.critical_fc:g} fC{flipped}")
    for stored, seconds in held.items():
        print(f"note: after <n1, n2> storing {stored}, Q " + (f"stays right for {seconds * 1e6:.4g} us" if seconds is not None
                                                           else f"is still right {SAFE_WINDOW_US} us later, the end of the watch"))
    slots = sum(bench.slots for bench in benches + kit_benches)
    seconds = sum(bench.seconds for bench in benches + kit_benches)
    print(f"note: {slots} struck slots in {seconds:.1f} processor seconds, {seconds / slots:.2f} s each")
    for name, value in values.items():
        if name in setters:
            entry = setters[name]
            print(f"note: {name} is set by {entry.name} storing {entry.stored}")
        print(f"{name} = {value:.6g}")
    record = {"ladder_fc": LADDER_FC, "resolution_fc": RESOLUTION_FC, "watch_ns": {HARDENED.name: HARDENED.watch_ns, KIT.name: KIT.watch_ns, "window": WINDOW.watch_ns},
              "found": [dataclasses.asdict(entry) for entry in found], "safe_s": held, "figures": values,
              "slots": slots, "processor_s": seconds}
    (folder / "upset.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
