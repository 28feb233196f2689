import argparse
import sys

import numpy as np

import ngspice
from ngspice import SimulationError, hand_header

PERIOD = 4e-9
EDGE = 20e-12
SOURCE_OHMS = 200
GATE_LOAD = "0.3f"
MAX_STEP = 2e-12
WARMUP_CYCLES = 2
COARSE_ERRORS = np.arange(-200, 201, 25) * 1e-12
FINE_ERRORS = np.arange(-30, 31, 3) * 1e-12
SLIP_CYCLES = 40
SLIP_FREQUENCIES = (250e6, 260e6)
SLOPE_SPAN = 50e-12
RESET_LIMITS = (30e-12, 60e-12)
OVERLAP_MARGIN = 20e-12
SKEW_LIMIT = 5e-12
FOLDER = "/tmp/run_pfd"
VECTORS = ("v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(ref_source) i(vfb_sense) i(vdd)")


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


def charge(time, current, start, stop):
    time, current = checked(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("window holds fewer than two samples")
    return float(np.trapezoid(current[inside], time[inside]))


# DECK

def clock_pwl(rises, stop, vdd, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    points.append((stop, low))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def device(name, drain, gate, source, bulk, model, fins):
    area = f"{fins}*1.458e-15"
    perimeter = f"{fins}*0.162e-6"
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} asej={{{area}}} "
            f"adej={{{area}}} psej={{{perimeter}}} pdej={{{perimeter}}}")


def deck(corner, ref_rises, fb_rises, stop, name):
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = [f"* pfd check {name}", hand_header(corner, cells=["pfd"]).rstrip(),
             "Vdd vdd 0 {vdd}",
             f"Vref_source ref_source 0 PWL({clock_pwl(ref_rises, stop, vdd)})",
             f"Rref ref_source ref {{{SOURCE_OHMS}*rscale}}",
             f"Vfb_source fb_source 0 PWL({clock_pwl(fb_rises, stop, vdd, invert=True)})",
             device("Nfb_driver_p", "fb_driver", "fb_source", "vdd", "vdd", "pmos_lvt", 3),
             device("Nfb_driver_n", "fb_driver", "fb_source", "0", "0", "nmos_lvt", 3),
             "Vfb_sense fb_driver fb 0",
             "xpfd ref fb up upb dn dnb vdd 0 pfd"]
    for net in ("up", "upb", "dn", "dnb"):
        lines += [f"Cgate_{net} {net} 0 {{{GATE_LOAD}*cscale}}", f"Cw_{net} {net} 0 {{wload}}"]
    lines += [".options method=trap gminsteps=0", f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}", ".control",
              "set filetype=binary", f"save {VECTORS}", "run", f"write {name}.raw {VECTORS}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, ref_rises, fb_rises, stop, name):
    folder = f"{FOLDER}/{corner}"
    result = ngspice.run(deck(corner, ref_rises, fb_rises, stop, name), folder, name)
    print(f"{corner} {name}: {result.cpu_seconds:.1f} s cpu for {stop * 1e9:.0f} ns",
          file=sys.stderr)
    return result.raw()


# CHARACTERISATION

def edges_in(edges, start, stop):
    chosen = edges[(edges >= start) & (edges < stop)]
    if chosen.size != 1:
        raise MeasurementError(f"{chosen.size} edges between {start:.4e} and {stop:.4e}")
    return float(chosen[0])


def transfer(corner):
    errors = np.concatenate([np.zeros(WARMUP_CYCLES), COARSE_ERRORS, FINE_ERRORS])
    starts = PERIOD * (1 + np.arange(errors.size))
    stop = starts[-1] + PERIOD
    wave = simulate(corner, starts, starts + errors, stop, "transfer")
    vdd = ngspice.CORNERS[corner]["vdd"]
    half = vdd / 2
    time = wave["time"]
    ref_rises = crossings(time, wave["v(ref)"], half, +1)
    fb_rises = crossings(time, wave["v(fb)"], half, +1)
    up = pulses(time, wave["v(up)"], half)
    dn = pulses(time, wave["v(dn)"], half)

    rows = []
    for index, start in enumerate(starts):
        if index < WARMUP_CYCLES:
            continue
        window = (start - PERIOD / 2, start + PERIOD / 2)
        ref_edge = edges_in(ref_rises, *window)
        fb_edge = edges_in(fb_rises, *window)
        up_here = up[(up[:, 0] >= window[0]) & (up[:, 0] < window[1])]
        dn_here = dn[(dn[:, 0] >= window[0]) & (dn[:, 0] < window[1])]
        rows.append({"error": fb_edge - ref_edge, "net": net_on_time(up, dn, *window),
                     "up": up_here, "dn": dn_here, "ref": ref_edge, "fb": fb_edge,
                     "source": errors[index]})

    measured = np.array([row["error"] for row in rows])
    nets = np.array([row["net"] for row in rows])
    zero = rows[int(np.argmin(np.abs(measured)))]
    if zero["up"].shape[0] != 1 or zero["dn"].shape[0] != 1:
        raise MeasurementError("no single up and dn pulse at zero phase error")
    widths = np.array([np.diff(zero["up"][0])[0], np.diff(zero["dn"][0])[0]])
    up_delay = zero["up"][0, 0] - zero["ref"]
    dn_delay = zero["dn"][0, 0] - zero["fb"]

    skew_up = worst(complement_skew(time, wave["v(up)"], wave["v(upb)"], half))
    skew_dn = worst(complement_skew(time, wave["v(dn)"], wave["v(dnb)"], half))

    # Input charge over each full cycle after warm-up, rising and falling edges together.
    ref_current = (wave["v(ref_source)"] - wave["v(ref)"]) / (SOURCE_OHMS
                                                             * ngspice.CORNERS[corner]["rscale"])
    ref_charges, fb_charges = [], []
    for row in rows:
        rise = row["ref"]
        ref_charges.append(charge(time, np.abs(ref_current), rise - 0.2e-9, rise + 1.8e-9))
        rise = row["fb"]
        fb_charges.append(charge(time, np.abs(wave["i(vfb_sense)"]), rise - 0.2e-9,
                                 rise + 1.8e-9))
    supply = -charge(time, wave["i(vdd)"], starts[WARMUP_CYCLES] - PERIOD / 2, stop - PERIOD / 2)
    power = supply * vdd / (stop - starts[WARMUP_CYCLES])
    order = np.argsort(measured)
    return {"errors": measured[order], "nets": nets[order],
            "source_offset": float(np.median(measured - np.array([r["source"] for r in rows]))),
            "zero_error": zero["error"], "reset_width": float(widths.min()),
            "up_width": widths[0], "dn_width": widths[1], "zero_net": zero["net"],
            "up_delay": up_delay, "dn_delay": dn_delay, "skew_up": skew_up, "skew_dn": skew_dn,
            "slope": transfer_slope(measured, nets, SLOPE_SPAN),
            "min_slope": monotonic(measured, nets),
            "ref_capacitance": float(np.median(ref_charges)) / vdd,
            "fb_capacitance": float(np.median(fb_charges)) / vdd,
            "power": power}


def slip(corner, ref_frequency, fb_frequency):
    ref_rises = 1e-9 + np.arange(SLIP_CYCLES) / ref_frequency
    fb_rises = 1e-9 + np.arange(SLIP_CYCLES) / fb_frequency
    stop = max(ref_rises[-1], fb_rises[-1]) + PERIOD
    name = f"slip_{ref_frequency / 1e6:.0f}_{fb_frequency / 1e6:.0f}"
    wave = simulate(corner, ref_rises, fb_rises, stop, name)
    half = ngspice.CORNERS[corner]["vdd"] / 2
    time = wave["time"]
    up = pulses(time, wave["v(up)"], half)
    dn = pulses(time, wave["v(dn)"], half)
    span = (1e-9, stop)
    return {"up_duty": on_time(up, *span) / (span[1] - span[0]),
            "dn_duty": on_time(dn, *span) / (span[1] - span[0]),
            "up_longest": float(np.max(np.diff(up, axis=1), initial=0)),
            "dn_longest": float(np.max(np.diff(dn, axis=1), initial=0)),
            "overlap": longest_overlap(up, dn),
            "final": (wave["v(up)"][-1] > half, wave["v(dn)"][-1] > half)}


def report(corner, result, fast_ref, fast_fb):
    ps = 1e12
    width = result["reset_width"]
    lines = [f"corner {corner}",
             f"  reset width        {width * ps:6.1f} ps (up {result['up_width'] * ps:.1f}, "
             f"dn {result['dn_width'] * ps:.1f}) at pin error {result['zero_error'] * ps:.2f} ps",
             f"  delay ref to up    {result['up_delay'] * ps:6.2f} ps",
             f"  delay fb to dn     {result['dn_delay'] * ps:6.2f} ps",
             f"  delay mismatch     {(result['up_delay'] - result['dn_delay']) * ps:6.2f} ps",
             f"  net on-time at 0   {result['zero_net'] * ps:6.2f} ps",
             f"  skew upb less up   {result['skew_up'] * ps:6.2f} ps (worst)",
             f"  skew dnb less dn   {result['skew_dn'] * ps:6.2f} ps (worst)",
             f"  slope near zero    {result['slope']:6.3f} (|error| <= {SLOPE_SPAN * ps:.0f} ps)",
             f"  smallest slope     {result['min_slope']:6.3f} (-200 to 200 ps)",
             f"  ref capacitance    {result['ref_capacitance'] * 1e15:6.3f} fF",
             f"  fb capacitance     {result['fb_capacitance'] * 1e15:6.3f} fF",
             f"  power at 250 MHz   {result['power'] * 1e6:6.1f} uW",
             f"  source to pin offset {result['source_offset'] * ps:.2f} ps"]
    for label, slip_result in (("ref fast", fast_ref), ("fb fast", fast_fb)):
        lines.append(f"  {label:8s} up duty {slip_result['up_duty']:.3f}, dn duty "
                     f"{slip_result['dn_duty']:.3f}, longest up "
                     f"{slip_result['up_longest'] * ps:.0f} ps, longest dn "
                     f"{slip_result['dn_longest'] * ps:.0f} ps, both high "
                     f"{slip_result['overlap'] * ps:.1f} ps, ends up={slip_result['final'][0]:d} "
                     f"dn={slip_result['final'][1]:d}")
    lines.append("  transfer (pin error ps, net on-time ps):")
    lines += [f"    {e * ps:8.2f} {n * ps:8.2f}" for e, n in zip(result["errors"], result["nets"])]
    return "\n".join(lines)


def failures(result, fast_ref, fast_fb):
    problems = []
    if not RESET_LIMITS[0] <= result["reset_width"] <= RESET_LIMITS[1]:
        problems.append("reset width outside 30 to 60 ps")
    if result["min_slope"] <= 0:
        problems.append("transfer not monotonic")
    if not 0.8 <= result["slope"] <= 1.2:
        problems.append("slope near zero not close to 1")
    for label, slip_result in (("ref fast", fast_ref), ("fb fast", fast_fb)):
        if slip_result["overlap"] > result["reset_width"] + OVERLAP_MARGIN:
            problems.append(f"{label}: up and dn high together too long")
    if not fast_ref["up_duty"] > 5 * fast_ref["dn_duty"]:
        problems.append("ref fast: up not dominant")
    if not fast_fb["dn_duty"] > 5 * fast_fb["up_duty"]:
        problems.append("fb fast: dn not dominant")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Characterise the pfd at hand-run corners.")
    parser.add_argument("corners", nargs="*", default=list(ngspice.CORNERS))
    parser.add_argument("--transfer-only", action="store_true")
    arguments = parser.parse_args()
    status = 0
    for corner in arguments.corners:
        result = transfer(corner)
        if arguments.transfer_only:
            fast_ref = fast_fb = None
            print(report(corner, result, *(dict(up_duty=0, dn_duty=0, up_longest=0,
                                                dn_longest=0, overlap=0, final=(0, 0)),) * 2))
            continue
        low, high = SLIP_FREQUENCIES
        fast_ref = slip(corner, high, low)
        fast_fb = slip(corner, low, high)
        print(report(corner, result, fast_ref, fast_fb), flush=True)
        problems = failures(result, fast_ref, fast_fb)
        for problem in problems:
            print(f"  FAIL {problem}")
        status |= bool(problems)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"pfd_check: {error}", file=sys.stderr)
        sys.exit(2)
