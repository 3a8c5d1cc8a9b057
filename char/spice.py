"""ngspice decks for the kit, and a strict reading of what ngspice prints.

Models, options and the start-up file follow the sign-off command's own set-up, so that its arcs check simulates
exactly what we characterised. Every figure that a deck asks for must come back as one finite number; anything else
raises an error that names the measurement.
"""

import hashlib
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from .errors import CharError, MeasurementError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}
DONE = "@@deck done"


def kit_folder(kit=KIT):
    """The kit's folder under $PDK_ROOT; any kit but ihp-sg13g2 is refused."""
    if kit != KIT:
        raise CharError(f"kit {kit!r} is not supported: char/ characterises for {KIT} only")
    if not os.environ.get("PDK_ROOT"):
        raise CharError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], kit)
    if not folder.is_dir():
        raise CharError(f"the kit {kit} is not installed under $PDK_ROOT")
    return folder


def models(corner, kit=KIT):
    """The lines that load the device models, section by section as the sign-off command loads them."""
    folder = kit_folder(kit) / "libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()] + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner, kit=KIT):
    return "\n".join([*models(corner, kit), ".option seed=1 ", f".temp {corner.temp}", f".param vdd={corner.vdd}"]) + "\n"


def startup(kit=KIT):
    """The .spiceinit lines: one thread, the kit's compiled models, and the project's root on the source path."""
    osdi = sorted((kit_folder(kit) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CharError(f"the kit {kit} has no compiled models in libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


# Netlists

def number(text):
    """A SPICE value such as 1.5k or 2e-15, or None."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa]?)[a-z]*", text.strip().lower())
    return float(match[1]) * SCALES[match[2]] if match else None


def subcircuit_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\b([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise CharError(f"the netlist holds no .subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def fingerprint(text, name):
    """The SHA-256 of the .subckt name block of a netlist, from its .subckt line to its .ends, trailing blanks dropped.

    The block alone is hashed, so that the same cell reads the same inside another file, as in a sign-off bench's
    netlist of several cells.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}(?=\s).*?^\.ends\b[^\n]*", text)
    if not match:
        raise CharError(f"the netlist holds no .subckt {name} that ends")
    lines = [line.rstrip() for line in match[0].replace("\r\n", "\n").split("\n")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def prepared(source, name, folder, ohms):
    """Copy the extracted netlist into the run folder as the sign-off command simulates it.

    Resistors under ohms are raised to ohms, since rounding in micro-ohm resistors stalls ngspice, and Magic's # in
    node names becomes _h. Returns (the copy, the ports in order).
    """
    source = Path(source)
    if not source.is_file():
        raise CharError(f"no netlist for {name}: {source} is missing")
    text = source.read_text(errors="replace")
    ports = subcircuit_ports(text, name)
    raised = re.sub(r"(?im)^(r\S* +\S+ +\S+ +)(\S+)",
                    lambda match: f"{match[1]}{ohms}" if (number(match[2]) or ohms) < ohms else match[0], text)
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = Path(folder) / f"{name}.spice"
    target.write_text(raised.replace("#", "_h"))
    return target, ports


def node(port):
    return "gnd_" if port.lower() == "gnd" else re.sub(r"\W", "_", port.lower())


# Runs

def _prepare(folder, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup(kit))
    for tool in ("stdbuf", "ngspice"):
        if not shutil.which(tool):
            raise CharError(f"{tool} is not on PATH")
    return folder, os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": kit, "OMP_NUM_THREADS": "1"}


def _reap(process):
    """The exit code and the processor seconds of a finished ngspice."""
    # wait4 gives this process's own processor time, which os.times would mix with the other workers'.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck_text, folder, stem, kit=KIT):
    """Run a whole deck in its own folder, with its own .spiceinit. Returns (log text, seconds of processor time)."""
    folder, environment = _prepare(folder, kit)
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.out"
    deck.write_text(deck_text)
    with open(log, "wb") as stream:
        # Without stdbuf a message on stderr can land in the middle of a printed number.
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        code, seconds = _reap(process)
    text = log.read_text(errors="replace")
    if code != 0:
        raise CharError(f"ngspice exited with {code}; see {log}")
    return text, seconds


class Session:
    """One ngspice process in pipe mode: it loads a deck once, then runs batches of commands that we send it.

    Each batch ends with an echo of its own marker, and what ngspice prints up to that marker is read as strictly
    as a whole log. The process is ended by quit, or killed by its id when a batch fails.
    """

    def __init__(self, deck_text, folder, stem, kit=KIT):
        self.folder, environment = _prepare(folder, kit)
        deck = self.folder / f"{stem}.sp"
        deck.write_text(deck_text)
        self.log_path = self.folder / f"{stem}.out"
        self.log = open(self.log_path, "w")
        self.batches, self.seconds = 0, None
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, errors="replace", bufsize=1)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.kill()

    def ask(self, commands, wanted=()):
        """Send commands and read {name: value} of the wanted prints or measures in what they print."""
        self.batches += 1
        marker = f"@@batch {self.batches}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"ngspice ended before batch {self.batches}; see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise CharError(f"ngspice ended in batch {self.batches}; see {self.log_path}")
        self.log.flush()
        return read("".join(lines) + f"{DONE}\n", wanted, self.log_path)

    def close(self):
        """Quit ngspice; returns its processor seconds."""
        if self.seconds is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.stdout.close()
            self.log.close()
            code, self.seconds = _reap(self.process)
            if code != 0:
                raise CharError(f"ngspice exited with {code}; see {self.log_path}")
        return self.seconds

    def kill(self):
        if self.seconds is None:
            # os.kill rather than Popen.kill, which would reap an ended process and leave wait4 nothing to read.
            # Until it is reaped, the id stays ours.
            os.kill(self.process.pid, signal.SIGKILL)
            _, self.seconds = _reap(self.process)
            for stream in (self.process.stdin, self.process.stdout, self.log):
                try:
                    stream.close()
                except BrokenPipeError:
                    pass


# Reading the log

_FAILED = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!)", re.I)
_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|cannot open|"
                    r"could not find|^\s*too (few|many) parameters|singular matrix|gmin stepping failed|source stepping failed", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


_GMIN = re.compile(r"^\s*warning: (dynamic |true )?gmin stepping failed", re.I)
_SOURCE_DONE = re.compile(r"^\s*note: source stepping completed", re.I)


def errors(text):
    """The lines that make a log worthless, other than failed measures.

    ngspice falls back from gmin stepping to source stepping for an operating point; a gmin failure that source
    stepping then mends, before the next gmin attempt, leaves a sound operating point and is no error.
    """
    lines = text.split("\n")
    mended = set()
    for number, line in enumerate(lines):
        if _GMIN.match(line):
            for later in lines[number + 1:]:
                if _SOURCE_DONE.match(later):
                    mended.add(number)
                    break
                if _GMIN.match(later) is None and "starting dynamic gmin" in later.lower():
                    break
    return [line.strip()[:200] for number, line in enumerate(lines)
            if _ERROR.search(line) and not _FAILED.match(line) and number not in mended]


def read(text, wanted, log=None):
    """{name: value} for each wanted measure or print, each found exactly once as a finite number.

    A failed, missing, repeated or unreadable value raises MeasurementError naming it, and so does a log that was
    cut off or that holds an ngspice error.
    """
    failed = {}
    for line in text.split("\n"):
        if match := _FAILED.match(line):
            failed.setdefault((match[1] or match[2]).lower(), line.strip())
    found = {}
    for line in text.split("\n"):
        if (match := _VALUE.match(line)) and match[1].lower() in wanted:
            found.setdefault(match[1].lower(), []).append(match[2])
    for name in wanted:
        name = name.lower()
        if name in failed:
            raise MeasurementError(name, f"failed in ngspice: {failed[name]}", log)
        values = found.get(name, [])
        if not values:
            raise MeasurementError(name, "is missing from the ngspice output", log)
        if len(values) > 1:
            raise MeasurementError(name, f"was printed {len(values)} times", log)
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise MeasurementError(name, f"is not a finite number: {values[0]!r}", log)
    if failed:
        name, line = next(iter(failed.items()))
        raise MeasurementError(name, f"failed in ngspice: {line}", log)
    if lines := errors(text):
        raise CharError(f"ngspice reported: {lines[0]}" + (f" (and {len(lines) - 1} more)" if len(lines) > 1 else "") + (f"; see {log}" if log else ""))
    if DONE not in text:
        raise CharError("the ngspice output ends before the deck's last line" + (f"; see {log}" if log else ""))
    return {name.lower(): float(found[name.lower()][0]) for name in wanted}
