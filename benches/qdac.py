import re
import resource
import sys
import time as clock
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402
import ngspice  # noqa: E402
from measure import MeasurementError  # noqa: E402
from ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().parent / "qdac.sp"
STIMULUS = "qdac_stimulus.sp"
REF_PERIOD = 4e-9
EDGE = 20e-12
BITS = 6
TOP = 2 ** BITS - 1
# The logic captures the code on strobe's fall, and its flops change it 25 ps after the fall at
# the earliest (ff_cold), so the stimulus changes it then, 50 % to 50 %.
CODE_DELAY = 25e-12
DELIVERED_UNITS = 8  # the bias delivers 8 Iu into the pump's unit diode
LSB_SHARE = 16  # q_lsb = Iu * T_ref / 16
SIDES = ("source", "sink")  # sign 0 sources charge into vctrl, sign 1 sinks it
LEGS = tuple(f"{side}{bit}" for side in SIDES for bit in range(BITS))
MISMATCH_CELLS = ("bias", "cp", "qdac")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "bamspreadclock.limits.toml"

# STIMULUS
# Each cycle fires one code, (sign, magnitude). The full codes give every leg's charge through its
# own meter at once. A half's six on switches share one firing line, so in every nonzero code the
# legs whose bits are low still see their on switch turn: codes 1 and TOP - 1 of each sign give
# each leg's charge while its half fires without it (bits 1 to 5 in code 1, bit 0 in TOP - 1),
# and the same codes give each selected leg's charge again, to check the superposition. The two
# zeros fire nothing and give each leg's charge then. After each full code the bits fall, so a
# pulse that outlived the code change would lose charge.
PARTIAL = (1, TOP - 1)
CYCLES = ((0, TOP), (1, 1), (1, TOP), (0, 1), (0, TOP - 1), (1, TOP - 1), (1, 0), (0, 0))
HELD_CODE = (0, TOP)  # asked for with hold high in a last cycle of the nominal run
FIRST_RISE = 0.5e-9  # cycle k is read from k * REF_PERIOD to (k + 1) * REF_PERIOD
# The OSDI devices give ngspice no truncation error, so the step sits at its maximum away from the
# breakpoints. Flat points on a fine grid follow each edge of strobe and of the code, where the
# switches turn and their drains settle.
COARSE_STEP = 200e-12
FINE_STEP = 5e-12
FINE_BEFORE = 10e-12
FINE_AFTER = 60e-12
GRID_CLEARANCE = 0.5e-12
WINDOW_EDGE = 0.2  # V, the control window is WINDOW_EDGE to vdd - WINDOW_EDGE


# Every leg of a half fires from its half's line: fire_sink rises for the sink legs' NMOS on
# switches, fire_source_b falls for the source legs' PMOS ones. Each line pulses in every cycle of
# its sign, whatever the code.
FIRE_LINES = ("v(xdac.fire_source_b)", "v(xdac.fire_sink)")  # by sign: source, sink


class LegCharges(NamedTuple):
    """One netlist's measurement: seed None is the nominal netlist.

    fire maps each leg (source0..5, sink0..5) to its charge into vctrl (C) in the cycle of the
    full code of its sign; idle maps each sign (0, 1) to the charge of every leg in a nonzero code
    of that sign whose bit for the leg is low (a leg of the other half: in code 1 of that sign);
    quiet maps each sign to every leg's charge in code 0 of that sign, where nothing fires, or is
    None for a record without such cycles, whose code 0 then reads idle; partial maps each leg to
    its charge when selected in a partial code of its sign (code 1 for bit 0, TOP - 1 for the
    others), or is None. current maps each leg to its DC current into vctrl (A, sinks negative),
    unit to Iu (A) as delivered by the bias, width to the pulse of each leg's firing line (s) and
    end to the end of that pulse after strobe's fall (s, both at 50 %). held is the charge of every leg
    with code +63 and hold high (C), or None where the run had no such cycle.
    """
    seed: object
    fire: dict
    idle: dict
    current: dict
    unit: float
    width: dict
    end: dict
    held: object = None
    quiet: object = None
    partial: object = None


def side_and_bit(leg):
    """The sign (0 source, 1 sink) and the bit of a leg's name, such as sink4."""
    return SIDES.index(leg.rstrip("0123456789")), int(leg[-1])


# NETLIST

def metered_netlist(text):
    """The cells' text with a 0 V meter in every leg of qdac.

    Vleg_LEG sits between each leg's main device and its cascode and reads the leg's own current
    at the operating point; Vswitch_LEG sits between vctrl and the leg's switch and reads the
    charge that the leg puts into vctrl. Both are oriented so that minus their current is the
    current into vctrl.
    """
    lines = text.splitlines()
    inside, ends, found = False, None, {}
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "qdac"
            continue
        if keyword == ".ends" and inside:
            ends = index
            inside = False
            continue
        if not inside:
            continue
        match = re.fullmatch(r"n((?:source|sink)\d)_(on|cascode)", keyword)
        if not match:
            continue
        leg, kind = match.groups()
        position, expected, new = ((1, "vctrl", f"{leg}_switch") if kind == "on"
                                   else (3, f"{leg}_mid", f"{leg}_meter"))
        if (leg, kind) in found or leg not in LEGS:
            raise MeasurementError(f"qdac holds {words[0]} twice or a leg it should not")
        if len(words) < 5 or words[position].lower() != expected:
            raise MeasurementError(f"{words[0]} does not have {expected} as its node {position}")
        words[position] = new
        lines[index] = " ".join(words)
        found[(leg, kind)] = True
    if ends is None:
        raise MeasurementError("the netlist has no subcircuit qdac")
    missing = [f"{leg} {kind}" for leg in LEGS for kind in ("on", "cascode")
               if (leg, kind) not in found]
    if missing:
        raise MeasurementError("qdac lacks " + ", ".join(missing))
    meters = ([f"Vleg_{leg} {leg}_meter {leg}_mid 0" for leg in LEGS]
              + [f"Vswitch_{leg} vctrl {leg}_switch 0" for leg in LEGS])
    return "\n".join(lines[:ends] + meters + lines[ends:]) + "\n"


# STIMULUS

def rises(cycles=CYCLES):
    return FIRST_RISE + REF_PERIOD * np.arange(len(cycles))


def code_changes(cycles=CYCLES):
    """50 % times at which the code of the next cycle arrives, one after every fall but the last."""
    falls = rises(cycles)[:-1] + REF_PERIOD / 2 + EDGE / 2
    return falls + CODE_DELAY


def grid(cycles=CYCLES, fine=None):
    """Flat points every fine (FINE_STEP unless given) that hold the step down after each edge of
    strobe in a cycle that fires a leg, clear of every corner of the stimulus."""
    fine = FINE_STEP if fine is None else fine
    starts = rises(cycles)
    firing = starts[[magnitude > 0 for _, magnitude in cycles]]
    edges = np.concatenate([firing, firing + REF_PERIOD / 2])
    points = np.concatenate([np.arange(edge - FINE_BEFORE, edge + EDGE + FINE_AFTER, fine)
                             for edge in edges])
    corners = np.concatenate([starts, starts + REF_PERIOD / 2, code_changes(cycles) - EDGE / 2])
    corners = np.concatenate([corners, corners + EDGE])
    apart = np.min(np.abs(points[:, None] - corners[None, :]), axis=1) > 2 * GRID_CLEARANCE
    return np.unique(points[apart & (points > 0)])


def pwl(corners, points=()):
    """PWL text through the corners (time, value), with flat points at the times of points."""
    corners = sorted(corners)
    times = np.array([time for time, _ in corners])
    values = np.array([value for _, value in corners])
    points = np.asarray(points, dtype=float)
    points = points[(points > times[0]) & (points < times[-1])]
    merged = sorted(corners + list(zip(points, np.interp(points, times, values))))
    return "PWL(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in merged) + ")"


def stimulus(vdd, vctrl, cycles=CYCLES, step=None, fine=None, held=False):
    """Strobe, sign, code and hold of a run of the cycles, with vctrl held at vctrl, at a largest
    step of step (COARSE_STEP unless given) and flat points every fine after the firing edges.
    With held, one more cycle asks for code +63 with hold high. Returns the text and the stop
    time."""
    step = COARSE_STEP if step is None else step
    points = grid(cycles, fine)
    holds = [0] * len(cycles) + ([1] if held else [])
    cycles = tuple(cycles) + (HELD_CODE,) * held
    starts = rises(cycles)
    stop = len(cycles) * REF_PERIOD
    strobe = [(0.0, 0.0)]
    for start in starts:
        strobe += [(start, 0.0), (start + EDGE, vdd), (start + REF_PERIOD / 2, vdd),
                   (start + REF_PERIOD / 2 + EDGE, 0.0)]
    strobe.append((stop, 0.0))
    changes = code_changes(cycles) - EDGE / 2

    def levels(values):
        corners = [(0.0, values[0] * vdd)]
        for change, before, after in zip(changes, values[:-1], values[1:]):
            corners += [(change, before * vdd), (change + EDGE, after * vdd)]
        return corners + [(stop, values[-1] * vdd)]

    lines = [f".param vctrl_level={vctrl:.6g} stop={stop:.9g} max_step={step:.3g}",
             f"Vstrobe strobe_source 0 {pwl(strobe, points)}",
             f"Vsign sign_source 0 {pwl(levels([sign for sign, _ in cycles]), points)}"]
    for bit in reversed(range(BITS)):
        values = [(magnitude >> bit) & 1 for _, magnitude in cycles]
        lines.append(f"Vcode{bit} code{bit}_source 0 {pwl(levels(values), points)}")
    lines.append(f"Vhold_dac hold_source 0 {pwl(levels(holds), points)}")
    return "\n".join(lines) + "\n", stop


# MEASUREMENTS

def window_charges(time, current, starts, period=REF_PERIOD):
    """Charge (C) of a sampled current over each window [start, start + period]."""
    time, current = measure._waveform(time, current, "time", "current")
    starts = measure.vector("starts", starts)
    if starts.size == 0:
        raise MeasurementError("no window to read")
    if starts[0] < time[0] or starts[-1] + period > time[-1] * (1 + 1e-9):
        raise MeasurementError("a window lies outside the record")
    charges = []
    for start in starts:
        grid_times = np.union1d(time[(time > start) & (time < start + period)],
                                [start, start + period])
        values = np.interp(grid_times, time, current)
        charges.append(float(np.sum(np.diff(grid_times) * (values[1:] + values[:-1]) / 2)))
    return np.array(charges)


def pulse_widths(time, gate, threshold, rising):
    """Length (s) of every pulse of a switch's gate: above the threshold for rising, else below."""
    time, gate = measure._waveform(time, gate, "time", "gate")
    if not rising:
        gate = 2 * threshold - gate
    intervals = measure.high_intervals(time, gate, threshold)
    inside = intervals[(intervals[:, 0] > time[0]) & (intervals[:, 1] < time[-1])]
    return inside[:, 1] - inside[:, 0], inside


def leg_charges(raw, vdd, seed=None, cycles=CYCLES):
    """LegCharges of one run from its raw vectors."""
    if "time" not in raw:
        raise MeasurementError("the run holds no time")
    time = measure.vector("time", raw["time"])
    starts = rises(cycles) - FIRST_RISE
    full = {sign: cycles.index((sign, TOP)) for sign in (0, 1)}
    zero = {sign: cycles.index((sign, 0)) for sign in (0, 1)}
    low, high = ({sign: cycles.index((sign, code)) for sign in (0, 1)} for code in PARTIAL)
    fire, idle, quiet, partial = {}, {0: {}, 1: {}}, {0: {}, 1: {}}, {}
    current, width, end = {}, {}, {}
    # one firing line a half: its pulse in the cycle of the half's full code serves all six legs
    pulses = {}
    for sign, gate in enumerate(FIRE_LINES):
        if gate not in raw:
            raise MeasurementError(f"the run holds no {gate}")
        widths, intervals = pulse_widths(time, raw[gate], vdd / 2, rising=bool(sign))
        cycle_start = rises(cycles)[full[sign]]
        inside = (intervals[:, 0] >= cycle_start) & (intervals[:, 0] < cycle_start + REF_PERIOD)
        if np.count_nonzero(inside) != 1:
            raise MeasurementError(f"the {SIDES[sign]} firing line gave {np.count_nonzero(inside)} "
                                   "pulses in the cycle of its full code, not one")
        pulses[sign] = (float(widths[inside][0]),
                        float(intervals[inside][0, 1] - (cycle_start + REF_PERIOD / 2 + EDGE / 2)))
    for leg in LEGS:
        for name in (f"i(v.xdac.vswitch_{leg})", f"i(v.xdac.vleg_{leg})"):
            if name not in raw:
                raise MeasurementError(f"the run holds no {name}")
        charges = -window_charges(time, raw[f"i(v.xdac.vswitch_{leg})"], starts)
        sign, bit = side_and_bit(leg)
        fire[leg] = float(charges[full[sign]])
        partial[leg] = float(charges[low[sign] if bit == 0 else high[sign]])
        for other in (0, 1):
            own = other == sign and bit == 0
            idle[other][leg] = float(charges[high[other] if own else low[other]])
            quiet[other][leg] = float(charges[zero[other]])
        current[leg] = -float(measure.vector(leg, raw[f"i(v.xdac.vleg_{leg})"])[0])
        width[leg], end[leg] = pulses[sign]
    if "i(vunit)" not in raw:
        raise MeasurementError("the run holds no i(vunit)")
    unit = float(raw["i(vunit)"][0]) / DELIVERED_UNITS
    if not np.isfinite(unit) or unit <= 0:
        raise MeasurementError(f"the unit current {unit} A is not positive")
    return LegCharges(seed, fire, idle, current, unit, width, end, quiet=quiet, partial=partial)


def held_charge(raw, cycles=CYCLES):
    """Charge of every leg (C) in the cycle after the cycles, which asks for code +63 with hold high."""
    time = measure.vector("time", raw.get("time", []))
    total = 0.0
    for leg in LEGS:
        name = f"i(v.xdac.vswitch_{leg})"
        if name not in raw:
            raise MeasurementError(f"the run holds no {name}")
        total -= float(window_charges(time, raw[name], [len(cycles) * REF_PERIOD])[0])
    return total


def code_charges(legs):
    """Charge into vctrl (C) of every input word, as (codes, charges) with codes -63..-1, -0, +0,
    1..63, built from the legs' charges by superposition; -0 and +0 are both code 0. A nonzero word
    takes each leg's charge fired or idle by its bit, code 0 each leg's quiet charge (idle where the
    record has none)."""
    codes, charges = [], []
    for sign in (1, 0):
        magnitudes = range(TOP, -1, -1) if sign else range(0, TOP + 1)
        for magnitude in magnitudes:
            total = 0.0
            for leg in LEGS:
                side, bit = side_and_bit(leg)
                fired = side == sign and (magnitude >> bit) & 1
                if magnitude == 0:
                    total += (legs.idle if legs.quiet is None else legs.quiet)[sign][leg]
                else:
                    total += legs.fire[leg] if fired else legs.idle[sign][leg]
            codes.append(-magnitude if sign else magnitude)
            charges.append(total)
    return np.array(codes, dtype=float), np.array(charges)


class Linearity(NamedTuple):
    inl_lsb: float  # worst deviation from the least-squares line, in LSB of its slope
    worst_code: int
    lsb: float  # C a code, the slope of the line
    offset: float  # C, the line at code 0
    negative: float  # C a code, slope of the least-squares line of the codes -63..0
    positive: float  # C a code, the same for 0..63


def linearity(codes, charges):
    """INL against the least-squares straight line over every word, and each half's slope."""
    codes = measure.vector("codes", codes)
    charges = measure.vector("charges", charges)
    if codes.size != charges.size or codes.size < 3:
        raise MeasurementError("codes and charges differ in length or hold too few words")
    if np.ptp(codes) == 0:
        raise MeasurementError("every word has the same code")
    slope, offset = np.polyfit(codes, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"the charge falls with the code (slope {slope:.3e} C)")
    deviation = (charges - (offset + slope * codes)) / slope
    worst = int(np.argmax(np.abs(deviation)))
    halves = []
    for inside in (codes <= 0, codes >= 0):
        if np.ptp(codes[inside]) == 0:
            raise MeasurementError("a half holds one code")
        halves.append(float(np.polyfit(codes[inside], charges[inside], 1)[0]))
    return Linearity(float(abs(deviation[worst])), int(codes[worst]), float(slope), float(offset),
                     *halves)


def worst_index(values):
    """Index of the largest value; the first of equal ones."""
    values = measure.vector("values", values)
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    return int(np.argmax(values))


# RUNS

def nodeset(raw):
    """.nodeset line of every node voltage at the first point of a run, device nodes left out."""
    chosen = {name[2:-1]: float(values[0]) for name, values in raw.items()
              if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not chosen or not all(np.isfinite(value) for value in chosen.values()):
        raise MeasurementError("the run holds no finite node voltage to set")
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in chosen.items())


# A seed starts from the nominal netlist's operating point, which Newton reaches in a few
# iterations instead of the stepping that the nominal netlist needs. A run whose operating point
# or step fails is repeated without the guess, and then with the finer grid and step.
SETTINGS = ((FINE_STEP, COARSE_STEP), (2e-12, 50e-12))
RETRY = re.compile(r"timestep too small|operating point|initial timepoint|source stepping failed|"
                   r"gmin stepping failed; no solution|transient op failed", re.IGNORECASE)


class Runs:
    """Runs of the deck from a corner header and cells netlist, each in its own folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.text = self.netlist.read_text()
        self.cpu = {}
        self.guess = None
        self.restarts = []

    def write_includes(self, folder, core=False, netlist=None):
        ngspice.write_includes(self, folder, core, netlist)

    def run(self, name, netlist, vctrl, held=False):
        """One run in its own folder, repeated as SETTINGS and the guess allow; its CPU, this
        process's share included, goes in cpu."""
        start = cpu_now()
        folder = self.folder / name
        tries = [(setting, guess) for setting in SETTINGS
                 for guess in ((self.guess, None) if self.guess else (None,))]
        try:
            self.write_includes(folder, netlist=metered_netlist(netlist))
            for index, ((fine, coarse), guess) in enumerate(tries):
                text, _ = stimulus(self.vdd, vctrl, step=coarse, fine=fine, held=held)
                (folder / STIMULUS).write_text(text + (guess + "\n" if guess else ""))
                try:
                    return ngspice.run(DECK, folder, DECK.stem).raw()
                except SimulationError as error:
                    log = folder / f"{DECK.stem}.log"
                    report = str(error) + (log.read_text() if log.is_file() else "")
                    if index + 1 == len(tries) or not RETRY.search(report):
                        raise
                    self.restarts.append(f"{name} from try {index + 2}")
        finally:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu_now() - start


def cpu_now():
    """CPU seconds of this process and of the simulators it has started."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return clock.process_time() + usage.ru_utime + usage.ru_stime


def transfer(folder, header, netlist, vdd, seeds=SEEDS, vctrl=None, runs=None, stop_above=None):
    """Leg charges of the nominal netlist and of each mismatch seed.

    folder receives one run folder a netlist; header and netlist are the corner's files as signoff
    hands them to a bench, and vdd its supply; vctrl is held at vdd / 2 unless given. Returns a
    list of LegCharges, the nominal netlist first (seed None) and then the seeds in order.
    code_charges() turns one into the charge of every input word, and linearity() gives its INL.
    Where the nominal netlist's INL exceeds stop_above (LSB), the seeds are not run and the list
    holds the nominal netlist alone.
    """
    runs = Runs(folder, header, netlist, vdd) if runs is None else runs
    level = vdd / 2 if vctrl is None else vctrl
    raw = runs.run("nominal" if vctrl is None else f"nominal_{1e3 * vctrl:.0f}mV", runs.text,
                   level, held=vctrl is None)
    runs.guess = nodeset(raw)
    nominal = leg_charges(raw, vdd)
    results = [nominal._replace(held=held_charge(raw)) if vctrl is None else nominal]
    if stop_above is not None and linearity(*code_charges(nominal)).inl_lsb > stop_above:
        return results
    for seed in seeds:
        text, _ = mismatch_netlist(runs.text, MISMATCH_CELLS, seed)
        results.append(leg_charges(runs.run(f"seed_{seed:02d}", text, level), vdd, seed))
    return results


# REPORT

def inl_limit(path=LIMITS):
    """The specification's most INL of the DAC, in LSB."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", [])
            if row.get("name") == "dac_inl"]
    if len(rows) != 1 or rows[0].get("figure") != "qdac.inl_lsb" or rows[0].get("unit") != "LSB":
        raise MeasurementError(f"{path}: no single dac_inl row on qdac.inl_lsb in LSB")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
        raise MeasurementError(f"{path}: dac_inl has no positive max")
    return float(limit)


def zero_charge(legs):
    """The charge of code 0 of larger magnitude, of its two signs."""
    zero = legs.idle if legs.quiet is None else legs.quiet
    return max((sum(zero[sign].values()) for sign in (0, 1)), key=abs)


def unselected_charge(legs, sign):
    """Charge (C) of the legs of one half whose bits are low while that half fires, in all."""
    return sum(legs.idle[sign][leg] for leg in LEGS if side_and_bit(leg)[0] == sign)


def superposition_error(legs):
    """Largest difference (C) of a leg's charge between a partial code and the full code."""
    return max(abs(legs.partial[leg] - legs.fire[leg]) for leg in LEGS)


def main():
    corner = ngspice.Corner()
    fc = 1e15
    vdd = corner.vdd
    runs = Runs(corner.folder, corner.header, corner.netlist, vdd)
    limit = inl_limit()
    results = transfer(corner.folder, corner.header, corner.netlist, vdd, runs=runs,
                       stop_above=limit)
    lines = [linearity(*code_charges(legs)) for legs in results]
    if len(results) == 1:
        # The worst of the seeds is at least the nominal netlist's, so the row is decided.
        print(f"qdac at {corner.name}: the nominal netlist's INL {lines[0].inl_lsb:.4f} LSB at code "
              f"{lines[0].worst_code:+d} exceeds the specification's {limit:g} LSB, so the seeds "
              "and the window edges are not run and inl_lsb is the nominal netlist's, a lower bound "
              "of the worst", file=sys.stderr)
        ngspice.figure("inl_lsb", lines[0].inl_lsb)
        ngspice.figure("inl_nominal_lsb", lines[0].inl_lsb)
        ngspice.figure("cpu_s", sum(runs.cpu.values()))
        return 0
    nominal, nominal_line = results[0], lines[0]
    names = ["nominal"] + [f"seed {legs.seed}" for legs in results[1:]]
    worst = worst_index([line.inl_lsb for line in lines])
    ideal = nominal.unit * REF_PERIOD / LSB_SHARE

    # WINDOW EDGES
    edges = {}
    for name, level in (("low", WINDOW_EDGE), ("high", vdd - WINDOW_EDGE)):
        runs.guess = None
        edge = transfer(corner.folder, corner.header, corner.netlist, vdd, seeds=(), vctrl=level,
                        runs=runs)[0]
        edges[name] = (level, edge, linearity(*code_charges(edge)))

    print(f"qdac at {corner.name}: vctrl held at {vdd / 2:.4f} V, Iu {nominal.unit * 1e6:.4f} uA "
          f"delivered by the bias, ideal q_lsb Iu T_ref/16 {ideal * fc:.4f} fC", file=sys.stderr)
    print("  nominal legs: DC current (uA), DC current times T_ref/2 (fC), switching charge (fC), "
          "charge of the leg's pulse (fC), pulse width and its end after strobe's fall (ps)",
          file=sys.stderr)
    for leg in LEGS:
        steady = nominal.current[leg] * REF_PERIOD / 2
        print(f"    {leg:8s} {nominal.current[leg] * 1e6:+9.4f} {steady * fc:+9.4f} "
              f"{(nominal.fire[leg] - steady) * fc:+8.4f} {nominal.fire[leg] * fc:+9.4f} "
              f"{nominal.width[leg] * 1e12:8.2f} {nominal.end[leg] * 1e12:6.2f}", file=sys.stderr)
    for sign in (0, 1):
        print(f"  code {'+-'[sign]}0: the legs put {sum(nominal.quiet[sign].values()) * fc:+.5f} fC "
              f"into vctrl; the {SIDES[sign]} legs whose bits are low while their half fires put "
              f"{unselected_charge(nominal, sign) * fc:+.5f} fC in all", file=sys.stderr)
    print(f"  superposition: a leg's charge in a partial code differs from the full code's by at "
          f"most {superposition_error(nominal) * fc:.5f} fC", file=sys.stderr)
    print(f"  code +63 with hold high: {nominal.held * fc:+.5f} fC", file=sys.stderr)
    print("  INL: worst deviation of the 128 words (-63..-1, -0, +0, 1..63) from their "
          "least-squares straight line, in LSB of that line's slope. A word's charge is the sum "
          "of its legs' charges, each leg's the DC current through its own meter at the operating "
          "point times T_ref/2 plus its switching charge from one transient of eight cycles "
          "(+63, -1, -63, +1, +62, -62, -0, +0), each leg read through its own meter at its "
          "on switch, fired in the full code and idle in a code of its half with its bit low.",
          file=sys.stderr)
    print(f"  mismatch: delvtrand on every device of {', '.join(MISMATCH_CELLS)}, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}",
          file=sys.stderr)
    print("  netlist     INL (LSB)  at code  q_lsb (fC)  gain -   gain +   code 0 (fC)",
          file=sys.stderr)
    for name, legs, line in zip(names, results, lines):
        ideal_seed = legs.unit * REF_PERIOD / LSB_SHARE
        print(f"  {name:10s} {line.inl_lsb:9.4f} {line.worst_code:+8d} {line.lsb * fc:11.5f} "
              f"{line.negative / ideal_seed:8.4f} {line.positive / ideal_seed:8.4f} "
              f"{zero_charge(legs) * fc:+11.5f}", file=sys.stderr)
    print(f"  worst INL {lines[worst].inl_lsb:.4f} LSB on the {names[worst]} netlist at code "
          f"{lines[worst].worst_code:+d}", file=sys.stderr)
    print("  gains are each half's least-squares slope over Iu T_ref/16 with that netlist's Iu",
          file=sys.stderr)
    for name, (level, edge, line) in edges.items():
        print(f"  nominal netlist at the window's {name} edge, vctrl {level:.3f} V: INL "
              f"{line.inl_lsb:.4f} LSB at code {line.worst_code:+d}, gain - "
              f"{line.negative / ideal:.4f}, gain + {line.positive / ideal:.4f}", file=sys.stderr)
    print("  runs repeated: " + (", ".join(runs.restarts) or "none"), file=sys.stderr)
    seeds_cpu = sum(seconds for name, seconds in runs.cpu.items() if name.startswith("seed"))
    edge_cpu = sum(seconds for name, seconds in runs.cpu.items() if name.startswith("nominal_"))
    total = sum(runs.cpu.values())
    print(f"CPU by part, {total:.0f} s in all:", file=sys.stderr)
    for part, seconds in (("nominal netlist at vmid", runs.cpu["nominal"]),
                          (f"{len(SEEDS)} seeds at vmid", seeds_cpu),
                          ("window edges", edge_cpu)):
        print(f"  {part:28s} {seconds:7.1f} s", file=sys.stderr)

    ngspice.figure("inl_lsb", lines[worst].inl_lsb)
    ngspice.figure("inl_seed", 0 if worst == 0 else results[worst].seed)
    ngspice.figure("inl_nominal_lsb", nominal_line.inl_lsb)
    ngspice.figure("q_lsb_fc", nominal_line.lsb * fc)
    ngspice.figure("gain_negative", nominal_line.negative / ideal)
    ngspice.figure("gain_positive", nominal_line.positive / ideal)
    ngspice.figure("code0_fc", zero_charge(nominal) * fc)
    ngspice.figure("hold_fc", nominal.held * fc)
    ngspice.figure("idle_fc", max((unselected_charge(nominal, sign) for sign in (0, 1)), key=abs) * fc)
    ngspice.figure("superposition_fc", superposition_error(nominal) * fc)
    ngspice.figure("pulse_width_ps", min(nominal.width.values()) * 1e12)
    ngspice.figure("pulse_end_ps", max(max(legs.end.values()) for legs in results) * 1e12)
    ngspice.figure("inl_low_lsb", edges["low"][2].inl_lsb)
    ngspice.figure("inl_high_lsb", edges["high"][2].inl_lsb)
    ngspice.figure("gain_negative_low", edges["low"][2].negative / ideal)
    ngspice.figure("gain_positive_high", edges["high"][2].positive / ideal)
    ngspice.figure("cpu_s", total)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"qdac: {error}", file=sys.stderr)
        sys.exit(1)
