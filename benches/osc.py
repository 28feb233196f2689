import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from measure import MeasurementError, crossings, vector  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402

BANDS = 16
WINDOW_EDGE = 0.2  # V, the control window is WINDOW_EDGE to vdd - WINDOW_EDGE
EDGE = 10e-12  # s, band and vctrl steps
MIN_CYCLES = 4
# The clock at the spine must come within this share of vdd of both rails in every window, and
# no gap between its rising edges, or between a window's ends and its first and last edges, may
# exceed GAP periods.
SWING = 0.1
GAP = 1.5
# The ring's node n3 times each window once the spine is found to follow it edge for edge. At
# the 11 ps step of the slow rings the 20 ps edges of out and the spine moved by up to 3 ps from
# period to period: against a 2 ps run the spine read a window of band 13 at 0.2 V at ff_cold
# 0.10 % fast with 0.37 % of drift, and n3, whose edges take a third of a period, 0.03 % slow
# with none.
# The period of a settled ring drifts far less than this between the two halves of a window.
DRIFT = 2e-3
MISMATCH_CELLS = ("bias", "vco")

# FIXED LAYOUT
# The tuning sweep and the loop bench's search lay out their segments by these, which hold at
# every corner without a measured period.
# A 3 ps step reads within 0.01 % of a 2 ps step on this ring (tt, bands 0 and 8).
STEP = 3e-12
# With hold the bias filters are shorted, and the ring fed by the bias block is within 0.05 % of its
# final frequency 2 ns after the kick.
START = 3e-9
SETTLE = 1.2e-9  # s after a step of band or of vctrl up, three cycles of the slowest band
# After a step of vctrl down the tuning branch undershoots, and at ff_cold_rhigh, where its
# current is least, the ring is still 0.2 % slow 2.6 ns after the step.
SETTLE_DOWN = 3.6e-9
# Each window holds five cycles of its band at its slowest, ff_cold_rhigh at 0.2 V under the
# worst seed: 2.3 GHz for bands 0 to 3, 1.7 GHz for 4 to 7 and 1.1 GHz for 8 to 15.
WINDOWS = ((0, 2.4e-9), (4, 3.0e-9), (8, 4.8e-9))  # first band, window (s)

# BENCH LAYOUT
# The bench lays out each transient from an estimate of every segment's period: a window of
# WINDOW_PERIODS estimated periods stretched by a margin, so that a ring that much slower still
# gives MIN_CYCLES + 1 edges, and a step of STEPS_PER_CYCLE to the shortest estimated period.
# 40 steps a cycle read every segment of the tt table within 0.05 % of 50.
STEPS_PER_CYCLE = 40
LEAST_STEPS_PER_CYCLE = 32  # a run whose fastest ring got fewer is run again at its own step
# Every seed at ff_cold ran at 10.6 ps, and a 15 ps step stopped seed 1 at ff_cold_rhigh with
# Timestep too small from every start.
MAX_STEP = 11e-12
WINDOW_PERIODS = MIN_CYCLES + 1
SEED_MARGIN = 1.2  # the seeds put band 15 at the bottom 11 % below to 19 % above the nominal (ff_cold)
# The table's estimate, linear in the band, read within 1.5 % of every period at ff_cold.
TABLE_MARGIN = 1.1
# The ring starts with vbot held near its running level (VIRTUAL GROUND AT THE START below). A
# seed's first two periods at the bottom of the window then run 3 to 7 % and 0.2 to 0.5 % fast and
# the third within 0.05 % at ff_cold and ff_cold_rhigh, so the window opens 2.5 periods in. The
# settling at the bottom, where the tuning current is least, takes time rather than periods: at
# ss_hot_rlow the periods that ended 1.26 and 1.62 ns after the start still ran 0.24 and 0.15 %
# fast, and two seeds failed the drift check 2.5 periods (0.89 ns) in, so the bottom waits at
# least 1.4 ns. At the top the periods that end 0.66 to 0.86 ns after the start still ran 0.14 to
# 0.24 % fast and the next ones within 0.05 % (seeds at ff_cold and tt). A window opened at 0.7 ns
# took in such a period at tt and read up to 0.056 % faster than one opened at 0.8 ns.
START_PERIODS = 2.5
SHORTEST_START = 0.8e-9
SHORTEST_START_BOTTOM = 1.4e-9
FIRST_START = 1.2e-9  # first runs of a corner, held at a guessed level
# After a band step every window of the ff_cold table read within 0.04 % of its mean with a
# window 2 ns later (tables of 36 segments, 1.0 and 1.2 ns of settling). At the bottom of the
# window a band step settles within two periods at ff_cold_rhigh, and the tt table with 0.5 ns
# there read within 0.05 % of the table with 1.0 ns. At the top band 2 at ff_cold_rhigh was
# still 1.4 % slow two periods after its step, and 0.4 ns there failed the drift check on two
# of the four table runs. The one step of vctrl up keeps SETTLE, since band 0 at ss_hot still
# drifted 0.33 % across a window 1.0 ns after it.
BAND_SETTLE = 0.6e-9
TOP_SETTLE = 0.7e-9
STRETCH = 1.5  # windows and settling of a run again after a ring too slow or not settled
ATTEMPTS = 2
# The first run of a corner measures band 0 at the top of the window, with the slowest and the
# fastest nominal ring over the five corners as its periods, each with some room. Band 15's two
# ends then run in one transient laid out from that period times the least and the most of
# their ratio to it over the five corners (2.69 to 4.22 at the bottom and 2.16 to 2.74 at the top
# in the CI run of 36999bc), with 5 % room, so that neither run takes further margin.
FIRST_PERIODS = (0.22e-9, 0.115e-9)  # s, band 0 at the top
END_RATIOS = {(BANDS - 1, "bottom"): (4.45, 2.55), (BANDS - 1, "top"): (2.9, 2.05)}  # slow, fast
FIRST_GROUPS = ((0, "top"),), ((BANDS - 1, "bottom"), (BANDS - 1, "top"))
# Each group of bands is two transients, one at each end of the window, each with its own step;
# band 15's ends come from the first runs.
TABLE_GROUPS = (range(BANDS - 2, 11, -1), range(11, 7, -1), range(7, 3, -1), range(3, -1, -1))
# The ring's held node at the start, and the state it gives the stage outputs and the tap, as a
# starting guess of the operating point where Newton fails without one.
RING_START = {"xvco.n2": "vdd", "xvco.n3": 0.0, "xvco.tap": 0.0, "xvco.drive": "vdd", "out": 0.0}
# A run that starts in another band than the saved operating point given as its guess found no
# operating point without gmin stepping, 0.7 to 1.8 thousand Newton iterations and 1.6 to 3.4 s
# a run (table runs at tt and ff_cold). With the band's bits and capacitor nodes set in the
# guess it took 5 to 11 iterations. gminsteps=0 made source stepping fail on four of the ten
# nominal runs at ff_cold, so it is not used.
RING_NODES = {"1": "xvco.n2", "2": "xvco.n3", "3": "xvco.n1"}  # capacitor stage, its ring node
# VIRTUAL GROUND AT THE START
# A ring started with vbot at its operating point (near 0 V) charges vbot by 0.25 to 0.4 V in its
# first nanosecond, and that edge, through the fixed sink's gate capacitance, kicks the 16 pF
# bias filter, which then relaxes over tens of ns. Seed 3 at ff_cold, band 15 at the bottom, read
# 0.19 % fast in a window 1.6 ns after such a start and was still 0.07 % fast 12.5 ns in, and two
# seeds there stopped on their step within 1.9 ns. Every run therefore starts with vbot held near
# its running level in the operating point. The first run is held at a guess, within 65 mV of
# the level at every corner, and band 15's at the level that it measured times the ratio of the
# bottom level to the top one (1.084 to 1.148 over the corners in the same CI run). The table is
# held at the level measured at the same end of the window, and a seed at the nominal level at
# its point, from which the seeds' own levels lay up to 14 mV (ff_cold).
FIRST_VIRTUAL_GROUND = 0.31  # V, band 0 at the top
BOTTOM_OVER_TOP = 1.115
# A run that stops in its operating point, or on a step that shrinks to nothing, is started again
# from the next guess: a seed at ff_cold_rhigh that stopped at 4 ns from one start ran through
# from another.
START_FAILED = re.compile(r"transient op failed|operating point could not be simulated|timestep too small",
                          re.IGNORECASE)
TIMESTEP_FAILED = re.compile(r"TRAN:\s+Timestep too small; time =", re.IGNORECASE)  # after the start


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


def clock_frequency(time, voltage, vdd, start=0.0, stop=np.inf, ring=None):
    """Frequency of the buffered clock from start to stop.

    Fails unless the clock swings from within SWING * vdd of vss to within SWING * vdd of vdd
    in the window and runs through all of it, so that a buffer that is dead, toggles short of
    the rails or stops inside the window gives no frequency. Without ring, the clock's rising
    crossings of vdd/2 give the frequency. ring, a node of the ring on the same time points,
    times the clock in its place: its crossings of the middle of its own swing give the
    frequency and the drift check, and the clock must give as many rising edges, give or take
    one at the window's ends."""
    time, voltage = (vector(name, values) for name, values in (("time", time), ("clock", voltage)))
    if time.size != voltage.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and clock differ in length or time does not rise")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:.4g} s to {stop:.4g} s")
    low, high = voltage[inside].min(), voltage[inside].max()
    if low > SWING * vdd or high < (1 - SWING) * vdd:
        raise MeasurementError(f"no full-swing clock from {start:.4g} s to {stop:.4g} s: it spans "
                               f"{low:.3f} to {high:.3f} V at vdd {vdd:.3f} V")
    end = min(stop, time[-1])
    edges = crossings(time, voltage, vdd / 2)
    edges = edges[(edges >= start) & (edges <= end)]
    if ring is None:
        result = frequency(time, voltage, vdd / 2, start, stop)
    else:
        ring = vector("ring", ring)
        if ring.size != time.size:
            raise MeasurementError(f"time has {time.size} samples and the ring {ring.size}")
        level = (ring[inside].min() + ring[inside].max()) / 2
        result = frequency(time, ring, level, start, stop)
        timed = crossings(time, ring, level)
        timed = timed[(timed >= start) & (timed <= end)]
        if abs(edges.size - timed.size) > 1:
            raise MeasurementError(f"the clock gives {edges.size} rising edges from {start:.4g} s to "
                                   f"{stop:.4g} s against the ring's {timed.size}")
    if edges.size == 0:
        raise MeasurementError(f"the clock gives no rising edge from {start:.4g} s to {stop:.4g} s")
    gaps = np.concatenate(([edges[0] - start], np.diff(edges), [end - edges[-1]]))
    if gaps.max() * result > GAP:
        raise MeasurementError(f"the clock stops or skips from {start:.4g} s to {stop:.4g} s: a gap of "
                               f"{gaps.max() * result:.2f} periods")
    return result


def mean_power(time, current, vdd, start, stop):
    """Mean power (W) drawn from the supply between start and stop; current flows into the
    source's positive node, as ngspice reports i(vdd), so a drawn current is negative."""
    return -vdd * mean_level(time, current, start, stop, "current")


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


class Layout(NamedTuple):
    starts: np.ndarray  # s, window of each segment
    ends: np.ndarray  # s
    step: float  # s


def points(vdd):
    """Band and vctrl of every segment of a tuning table in one transient.

    It runs up one band's window and down the next one's, so that most steps change only the
    band, and only half of them take vctrl down."""
    ends = (WINDOW_EDGE, vdd - WINDOW_EDGE)
    return [(band, vctrl) for band in range(BANDS) for vctrl in (ends if band % 2 == 0 else ends[::-1])]


def table_points(vdd, bands):
    """The two transients of a group of bands: the bands in their order at the bottom of the
    window, and the same at its top. Each runs at the step of its own fastest ring, and no run
    steps vctrl."""
    bands = list(bands)
    return [(band, WINDOW_EDGE) for band in bands], [(band, vdd - WINDOW_EDGE) for band in bands]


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


def layout(runs, slow, fast, margin, stretch=1.0, shortest=SHORTEST_START):
    """Windows and step of one transient from the longest and the shortest period expected of
    each segment (s), each window margin times WINDOW_PERIODS slow periods long.

    The first window follows START_PERIODS of its slow period (at least shortest, or
    SHORTEST_START_BOTTOM at the bottom of the window), each
    later one BAND_SETTLE after a band step, TOP_SETTLE after a band step at the top of the
    window, SETTLE after a step of vctrl up and SETTLE_DOWN after a step down. stretch lengthens
    the settling and the windows of a run made again.
    """
    slow = vector("slow periods", slow)
    fast = vector("fast periods", fast)
    if not (slow.size == fast.size == len(runs)) or slow.size == 0:
        raise MeasurementError("the periods and the segments differ in length")
    if np.any(fast <= 0) or np.any(slow < fast):
        raise MeasurementError("a period is not positive or its slow bound is below its fast one")
    vctrl = np.array([value for _, value in runs], dtype=float)
    top = np.isclose(vctrl[1:], vctrl[:-1]) & (vctrl[1:] > WINDOW_EDGE + 1e-3)
    length = stretch * margin * WINDOW_PERIODS * slow
    change = np.diff(vctrl)
    settle = stretch * np.select([change < -1e-3, change > 1e-3, top], [SETTLE_DOWN, SETTLE, TOP_SETTLE],
                                 BAND_SETTLE)
    if vctrl[0] < WINDOW_EDGE + 1e-3:
        shortest = max(shortest, SHORTEST_START_BOTTOM)
    first = stretch * max(shortest, START_PERIODS * slow[0])
    starts = first + np.concatenate(([0.0], np.cumsum(settle + length[:-1])))
    return Layout(starts, starts + length, float(min(fast.min() / STEPS_PER_CYCLE, MAX_STEP)))


def _pwl(values, ends):
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        pairs += [(ends[index - 1], values[index - 1]), (ends[index - 1] + EDGE, values[index])]
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs)
    return f"PWL({text})"


def _sources(vdd, runs, ends, control):
    lines = [f"{control} {_pwl([vctrl for _, vctrl in runs], ends)}"]
    lines += [f"Vband{bit} band{bit} 0 {_pwl([vdd if band >> bit & 1 else 0 for band, _ in runs], ends)}"
              for bit in range(4)]
    return lines


def segments(vdd, runs, step=STEP, start=START, control="Vctrl vctrl 0"):
    """The sources that a segment deck includes: vctrl and the band bits of every segment, and the
    stop time. control is the start of the vctrl source's line."""
    ends = windows(runs, start)[1]
    lines = _sources(vdd, runs, ends, control)
    lines.append(f".param step={step:.3g} stop={ends[-1]:.6g}")
    return "\n".join(lines) + "\n"


def bench_segments(vdd, runs, plan, nodeset=None, save_all=False, virtual_ground=None):
    """osc_segments.sp of one bench transient: the sources, step and stop of a layout, a starting
    guess of the operating point (node to volts), the level at which vbot is held in the
    operating point and, for a run whose operating point other runs start from, every vector
    saved."""
    lines = _sources(vdd, runs, plan.ends, "Vctrl vctrl 0")
    lines.append(f".param step={plan.step:.4g} stop={plan.ends[-1]:.6g}")
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items()))
    if virtual_ground is not None:
        lines.append(f".param vbot_start={virtual_ground:.6g}")
    if save_all:
        lines.append(".csparam capture=1")
    return "\n".join(lines) + "\n"


def mean_level(time, values, start, stop, name="voltage"):
    """Time average of a node voltage, or of the named waveform, from start to stop."""
    time = vector("time", time)
    values = vector(name, values)
    if time.size != values.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"time and {name} differ in length or time does not rise")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:.4g} s to {stop:.4g} s")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def operating_point(raw):
    """Node voltages at the first time point of a run that saved every vector, the internal
    nodes of the devices left out."""
    values = {}
    for name, vector_values in raw.items():
        inner = name[2:-1]
        if name.startswith("v(") and name.endswith(")") and "#" not in inner and not inner.startswith("n."):
            values[inner] = float(vector_values[0])
    if "out" not in values or "xvco.n1" not in values:
        raise MeasurementError("the run saved no node voltages of the ring")
    return values


def measure(corner, runs, step=STEP, folder=None, netlist=None, start=START):
    """Frequencies and supply powers of every segment from one transient of fixed windows, and
    its CPU seconds.

    netlist is the text of a cells netlist in place of the corner's, as for a mismatch seed."""
    folder = Path(folder or corner.folder)
    corner.write_includes(folder, netlist=netlist)
    (folder / SEGMENTS).write_text(segments(corner.vdd, runs, step, start))
    result = ngspice.run(DECK, folder, "osc")
    raw = result.raw()
    starts, ends = windows(runs, start)
    frequencies = [clock_frequency(raw["time"], raw["v(spine)"], corner.vdd, start, end, raw["v(xvco.n3)"])
                   for start, end in zip(starts, ends)]
    powers = [mean_power(raw["time"], raw["i(vdd)"], corner.vdd, start, end) for start, end in zip(starts, ends)]
    return np.array(frequencies), np.array(powers), result.cpu_seconds


# BENCH RUNS

class Run(NamedTuple):
    frequencies: np.ndarray  # Hz
    powers: np.ndarray  # W
    cpu: float  # s, every attempt
    operating_point: dict  # node voltages at the start, when the run saved them
    virtual_grounds: np.ndarray  # V, mean vbot in each window, when the run saved it
    notes: list  # attempts made again, and why


def simulate(corner, folder, runs, plan, netlist=None, guesses=(None,), save_all=False, virtual_ground=None):
    """One transient, started again from the next starting guess where it fails to start or stops
    on its step.

    Returns the result of the run that got through, the CPU of every attempt and the guesses
    tried."""
    folder = Path(folder)
    corner.write_includes(folder, netlist=netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    tried = []
    for guess in guesses:
        (folder / SEGMENTS).write_text(bench_segments(corner.vdd, runs, plan, guess, save_all, virtual_ground))
        tried.append("none" if guess is None else f"of {len(guess)} nodes")
        try:
            result = ngspice.run(DECK, folder, "osc")
        except ngspice.SimulationError:
            log = folder / "osc.log"
            if not log.is_file() or not START_FAILED.search(log.read_text()):
                raise
            continue
        return result, _spent_since(before), tried
    raise ngspice.SimulationError(f"{folder}: no operating point from the starting guesses "
                                  f"tried ({', '.join(tried)})")


def measure_runs(corner, folder, runs, slow, fast, margin, netlist=None, guesses=(None,),
                 save_all=False, virtual_ground=None, shortest_start=SHORTEST_START):
    """Frequencies and powers of the segments of one transient laid out from their expected
    periods (slow, fast), made again once where a ring is too slow for its window, has not
    settled, or got fewer than LEAST_STEPS_PER_CYCLE steps a cycle, and at half the step where
    it stops on its step from every start."""
    slow, fast = np.array(slow, dtype=float), np.array(fast, dtype=float)
    cpu, notes, stretch = 0.0, [], 1.0
    for attempt in range(ATTEMPTS):
        plan = layout(runs, slow, fast, margin, stretch, shortest_start)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result, spent, tried = simulate(corner, folder, runs, plan, netlist, guesses, save_all,
                                            virtual_ground)
        except ngspice.SimulationError as error:
            log = Path(folder) / "osc.log"
            if attempt + 1 == ATTEMPTS or not log.is_file() or not TIMESTEP_FAILED.search(log.read_text()):
                raise
            cpu += _spent_since(before)
            notes.append(f"step {plan.step * 1e12:.2f} ps halved: {error}")
            fast = fast / 2
            continue
        cpu += spent
        if len(tried) > 1:
            notes.append(f"operating point from the guess {tried[-1]} after {', '.join(tried[:-1])}")
        raw = result.raw()
        try:
            frequencies = np.array([clock_frequency(raw["time"], raw["v(spine)"], corner.vdd, start, end,
                                                    raw["v(xvco.n3)"]) for start, end in zip(plan.starts, plan.ends)])
        except MeasurementError as error:
            if attempt + 1 == ATTEMPTS:
                raise
            notes.append(f"windows stretched {STRETCH} times: {error}")
            stretch *= STRETCH
            continue
        steps_per_cycle = 1.0 / (frequencies.max() * plan.step)
        if steps_per_cycle < LEAST_STEPS_PER_CYCLE:
            if attempt + 1 == ATTEMPTS:
                raise MeasurementError(f"{folder}: {steps_per_cycle:.1f} steps a cycle at the fastest ring")
            notes.append(f"step {plan.step * 1e12:.2f} ps gave {steps_per_cycle:.1f} steps a cycle")
            fast = np.minimum(fast, 1.0 / frequencies)
            continue
        powers = np.array([mean_power(raw["time"], raw["i(vdd)"], corner.vdd, start, end)
                           for start, end in zip(plan.starts, plan.ends)])
        point, grounds = {}, np.array([])
        if save_all:
            point = operating_point(raw)
            if "v(xvco.vbot)" not in raw:
                raise MeasurementError(f"{folder}: the run saved no v(xvco.vbot)")
            grounds = np.array([mean_level(raw["time"], raw["v(xvco.vbot)"], start, end)
                                for start, end in zip(plan.starts, plan.ends)])
        return Run(frequencies, powers, cpu, point, grounds, notes)
    raise MeasurementError(f"{folder}: no attempt left")


def _spent_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def band_guess(point, band, vdd):
    """A saved operating point as the starting guess of a run that starts in another band: the
    band bits and their inverted gates set for that band, and each capacitor node at its ring
    node's voltage where its switch is on, at 0 V where it is off."""
    guess = dict(point)
    for bit in range(4):
        on = band >> bit & 1
        guess[f"band{bit}"] = vdd if on else 0.0
        guess[f"xvco.bandb{bit}"] = 0.0 if on else vdd
        for stage, node in RING_NODES.items():
            name = f"xvco.cap{stage}_{bit}"
            if name in guess:
                guess[name] = guess.get(node, 0.0) if on else 0.0
    return guess


def ring_start(vdd):
    return {node: (vdd if value == "vdd" else value) for node, value in RING_START.items()}


def table_periods(bottom_last, top_last, top_first, runs, vdd):
    """Expected period of each (band, vctrl) of the table from band 15 at both window ends and
    band 0 at the top (s).

    The period grows in proportion to the band's capacitance, so it is taken linear in the band
    at each end of the window, and band 0 at the bottom is given band 15's ratio of bottom to
    top."""
    periods = {WINDOW_EDGE: (top_first * bottom_last / top_last, bottom_last),
               vdd - WINDOW_EDGE: (top_first, top_last)}
    estimate = []
    for band, vctrl in runs:
        first, last = periods[min(periods, key=lambda edge: abs(edge - vctrl))]
        estimate.append(first + (last - first) * band / (BANDS - 1))
    return np.array(estimate)


class Ends(NamedTuple):
    fmin: float  # Hz, worst band 15 at the bottom
    fmin_from: str  # "nominal" or the seed
    fmax: float  # Hz, worst band 0 at the top
    fmax_from: str
    low: np.ndarray  # Hz, every band at the bottom, nominal
    high: np.ndarray  # Hz, every band at the top, nominal
    cpu: float  # s, nominal runs and seeds


def bench(corner):
    """The nominal tuning table and the range ends under every seed at one corner, with the
    bench's print-out on stderr."""
    vdd, folder = corner.vdd, Path(corner.folder)
    bottom, top = WINDOW_EDGE, vdd - WINDOW_EDGE
    edge_of = {"bottom": bottom, "top": top}
    first_guesses = (None, ring_start(vdd))
    cpu = {}

    # RANGE ENDS AND STARTS, NOMINAL
    ends, end_powers, starts, grounds, notes = {}, {}, {}, {}, []
    for group in FIRST_GROUPS:
        runs = [(band, edge_of[edge]) for band, edge in group]
        if group[0] == (0, "top"):
            slow, fast = [FIRST_PERIODS[0]], [FIRST_PERIODS[1]]
            level, guesses = FIRST_VIRTUAL_GROUND, first_guesses
        else:
            slow, fast = ([END_RATIOS[point][index] / ends[0, top] for point in group] for index in (0, 1))
            level = BOTTOM_OVER_TOP * grounds[0, top]
            guesses = (band_guess(starts[0, top], BANDS - 1, vdd),) + first_guesses
        name = "ends_" + "_".join(f"{band}_{edge}" for band, edge in group)
        run = measure_runs(corner, folder / name, runs, slow, fast, 1.0, guesses=guesses, save_all=True,
                           virtual_ground=level, shortest_start=FIRST_START)
        ends.update(zip(runs, run.frequencies))
        end_powers.update(zip(runs, run.powers))
        grounds.update(zip(runs, run.virtual_grounds))
        starts[runs[0]] = run.operating_point
        cpu["nominal ends"] = cpu.get("nominal ends", 0.0) + run.cpu
        notes += [f"{name}: {note}" for note in run.notes]

    # TUNING TABLE
    periods = {run: 1.0 / f for run, f in ends.items()}
    reused = ((BANDS - 1, bottom), (BANDS - 1, top))
    table = {run: ends[run] for run in reused}
    powers = {run: end_powers[run] for run in reused}
    # the nominal operating point and vbot at the same end of the window
    start_of = {bottom: (BANDS - 1, bottom), top: (0, top)}
    for bands in TABLE_GROUPS:
        for runs in table_points(vdd, bands):
            expected = table_periods(periods[BANDS - 1, bottom], periods[BANDS - 1, top], periods[0, top], runs,
                                     vdd)
            edge = start_of[runs[0][1]]
            name = f"table_{bands[0]}_{bands[-1]}_{'bottom' if edge[1] == bottom else 'top'}"
            guesses = (band_guess(starts[edge], runs[0][0], vdd),) + first_guesses
            run = measure_runs(corner, folder / name, runs, expected, expected, TABLE_MARGIN, guesses=guesses,
                               virtual_ground=grounds[edge])
            table.update(zip(runs, run.frequencies))
            powers.update(zip(runs, run.powers))
            cpu["table"] = cpu.get("table", 0.0) + run.cpu
            notes += [f"{name}: {note}" for note in run.notes]
    low, high = (np.array([table[band, vctrl] for band in range(BANDS)]) for vctrl in (bottom, top))

    simulated = sum(cpu.values())
    print(f"osc at {corner.name}, vdd {vdd} V, {simulated:.1f} s CPU for the nominal runs "
          f"({', '.join(f'{key} {value:.1f} s' for key, value in cpu.items())})", file=sys.stderr)
    print(f"  band  f({bottom} V)  f({top:.3f} V)  span     power (mW, ring, bias, buffer, divider)",
          file=sys.stderr)
    for band in range(BANDS):
        print(f"  {band:4d}  {low[band] / 1e9:8.4f}  {high[band] / 1e9:10.4f}  "
              f"{100 * (high[band] / low[band] - 1):5.2f} %  {powers[band, bottom] * 1e3:.3f} "
              f"{powers[band, top] * 1e3:.3f}", file=sys.stderr)

    # MISMATCH
    text = Path(corner.netlist).read_text()
    seeds, seed_cpu = {}, 0.0
    for seed in SEEDS:
        netlist, draws = mismatch_netlist(text, MISMATCH_CELLS, seed)
        pair = []
        for point, edge in ((BANDS - 1, "bottom"), (0, "top")):
            runs = [(point, edge_of[edge])]
            nominal = 1.0 / ends[runs[0]]
            name = f"seed_{seed:02d}/{point}_{edge}"
            run = measure_runs(corner, folder / name, runs, [nominal], [nominal], SEED_MARGIN, netlist=netlist,
                               guesses=(starts[runs[0]],) + first_guesses, virtual_ground=grounds[runs[0]])
            pair.append(float(run.frequencies[0]))
            seed_cpu += run.cpu
            notes += [f"{name}: {note}" for note in run.notes]
        seeds[seed] = tuple(pair)
    print(f"  mismatch: delvtrand on {len(draws)} devices of {', '.join(MISMATCH_CELLS)}, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"{seed_cpu:.1f} s CPU", file=sys.stderr)
    print("  seed  band 15 at the bottom  band 0 at the top (GHz)", file=sys.stderr)
    print(f"  nominal  {ends[BANDS - 1, bottom] / 1e9:8.4f}  {ends[0, top] / 1e9:8.4f}", file=sys.stderr)
    for seed, (low_end, high_end) in seeds.items():
        print(f"  {seed:4d}  {low_end / 1e9:8.4f}  {high_end / 1e9:8.4f}", file=sys.stderr)
    print("  vbot held at the start at its mean in the nominal windows: "
          + ", ".join(f"band {band} at {vctrl:.3f} V {level * 1e3:.1f} mV" for (band, vctrl), level in grounds.items()),
          file=sys.stderr)
    for note in notes:
        print(f"  run again: {note}", file=sys.stderr)
    fmin, fmin_from, fmax, fmax_from = worst_ends((ends[BANDS - 1, bottom], ends[0, top]), seeds)
    print(f"  fmin_ghz from {fmin_from}, fmax_ghz from {fmax_from}; CPU in all "
          f"{simulated + seed_cpu:.1f} s", file=sys.stderr)
    return Ends(fmin, fmin_from, fmax, fmax_from, low, high, simulated + seed_cpu)


def main():
    ends = bench(ngspice.Corner())
    ngspice.figure("fmin_ghz", ends.fmin / 1e9)
    ngspice.figure("fmax_ghz", ends.fmax / 1e9)
    pair, least = worst_pair(band_overlaps(ends.low, ends.high))
    print(f"  least overlap between bands {pair} and {pair + 1}", file=sys.stderr)
    ngspice.figure("overlap_pct", least)


if __name__ == "__main__":
    main()
