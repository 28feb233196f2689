import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"
CORNER_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_VDD", "SIGNOFF_TEMP")

# A bad run often exits 0, so the log is searched as well.
FAILURE = re.compile(r"timestep too small|aborted|^\s*error|fatal|singular matrix|"
                     r"unknown subckt|could not find|no such|failed!?$|not found",
                     re.IGNORECASE | re.MULTILINE)

# Every operating point of the OSDI devices goes through gmin stepping, which may warn
# of a singular matrix on its way and still converge; a failed last method is still caught.
BENIGN = (r"^Warning: singular matrix:\s+check node", r"^Warning: Dynamic gmin stepping failed",
          r"^Warning: True gmin stepping failed")


CORNERS = {
    "tt": {"process": "tt", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss_hot": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
    "ff_cold": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
}
ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def hand_header(corner="tt", wire="1x", cells=()):
    """The header of a deck run outside signoff: models, corner, wire load and cells."""
    values = CORNERS[corner]
    models = f"{PDK_ROOT}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {models}", f".temp {values['temp']}",
             f".param vdd={values['vdd']}", f".param rscale={values['rscale']}",
             f".param cscale={values['cscale']}", f".include {ROOT}/spice/wire_{wire}.sp"]
    lines += [f".include {ROOT}/spice/{cell}.sp" for cell in cells]
    return "\n".join(lines) + "\n"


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


class Result:
    def __init__(self, log, cpu_seconds, folder, name):
        self.log = log
        self.cpu_seconds = cpu_seconds
        self.folder = folder
        self.name = name

    def raw(self, suffix=".raw"):
        return read_raw(self.folder / (self.name + suffix))


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


def run(deck, folder, name, allow=BENIGN, timeout=None):
    """Runs one batch deck and fails on any sign of a bad simulation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        if FAILURE.search(line) and not any(re.search(pattern, line) for pattern in allow):
            raise SimulationError(f"{name}: {line.strip()}")
    return Result(log, cpu, folder, name)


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
