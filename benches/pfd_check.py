import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from ngspice import SimulationError  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
MAX_STEP = 2e-12
WARMUP_CYCLES = 2
# The ends reach past 200 ps because the two inputs' own drivers offset the pins by 6 to 9 ps.
COARSE_ERRORS = np.array([-210, -160, -120, -80, -50, 50, 80, 120, 160, 210]) * 1e-12
FINE_ERRORS = np.arange(-30, 31, 3) * 1e-12
FINE_SPAN = 20e-12
SLOPE_SPAN = 50e-12
CAPACITANCE_CYCLES = 3
SLIP_CYCLES = 40
SLIP_FREQUENCIES = (250e6, 260e6)
RESET_LIMITS = (30e-12, 60e-12)
OVERLAP_MARGIN = 20e-12
SLOPE_LIMITS = (0.8, 1.2)
DOMINANCE = 5
SKEW_LIMIT = 5e-12
DECK = Path(__file__).resolve().parent / "pfd_check.sp"
CLOCKS = "pfd_check_clocks.sp"
RESET_DECK = Path(__file__).resolve().parent / "pfd_reset.sp"
# pfd_reset.sp: pd falls at 1.5 ns, ref rises from 2.5 ns every 4 ns, and the divider divides
# its 3.75 GHz input by 15.
RESET_RELEASE = 1.5e-9
RESET_HOLD_FROM = 0.1e-9  # outputs low from here until pd falls
RESET_RATIO = 15
RESET_REF_DELAY = 2.5e-9
RESET_LONGEST = 100e-12  # longest time up and dn may be high together in a normal reset
# Recovery is stated as at most this many wrong divisions and reference cycles after pd falls.
RESET_WRONG_DIVISIONS = 0
RESET_WRONG_CYCLES = 0
RESET_FEWEST = 3  # correct divisions and cycles that must follow


class MeasurementError(ValueError):
    pass


# MEASUREMENTS

def checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def crossings(time, value, level, direction=0):
    """Times where value crosses level, interpolated; direction +1 rising, -1 falling, 0 both."""
    time, value = checked(time, value)
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def pulses(time, value, level):
    """(start, stop) of every complete high pulse, from a rising to the next falling crossing."""
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            result.append((rise, later[0]))
    return np.array(result).reshape(-1, 2)


def on_time(intervals, start, stop):
    """Time that a set of high intervals spends inside the window start to stop."""
    intervals = np.asarray(intervals, dtype=float).reshape(-1, 2)
    if stop <= start:
        raise MeasurementError("empty window")
    inside = np.minimum(intervals[:, 1], stop) - np.maximum(intervals[:, 0], start)
    return float(np.sum(np.clip(inside, 0, None)))


def net_on_time(up_intervals, dn_intervals, start, stop):
    return on_time(up_intervals, start, stop) - on_time(dn_intervals, start, stop)


def longest_overlap(first, second):
    """Longest time that both sets of intervals are high together (0 when never)."""
    first = np.asarray(first, dtype=float).reshape(-1, 2)
    second = np.asarray(second, dtype=float).reshape(-1, 2)
    longest = 0.0
    for start, stop in first:
        both = np.minimum(second[:, 1], stop) - np.maximum(second[:, 0], start)
        if both.size:
            longest = max(longest, float(both.max()))
    return longest


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def complement_skew(time, true, complement, level):
    """Crossing of the complement less the nearest opposite crossing of the true signal."""
    skews = []
    for direction in (+1, -1):
        edges = crossings(time, true, level, direction)
        opposite = crossings(time, complement, level, -direction)
        if edges.size == 0 or opposite.size == 0:
            raise MeasurementError("no edges to compare")
        nearest = opposite[np.argmin(np.abs(opposite[None, :] - edges[:, None]), axis=1)]
        skews.append(nearest - edges)
    return np.concatenate(skews)


def transfer_slope(errors, nets, span):
    """Least-squares slope of net on-time against phase error over |error| <= span."""
    errors = np.asarray(errors, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if errors.shape != nets.shape:
        raise MeasurementError("errors and on-times differ in length")
    near = np.abs(errors) <= span
    if np.count_nonzero(near) < 3:
        raise MeasurementError("fewer than three points inside the span")
    return float(np.polyfit(errors[near], nets[near], 1)[0])


def monotonic(errors, nets):
    """Smallest slope between neighbouring points sorted by error; positive means rising."""
    errors = np.asarray(errors, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if errors.shape != nets.shape or errors.size < 2:
        raise MeasurementError("need two or more points of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(nets))):
        raise MeasurementError("transfer holds a value that is not finite")
    order = np.argsort(errors)
    step = np.diff(errors[order])
    if np.any(step <= 0):
        raise MeasurementError("two points share one phase error")
    return float(np.min(np.diff(nets[order]) / step))


def at_zero(errors, values):
    """Value at zero phase error, interpolated between the two points that bracket it."""
    errors = np.asarray(errors, dtype=float)
    values = np.asarray(values, dtype=float)
    if errors.shape != values.shape or errors.ndim != 1:
        raise MeasurementError("errors and values differ in shape")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(values))):
        raise MeasurementError("a point is not finite")
    below = np.flatnonzero(errors <= 0)
    above = np.flatnonzero(errors >= 0)
    if below.size == 0 or above.size == 0:
        raise MeasurementError("zero error is not bracketed")
    low = below[np.argmax(errors[below])]
    high = above[np.argmin(errors[above])]
    if errors[high] == errors[low]:
        return float(values[low])
    share = -errors[low] / (errors[high] - errors[low])
    return float(values[low] + share * (values[high] - values[low]))


def charge(time, current, start, stop):
    time, current = checked(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("window holds fewer than two samples")
    return float(np.trapezoid(current[inside], time[inside]))


def leading_wrong(correct, fewest=RESET_FEWEST):
    """How many entries come before the run of correct ones that lasts to the end."""
    correct = np.asarray(correct)
    if correct.ndim != 1 or correct.dtype != bool:
        raise MeasurementError("correctness must be a sequence of booleans")
    wrong = np.flatnonzero(~correct)
    count = int(wrong[-1]) + 1 if wrong.size else 0
    if correct.size - count < fewest:
        raise MeasurementError(f"only {correct.size - count} correct entries at the end, "
                               f"fewer than {fewest}")
    return count


def wrong_divisions(input_edges, output_edges, release, ratio):
    """Divisions after release that come before the divider divides by ratio for good.

    The first counted division starts at the first output edge after release."""
    inputs = np.asarray(input_edges, dtype=float)
    outputs = np.asarray(output_edges, dtype=float)
    outputs = outputs[outputs > release]
    if inputs.ndim != 1 or outputs.size < 2 or not np.all(np.isfinite(inputs)):
        raise MeasurementError("fewer than two output edges after release")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise MeasurementError("edges are not in order")
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise MeasurementError("output edges outside the input record")
    phase = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float))
    return leading_wrong(np.abs(np.diff(phase) - ratio) < 0.25)


def wrong_cycles(ref_edges, up, dn, release, longest=RESET_LONGEST):
    """Reference cycles after release that come before every cycle holds one up pulse and one
    dn pulse ending in a single reset no longer than longest.

    A cycle runs from a ref edge to the next, and only cycles wholly after release count."""
    edges = np.asarray(ref_edges, dtype=float)
    edges = edges[edges > release]
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("fewer than two ordered ref edges after release")
    up = np.asarray(up, dtype=float).reshape(-1, 2)
    dn = np.asarray(dn, dtype=float).reshape(-1, 2)
    correct = []
    for start, stop in zip(edges[:-1], edges[1:]):
        ups = up[(up[:, 0] >= start) & (up[:, 0] < stop)]
        dns = dn[(dn[:, 0] >= start - (stop - start) / 2) & (dn[:, 0] < stop - (stop - start) / 2)]
        if ups.shape[0] != 1 or dns.shape[0] != 1:
            correct.append(False)
            continue
        both = min(ups[0, 1], dns[0, 1]) - max(ups[0, 0], dns[0, 0])
        correct.append(bool(0 < both <= longest))
    return leading_wrong(np.array(correct))


# DECKS

@dataclass
class Setup:
    corner: str
    wire: str
    folder: str

    @property
    def vdd(self):
        return ngspice.CORNERS[self.corner]["vdd"]


def clock_pwl(rises, high_time, stop, vdd, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise in rises:
        fall = rise + high_time
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    points.append((stop, low))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def clocks(setup, ref_clock, fb_clock, stop, ideal_inputs=False):
    """The clock file that pfd_check.sp includes. Driven, ref goes through its source
    resistance and fb through the deck's inverter, so fb's source is inverted. Ideal, both
    sources drive the pins. A clock is (rising edge times, high time)."""
    vdd = setup.vdd
    ref_wave = clock_pwl(*ref_clock, stop, vdd)
    lines = [f".param ideal={int(ideal_inputs)} stop={stop:.6e} max_step={MAX_STEP:.3e}"]
    if ideal_inputs:
        lines += [f"Vref_source ref 0 PWL({ref_wave})",
                  f"Vfb_source fb 0 PWL({clock_pwl(*fb_clock, stop, vdd)})"]
    else:
        lines += [f"Vref_source ref_source 0 PWL({ref_wave})",
                  f"Vfb_source fb_source 0 PWL({clock_pwl(*fb_clock, stop, vdd, invert=True)})"]
    return "\n".join(lines) + "\n"


def simulate(setup, ref_clock, fb_clock, stop, name, ideal_inputs=False):
    base = Path(setup.folder).resolve() / f"{setup.corner}_{setup.wire}"
    corner = ngspice.HandCorner(setup.corner, base, setup.wire, cells=("pfd",))
    folder = base / name
    corner.write_includes(folder)
    (folder / CLOCKS).write_text(clocks(setup, ref_clock, fb_clock, stop, ideal_inputs))
    result = ngspice.run(DECK, folder, DECK.stem)
    print(f"{setup.corner} {name}: {result.cpu_seconds:.1f} s cpu for {stop * 1e9:.0f} ns",
          file=sys.stderr)
    return result.raw()


# CHARACTERISATION

def edges_in(edges, start, stop):
    chosen = edges[(edges >= start) & (edges < stop)]
    if chosen.size != 1:
        raise MeasurementError(f"{chosen.size} edges between {start:.4e} and {stop:.4e}")
    return float(chosen[0])


def transfer(setup):
    """One cycle for each phase error, each ended by its own reset."""
    errors = np.concatenate([np.zeros(WARMUP_CYCLES), COARSE_ERRORS, FINE_ERRORS])
    starts = PERIOD * (1 + np.arange(errors.size))
    stop = starts[-1] + PERIOD
    wave = simulate(setup, (starts, PERIOD / 2), (starts + errors, PERIOD / 2), stop, "transfer")
    half = setup.vdd / 2
    time = wave["time"]
    ref_rises = crossings(time, wave["v(ref)"], half, +1)
    fb_rises = crossings(time, wave["v(fb)"], half, +1)
    up = pulses(time, wave["v(up)"], half)
    dn = pulses(time, wave["v(dn)"], half)

    rows = []
    for index, start in enumerate(starts[WARMUP_CYCLES:], WARMUP_CYCLES):
        window = (start - PERIOD / 2, start + PERIOD / 2)
        ref_edge = edges_in(ref_rises, *window)
        fb_edge = edges_in(fb_rises, *window)
        rows.append({"error": fb_edge - ref_edge, "net": net_on_time(up, dn, *window),
                     "up": up[(up[:, 0] >= window[0]) & (up[:, 0] < window[1])],
                     "dn": dn[(dn[:, 0] >= window[0]) & (dn[:, 0] < window[1])],
                     "ref": ref_edge, "fb": fb_edge, "source": errors[index]})

    measured = np.array([row["error"] for row in rows])
    nets = np.array([row["net"] for row in rows])
    near = [row for row in rows if abs(row["error"]) <= FINE_SPAN]
    if any(row["up"].shape[0] != 1 or row["dn"].shape[0] != 1 for row in near):
        raise MeasurementError("a cycle near zero error lacks a single up or dn pulse")
    near_errors = [row["error"] for row in near]

    def zero(values):
        return at_zero(near_errors, values)

    up_widths = np.array([row["up"][0, 1] - row["up"][0, 0] for row in near])
    dn_widths = np.array([row["dn"][0, 1] - row["dn"][0, 0] for row in near])
    first = starts[WARMUP_CYCLES] - PERIOD / 2
    last = stop - PERIOD / 2
    supply = -charge(time, wave["i(vdd)"], first, last)
    order = np.argsort(measured)
    return {"errors": measured[order], "nets": nets[order],
            "source_offset": float(np.median(measured - np.array([r["source"] for r in rows]))),
            "reset_width": zero(np.minimum(up_widths, dn_widths)),
            "up_width": zero(up_widths), "dn_width": zero(dn_widths),
            "zero_net": zero([row["net"] for row in near]),
            "up_delay": zero([row["up"][0, 0] - row["ref"] for row in near]),
            "dn_delay": zero([row["dn"][0, 0] - row["fb"] for row in near]),
            "skew_up": worst(complement_skew(time, wave["v(up)"], wave["v(upb)"], half)),
            "skew_dn": worst(complement_skew(time, wave["v(dn)"], wave["v(dnb)"], half)),
            "slope": transfer_slope(measured, nets, SLOPE_SPAN),
            "min_slope": monotonic(measured, nets),
            "power": supply * setup.vdd / (last - first)}


def ideal_inputs(setup):
    """Input capacitance from the charge that an ideal source delivers into ref and fb over a
    cycle's two edges, and the delays from identical aligned edges."""
    rises = PERIOD * (1 + np.arange(CAPACITANCE_CYCLES))
    stop = rises[-1] + PERIOD
    clock = (rises, PERIOD / 2)
    wave = simulate(setup, clock, clock, stop, "ideal_inputs", ideal_inputs=True)
    time = wave["time"]
    half = setup.vdd / 2
    result = {}
    for pin in ("ref", "fb"):
        current = -wave[f"i(v{pin}_source)"]
        swings = []
        for rise in rises[1:]:
            fall = rise + PERIOD / 2
            swings.append(charge(time, current, rise - 0.2e-9, fall - 0.2e-9)
                          - charge(time, current, fall - 0.2e-9, rise + PERIOD - 0.2e-9))
        result[f"{pin}_capacitance"] = float(np.mean(swings)) / (2 * setup.vdd)
    delays = {}
    for pin, output in (("ref", "up"), ("fb", "dn")):
        inputs = crossings(time, wave[f"v({pin})"], half, +1)
        outputs = crossings(time, wave[f"v({output})"], half, +1)
        last = rises[-1] - PERIOD / 2, rises[-1] + PERIOD / 2
        delays[output] = edges_in(outputs, *last) - edges_in(inputs, *last)
    result["mismatch"] = delays["up"] - delays["dn"]
    return result


def slip(setup, ref_frequency, fb_frequency):
    """Two free-running inputs of different frequency, so that the phase wraps."""
    ref_rises = 1e-9 + np.arange(SLIP_CYCLES) / ref_frequency
    fb_rises = 1e-9 + np.arange(SLIP_CYCLES) / fb_frequency
    stop = max(ref_rises[-1], fb_rises[-1]) + PERIOD
    name = f"slip_{ref_frequency / 1e6:.0f}_{fb_frequency / 1e6:.0f}"
    wave = simulate(setup, (ref_rises, 0.5 / ref_frequency), (fb_rises, 0.5 / fb_frequency),
                    stop, name)
    half = setup.vdd / 2
    time = wave["time"]
    up = pulses(time, wave["v(up)"], half)
    dn = pulses(time, wave["v(dn)"], half)
    span = (ref_rises[0], min(ref_rises[-1], fb_rises[-1]))
    return {"up_duty": on_time(up, *span) / (span[1] - span[0]),
            "dn_duty": on_time(dn, *span) / (span[1] - span[0]),
            "up_longest": float(np.max(np.diff(up, axis=1), initial=0)),
            "dn_longest": float(np.max(np.diff(dn, axis=1), initial=0)),
            "overlap": longest_overlap(up, dn)}


def reset_recovery(setup):
    """The divider and the detector held in pd from wrong states, then released."""
    base = Path(setup.folder).resolve() / f"{setup.corner}_{setup.wire}"
    corner = ngspice.HandCorner(setup.corner, base / "reset_cells", setup.wire, cells=("pfd", "div"))
    folder = base / "reset"
    corner.write_includes(folder)
    result = ngspice.run(RESET_DECK, folder, RESET_DECK.stem)
    print(f"{setup.corner} reset: {result.cpu_seconds:.1f} s cpu", file=sys.stderr)
    wave = result.raw()
    half = setup.vdd / 2
    time = wave["time"]
    held = (time >= RESET_HOLD_FROM) & (time <= RESET_RELEASE)
    if np.count_nonzero(held) < 2:
        raise MeasurementError("no samples while pd is high")
    outputs_low = all(float(np.max(wave[name][held])) < half for name in ("v(up)", "v(dn)", "v(fb)"))
    ref_edges = crossings(time, wave["v(ref)"], half, +1)
    return {"held_low": outputs_low,
            "divisions": wrong_divisions(crossings(time, wave["v(in)"], half, +1),
                                         crossings(time, wave["v(fb)"], half, +1),
                                         RESET_RELEASE, RESET_RATIO),
            "cycles": wrong_cycles(ref_edges, pulses(time, wave["v(up)"], half),
                                   pulses(time, wave["v(dn)"], half), RESET_RELEASE),
            "cpu": result.cpu_seconds}


def report(title, result):
    ps = 1e12
    lines = [f"corner {title}"]
    transfer_result = result.get("transfer")
    if transfer_result:
        width, up_width, dn_width = (transfer_result[key] * ps
                                     for key in ("reset_width", "up_width", "dn_width"))
        up_delay, dn_delay = transfer_result["up_delay"] * ps, transfer_result["dn_delay"] * ps
        lines += [f"  reset width          {width:7.2f} ps (up {up_width:.2f}, dn {dn_width:.2f})"
                  " at zero pin error",
                  f"  delay ref to up      {up_delay:7.2f} ps",
                  f"  delay fb to dn       {dn_delay:7.2f} ps",
                  f"  delay mismatch       {up_delay - dn_delay:7.2f} ps",
                  f"  net on-time at zero  {transfer_result['zero_net'] * ps:7.2f} ps",
                  f"  skew upb less up     {transfer_result['skew_up'] * ps:7.2f} ps, worst edge",
                  f"  skew dnb less dn     {transfer_result['skew_dn'] * ps:7.2f} ps, worst edge",
                  f"  slope near zero      {transfer_result['slope']:7.3f}"
                  f" over |error| <= {SLOPE_SPAN * ps:.0f} ps",
                  f"  smallest slope       {transfer_result['min_slope']:7.3f}"
                  " between neighbouring points",
                  f"  power at 250 MHz     {transfer_result['power'] * 1e6:7.2f} uW,"
                  " mixed phase errors",
                  f"  fb pin less ref pin  {transfer_result['source_offset'] * ps:7.2f} ps"
                  " for aligned sources"]
    ideal = result.get("ideal")
    if ideal:
        lines += [f"  ref capacitance      {ideal['ref_capacitance'] * 1e15:7.3f} fF",
                  f"  fb capacitance       {ideal['fb_capacitance'] * 1e15:7.3f} fF",
                  f"  mismatch, same edges {ideal['mismatch'] * ps:7.2f} ps"]
    for key, label in (("ref_fast", "ref fast"), ("fb_fast", "fb fast")):
        slip_result = result.get(key)
        if slip_result:
            lines.append(f"  {label:9s} up duty {slip_result['up_duty']:.3f}, dn duty "
                         f"{slip_result['dn_duty']:.3f}, longest up "
                         f"{slip_result['up_longest'] * ps:.0f} ps, longest dn "
                         f"{slip_result['dn_longest'] * ps:.0f} ps, both high "
                         f"{slip_result['overlap'] * ps:.1f} ps")
    recovery = result.get("reset")
    if recovery:
        lines.append(f"  reset from wrong states: up, dn and fb {'low' if recovery['held_low'] else 'not low'}"
                     f" while pd is high; after pd falls {recovery['divisions']} wrong divisions by"
                     f" {RESET_RATIO} and {recovery['cycles']} wrong reference cycles,"
                     f" {recovery['cpu']:.1f} s CPU")
    if transfer_result:
        lines.append("  transfer: pin error, net on-time (ps)")
        lines += [f"    {error * ps:8.2f} {net * ps:8.2f}"
                  for error, net in zip(transfer_result["errors"], transfer_result["nets"])]
    return "\n".join(lines)


def failures(result):
    problems = []
    transfer_result = result.get("transfer")
    if transfer_result:
        width = transfer_result["reset_width"]
        if not RESET_LIMITS[0] <= width <= RESET_LIMITS[1]:
            problems.append("reset width outside 30 to 60 ps")
        if transfer_result["min_slope"] <= 0:
            problems.append("transfer not monotonic")
        if not SLOPE_LIMITS[0] <= transfer_result["slope"] <= SLOPE_LIMITS[1]:
            problems.append("slope near zero not close to 1")
        if max(abs(transfer_result["skew_up"]), abs(transfer_result["skew_dn"])) > SKEW_LIMIT:
            problems.append("complement skew above 5 ps")
        for key in ("ref_fast", "fb_fast"):
            slip_result = result.get(key)
            if slip_result and slip_result["overlap"] > width + OVERLAP_MARGIN:
                problems.append(f"{key}: up and dn high together too long")
    recovery = result.get("reset")
    if recovery:
        if not recovery["held_low"]:
            problems.append("reset: an output is high while pd is high")
        if recovery["divisions"] > RESET_WRONG_DIVISIONS or recovery["cycles"] > RESET_WRONG_CYCLES:
            problems.append("reset: the divider or the detector is wrong after pd falls")
    for key, leading, trailing in (("ref_fast", "up", "dn"), ("fb_fast", "dn", "up")):
        slip_result = result.get(key)
        if slip_result and not (slip_result[f"{leading}_duty"]
                                > DOMINANCE * slip_result[f"{trailing}_duty"]):
            problems.append(f"{key}: {leading} does not dominate")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Characterise the pfd at hand-run corners.")
    parser.add_argument("corners", nargs="*", default=list(ngspice.CORNERS))
    parser.add_argument("--runs", default="transfer,ideal,slip,reset",
                        help="comma-separated subset of transfer, ideal, slip, reset")
    parser.add_argument("--wire", default="1x", choices=("1x", "2x"))
    parser.add_argument("--folder", default=str(ngspice.ROOT / "build" / "pfd_check"),
                        help="for decks, logs and raw files")
    arguments = parser.parse_args()
    runs = set(arguments.runs.split(","))
    status = 0
    for corner in arguments.corners:
        setup = Setup(corner, arguments.wire, arguments.folder)
        result = {}
        if "transfer" in runs:
            result["transfer"] = transfer(setup)
        if "ideal" in runs:
            result["ideal"] = ideal_inputs(setup)
        if "slip" in runs:
            low, high = SLIP_FREQUENCIES
            result["ref_fast"] = slip(setup, high, low)
            result["fb_fast"] = slip(setup, low, high)
        if "reset" in runs:
            result["reset"] = reset_recovery(setup)
        print(report(f"{corner}, wire {setup.wire}", result), flush=True)
        problems = failures(result)
        for problem in problems:
            print(f"  FAIL {problem}")
        status |= bool(problems)
    return int(status)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"pfd_check: {error}", file=sys.stderr)
        sys.exit(2)
