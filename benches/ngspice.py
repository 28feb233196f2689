import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"
CORNER_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_VDD", "SIGNOFF_TEMP")

# A bad run often exits 0, so the log is searched as well. "failed" counts anywhere in a line,
# because a failed operating point prints "DC solution failed -" with text after the word.
FAILURE = re.compile(r"timestep too small|aborted|^\s*error|fatal|singular matrix|"
                     r"unknown subckt|could not find|no such|\bfailed\b|not found",
                     re.IGNORECASE | re.MULTILINE)

# Every operating point of the OSDI devices goes through gmin stepping, which may warn
# of a singular matrix on its way and still converge, and source stepping may fail on the way
# to a transient operating point that then succeeds; a failed last method is still caught.
BENIGN = (r"^Warning: singular matrix:\s+check node", r"^Warning: Dynamic gmin stepping failed\s*$",
          r"^Warning: source stepping failed\s*$",
          r"^Warning: True gmin stepping failed\s*$")


ROOT = Path(__file__).resolve().parent.parent
CORNER_FOLDER = ROOT / "benches" / "corners"
CORNER_NAMES = ("tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh")
BLOCKS = ("bias", "clkbuf", "cp", "cp_amp", "div", "lpf", "pfd", "qdac", "qsense", "vcal", "vco")
CORE = ROOT / "spice" / "pll_core.sp"


class SimulationError(RuntimeError):
    pass


# CORNERS FOR HAND RUNS

def read_corner(path):
    """Process, vdd, temperature and scales of a committed corner header."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read the corner header") from error
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        models = re.fullmatch(r".*/7nm_(TT|SS|FF)\.pm", " ".join(words[1:]))
        if keyword == ".include" and len(words) == 2 and models:
            values["process"] = models.group(1).lower()
        elif keyword == ".temp" and len(words) == 2:
            values["temp"] = _number(path, words[1])
        elif keyword == ".param" and len(words) > 1:
            for item in words[1:]:
                key, _, value = item.partition("=")
                if key not in ("vdd", "rscale", "cscale") or not value:
                    raise SimulationError(f"{path}: unexpected parameter {item!r}")
                values[key] = _number(path, value)
        else:
            raise SimulationError(f"{path}: unexpected line {line.strip()!r}")
    missing = [key for key in ("process", "vdd", "temp", "rscale", "cscale") if key not in values]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return values


def _number(path, text):
    try:
        return float(text)
    except ValueError as error:
        raise SimulationError(f"{path}: {text!r} is not a number") from error


CORNERS = {name: read_corner(CORNER_FOLDER / f"{name}.sp") for name in CORNER_NAMES}
PROCESSES = ("tt", "ss", "ff")
# The deck scan allows no .temp line in Python, so a written header takes its temperature from here.
TEMPERATURE = CORNER_FOLDER / "temperature.sp"


def corner_header(values):
    """A corner header in the form of benches/corners, from process, vdd, temp, rscale and cscale."""
    keys = ("process", "vdd", "temp", "rscale", "cscale")
    if set(values) != set(keys):
        raise SimulationError(f"a corner needs exactly {', '.join(keys)}, not {', '.join(sorted(values))}")
    if values["process"] not in PROCESSES:
        raise SimulationError(f"unknown process {values['process']!r}")
    numbers = [values[key] for key in keys[1:]]
    if not all(isinstance(number, (int, float)) and np.isfinite(number) for number in numbers):
        raise SimulationError(f"a corner value is not a finite number: {numbers}")
    if not (0 < values["vdd"] < 1.0 and values["rscale"] > 0 and values["cscale"] > 0):
        raise SimulationError(f"vdd {values['vdd']} V or a scale is out of range")
    return (f".include $PDK_ROOT/asap7/models/ngspice/7nm_{values['process'].upper()}.pm\n"
            f".param vdd={values['vdd']:g} rscale={values['rscale']:g} cscale={values['cscale']:g} "
            f"temperature={values['temp']:g}\n"
            f".include {TEMPERATURE}\n")


def hand_header(corner="tt", wire="1x", values=None):
    """The corner.sp of a run outside signoff: the committed corner header, or one written from
    values for a corner of its own, and a wire load."""
    if values is None and corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    wire_file = ROOT / "spice" / f"wire_{wire}.sp"
    if not wire_file.is_file():
        raise SimulationError(f"no wire load {wire_file}")
    if values is not None:
        return corner_header(values) + f".include {wire_file}\n"
    return f".include {CORNER_FOLDER / (corner + '.sp')}\n.include {wire_file}\n"


def hand_cells(cells=BLOCKS, extra=()):
    """The text of block netlists of spice/ and of further netlist files.

    The text goes in whole, as in the netlist that signoff hands a bench, so that the mismatch
    seeds and the readers of elements find the devices."""
    paths = [ROOT / "spice" / f"{cell}.sp" for cell in cells] + [Path(path) for path in extra]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"no netlist {path}")
    return "".join(path.read_text().rstrip("\n") + "\n" for path in paths)


def write_includes(corner, folder, core=False, netlist=None):
    """Writes the corner.sp and cells.sp that every bench deck includes into a run folder.

    netlist is the text of a rewritten cells netlist that takes the place of the corner's own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(f".include {corner.header}\n")
    cells = f".include {corner.netlist}\n" if netlist is None else netlist
    if core:
        cells += f".include {CORE}\n"
    (folder / "cells.sp").write_text(cells)


class Corner:
    """The corner that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in CORNER_KEYS if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff, missing " + ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.rscale = float(environ.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(environ.get("SIGNOFF_CSCALE", "1"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"

    def write_includes(self, folder, core=False, netlist=None):
        write_includes(self, folder, core, netlist)


class HandCorner:
    """A corner for runs outside signoff, from a committed corner header or from values (process,
    vdd, temp, rscale and cscale) under a name of its own, and from spice/.

    It writes its header and cells netlist into folder and then serves the benches as a
    Corner does.
    """

    def __init__(self, name, folder, wire="1x", cells=BLOCKS, extra=(), values=None):
        header = hand_header(name, wire, values)
        values = CORNERS[name] if values is None else values
        self.name = name
        self.process = values["process"]
        self.vdd, self.temp = values["vdd"], values["temp"]
        self.rscale, self.cscale = values["rscale"], values["cscale"]
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "hand_header.sp"
        self.header.write_text(header)
        self.netlist = self.folder / "hand_cells.sp"
        self.netlist.write_text(hand_cells(cells, extra))

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"

    def write_includes(self, folder, core=False, netlist=None):
        write_includes(self, folder, core, netlist)


class Result:
    def __init__(self, log, cpu_seconds, folder, name):
        self.log = log
        self.cpu_seconds = cpu_seconds
        self.folder = folder
        self.name = name

    def raw(self, suffix=".raw"):
        return read_raw(self.folder / (self.name + suffix))


def spiceinit():
    return f"set num_threads=1\nosdi {OSDI}\n"


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(spiceinit())


def run(deck, folder, name, allow=BENIGN, progress=None):
    """Runs one batch deck and fails on any sign of a bad simulation.

    deck is the path of a committed deck, whose text is copied unchanged into folder as
    name.sp, or the text itself. With progress (s of simulated time), a line goes to stderr
    each time the transient passes another multiple of it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text = deck.read_text() if isinstance(deck, Path) else deck
    (folder / f"{name}.sp").write_text(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryFile() as errors:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=errors)
        output = follow(process.stdout, name, progress)
        process.wait()
        errors.seek(0)
        log = (output + errors.read()).decode(errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {folder / name}.log")
    check_log(log, name, allow)
    return Result(log, cpu, folder, name)


# In batch mode ngspice writes the transient's time to stdout four times a second.
REFERENCE = re.compile(rb"Reference value :\s*([-+0-9.eE]+)")


def follow(stream, name, progress=None):
    """All that stream gives, read as it comes; with progress (s), a line to stderr each time
    the reference value passes another multiple of it."""
    output = bytearray()
    mark = progress
    while True:
        chunk = stream.read1(65536)
        if not chunk:
            return bytes(output)
        scanned = max(0, len(output) - 64)
        output += chunk
        if progress is None:
            continue
        for match in REFERENCE.finditer(output, scanned):
            try:
                reached = float(match.group(1))
            except ValueError:
                continue
            while reached >= mark:
                print(f"{name}: {mark * 1e9:.0f} ns simulated", file=sys.stderr, flush=True)
                mark += progress


def check_log(log, name, allow=BENIGN):
    """Fails on the first line of an ngspice log that tells of a bad simulation, allowed ones aside."""
    for line in log.splitlines():
        if FAILURE.search(line) and not any(re.search(pattern, line) for pattern in allow):
            raise SimulationError(f"{name}: {line.strip()}")


def read_raw(path):
    """Reads a real binary ngspice raw file into arrays by lower-case vector name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: complex data is not read here")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: garbled header") from error
    if count != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise SimulationError(f"{path}: truncated, {body.size} of {count * points} values")
    table = body[: count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def figure(name, value, digits=4):
    """Prints one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
