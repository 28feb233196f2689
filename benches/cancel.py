import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cosim  # noqa: E402
import cycles  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import pump  # noqa: E402
import qdac  # noqa: E402
import sense_noise  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import cancel as model_cancel  # noqa: E402
from model.events import DAC_START  # noqa: E402
from ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().parent / "cancel.sp"
SETUP = "cancel_setup.sp"
REF_PERIOD = 4e-9
RATIO = loop.RATIO
FRACTION = loop.FRACTION
ICP = RATIO - 4
TARGET = loop.target_hz()
CYCLES = 10
# The deck preclocks the logic with PRE_EDGES fb edges and falling edges of ref before the
# core's first cycle, the first RESET_EDGES fb edges of them in reset, so that the modulator and
# the cancel logic, whose pipeline takes two falling edges of ref from a capture to a code, run as
# in lock from that cycle on. Started from reset at the first cycle, the logic left three cycles
# without a code, whose 27 fC moved the loop by about 70 ps for the whole run.
RESET_EDGES = 2
PRE_EDGES = 16  # pre_count of cancel.sp
SKIP = 0
LAST_BIT_READ = 100e-12  # s before the core's first fb edge
MAX_STEP = 7e-12  # s, 37 steps a ring cycle at 3.875 GHz, as the cycles bench
E0_POINTS = 2
PROBE = 6e-9
START_WINDOW = 2.4e-9
EDGE = 20e-12
# The lock point is the mean of the modulator's phase walk over this many divisions of the
# RTL's own sequence, from LOCK_FROM on. Over 256 divisions the sweep lowers the fraction by
# 0.005, which moves the mean by about a hundredth of a ring period.
LOCK_FROM = 16
LOCK_DIVISIONS = 256
DAC_CURRENT = "i(v.xcore.vdac_out)"
SAMPLE, COMPARE = "v(sense_sample)", "v(sense_compare)"
PARITIES = ("even", "odd")
CALIBRATION_RUNS = 8  # words run before the balance must settle


# MEASUREMENTS

def phase_walk(bits, base, fraction, latency=1):
    """The modulator's phase walk in ring periods at every fb edge: S[0] = 0 and
    S[i + 1] = S[i] + ratio of division i - base - fraction, division i running from fb edge
    i to i + 1 and stretched by the bit that edge i - latency launched."""
    bits = measure.vector("bits", bits)
    fraction = measure.vector("fraction", np.broadcast_to(fraction, bits.shape))
    if bits.size < 2 or not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError("the walk needs two or more bits, each 0 or 1")
    if latency < 0 or not np.all((fraction >= 0) & (fraction < 1)):
        raise MeasurementError("latency must not be negative and each fraction inside 0 to 1")
    stretch = np.concatenate((np.zeros(latency), bits))[:bits.size]
    steps = stretch - np.concatenate((np.full(latency, fraction[0]), fraction))[:bits.size]
    return np.concatenate(([0.0], np.cumsum(steps)))


def lock_offset(walk, first=LOCK_FROM, count=LOCK_DIVISIONS):
    """Mean of the walk over count divisions from first: the walk that a locked loop centres
    on its zero-charge offset."""
    walk = measure.vector("walk", walk)
    if first < 0 or count < 1 or walk.size < first + count:
        raise MeasurementError(f"the walk holds {walk.size} edges, not {first + count}")
    return float(np.mean(walk[first:first + count]))


def start_reference(fb_first, zero, walk_mean, ring_period):
    """First reference edge for a run in lock: e_k of fb edge i is then
    zero + ring_period (S[i] - walk_mean), S[0] being 0 at the first fb edge."""
    values = (fb_first, zero, walk_mean, ring_period)
    if not all(np.isfinite(value) for value in values) or not ring_period > 0:
        raise MeasurementError("the start needs finite values and a positive ring period")
    return float(fb_first - zero + ring_period * walk_mean)


def pump_gain(errors, charges):
    """Slope (C/s) of the straight line fitted to net charge against e_k."""
    errors = measure.vector("errors", errors)
    charges = measure.vector("charges", charges)
    if errors.size != charges.size or errors.size < 3:
        raise MeasurementError("the pump's gain needs three or more cycles of e_k and charge")
    if np.ptp(errors) < 50e-12:
        raise MeasurementError(f"e_k spans {np.ptp(errors) * 1e12:.1f} ps, too little for a slope")
    slope, _ = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise MeasurementError(f"the net charge falls with e_k ({slope:.4g} C/s)")
    return float(slope)


def residual_percent(with_dac, without):
    """rms of the net charge with the DAC over the rms without it, in percent."""
    with_dac = measure.vector("charges with the DAC", with_dac)
    without = measure.vector("charges without the DAC", without)
    if with_dac.size != without.size or with_dac.size == 0:
        raise MeasurementError("the two runs differ in their count of cycles or are empty")
    off = float(np.sqrt(np.mean(without ** 2)))
    if not off > 0:
        raise MeasurementError("the run without the DAC has no charge")
    return 100.0 * float(np.sqrt(np.mean(with_dac ** 2))) / off


def sense_decisions(wave, ref_times, vdd, period=REF_PERIOD):
    """Cycles whose pulses the comparator held across (sample low at the ref edge) and its
    decision on each, read at the next ref edge while compare is high: (index, decision) with
    the decision 1 (up), 0 (down) or -1 where sign is within CLEAR of mid-rail, undecided."""
    missing = [name for name in ("time", SAMPLE, COMPARE, "v(sense_sign)") if name not in wave]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)}")
    ref_times = measure.vector("ref times", ref_times)
    time = wave["time"]
    inside = ref_times + period <= time[-1]
    held = ~cosim.levels(time, wave[SAMPLE], ref_times[inside], vdd, SAMPLE)
    indices = np.flatnonzero(inside)[held]
    if indices.size == 0:
        raise MeasurementError("no cycle was held by the comparator")
    reads = ref_times[indices] + period
    if not np.all(cosim.levels(time, wave[COMPARE], reads, vdd, COMPARE)):
        raise MeasurementError("compare is low where the decision is read")
    sign = np.interp(reads, time, measure.vector("v(sense_sign)", wave["v(sense_sign)"]))
    decisions = np.where(sign > (0.5 + cosim.CLEAR) * vdd, 1,
                         np.where(sign < (0.5 - cosim.CLEAR) * vdd, 0, -1))
    return indices, decisions


def sense_agreement(indices, decisions, charges):
    """Decisions that share the sign of the net charge of their cycle, the count of decisions
    and the count of undecided ones, which do not agree."""
    charges = measure.vector("charges", charges)
    indices = np.asarray(indices, dtype=int)
    decisions = np.asarray(decisions, dtype=int)
    if (indices.size == 0 or indices.size != decisions.size or np.any(indices >= charges.size)
            or not np.all(np.isin(decisions, (-1, 0, 1)))):
        raise MeasurementError("the decisions do not match the cycles")
    agree = np.count_nonzero(decisions == (charges[indices] > 0).astype(int))
    return int(agree), int(indices.size), int(np.count_nonzero(decisions < 0))


# RUNS

class Runs:
    """Runs of the cancel deck at one corner, each in its own folder, with their CPU time."""

    def __init__(self, corner, band, vctrl):
        self.corner = corner
        self.band = band
        self.vctrl = vctrl
        self.capacitors = cycles.filter_capacitors(corner.netlist.read_text())
        self.cpu = 0.0

    def run(self, name, ref_delay, stop, gain, probe=False):
        """One run with the cancel logic frozen at gain (0 keeps the DAC code at 0); a probe
        ends at the first rising edge of fb."""
        folder = Path(self.corner.folder) / name
        self.corner.write_includes(folder, core=True)
        (folder / cosim.CANCEL_LOGIC.name).write_text(cosim.CANCEL_LOGIC.read_text())
        cosim.compile_wrapper(folder, RATIO, FRACTION, loop.SPREAD, cosim.CANCEL_PROGRAM,
                              gain=gain, reset_cycles=RESET_EDGES)
        (folder / SETUP).write_text(
            f"{loop.code_params(self.band, RATIO, ICP)}\n"
            f".param vctrl_start={self.vctrl:.6g} ref_delay={ref_delay:.9g}\n"
            f".param stop={stop:.9g} max_step={MAX_STEP:.3g} probe={int(probe)}\n")
        result = ngspice.run(DECK, folder, "cancel")
        self.cpu += result.cpu_seconds
        return cycles.with_filter_current(result.raw(), self.capacitors)


class Cycles:
    """The measured cycles of one run."""

    def __init__(self, wave, vdd, predicted_bits):
        missing = [name for name in ("time", "v(fb)", "v(mod)", "v(xcore.ring)", "filter",
                                     DAC_CURRENT) if name not in wave]
        if missing:
            raise MeasurementError(f"the run has no {', '.join(missing)}")
        time = wave["time"]
        edges = measure.loop_edges(wave, vdd / 2, up="v(xcore.xpfd.up_buffer)",
                                   dn="v(xcore.xpfd.dn_buffer)")
        ref_times, errors = measure.phase_errors(edges.ref, edges.fb, edges.up, edges.dn)
        if ref_times.size < SKIP + CYCLES:
            raise MeasurementError(f"{ref_times.size} detector resets, not {SKIP + CYCLES}")
        self.ref_times = ref_times[SKIP:SKIP + CYCLES]
        self.errors = errors[SKIP:SKIP + CYCLES]
        self.charges = cycles.cycle_charges(time, wave["filter"], self.ref_times)
        self.dac_charges = cycles.cycle_charges(time, wave[DAC_CURRENT], self.ref_times)
        self.codes = cosim.pulse_codes(wave, self.ref_times, vdd)
        ring = measure.crossings(time, wave["v(xcore.ring)"], vdd / 2)
        self.ring_hz = pump.segment_frequency(ring, self.ref_times[0] - REF_PERIOD / 4,
                                              self.ref_times[-1] + 3 * REF_PERIOD / 4,
                                              drift=np.inf)
        self.sensed, self.above = sense_decisions(wave, self.ref_times, vdd)

        # The start placed the reference on the RTL's own bits, so the run must have them.
        bits = cosim.mod_bits(time, wave["v(fb)"], wave["v(mod)"], vdd / 2)
        count = min(bits.size, len(predicted_bits))
        differ = np.flatnonzero(bits[:count] != np.asarray(predicted_bits)[:count])
        if differ.size:
            raise MeasurementError(f"the run's mod bits differ from the RTL's from fb edge "
                                   f"{differ[0]}")

    def describe(self, name):
        agree, count, undecided = sense_agreement(self.sensed, self.above, self.charges)
        lines = [f"  {name}: e_k (ps) " + " ".join(f"{e * 1e12:.1f}" for e in self.errors),
                 "    DAC code " + " ".join(f"{code:+d}" for code in self.codes),
                 "    net charge (fC) " + " ".join(f"{q * 1e15:+.3f}" for q in self.charges),
                 "    DAC charge (fC) " + " ".join(f"{q * 1e15:+.3f}" for q in self.dac_charges),
                 f"    rms {rms(self.charges) * 1e15:.3f} fC, ring at {self.ring_hz / 1e9:.4f} GHz, "
                 f"sense held cycles {' '.join(str(SKIP + index) for index in self.sensed)}, "
                 f"decisions {' '.join(('down', 'up', 'undecided')[above] for above in self.above)}, "
                 f"{agree} of {count} with the sign of the net charge, {undecided} undecided"]
        return "\n".join(lines)


def rms(values):
    values = measure.vector("values", values)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(np.sqrt(np.mean(values ** 2)))


def lms_words(folder, transfer, ring, sensed, cancelling):
    """The word at which the model's sign-sign LMS balances over the model bench's spread
    triangle, for each parity of sensed cycles: the RTL's codes at a frozen word through the
    DAC's transfer, in a linear loop of the corner's filter, the pump and the ring, and the line
    through the vctrl steps with the DAC off and at the last word run, from the cancelling word
    on, as the model bench takes it. ring holds the pump's table (a PumpTable), the ring's
    frequency (Hz) and its gain (Hz/V). Returns the calibration of each parity."""
    import pll_model
    pump, ring_hz, kvco = ring
    tables = {cancelling: pll_model.cancelled_table(folder, cancelling, None)}
    words, bits = tables[cancelling][:2]
    signs = model_cancel.code_signs(*tables[cancelling])
    # The code of fb cycle j cancels s~ of two divisions before, whose pump pulse shares its
    # reference cycle.
    residue = np.concatenate(([0.0, 0.0], model_cancel.residues(words, bits)[:-2] / 1024))

    runs = {}

    def steps(word):
        if word not in runs:
            if word == 0:
                dac = np.zeros(residue.size)
            else:
                if word not in tables:
                    tables[word] = pll_model.cancelled_table(folder, word, signs)
                dac = transfer.charges(*tables[word][2:])
            runs[word] = model_cancel.window_steps(residue, dac, sensed.filter_values, REF_PERIOD,
                                                   pump, ring_hz, kvco, DAC_START)[0]
        return runs[word]

    off = steps(0)
    calibrations = {}
    for parity, name in enumerate(PARITIES):
        lines = np.arange(pll_model.SPREAD_AT + parity, pll_model.SPREAD_AT + pll_model.TRIANGLE, 2)
        visited = [cancelling]
        for _ in range(CALIBRATION_RUNS):
            calibration = model_cancel.calibrated_gain(
                signs[lines], {0: off[lines], visited[-1]: steps(visited[-1])[lines]}, sensed.sigma)
            if calibration.word in visited or not calibration.resolved:
                break
            visited.append(calibration.word)
        else:
            raise MeasurementError(f"the balancing word moved through {visited} without settling")
        calibrations[name] = calibration
    return calibrations


def pump_table(near, cycles):
    """The pump's PumpTable from (error, charge) pairs of the offset search and of the cycles
    without the DAC."""
    points = list(near) + list(cycles)
    if not points:
        raise MeasurementError("no pump points")
    errors, charges = zip(*points)
    try:
        return model_cancel.PumpTable(errors, charges)
    except model_cancel.CancelError as error:
        raise MeasurementError(f"the pump's points give no table: {error}") from error


def balanced_word(calibrations, cancelling):
    """Of the parities' calibrations, the name and word farther from the cancelling word, which
    leaves the more charge."""
    if not calibrations:
        raise MeasurementError("no parity was calibrated")
    name = max(calibrations, key=lambda key: (abs(calibrations[key].word - cancelling), key))
    return name, calibrations[name].word


def predicted_bits(folder, cycles_count, held):
    """The mod bit that each fb edge launches, from the RTL's own profile and modulator behind
    held edges of the wrapper's reset, and the fraction of each edge; both from the first
    preclocking edge on, PRE_EDGES ahead of the core's first."""
    import pll_model
    words, bits = pll_model.rtl_bits(folder, RATIO, FRACTION, 0, cycles_count + PRE_EDGES - held)
    bits = np.concatenate((np.zeros(held, dtype=np.int64), bits))
    words = np.concatenate((np.full(held, FRACTION), words))
    return bits, words / 2 ** 20


def reset_edges(candidates, last_bit):
    """Of candidates, a mapping of the wrapper's reset edges to the bits that follow, the one
    whose last preclocking bit is last_bit."""
    matching = [held for held, bits in candidates.items() if bits[PRE_EDGES - 1] == last_bit]
    if len(matching) != 1:
        raise MeasurementError(f"{len(matching)} counts of reset edges give the last "
                               f"preclocking bit {last_bit}")
    return matching[0]


def core_walk(bits, fractions):
    """The phase walk at the core's fb edges, 0 at the first, from the bits and fractions of
    every edge the logic saw, the preclocking's first."""
    walk = phase_walk(bits, RATIO, fractions)
    return walk[PRE_EDGES:] - walk[PRE_EDGES]


def main():
    corner = ngspice.Corner()
    ps = 1e12

    # BAND AND VCTRL WITH HOLD
    ring = pump.Bench(corner)
    band, voltages, curve, _ = pump.find_band(ring, TARGET, RATIO, MAX_STEP)
    searched = pump.lock_voltage(voltages, curve, TARGET)
    kvco = pump.curve_gain(voltages, curve, searched)
    running = pump.ring_frequencies(ring, "start_searched", [(band, searched)], [START_WINDOW],
                                    RATIO, MAX_STEP, hold=0)[0]
    vctrl = cycles.start_vctrl(searched, running, TARGET, kvco)
    print(f"cancel at {corner.name}: band {band}, {searched:.4f} V for {TARGET / 1e9:.4f} GHz "
          f"with hold, {running / 1e9:.4f} GHz there with hold low, start at {vctrl:.4f} V "
          f"(slope {kvco / 1e9:.3f} GHz/V), {ring.cpu:.0f} s CPU", file=sys.stderr)

    # ZERO-CHARGE OFFSET
    offsets = pump.Bench(corner)
    pump.find_guess(offsets, band, vctrl, RATIO, ICP)
    zero, _, searched = pump.search_zero(offsets, "offset", 0.0, pump.SEARCH_SPAN, band, vctrl,
                                         RATIO, ICP, points=E0_POINTS, cycles=pump.SEARCH_CYCLES)
    print(f"  zero-charge offset e0 {zero * ps:.2f} ps at N = {RATIO}, icp = {ICP}, "
          f"{offsets.cpu:.0f} s CPU", file=sys.stderr)

    # DAC STEP
    # The qdac bench's own transfer of the nominal netlist: one operating point and one short
    # transient, every word by superposition of its legs.
    dac_runs = qdac.Runs(corner.folder / "qdac", corner.header, corner.netlist, corner.vdd)
    legs = qdac.transfer(dac_runs.folder, corner.header, corner.netlist, corner.vdd, seeds=(),
                         runs=dac_runs)[0]
    line = qdac.linearity(*qdac.code_charges(legs))
    lsb = line.lsb
    print(f"  DAC step q_lsb {lsb * 1e15:.4f} fC from qdac's transfer at the nominal netlist "
          f"(Iu T_ref/16 {legs.unit * REF_PERIOD / 16 * 1e15:.4f} fC, INL {line.inl_lsb:.3f} LSB), "
          f"{sum(dac_runs.cpu.values()):.0f} s CPU", file=sys.stderr)

    # START IN LOCK
    runs = Runs(corner, band, vctrl)
    wave = runs.run("probe", 1e-6, PROBE, 0, probe=True)
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2)
    if fb_edges.size == 0:
        raise SimulationError(f"no fb edge in the first {PROBE * 1e9:.0f} ns")
    # The count of the wrapper's reset edges is checked on the last preclocking bit, which
    # stands on mod until the core's first fb edge: fb high over the preclocking once hid some
    # of its edges, by a count that differed from corner to corner.
    candidates = {held: predicted_bits(corner.folder, LOCK_FROM + LOCK_DIVISIONS + 1, held)
                  for held in (RESET_EDGES - 1, RESET_EDGES)}
    last_bit = int(cosim.levels(wave["time"], wave["v(mod)"], [fb_edges[0] - LAST_BIT_READ],
                                corner.vdd, "v(mod)")[0])
    held = reset_edges({count: bits for count, (bits, _) in candidates.items()}, last_bit)
    bits, fractions = candidates[held]
    walk = core_walk(bits, fractions)
    walk_mean = lock_offset(walk)
    bits = bits[PRE_EDGES:]
    ring_period = 1 / TARGET
    # The ramp starts half an edge ahead of its mid-rail crossing.
    ref_delay = start_reference(float(fb_edges[0]), zero, walk_mean, ring_period) - EDGE / 2
    stop = ref_delay + (SKIP + CYCLES - 0.25) * REF_PERIOD + 2 * EDGE
    print(f"  {held} fb edges of the wrapper's reset, last preclocking bit {last_bit}; "
          f"first fb edge at {fb_edges[0] * 1e9:.3f} ns, the RTL's walk centres on "
          f"{walk_mean:+.4f} periods, so the reference starts at {ref_delay * 1e9:.3f} ns; "
          f"e_k planned (ps) " + " ".join(
              f"{(zero + ring_period * (value - walk_mean)) * ps:.1f}"
              for value in walk[SKIP:SKIP + CYCLES]), file=sys.stderr)

    # WITHOUT THE DAC
    # The cancel logic at gain 0 keeps the code at 0, so the pump alone charges the filter.
    off = Cycles(runs.run("without", ref_delay, stop, 0), corner.vdd, bits)
    if np.any(off.codes != 0):
        raise MeasurementError("the DAC code is not 0 at gain 0")
    print(off.describe("without the DAC"), file=sys.stderr)
    slope = pump_gain(off.errors, off.charges)
    period_charge = slope / off.ring_hz
    cancelling = model_cancel.gain_word(model_cancel.cancelling_gain(
        period_charge, model_cancel.LSB_SHARE * lsb))
    print(f"  pump {slope * 1e6:.3f} uA of net charge a second of e_k, so Q_period "
          f"{period_charge * 1e15:.4f} fC at {off.ring_hz / 1e9:.4f} GHz, and the cancelling "
          f"G = {cancelling} ({cancelling / model_cancel.GAIN_ONE:.4f})", file=sys.stderr)

    # GAIN WHERE THE LMS BALANCES
    sensed = sense_noise.input_noise(corner, corner.folder / "sense_noise")
    print("  " + sense_noise.describe(sensed), file=sys.stderr)
    transfer = model_cancel.from_words(*qdac.code_charges(legs), "nominal")
    # The pump is steeper within a few tens of ps of its zero than across the ten cycles' errors,
    # which raised the model bench's balance by four words at tt, so its table takes the offset
    # search's points near zero beside the cycles without the DAC.
    near = [point for pins, charges in searched for point in zip(pins, charges)]
    table = pump_table(near, zip(off.errors, off.charges))
    calibrations = lms_words(corner.folder / "lms", transfer, (table, off.ring_hz, kvco), sensed,
                             cancelling)
    parity, gain = balanced_word(calibrations, cancelling)
    print("  the model's sign-sign LMS balances at " + ", ".join(
        f"{calibration.gain:.2f} ({name} cycles sensed"
        + ("" if calibration.resolved else ", held at its preset") + ")"
        for name, calibration in calibrations.items())
        + f" with the pump table (ps, fC) " + ", ".join(
            f"{error * 1e12:.1f} {charge * 1e15:+.3f}" for error, charge in zip(table.errors, table.charges))
        + f" on the filter C1 {sensed.filter_values[0] * 1e12:.4g} pF, C2 "
          f"{sensed.filter_values[1] * 1e12:.4g} pF, R1 {sensed.filter_values[2] / 1e3:.4g} kOhm "
          f"and the ring's {kvco / 1e9:.3f} GHz/V; "
          f"the run takes G = {gain} ({parity}), {gain / cancelling:.3f} of the cancelling "
          f"G = {cancelling}", file=sys.stderr)

    # WITH THE DAC
    on = Cycles(runs.run("with", ref_delay, stop, gain), corner.vdd, bits)
    print(on.describe("with the DAC"), file=sys.stderr)
    residual = residual_percent(on.charges, off.charges)
    agree_on, count_on, _ = sense_agreement(on.sensed, on.above, on.charges)
    agree_off, count_off, _ = sense_agreement(off.sensed, off.above, off.charges)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  {runs.cpu:.0f} s CPU in the core runs, {usage.ru_utime + usage.ru_stime:.0f} s in "
          f"all the simulators and {time.process_time():.0f} s in the bench's own Python",
          file=sys.stderr)

    ngspice.figure("band", band)
    ngspice.figure("zero_offset_ps", zero * ps)
    ngspice.figure("q_lsb_fc", lsb * 1e15)
    ngspice.figure("q_period_fc", period_charge * 1e15)
    ngspice.figure("gain_word", gain)
    ngspice.figure("cancelling_word", cancelling)
    ngspice.figure("sense_noise_uv", sensed.sigma * 1e6)
    ngspice.figure("rms_without_fc", rms(off.charges) * 1e15)
    ngspice.figure("rms_with_fc", rms(on.charges) * 1e15)
    ngspice.figure("sense_agree_with", agree_on / count_on)
    ngspice.figure("sense_agree_without", agree_off / count_off)
    ngspice.figure("residual_pct", residual)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, RuntimeError, ValueError, OSError) as error:
        print(f"cancel: {error}", file=sys.stderr)
        sys.exit(1)
