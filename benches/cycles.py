import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
import pump  # noqa: E402
from measure import MeasurementError  # noqa: E402
from ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().parent / "cycles.sp"
SETUP = "cycles_setup.sp"
# Every block of pll_core draws its supply through its own zero-volt source.
BLOCKS = ("pfd", "cp", "amp", "bias", "vco", "div", "buf", "dac", "sense", "cal")
SUPPLY_SENSOR = "i(v.xcore.vsupply_{})"
# The block supplies sum to the whole core's by Kirchhoff, so a larger gap means a block
# outside the sensors.
SUPPLY_SHARE = 1e-3
REF_PERIOD = 4e-9
RATIO = 18
ICP = 14
TARGET = RATIO / REF_PERIOD
CYCLES = 10
START_ERROR = 100e-12
DEAD_BAND = 15e-12
# The loop bench's closed loop runs at 7 ps, as this bench. On 12 ns of this deck at tt, 7 ps took
# 29 % less CPU than 5 ps and ran the ring 0.04 % slower (5 ps itself reads about 0.04 % below a
# vanishing step); the loop tracks that offset.
MAX_STEP = 7e-12  # 32 steps a cycle at 4.5 GHz
# e0 only centres the dead band of the sign check, and the charge is straight within 2 % over
# the span, so its two ends serve: they read e0 at tt 0.13 ps from three points.
E0_POINTS = 2
PROBE = 6e-9
START_WINDOW = 2.4e-9
EDGE = 20e-12


# MEASUREMENTS

def division_counts(ring_edges, fb_edges):
    """Ring cycles in each division, from the ring's interpolated phase at successive fb edges.

    The divider's delay can come within a picosecond of a whole ring period, so counting ring
    edges between fb edges would give 19 and 17 where the divider divided by 18 twice. A
    division more than a quarter cycle off a whole number is returned as it is and counts wrong.
    """
    ring_edges = measure.vector("ring edges", ring_edges)
    fb_edges = measure.vector("fb edges", fb_edges)
    if fb_edges.size < 2:
        raise MeasurementError("fewer than two fb edges")
    if np.any(np.diff(ring_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasurementError("edges are not in order")
    if ring_edges.size < 2 or fb_edges[0] < ring_edges[0] or fb_edges[-1] > ring_edges[-1]:
        raise MeasurementError("fb edges outside the ring's record")
    phase = np.interp(fb_edges, ring_edges, np.arange(ring_edges.size, dtype=float))
    cycles = np.diff(phase)
    whole = np.round(cycles)
    return np.where(np.abs(cycles - whole) <= 0.25, whole, cycles)


def count_errors(counts, ratio):
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasurementError("no divisions to count")
    return int(np.count_nonzero(counts != ratio))


def sign_errors(errors, charges, zero, dead_band=DEAD_BAND):
    """Cycles whose net charge does not share the sign of e_k less zero, where that exceeds
    the dead band. A charge of exactly zero there is wrong too."""
    errors = measure.vector("errors", errors)
    charges = measure.vector("charges", charges)
    if errors.size != charges.size or errors.size == 0:
        raise MeasurementError("errors and charges differ in length or are empty")
    if not np.isfinite(zero) or not dead_band >= 0:
        raise MeasurementError("zero must be finite and the dead band not negative")
    judged = np.abs(errors - zero) > dead_band
    wrong = np.sign(charges) != np.sign(errors - zero)
    return int(np.count_nonzero(judged & wrong))


def reversed_pump(errors, charges, zero, dead_band=DEAD_BAND):
    """Whether every cycle judged by the sign rule, and at least half of the run's cycles, got
    charge of the wrong sign: a pump that pushes every error further cannot lock the loop."""
    errors = measure.vector("errors", errors)
    charges = measure.vector("charges", charges)
    if errors.size != charges.size or errors.size == 0:
        raise MeasurementError("errors and charges differ in length or are empty")
    judged = np.abs(errors - zero) > dead_band
    if 2 * np.count_nonzero(judged) < errors.size:
        return False
    return sign_errors(errors, charges, zero, dead_band) == np.count_nonzero(judged)


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is current (negative while it
    delivers), from start to stop."""
    return -vdd * pump.charge(time, current, start, stop) / (stop - start)


def highest(values):
    values = measure.vector("values", values)
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    return float(np.max(values))


def start_vctrl(searched, running, target, slope):
    """vctrl that brings a ring running at running (Hz) at searched (V) to target, on a tuning
    slope in Hz/V."""
    values = (searched, running, target, slope)
    if not all(np.isfinite(value) for value in values) or not slope > 0:
        raise MeasurementError("the start needs finite values and a rising tuning slope")
    return float(searched + (target - running) / slope)


def filter_capacitors(netlist, cell="lpf"):
    """Names of every capacitor in the filter's subcircuit."""
    inside = False
    names = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            names.append(keyword)
    if not names:
        raise MeasurementError(f"no capacitor found in subcircuit {cell}")
    return names


def cycle_charges(time, current, ref_times, period=REF_PERIOD):
    """Net charge of each cycle, from a quarter period before its ref edge to three quarters
    after it; the first window starts no earlier than the record."""
    charges = []
    for ref_time in ref_times:
        start = max(ref_time - period / 4, time[0])
        charges.append(pump.charge(time, current, start, ref_time + 3 * period / 4))
    return np.array(charges)


# RUNS

class Runs:
    """Runs of the core deck at one corner, each in its own folder, with their CPU time."""

    def __init__(self, corner, band, vctrl):
        self.corner = corner
        self.band = band
        self.vctrl = vctrl
        self.capacitors = filter_capacitors(corner.netlist.read_text())
        self.cpu = 0.0

    def run(self, name, ref_delay, stop, probe=False):
        """One run; a probe ends at the first rising edge of fb."""
        folder = Path(self.corner.folder) / name
        self.corner.write_includes(folder, core=True)
        band = " ".join(f"band{3 - k}={b}" for k, b in enumerate(pump.bits(self.band, 4)))
        (folder / SETUP).write_text(
            f".param {band} {pump.code_params(RATIO, ICP)}\n"
            f".param vctrl_start={self.vctrl:.6g} ref_delay={ref_delay:.9g}\n"
            f".param stop={stop:.9g} max_step={MAX_STEP:.3g} probe={int(probe)}\n")
        result = ngspice.run(DECK, folder, "cycles")
        self.cpu += result.cpu_seconds
        wave = result.raw()
        return with_filter_current(wave, self.capacitors)


def with_filter_current(wave, capacitors):
    """The wave with the sum of the filter's capacitor currents as "filter". The deck saves
    them by name, so a capacitor of the netlist that it does not save fails."""
    names = [f"i(@c.xcore.xlpf.{name}[i])" for name in capacitors]
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)}, which cycles.sp must save")
    wave["filter"] = sum(wave[name] for name in names)
    return wave


def power_window(time, ref_delay):
    start = max(ref_delay - REF_PERIOD / 4, time[0])
    return start, start + CYCLES * REF_PERIOD


def block_powers(wave, vdd, ref_delay):
    """Mean power of each block over the measured cycles, from its supply sensor, whose
    current is positive while the block draws, and the whole core's."""
    names = [SUPPLY_SENSOR.format(block) for block in BLOCKS]
    missing = [name for name in names + ["time", "i(vdd)"] if name not in wave]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)}")
    time = wave["time"]
    start, stop = power_window(time, ref_delay)
    powers = {block: -mean_power(time, wave[name], vdd, start, stop)
              for block, name in zip(BLOCKS, names)}
    whole = mean_power(time, wave["i(vdd)"], vdd, start, stop)
    total = sum(powers.values())
    if not abs(total - whole) <= SUPPLY_SHARE * abs(whole):
        raise MeasurementError(f"the blocks draw {total * 1e3:.4f} mW and the core "
                               f"{whole * 1e3:.4f} mW")
    return powers, whole


def measure_run(wave, vdd, ref_delay):
    """e_k, net charge, ring counts and power of the ten cycles of one run."""
    missing = [name for name in ("time", "v(xcore.ring)", "filter", "i(vdd)") if name not in wave]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)}")
    time = wave["time"]
    threshold = vdd / 2
    edges = measure.loop_edges(wave, threshold, up="v(xcore.xpfd.up_buffer)",
                               dn="v(xcore.xpfd.dn_buffer)")
    ref_times, errors = measure.phase_errors(edges.ref, edges.fb, edges.up, edges.dn)
    if ref_times.size < CYCLES:
        raise MeasurementError(f"{ref_times.size} detector resets in {CYCLES} cycles")
    ref_times, errors = ref_times[:CYCLES], errors[:CYCLES]
    charges = cycle_charges(time, wave["filter"], ref_times)
    ring = measure.crossings(time, wave["v(xcore.ring)"], threshold)
    fb = edges.fb[edges.fb <= ring[-1]]
    counts = division_counts(ring, fb)
    power = mean_power(time, wave["i(vdd)"], vdd, *power_window(time, ref_delay))
    return errors, charges, counts, power


def main():
    corner = ngspice.Corner()
    ps = 1e12

    # BAND AND VCTRL WITH HOLD
    ring = pump.Bench(corner)
    # The search runs at the bench's own step, since the start below measures the ring with hold
    # low and moves vctrl by what it finds.
    band, voltages, curve, _ = pump.find_band(ring, TARGET, RATIO, MAX_STEP)
    searched = pump.lock_voltage(voltages, curve, TARGET)
    kvco = pump.curve_gain(voltages, curve, searched)
    search_cpu = ring.cpu
    print(f"cycles at {corner.name}: band {band}, vctrl {searched:.4f} V for "
          f"{TARGET / 1e9:.3f} GHz with hold, {search_cpu:.0f} s CPU", file=sys.stderr)

    # START WITH HOLD LOW
    # The search shorts the ring's bias filters (hold). With hold low the ring runs about 0.2 %
    # slower, which would start the runs off lock in frequency, so vctrl is moved by that
    # difference over the band's slope. The ring's own frequency in each ten-cycle run below
    # checks the start.
    running = pump.ring_frequencies(ring, "start_searched", [(band, searched)], [START_WINDOW],
                                    RATIO, MAX_STEP, hold=0)[0]
    vctrl = start_vctrl(searched, running, TARGET, kvco)
    print(f"  hold low: {running / 1e9:.4f} GHz at {searched:.4f} V, start at {vctrl:.4f} V "
          f"(slope {kvco / 1e9:.3f} GHz/V), {ring.cpu - search_cpu:.0f} s CPU", file=sys.stderr)

    # ZERO-CHARGE OFFSET
    offsets = pump.Bench(corner)
    nudge = pump.find_guess(offsets, band, vctrl, RATIO, ICP)
    zero, _, _ = pump.search_zero(offsets, "offset", 0.0, pump.SEARCH_SPAN, band, vctrl,
                                  RATIO, ICP, points=E0_POINTS, cycles=pump.SEARCH_CYCLES)
    print(f"  zero-charge offset e0 {zero * ps:.2f} ps at N = {RATIO}, icp = {ICP}, from an "
          f"operating point found at {1e3 * nudge:+.0f} mV from vctrl, {offsets.cpu:.0f} s CPU",
          file=sys.stderr)

    # PROBE FOR THE FIRST FB EDGE
    runs = Runs(corner, band, vctrl)
    wave = runs.run("probe", 1e-6, PROBE, probe=True)
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2)
    if fb_edges.size == 0:
        raise SimulationError(f"no fb edge in the first {PROBE * 1e9:.0f} ns")
    first = float(fb_edges[0])
    print(f"  first fb edge at {first * 1e9:.3f} ns", file=sys.stderr)

    # TEN CYCLES, FB LATE AND FB EARLY
    counts_wrong = signs_wrong = 0
    powers = []
    stopped = None
    for name, shift in (("late", START_ERROR), ("early", -START_ERROR)):
        # The ramp starts half an edge ahead of its mid-rail crossing.
        ref_delay = first - shift - EDGE / 2
        stop = ref_delay + (CYCLES - 0.25) * REF_PERIOD + 2 * EDGE
        wave = runs.run(name, ref_delay, stop)
        errors, charges, counts, power = measure_run(wave, corner.vdd, ref_delay)
        blocks, _ = block_powers(wave, corner.vdd, ref_delay)
        ring_edges = measure.crossings(wave["time"], wave["v(xcore.ring)"], corner.vdd / 2)
        ring_mean = pump.segment_frequency(ring_edges, *power_window(wave["time"], ref_delay),
                                           drift=np.inf)
        wrong = sign_errors(errors, charges, zero)
        miscounted = count_errors(counts, RATIO)
        counts_wrong += miscounted
        signs_wrong += wrong
        powers.append(power)
        print(f"  fb {name}: e_k (ps) " + " ".join(f"{e * ps:.1f}" for e in errors), file=sys.stderr)
        print("    net charge (fC) " + " ".join(f"{q * 1e15:+.3f}" for q in charges), file=sys.stderr)
        print("    ring cycles a division " + " ".join(f"{c:g}" for c in counts)
              + f", {wrong} sign errors, {miscounted} miscounts, {power * 1e3:.3f} mW, ring at "
              f"{ring_mean / 1e9:.4f} GHz", file=sys.stderr)
        print("    power by block (mW) " + " ".join(f"{block} {value * 1e3:.4f}"
                                                  for block, value in blocks.items()),
              file=sys.stderr)
        # A pump that drives every error further cannot lock the loop, so the other run is not
        # made. Counts and power from one run alone are not printed.
        if reversed_pump(errors, charges, zero):
            stopped = name
            print(f"  the fb {name} run corrects the wrong way in every judged cycle, so the other "
                  "run is not made and count_errors and power_mw are not printed", file=sys.stderr)
            break
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  {runs.cpu:.0f} s CPU in the core runs, {usage.ru_utime + usage.ru_stime:.0f} s in all",
          file=sys.stderr)

    ngspice.figure("band", band)
    ngspice.figure("vctrl_v", vctrl)
    ngspice.figure("zero_offset_ps", zero * ps)
    if stopped is None:
        ngspice.figure("count_errors", counts_wrong)
    ngspice.figure("sign_errors", signs_wrong)
    if stopped is None:
        ngspice.figure("power_mw", highest(powers) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
