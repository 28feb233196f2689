import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from measure import MeasurementError  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402
from ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().parent / "qsense.sp"
STIMULUS = "qsense_stimulus.sp"
CELLS = ("qsense", "lpf")
FOLDER = ngspice.ROOT / "build" / "qsense"
BOLTZMANN = 1.380649e-23

# TIMING
# sample and compare share one waveform, low for a reference period (hold) and high for the
# next (decide, then zero). The step's charge goes in where the pump's pulse lies, 2 ns after
# the hold begins, and the logic reads sign 2 ns after compare rises.
REF_PERIOD = 4e-9
PERIOD = 2 * REF_PERIOD
FIRST_HOLD = 6e-9
EDGE = 20e-12
STEP_START = 2e-9
STEP_WIDTH = 0.5e-9
# The share pulse follows the latest decision (1.25 ns after compare at ss_hot) closely, so that
# the zeroing has 2 ns to settle on it before the next hold.
SHARE_START = 1.5e-9
READ_DELAY = 2e-9
TAIL = 0.2e-9  # past the last read
# A run whose step fails near a decision (ff_cold) is repeated at the finer step.
MAX_STEPS = (10e-12, 5e-12)
STEP_FAILURE = re.compile(r"timestep too small", re.IGNORECASE)

# FILTER, as in spice/lpf.sp before the corner's scales
R1 = 3.65e3
C1 = 28.6e-12
C2 = 2.86e-12

# STEPS
# Each list is the step of vctrl across consecutive hold windows. Zero windows first read the
# comparator's own kick. The pairs after a large step of either sign give the offset after a
# rise and after a fall.
KICK_WINDOWS = 2
STEPS = (20e-6, -20e-6, 50e-6, -50e-6, 100e-6, -100e-6, 200e-6, -200e-6, 500e-6, -500e-6,
         2e-3, -2e-3)
PROBES = ((-8e-6, 8e-6), (-30e-6, -10e-6, 10e-6, 30e-6))
FINE_PROBE = 2e-6
LEAD = 500e-6
# A step whose pulse ends as compare rises, against one at the pump's time, read on the latch
# input around the offset.
LATE_START = REF_PERIOD - STEP_WIDTH - 2 * EDGE
WEIGHT_PROBE = 15e-6
WINDOW_EDGE = 0.2  # V, the control window is WINDOW_EDGE to vdd - WINDOW_EDGE
# Both sense clocks leave one flop on clk_ref's fall. In the routed flow on a0b3b4e their
# arrivals at the two output pins differ by at most 28.6 ps (slow corner, falling edge), with
# sample the later at both corners and both edges; the check takes either sign.
SKEW = 30e-12  # s
EDGE_STEPS = (50e-6, -50e-6, 2e-3, -2e-3)
SEED_STEPS = (24e-6, -24e-6, 8e-6, -8e-6)


# STIMULUS

def symmetry_steps(centre, probes, lead=LEAD):
    """Each probe step centre + probe after a rise of lead and after a fall of lead."""
    steps = []
    for probe in probes:
        steps += [lead, centre + probe, -lead, centre + probe]
    return tuple(steps)


def pulse_response(time, start, width, c1, c2, r1):
    """Filter voltage at time for a unit current from start to start + width into vctrl."""
    tau = r1 * c1 * c2 / (c1 + c2)
    slow = 1 / (c1 + c2)
    fast = c1 / (c2 * (c1 + c2))
    after_end = np.exp(-np.maximum(time - start - width, 0.0) / tau)
    after_start = np.exp(-np.maximum(time - start, 0.0) / tau)
    return slow * np.clip(time - start, 0.0, width) + fast * tau * (after_end - after_start)


def pulse_difference(time, start, width, c1, c2, r1):
    """vctrl less the zero node at time, after a unit current from start to start + width."""
    tau = r1 * c1 * c2 / (c1 + c2)
    if np.any(time < start + width):
        raise MeasurementError("the difference is read before the pulse ends")
    return tau / c2 * (np.exp(-(time - start - width) / tau) - np.exp(-(time - start) / tau))


def step_currents(steps, rscale=1.0, cscale=1.0, step_start=STEP_START):
    """Currents of each window's step pulse and of its share pulse.

    The step pulse gives the filter the step across its window, the earlier pulses included.
    The share pulse, after the decision, brings vctrl level with the zero node, so that vctrl
    stands still from there to the next window's pulse.
    """
    steps = measure.vector("steps", steps)
    if steps.size == 0:
        raise MeasurementError("no steps")
    if not (rscale > 0 and cscale > 0):
        raise MeasurementError("a scale is not positive")
    filter_values = (C1 * cscale, C2 * cscale, R1 * rscale)
    holds = FIRST_HOLD + PERIOD * np.arange(steps.size)
    pulses, currents = [], []

    def across(hold, start):
        return (pulse_response(hold + REF_PERIOD, start, STEP_WIDTH, *filter_values)
                - pulse_response(hold, start, STEP_WIDTH, *filter_values))

    for hold, target in zip(holds, steps):
        start = hold + step_start
        earlier = sum(current * across(hold, begin) for begin, current in zip(pulses, currents))
        currents.append((target - earlier) / across(hold, start))
        pulses.append(start)
        share = hold + REF_PERIOD + SHARE_START
        end = share + STEP_WIDTH
        left = sum(current * pulse_difference(end, begin, STEP_WIDTH, *filter_values)
                   for begin, current in zip(pulses, currents))
        currents.append(-left / pulse_difference(end, share, STEP_WIDTH, *filter_values))
        pulses.append(share)
    return np.array(currents[0::2]), np.array(currents[1::2])


def clock_corners(vdd, holds, lead=0.0):
    """PWL corners of the sense clock that falls at each hold less lead and rises a reference
    period later, high from the start."""
    corners = [(0.0, vdd)]
    for hold in np.asarray(holds) - lead:
        corners += [(hold, vdd), (hold + EDGE, 0.0), (hold + REF_PERIOD, 0.0),
                    (hold + REF_PERIOD + EDGE, vdd)]
    return corners


def stimulus(vdd, steps, vctrl_start, rscale=1.0, cscale=1.0, step_start=STEP_START,
             max_step=MAX_STEPS[0], lead=0.0):
    """Sample, compare and step sources of a run, one hold window a step. Every edge of sample
    comes lead ahead of compare's (behind it where lead is negative)."""
    if not abs(lead) < min(FIRST_HOLD, REF_PERIOD) / 4:
        raise MeasurementError(f"a lead of {lead * 1e12:.0f} ps does not leave the windows apart")
    currents, shares = step_currents(steps, rscale, cscale, step_start)
    holds = FIRST_HOLD + PERIOD * np.arange(len(currents))
    stop = holds[-1] + REF_PERIOD + READ_DELAY + TAIL
    sample = "PWL(" + " ".join(f"{time:.9e} {value:.6g}"
                               for time, value in clock_corners(vdd, holds, lead)) + ")"
    # compare starts low, which holds the latch in reset through the operating point
    corners = [(0.0, 0.0)] + clock_corners(vdd, holds)[3:]
    compare = "PWL(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in corners) + ")"
    points = [(0.0, 0.0)]
    for hold, current, share in zip(holds, currents, shares):
        for start, value in ((hold + step_start, current), (hold + REF_PERIOD + SHARE_START, share)):
            if start + STEP_WIDTH + EDGE > stop:
                continue
            # the source draws current out of vctrl, so a rise takes a negative value
            points += [(start, 0.0), (start + EDGE, -value), (start + STEP_WIDTH, -value),
                       (start + STEP_WIDTH + EDGE, 0.0)]
    step = "PWL(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"
    return (f".param vctrl_start={vctrl_start:.6g} stop={stop:.9e} max_step={max_step:.3g}\n"
            f"Vsample sample 0 {sample}\nVcompare compare 0 {compare}\nIstep vctrl 0 {step}\n")


# MEASUREMENTS

def windows(time, sample, compare, level):
    """(hold, decide) times of every hold window: sample falling, then compare rising."""
    holds = measure.crossings(time, sample, level, rising=False)
    decides = measure.crossings(time, compare, level, rising=True)
    pairs = []
    for hold in holds:
        later = decides[decides > hold]
        if later.size and (len(pairs) == 0 or later[0] > pairs[-1][1]):
            pairs.append((float(hold), float(later[0])))
    if not pairs:
        raise MeasurementError("no hold window in the record")
    return pairs


def window_record(wave, level, read_delay=READ_DELAY):
    """Step of vctrl, decision and latch input of each hold window.

    The step is vctrl at compare rising less vctrl at sample falling; the decision is sign at
    read_delay after compare rises, which must still stand when compare falls; the latch input
    is x3 less y3 when the latch clock rises.
    """
    time = measure.vector("time", wave.get("time", []))
    names = ("v(vctrl)", "v(sign)", "v(compare)", "v(sample)", "v(xsense.x3)", "v(xsense.y3)",
             "v(xsense.clock)")
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasurementError("the record holds no " + ", ".join(missing))
    values = {name: measure.vector(name, wave[name]) for name in names}
    if any(array.size != time.size for array in values.values()):
        raise MeasurementError("the vectors differ in length")
    clock_rises = measure.crossings(time, values["v(xsense.clock)"], level, rising=True)
    compare_falls = measure.crossings(time, values["v(compare)"], level, rising=False)
    steps, decisions, latch = [], [], []
    for hold, decide in windows(time, values["v(sample)"], values["v(compare)"], level):
        read = decide + read_delay
        if read > time[-1]:
            break
        fall = compare_falls[compare_falls > decide]
        last = (fall[0] if fall.size else time[-1]) - EDGE
        sign_read = np.interp(read, time, values["v(sign)"]) > level
        if (np.interp(last, time, values["v(sign)"]) > level) != sign_read:
            raise MeasurementError(f"sign changes while compare is high after {decide * 1e9:.3f} ns")
        fired = clock_rises[(clock_rises > decide) & (clock_rises < read)]
        if fired.size != 1:
            raise MeasurementError(f"{fired.size} latch clock edges after {decide * 1e9:.3f} ns")
        steps.append(np.interp(decide, time, values["v(vctrl)"])
                     - np.interp(hold, time, values["v(vctrl)"]))
        decisions.append(int(sign_read))
        latch.append(np.interp(fired[0], time, values["v(xsense.x3)"])
                     - np.interp(fired[0], time, values["v(xsense.y3)"]))
    if not steps:
        raise MeasurementError("no hold window was read")
    return np.array(steps), np.array(decisions), np.array(latch)


def wrong_decisions(steps, decisions):
    """Windows whose decision is not the sign of the step (1 for a rise)."""
    steps = measure.vector("steps", steps)
    decisions = measure.vector("decisions", decisions)
    if steps.size != decisions.size or not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("steps and decisions differ in length or a decision is not 0 or 1")
    return np.flatnonzero((steps > 0) != (decisions == 1))


def offset(steps, decisions):
    """Middle of the largest step decided as a fall and the smallest decided as a rise, and half
    the gap between them. Near the offset the two may overlap by the simulator's few microvolts,
    and the gap is then their overlap."""
    steps = measure.vector("steps", steps)
    decisions = measure.vector("decisions", decisions)
    if steps.size != decisions.size or not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("steps and decisions differ in length or a decision is not 0 or 1")
    falls, rises = steps[decisions == 0], steps[decisions == 1]
    if falls.size == 0 or rises.size == 0:
        raise MeasurementError("every decision has one sign, so the offset is not bracketed")
    return float((falls.max() + rises.min()) / 2), float(abs(rises.min() - falls.max()) / 2)


def latch_slope(steps, latch):
    """Latch input per volt of step between two windows."""
    steps = measure.vector("steps", steps)
    latch = measure.vector("latch", latch)
    if steps.size != 2 or latch.size != 2 or steps[0] == steps[1]:
        raise MeasurementError("a slope needs two windows of different steps")
    slope = (latch[0] - latch[1]) / (steps[0] - steps[1])
    if not slope > 0:
        raise MeasurementError("the latch input does not rise with the step")
    return float(slope)


def resolution(targets, steps, decisions):
    """Smallest step size of targets from which every step of either sign, and every larger
    one, is decided right."""
    targets = measure.vector("targets", targets)
    if targets.size != len(steps):
        raise MeasurementError("one target is needed for every step")
    wrong = set(np.abs(targets[wrong_decisions(steps, decisions)]))
    sizes = sorted(set(np.abs(targets)))
    good = [size for size in sizes if all(bad < size for bad in wrong)]
    good = [size for size in good if size not in wrong]
    if not good:
        raise MeasurementError("no step size is decided right")
    return float(good[0])


def kick(wave, level, windows_read):
    """Largest move of vctrl across a hold window and across a whole sense cycle, over the first
    windows_read windows, which carry no step."""
    time = measure.vector("time", wave.get("time", []))
    for name in ("v(vctrl)", "v(sample)", "v(compare)"):
        if name not in wave:
            raise MeasurementError(f"the record holds no {name}")
    vctrl = measure.vector("v(vctrl)", wave["v(vctrl)"])
    pairs = windows(time, measure.vector("v(sample)", wave["v(sample)"]),
                    measure.vector("v(compare)", wave["v(compare)"]), level)
    if len(pairs) < windows_read + 1:
        raise MeasurementError(f"{len(pairs)} windows, fewer than {windows_read + 1}")
    window = [np.interp(decide, time, vctrl) - np.interp(hold, time, vctrl)
              for hold, decide in pairs[:windows_read]]
    cycle = [np.interp(pairs[index + 1][0], time, vctrl) - np.interp(pairs[index][0], time, vctrl)
             for index in range(windows_read)]
    return float(np.max(np.abs(window))), float(np.max(np.abs(cycle)))


def mean_power(wave, vdd, start, stop):
    """Mean supply power from start to stop."""
    time = measure.vector("time", wave.get("time", []))
    if "i(vsupply)" not in wave:
        raise MeasurementError("the record holds no i(vsupply)")
    current = measure.vector("i(vsupply)", wave["i(vsupply)"])
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the power window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    charge = np.trapezoid(np.interp(points, time, current), points)
    return float(-vdd * charge / (stop - start))


def ktc_noise(temperature, capacitance):
    """rms of kT/C, temperature in C."""
    if not capacitance > 0 or not temperature > -273.15:
        raise MeasurementError("the capacitance or the temperature is out of range")
    return float(np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance))


def input_capacitance(netlist, cscale):
    """The input capacitor of the comparator, read from its netlist and scaled."""
    inside, value = False, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "qsense"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == "cin":
            text = words[3].strip("{}").split("*")[0]
            if not text.endswith("f"):
                raise MeasurementError(f"Cin {words[3]} is not in femtofarads")
            value = float(text[:-1]) * 1e-15 * cscale
    if value is None:
        raise MeasurementError("the netlist holds no Cin in qsense")
    return value


# RUNS

class Bench:
    def __init__(self, corner, deck=DECK):
        self.corner = corner
        self.deck = Path(deck)
        self.netlist = corner.netlist.read_text()
        self.cpu = 0.0
        self.retries = []

    def run(self, name, steps, vctrl_start, netlist=None, step_start=STEP_START, lead=0.0):
        folder = Path(self.corner.folder) / name
        self.corner.write_includes(folder, netlist=netlist)
        for index, max_step in enumerate(MAX_STEPS):
            (folder / STIMULUS).write_text(stimulus(self.corner.vdd, steps, vctrl_start,
                                                    self.corner.rscale, self.corner.cscale,
                                                    step_start, max_step, lead))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                result = ngspice.run(self.deck, folder, self.deck.stem)
            except SimulationError as error:
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
                log = folder / f"{self.deck.stem}.log"
                text = str(error) + (log.read_text() if log.is_file() else "")
                if index + 1 == len(MAX_STEPS) or not STEP_FAILURE.search(text):
                    raise
                self.retries.append(f"{name} at a {max_step * 1e12:.0f} ps step")
                continue
            self.cpu += result.cpu_seconds
            return result.raw()


def corner_figures(bench):
    corner = bench.corner
    level = corner.vdd / 2
    figures = {}

    # MIDDLE OF THE WINDOW
    targets = (0.0,) * KICK_WINDOWS + STEPS
    wave = bench.run("middle", targets, corner.vdd / 2)
    steps, decisions, latch = window_record(wave, level)
    if steps.size != len(targets):
        raise MeasurementError(f"{steps.size} windows read of {len(targets)}")
    window_kick, cycle_kick = kick(wave, level, KICK_WINDOWS)
    read = slice(KICK_WINDOWS, None)
    wrong = list(wrong_decisions(steps[read], decisions[read]))
    coarse, _ = offset(steps, decisions)
    figures["resolution_uv"] = 1e6 * resolution(STEPS, steps[read], decisions[read])
    figures["kick_window_uv"] = 1e6 * window_kick
    figures["kick_cycle_uv"] = 1e6 * cycle_kick
    holds = FIRST_HOLD + PERIOD * np.arange(len(targets))
    figures["power_uw"] = 1e6 * mean_power(wave, corner.vdd, holds[0], holds[-1])
    print(f"qsense at {corner.name}, vctrl {corner.vdd / 2:.4f} V: steps (uV) and decisions "
          + ", ".join(f"{1e6 * step:+.2f}:{decision}" for step, decision in zip(steps, decisions)),
          file=sys.stderr)
    print("  latch input (mV) " + ", ".join(f"{1e3 * value:+.1f}" for value in latch),
          file=sys.stderr)

    # SKEWED CLOCKS
    # The smallest step decided right, of either sign, with every edge of sample ahead of
    # compare's by the skew and then behind it. The first window after the operating point is
    # not judged, as in the middle run.
    size = figures["resolution_uv"] * 1e-6
    skewed = []
    for name, lead in (("sample_early", SKEW), ("sample_late", -SKEW)):
        targets = (0.0, size, -size, -size, size)
        wave = bench.run(name, targets, corner.vdd / 2, lead=lead)
        steps, decisions, _ = window_record(wave, level)
        if steps.size != len(targets):
            raise MeasurementError(f"{steps.size} windows read of {len(targets)}")
        skewed += list(wrong_decisions(steps[1:], decisions[1:]))
        print(f"  sample {1e12 * lead:+.0f} ps on compare: " + ", ".join(
            f"{1e6 * step:+.2f}:{decision}" for step, decision in zip(steps, decisions)),
            file=sys.stderr)
    figures["skew_ps"] = 1e12 * SKEW
    figures["decisions_wrong_skew"] = len(skewed)

    # OFFSET AFTER A RISE AND AFTER A FALL
    # Each side's bracket comes from every probe that followed a lead of its sign; a second
    # run probes each side's first bracket again at FINE_PROBE.
    sides = {"rise": ([], []), "fall": ([], [])}

    def probe_run(name, targets):
        wave = bench.run(name, targets, corner.vdd / 2)
        steps, decisions, _ = window_record(wave, level)
        print(f"  {name}: " + ", ".join(f"{1e6 * step:+.2f}:{decision}"
                                      for step, decision in zip(steps, decisions)), file=sys.stderr)
        for index in range(1, len(targets), 2):
            side = sides["rise" if targets[index - 1] > 0 else "fall"]
            side[0].append(steps[index])
            side[1].append(decisions[index])

    for number, probe_set in enumerate(PROBES):
        probe_run(f"symmetry_{number + 1}", symmetry_steps(coarse, probe_set))
        try:
            centres = {side: offset(*sides[side])[0] for side in sides}
            break
        except MeasurementError as error:
            print(f"  probes to {1e6 * probe_set[-1]:.0f} uV: {error}", file=sys.stderr)
    else:
        raise MeasurementError("no probe set brackets the offset after both a rise and a fall")
    probe_run("symmetry_fine", (LEAD, centres["rise"] - FINE_PROBE, -LEAD, centres["fall"] - FINE_PROBE,
                                LEAD, centres["rise"] + FINE_PROBE, -LEAD, centres["fall"] + FINE_PROBE))
    rise, fall = offset(*sides["rise"]), offset(*sides["fall"])
    figures["offset_uv"] = 1e6 * (rise[0] + fall[0]) / 2
    figures["offset_after_rise_uv"] = 1e6 * rise[0]
    figures["offset_after_fall_uv"] = 1e6 * fall[0]
    figures["offset_asymmetry_uv"] = 1e6 * (rise[0] - fall[0])
    figures["offset_bracket_uv"] = 1e6 * max(rise[1], fall[1])

    # WEIGHT OF A LATE STEP
    slopes = []
    for name, start in (("early", STEP_START), ("late", LATE_START)):
        targets = (coarse + WEIGHT_PROBE, coarse - WEIGHT_PROBE)
        wave = bench.run(name, targets, corner.vdd / 2, step_start=start)
        steps, _, latch = window_record(wave, level)
        slopes.append(latch_slope(steps, latch))
    figures["late_weight_pct"] = 100 * slopes[1] / slopes[0]

    # EDGES OF THE WINDOW
    for name, vctrl in (("low", WINDOW_EDGE), ("high", corner.vdd - WINDOW_EDGE)):
        wave = bench.run(name, EDGE_STEPS, vctrl)
        steps, decisions, latch = window_record(wave, level)
        if steps.size != len(EDGE_STEPS):
            raise MeasurementError(f"{steps.size} windows read of {len(EDGE_STEPS)}")
        wrong += list(wrong_decisions(steps, decisions))
        print(f"  vctrl {vctrl:.4f} V: " + ", ".join(
            f"{1e6 * step:+.2f}:{decision}" for step, decision in zip(steps, decisions)),
            file=sys.stderr)
    figures["decisions_wrong"] = len(wrong)

    # NOISE AND LOAD
    capacitance = input_capacitance(bench.netlist, corner.cscale)
    figures["noise_ktc_uv"] = 1e6 * ktc_noise(corner.temp, capacitance)
    figures["input_capacitance_ff"] = 1e15 * capacitance
    return figures


def seed_figures(bench):
    corner = bench.corner
    level = corner.vdd / 2
    offsets, brackets = [], []
    for seed in SEEDS:
        netlist, draws = mismatch_netlist(bench.netlist, ("qsense",), seed)
        wave = bench.run(f"seed_{seed:02d}", SEED_STEPS, corner.vdd / 2, netlist)
        steps, decisions, _ = window_record(wave, level)
        value, half = offset(steps, decisions)
        offsets.append(value)
        brackets.append(half)
    offsets = np.array(offsets)
    worst = int(np.argmax(np.abs(offsets)))
    print(f"  mismatch: delvtrand on {len(draws)} devices of qsense, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}; offsets (uV) "
          + " ".join(f"{seed}:{1e6 * value:+.2f}" for seed, value in zip(SEEDS, offsets)),
          file=sys.stderr)
    return {"offset_seed_worst_uv": 1e6 * offsets[worst], "offset_seed_mean_uv": 1e6 * offsets.mean(),
            "offset_seed_sigma_uv": 1e6 * offsets.std(ddof=1),
            "offset_seed_bracket_uv": 1e6 * max(brackets)}


def main():
    parser = argparse.ArgumentParser(description="Check of the sense comparator at one corner.")
    parser.add_argument("--corner", choices=ngspice.CORNER_NAMES, default="tt")
    parser.add_argument("--seeds", action="store_true", help="also the 20 mismatch seeds")
    parser.add_argument("--qsense", type=Path,
                        help="the comparator's netlist in place of spice/qsense.sp")
    arguments = parser.parse_args()
    name = arguments.corner if arguments.qsense is None else f"{arguments.qsense.stem}.{arguments.corner}"
    folder = (FOLDER / name).resolve()
    try:
        if arguments.qsense is None:
            corner = ngspice.HandCorner(arguments.corner, folder, cells=CELLS)
        else:
            corner = ngspice.HandCorner(arguments.corner, folder, cells=CELLS[1:],
                                        extra=(arguments.qsense.resolve(),))
        bench = Bench(corner)
        figures = corner_figures(bench)
        cpu = bench.cpu
        if arguments.seeds:
            figures.update(seed_figures(bench))
            figures["cpu_seeds_s"] = bench.cpu - cpu
        figures["cpu_s"] = cpu
        print("  runs repeated at a finer step: " + (", ".join(bench.retries) or "none"),
              file=sys.stderr)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"qsense: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        ngspice.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
