import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from measure import MeasurementError, crossings, vector  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402

BANDS = 16
WINDOW_EDGE = 0.2  # V, the control window is WINDOW_EDGE to vdd - WINDOW_EDGE
# A 3 ps step reads within 0.01 % of a 2 ps step on this ring (tt, bands 0 and 8).
STEP = 3e-12
# Every band and vctrl gets one segment of a single transient, so that the operating point, which
# takes a third of a run's CPU, is solved once. Each segment starts with a settling time.
# With hold the bias filters are shorted, and the ring fed by the bias block is within 0.05 % of its
# final frequency 2 ns after the kick.
START = 3e-9
SETTLE = 1.2e-9  # s after a step of band or of vctrl up, three cycles of the slowest band
# After a step of vctrl down the tuning branch undershoots, and at ff_cold_rhigh, where its
# current is least, the ring is still 0.2 % slow 2.6 ns after the step.
SETTLE_DOWN = 3.6e-9
SEED_START = 1.2e-9  # s; a seed's run starts at its two points, with the bias already settled
# Each window holds five cycles of its band at its slowest, ff_cold_rhigh at 0.2 V under the
# worst seed: 2.3 GHz for bands 0 to 3, 1.7 GHz for 4 to 7 and 1.1 GHz for 8 to 15.
WINDOWS = ((0, 2.4e-9), (4, 3.0e-9), (8, 4.8e-9))  # first band, window (s)
EDGE = 10e-12  # s, band and vctrl steps
MIN_CYCLES = 4  # a seed can put band 15 near 1.1 GHz at ff_cold_rhigh, five periods of a slow window
# The period of a settled ring drifts far less than this between the two halves of a window.
DRIFT = 2e-3
MISMATCH_CELLS = ("bias", "vco")


class BandOrderError(MeasurementError):
    pass


# MEASUREMENT

def frequency(time, voltage, level, start=0.0, stop=np.inf):
    """Mean frequency of the rising crossings from start to stop; fails on a ring that has not settled."""
    edges = crossings(time, voltage, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise MeasurementError(f"{edges.size} rising crossings from {start:.4g} s to {stop:.4g} s, "
                               f"fewer than {MIN_CYCLES + 1}")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    if abs(late / early - 1.0) > DRIFT:
        raise MeasurementError(f"period drifts by {100 * (late / early - 1):.2f} % over the record")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_power(time, current, vdd, start, stop):
    """Mean power (W) drawn from the supply between start and stop; current flows into the
    source's positive node, as ngspice reports i(vdd), so a drawn current is negative."""
    time = vector("time", time)
    current = vector("current", current)
    if time.size != current.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and current differ in length or time does not rise")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:.4g} s to {stop:.4g} s")
    t, i = time[inside], current[inside]
    return float(-vdd * np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def band_overlaps(low, high):
    """Overlap of each adjacent pair of bands, in percent of the band step.

    low and high hold each band's frequency at the bottom and the top of the control window,
    band 0 (fastest) first. For the pair of bands k and k + 1 the shared range is high[k + 1]
    less low[k], and the band step is the mean over the two window ends of the difference of the
    two bands' frequencies at the same control voltage:
    ((low[k] - low[k + 1]) + (high[k] - high[k + 1])) / 2. A step that is not positive means the
    bands are out of order, for which an overlap has no meaning, so BandOrderError is raised.
    """
    low = vector("low", low)
    high = vector("high", high)
    if low.size != high.size or low.size < 2:
        raise MeasurementError("low and high differ in length or hold fewer than two bands")
    if np.any(low <= 0):
        raise MeasurementError("a frequency is not positive")
    rising = high > low
    if not np.all(rising):
        raise MeasurementError(f"band {int(np.argmin(rising))} does not rise with vctrl")
    step = ((low[:-1] - low[1:]) + (high[:-1] - high[1:])) / 2
    if np.any(step <= 0):
        pair = int(np.argmax(step <= 0))
        raise BandOrderError(f"band {pair + 1} is not slower than band {pair}")
    shared = high[1:] - low[:-1]
    return 100.0 * shared / step


def worst_ends(nominal, seeds):
    """The range ends that the rows judge: the fastest band-15 bottom and the slowest band-0 top.

    nominal is the (bottom, top) pair of the nominal netlist and seeds maps each seed to its own
    pair. Returns (bottom, where, top, where), where naming "nominal" or the seed.
    """
    ends = {"nominal": nominal, **{f"seed {seed}": pair for seed, pair in seeds.items()}}
    if not seeds or any(len(pair) != 2 for pair in ends.values()):
        raise MeasurementError("the ends need a (bottom, top) pair for the nominal and each seed")
    rows = np.column_stack([vector("bottoms", [pair[0] for pair in ends.values()]),
                            vector("tops", [pair[1] for pair in ends.values()])])
    if np.any(rows <= 0):
        raise MeasurementError("a frequency is not positive")
    names = list(ends)
    bottom, top = int(np.argmax(rows[:, 0])), int(np.argmin(rows[:, 1]))
    return float(rows[bottom, 0]), names[bottom], float(rows[top, 1]), names[top]


def worst_pair(overlaps):
    """Index k of the pair (k, k + 1) with the least overlap, and that overlap."""
    overlaps = vector("overlaps", overlaps)
    if overlaps.size == 0:
        raise MeasurementError("no band pairs")
    index = int(np.argmin(overlaps))
    return index, float(overlaps[index])


# DECK

DECK = Path(__file__).resolve().parent / "osc.sp"
SEGMENTS = "osc_segments.sp"


def points(vdd):
    """Band and vctrl of every segment of the table.

    It runs up one band's window and down the next one's, so that most steps change only the
    band, and only half of them take vctrl down."""
    ends = (WINDOW_EDGE, vdd - WINDOW_EDGE)
    return [(band, vctrl) for band in range(BANDS) for vctrl in (ends if band % 2 == 0 else ends[::-1])]


def window(band):
    """Length of the measured window of a band's segment."""
    return [length for first, length in WINDOWS if band >= first][-1]


def windows(runs, start=START):
    """Start and end of the measured window of each (band, vctrl) segment; each step comes at the
    end of a window, a step of vctrl down gets the longer settling time, and the slow bands the
    longer window."""
    vctrl = np.array([value for _, value in runs], dtype=float)
    length = np.array([window(band) for band, _ in runs])
    settle = np.where(np.diff(vctrl) < 0, SETTLE_DOWN, SETTLE)
    starts = start + np.concatenate(([0.0], np.cumsum(settle + length[:-1])))
    return starts, starts + length


def steps(values, runs, start=START):
    """PWL source text holding each segment's value, stepped at the segment boundaries."""
    starts, ends = windows(runs, start)
    pairs = [(0.0, values[0])]
    for index in range(1, len(runs)):
        pairs += [(ends[index - 1], values[index - 1]), (ends[index - 1] + EDGE, values[index])]
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs)
    return f"PWL({text})"


def segments(vdd, runs, step=STEP, start=START, control="Vctrl vctrl 0"):
    """The sources that a segment deck includes: vctrl and the band bits of every segment, and the
    stop time. control is the start of the vctrl source's line."""
    lines = [f"{control} {steps([vctrl for _, vctrl in runs], runs, start)}"]
    lines += [f"Vband{bit} band{bit} 0 {steps([vdd if band >> bit & 1 else 0 for band, _ in runs], runs, start)}"
              for bit in range(4)]
    lines.append(f".param step={step:.3g} stop={windows(runs, start)[1][-1]:.6g}")
    return "\n".join(lines) + "\n"


def end_points(vdd):
    """Band 15 at the bottom of the window and band 0 at its top, the two ends of the range."""
    return [(BANDS - 1, WINDOW_EDGE), (0, vdd - WINDOW_EDGE)]


def measure(corner, runs, step=STEP, folder=None, netlist=None, start=START):
    """Frequencies and supply powers of every segment from one transient, and its CPU seconds.

    netlist is the text of a cells netlist in place of the corner's, as for a mismatch seed."""
    folder = Path(folder or corner.folder)
    corner.write_includes(folder, netlist=netlist)
    (folder / SEGMENTS).write_text(segments(corner.vdd, runs, step, start))
    result = ngspice.run(DECK, folder, "osc")
    raw = result.raw()
    starts, ends = windows(runs, start)
    frequencies = [frequency(raw["time"], raw["v(out)"], corner.vdd / 2, start, end)
                   for start, end in zip(starts, ends)]
    powers = [mean_power(raw["time"], raw["i(vdd)"], corner.vdd, start, end) for start, end in zip(starts, ends)]
    return np.array(frequencies), np.array(powers), result.cpu_seconds


def main():
    corner = ngspice.Corner()
    runs = points(corner.vdd)
    frequencies, powers, cpu = measure(corner, runs)
    order = {run: index for index, run in enumerate(runs)}
    low, high = (np.array([frequencies[order[band, vctrl]] for band in range(BANDS)])
                 for vctrl in (WINDOW_EDGE, corner.vdd - WINDOW_EDGE))
    power = np.array([[powers[order[band, vctrl]] for vctrl in (WINDOW_EDGE, corner.vdd - WINDOW_EDGE)]
                      for band in range(BANDS)])

    stop = windows(runs)[1][-1]
    print(f"osc at {corner.name}, vdd {corner.vdd} V, {cpu:.1f} s CPU for {stop * 1e9:.1f} ns, "
          f"{cpu / (stop * 1e9):.2f} s/ns", file=sys.stderr)
    print(f"  band  f({WINDOW_EDGE} V)  f({corner.vdd - WINDOW_EDGE:.3f} V)  span     power (mW, ring, bias, "
          "buffer, divider)", file=sys.stderr)
    for band in range(BANDS):
        print(f"  {band:4d}  {low[band] / 1e9:8.4f}  {high[band] / 1e9:10.4f}  "
              f"{100 * (high[band] / low[band] - 1):5.2f} %  {power[band, 0] * 1e3:.3f} {power[band, 1] * 1e3:.3f}",
              file=sys.stderr)

    # MISMATCH
    text = Path(corner.netlist).read_text()
    ends = end_points(corner.vdd)
    seeds = {}
    seed_cpu = 0.0
    for seed in SEEDS:
        netlist, draws = mismatch_netlist(text, MISMATCH_CELLS, seed)
        pair, _, spent = measure(corner, ends, folder=Path(corner.folder) / f"seed_{seed:02d}",
                                 netlist=netlist, start=SEED_START)
        seeds[seed] = tuple(pair)
        seed_cpu += spent
    print(f"  mismatch: delvtrand on {len(draws)} devices of {', '.join(MISMATCH_CELLS)}, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"{seed_cpu:.1f} s CPU", file=sys.stderr)
    print("  seed  band 15 at the bottom  band 0 at the top (GHz)", file=sys.stderr)
    for seed, (bottom, top) in seeds.items():
        print(f"  {seed:4d}  {bottom / 1e9:8.4f}  {top / 1e9:8.4f}", file=sys.stderr)
    fmin, fmin_from, fmax, fmax_from = worst_ends((low[-1], high[0]), seeds)
    print(f"  fmin_ghz from {fmin_from}, fmax_ghz from {fmax_from}", file=sys.stderr)

    ngspice.figure("fmin_ghz", fmin / 1e9)
    ngspice.figure("fmax_ghz", fmax / 1e9)
    overlaps = band_overlaps(low, high)
    pair, least = worst_pair(overlaps)
    print(f"  least overlap between bands {pair} and {pair + 1}", file=sys.stderr)
    ngspice.figure("overlap_pct", least)


if __name__ == "__main__":
    main()
