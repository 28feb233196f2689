import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402
import ngspice  # noqa: E402
from measure import MeasurementError  # noqa: E402
from ngspice import SimulationError  # noqa: E402

DECK = Path(__file__).resolve().parent / "pump.sp"
STIMULUS = "pump_stimulus.sp"
REF_PERIOD = 4e-9
RATIO = 16
ICP = 12
EDGE = 20e-12

# RING RUNS
# The band table reaches 6.7 GHz at ff_cold, so 3 ps keeps 50 steps a cycle on every band.
RING_STEP = 3e-12
RING_START = 3e-9  # hold shorts the bias filters, so the ring is settled 2 ns after the kick
RING_SETTLE = 1.2e-9  # after a band step or vctrl up, three cycles of the slowest band
# After a step of vctrl down the tuning branch undershoots, and the ring takes six cycles.
RING_SETTLE_DOWN = 2.6e-9
STEP_EDGE = 10e-12
# The period at vmid is a straight line in the band number within 2 % at every corner, so three
# bands place the goal. Their windows hold four cycles at vmid at ff_cold_rhigh (band 15 at
# 1.69 GHz), and a drift of 2 % passes there because the estimate only picks the band that the
# tuning pass then measures.
COARSE_BANDS = (0, 7, 15)
COARSE_WINDOWS = (1.2e-9, 1.8e-9, 2.4e-9)
COARSE_DRIFT = 0.02
# The estimate takes a coarser step, which slows every band alike by a few tenths of a percent.
COARSE_STEP = 5e-12
# The tuning pass sits near its goal, where 1.2 ns holds four cycles.
TUNE_WINDOW = 1.2e-9
WINDOW_EDGE = 0.2  # V, the control window is WINDOW_EDGE to vdd - WINDOW_EDGE
TUNE_POINTS = 3  # odd, so that vmid is one of them
MIN_EDGES = 3
DRIFT = 5e-3

# PUMP RUNS
# The OSDI devices give ngspice no truncation error, so the step sits at its maximum, and a
# pulse's charge needs a fine one. Both clocks therefore carry flat PWL points on one shared
# grid around each pair of edges, and ngspice, which must land on every breakpoint, keeps a
# fine step there and takes up to a quiet step elsewhere. After a breakpoint ngspice restarts at a
# tenth of the gap to the next one, so two clocks on grids of their own double the steps. At
# ff_cold_rhigh a 3 ps grid put the nominal zero-charge offset 0.08 ps and that of seed 1
# 0.11 ps from a plain 1 ps step, where the two 6 ps grids of the previous bench were 0.79 and
# 0.09 ps off. Spans of 80 and 120 ps past the edges and quiet steps of 80 to 200 ps read the
# same within 0.001 ps, and a span of 40 ps moved the nominal zero by 1.4 ps.
# The 200 ps quiet step took a sixth of the points off a seed run and left every zero within
# 0.001 ps at tt, ff_cold and ff_cold_rhigh. Each grid point is a breakpoint, after which ngspice
# takes four steps to the next, so a coarser grid saves points fast: a 4.5 ps grid took another
# 15 % off, but it moved the zeros by up to 0.40 ps (seed 2 at ff_cold), and the held offsets
# with them moved spur_dbc at ff_cold_rhigh by 1.25 dB.
# A run whose step fails between the edges (seed 9 at tt, 345 ps past an edge) is repeated at
# the 20 ps quiet step of an earlier bench, which every seed had passed at every corner.
QUIET_STEPS = (200e-12, 20e-12)
STEP_FAILURE = re.compile(r"timestep too small; time = ", re.IGNORECASE)
FINE_STEP = 3e-12
FINE_BEFORE = 15e-12  # ahead of the earlier edge of a pair
FINE_AFTER = 80e-12  # past the later edge
# A cycle that only settles gets coarser points over the same window. With none at all a
# 20 ps step failed to converge on the first reset pulse of some mismatch seeds.
SETTLE_STEP = 12e-12
GRID_CLEARANCE = 0.5e-12  # no grid point this near a corner of either clock
# With the ring running, the ripple at the reference comes from the pump's pulses alone: the
# nominal spur at ff_cold_rhigh read the same to 0.01 dB with a 3 ps and a 5 ps step on a 3 ps
# grid. Against a plain 1 ps step it read 0.26 dB low on a 1.5 ps grid, 0.94 dB low on a 3 ps
# grid and 2.8 dB low with a plain 2 ps step. An 8 ps step moved both spur runs by at most
# 0.15 dB against 5 ps at tt and ff_cold_rhigh, with a quarter fewer points.
# A running run whose step fails (trim 104 at ff_cold_rhigh, in the bias's quiet stretch 0.5 ns
# before an edge) is repeated at 5 ps, which passed it.
RUNNING_STEPS = (8e-12, 5e-12)  # 31 steps a cycle at 4 GHz, then 50
RUNNING_FINE_STEP = 1.5e-12
# With the ring standing still, trap rings from point to point on the pump's nodes, which took
# five Newton iterations a step and a seventh of the steps rejected. A little damping of trap
# halves the iterations, and it moved the charge of a read cycle by at most 0.003 fC (seed 1 at
# tt, 0.07 ps). The spur runs take the same damping, which puts the running ring 0.3 % fast;
# only the spur run's check of the locked vctrl reads that. With plain trap in the spur runs
# spur_dbc read 0.7 dB above plain trap throughout at tt and 3.8 dB at ff_cold_rhigh, and with
# the damping in both 0.3 and 2.8 dB. The ripple moves by up to 40 % when the held offset moves
# by a few tenths of a picosecond.
PUMP_XMU = 0.4
FIRST_EDGE = 1e-9
SEARCH_SPAN = 20e-12
SEARCH_CYCLES = 2  # a point; its last cycle is read
SEARCH_TRIES = 3
SPUR_CYCLES = 2
SENSE_DELAY = 25e-12  # s, ref falling edge to the sense clocks, a flop's clock to output
HARMONICS = 24

# TRIM
# The calibration sets the pump's unit to t = (40 + trim)/80 of its value, 0.55 to 1.8 over its
# reach, trim 4 to 104. Every run but the spur runs at the trim's ends takes trim 40.
NOMINAL_TRIM = 40
TRIM_ENDS = (4, 104)
# The spur runs at the trim's ends take a 3 ps grid, so that their four runs keep within a
# minute of CPU. Against a plain 1 ps step the nominal spur at ff_cold_rhigh read 0.94 dB low on
# a 3 ps grid and 0.26 dB low on the 1.5 ps grid of the runs at trim 40.
TRIM_FINE_STEP = 3e-12

# OPERATING POINT
# Dynamic and true gmin stepping mostly fail on this deck, and source stepping then finds the
# operating point. Going to source stepping at once took a seed's operating point from 5.6 to
# 1.2 s of CPU with the same node voltages within 31 uV, but the nominal deck at ff_cold_rhigh
# then found none from any guess. A mismatch seed drawn on both bias and cp_amp can also leave
# Newton without an operating point, and which starting guess gets through differs from seed to
# seed and corner to corner. A run whose operating point fails is therefore repeated from the
# next of these starts.
SOURCE_STEPPING = Path(__file__).resolve().parent / "pump_source_stepping.sp"
STARTS = (f".include {SOURCE_STEPPING}", "",
          ".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(dump)={vctrl_start}",
          ".nodeset v(dump)={vctrl_start}")
# With pd low the detector's flops hold either state at DC, and stepping left up or dn high at
# the operating point of some seeds (4, 8, 10 and 17 of 20 at ff_cold_rhigh), so that their first
# cycle began with a pulse several nanoseconds long. An operating point of the nominal deck with
# the detector in reset therefore serves every later pump run at the corner as a .nodeset of all
# its nodes, from which Newton also converges in a few iterations. Where the nominal deck finds
# none at the locked vctrl, it is found at a vctrl a few millivolts away.
GUESS_NUDGES = (0.0, 1e-3, -1e-3, 2e-3, -2e-3, 4e-3, -4e-3)  # V
GUESS_STOP = 10e-12
HELD = ("vctrl", "vzero", "xvco.n1")  # nodes that the deck sets by .ic
# The stopped ring's output sits at vdd, while the running ring's .ic holds it low. Held at vdd by
# a .nodeset, the nominal spur run at tt found no operating point (15.9 s of CPU) before the next
# start got through, and left free, seed 2's spur run at ss_hot_rlow found none. A running ring
# therefore starts with its output at 0 V, from which both converged to the same operating point
# within 0.15 mV.
RING_OUTPUT = "ring"
NO_OPERATING_POINT = re.compile(r"source stepping failed|operating point|initial timepoint|"
                                r"transient op failed", re.IGNORECASE)

# MISMATCH
MISMATCH_CELLS = ("pfd", "cp", "cp_amp", "bias")
# Seeds at tt sit up to 19 ps from the nominal zero, and one outside the span takes a second run.
SEED_SPAN = 20e-12
SEED_CYCLES = 2  # a point; the first cycle leaves the operating point and the last is read


class NotBracketed(MeasurementError):
    pass


# RING MEASUREMENTS

def segment_frequency(edges, start, stop, drift=DRIFT):
    """Mean frequency of the rising edges from start to stop; fails on a ring that has not settled."""
    edges = measure.vector("edges", edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < MIN_EDGES:
        raise MeasurementError(f"{inside.size} rising edges from {start:.4g} s to {stop:.4g} s, "
                               f"fewer than {MIN_EDGES}")
    periods = np.diff(inside)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    if abs(late / early - 1.0) > drift:
        raise MeasurementError(f"period drifts by {100 * (late / early - 1):.2f} % from "
                               f"{start:.4g} s to {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def nearest_neighbour(centres, band, goal):
    """Of band and its neighbours, the one whose measured frequency at vmid is nearest the goal.

    centres maps a band to its frequency at vmid and must hold band itself.
    """
    if band not in centres:
        raise MeasurementError(f"band {band} has no frequency at vmid")
    near = [other for other in (band - 1, band, band + 1) if other in centres]
    values = measure.vector("centres", [centres[other] for other in near])
    if np.any(values <= 0):
        raise MeasurementError("a frequency is not positive")
    return near[int(np.argmin(np.abs(values - goal)))]


def lock_voltage(voltages, frequencies, goal):
    """Control voltage at which a rising tuning curve reaches the goal, on the parabola through
    the three points nearest the straight-line estimate, or on the line where there are two."""
    voltages = measure.vector("voltages", voltages)
    frequencies = measure.vector("frequencies", frequencies)
    if voltages.size != frequencies.size or voltages.size < 2:
        raise MeasurementError("voltages and frequencies differ in length or hold one point")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the tuning curve does not rise with vctrl")
    if not frequencies[0] <= goal <= frequencies[-1]:
        raise MeasurementError(f"{goal / 1e9:.4f} GHz lies outside {frequencies[0] / 1e9:.4f} to "
                               f"{frequencies[-1] / 1e9:.4f} GHz")
    line = float(np.interp(goal, frequencies, voltages))
    if voltages.size < 3:
        return line
    nearest = np.sort(np.argsort(np.abs(voltages - line), kind="stable")[:3])
    fit = np.polyfit(voltages[nearest], frequencies[nearest] - goal, 2)
    roots = np.roots(fit).real[np.isreal(np.roots(fit))] if fit[0] else np.roots(fit[1:])
    low, high = voltages[nearest[0]], voltages[nearest[-1]]
    inside = [root for root in np.atleast_1d(roots) if low <= root <= high]
    if len(inside) != 1:
        raise MeasurementError("the parabola through the tuning points does not cross the goal "
                               "once between them")
    return float(inside[0])


def estimated_band(bands, frequencies, goal, count=16):
    """Band whose period at vmid is nearest the goal's, interpolated in period between measured
    bands, which must fall in frequency from the lowest band number."""
    bands = measure.vector("bands", bands)
    frequencies = measure.vector("frequencies", frequencies)
    if bands.size != frequencies.size or bands.size < 2:
        raise MeasurementError("bands and frequencies differ in length or hold one band")
    if np.any(frequencies <= 0) or not goal > 0:
        raise MeasurementError("a frequency is not positive")
    if np.any(np.diff(bands) <= 0) or np.any(np.diff(frequencies) >= 0):
        raise MeasurementError("the bands do not fall in frequency from band 0")
    periods = 1 / frequencies
    slope = np.diff(bands) / np.diff(periods)
    segment = int(np.clip(np.searchsorted(periods, 1 / goal), 1, periods.size - 1)) - 1
    position = bands[segment] + slope[segment] * (1 / goal - periods[segment])
    return int(np.clip(np.rint(position), 0, count - 1))


def curve_gain(voltages, frequencies, vctrl):
    """Slope in Hz/V at vctrl of the parabola through the three tuning points nearest it."""
    voltages = measure.vector("voltages", voltages)
    frequencies = measure.vector("frequencies", frequencies)
    if voltages.size != frequencies.size or voltages.size < 3:
        raise MeasurementError("the gain needs three tuning points")
    if not np.isfinite(vctrl) or not voltages.min() <= vctrl <= voltages.max():
        raise MeasurementError(f"{vctrl:.4f} V lies outside the tuning points")
    nearest = np.sort(np.argsort(np.abs(voltages - vctrl), kind="stable")[:3])
    if np.ptp(voltages[nearest]) == 0 or np.unique(voltages[nearest]).size < 3:
        raise MeasurementError("the gain needs three tuning points at different voltages")
    fit = np.polyfit(voltages[nearest], frequencies[nearest], 2)
    return float(np.polyval(np.polyder(fit), vctrl))


# PUMP MEASUREMENTS

def charge(time, current, start, stop):
    """Integral of a sampled current from start to stop, exact for a piecewise-linear current."""
    time = measure.vector("time", time)
    current = measure.vector("current", current)
    if time.size != current.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and current differ in length or time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, current), points))


def window_edge(edges, start, stop, name):
    chosen = edges[(edges >= start) & (edges < stop)]
    if chosen.size != 1:
        raise MeasurementError(f"{chosen.size} {name} edges from {start:.4g} to {stop:.4g} s")
    return float(chosen[0])


def cycle_record(time, ref, fb, current, threshold, ref_times, period=REF_PERIOD):
    """Pin offset (fb less ref) and net charge of each cycle, the cycle taken from a quarter
    period before its ref edge to three quarters after it."""
    ref_edges = measure.crossings(time, ref, threshold)
    fb_edges = measure.crossings(time, fb, threshold)
    offsets, charges = [], []
    for ref_time in ref_times:
        start, stop = ref_time - period / 4, ref_time + 3 * period / 4
        offsets.append(window_edge(fb_edges, start, stop, "fb")
                       - window_edge(ref_edges, start, stop, "ref"))
        charges.append(charge(time, current, start, stop))
    return np.array(offsets), np.array(charges)


def zero_offset(offsets, charges):
    """Offset at which the net charge crosses zero, interpolated between its two neighbours.

    Raises NotBracketed when every charge has one sign.
    """
    offsets = measure.vector("offsets", offsets)
    charges = measure.vector("charges", charges)
    if offsets.size != charges.size or offsets.size < 2:
        raise MeasurementError("offsets and charges differ in length or hold one point")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two points share one offset")
    exact = np.flatnonzero(charges == 0)
    if exact.size:
        return float(offsets[exact[0]])
    changes = np.flatnonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))
    if changes.size == 0:
        raise NotBracketed(f"the charge keeps one sign from {offsets[0] * 1e12:.1f} to "
                           f"{offsets[-1] * 1e12:.1f} ps")
    if changes.size > 1:
        raise MeasurementError("the charge crosses zero more than once")
    low = changes[0]
    share = -charges[low] / (charges[low + 1] - charges[low])
    return float(offsets[low] + share * (offsets[low + 1] - offsets[low]))


def extrapolated_zero(offsets, charges):
    """Zero of the straight line fitted to charge against offset."""
    offsets = measure.vector("offsets", offsets)
    charges = measure.vector("charges", charges)
    if offsets.size != charges.size or offsets.size < 2 or np.ptp(offsets) == 0:
        raise MeasurementError("a line needs two points at different offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0:
        raise MeasurementError("the charge does not move with the offset")
    return float(-intercept / slope)


def ripple_amplitude(time, voltage, start, stop, frequency, harmonics=HARMONICS):
    """Amplitude of the component at frequency of a waveform over whole periods.

    The waveform is fitted by least squares with a constant, a straight line for its drift and
    harmonics 1 to harmonics, so that neither the drift nor the other harmonics leak into it.
    """
    time = measure.vector("time", time)
    voltage = measure.vector("voltage", voltage)
    if time.size != voltage.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and voltage differ in length or time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"the window holds {periods:.4f} periods, not a whole number")
    samples = max(4000, 16 * harmonics * int(round(periods)))
    grid = start + (stop - start) * np.arange(samples) / samples
    values = np.interp(grid, time, voltage)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones(samples), (grid - start) / (stop - start)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def spur_dbc(kvco, amplitude, reference):
    """Sideband of a control ripple of the given amplitude at the reference, as narrow-band FM."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("reference", reference)):
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    if kvco == 0 or amplitude <= 0 or reference <= 0:
        raise MeasurementError("kvco must be non-zero and amplitude and reference positive")
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * reference)))


def worst_index(values):
    """Index of the value of largest magnitude; the first of equal ones."""
    values = measure.vector("values", values)
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    return int(np.argmax(np.abs(values)))


def worse_spur(nominal, seed):
    """The higher of the spur on the nominal netlist and the spur at the worst seed."""
    for name, value in (("nominal", nominal), ("seed", seed)):
        if not np.isfinite(value):
            raise MeasurementError(f"the {name} spur is not finite")
    return float(max(nominal, seed))


def spread(values):
    """Mean and sample standard deviation of the values."""
    values = measure.vector("values", values)
    if values.size < 2:
        raise MeasurementError(f"a spread needs two or more values, not {values.size}")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# STIMULUS

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def trim_params(code):
    """The deck's trim parameters for a trim code, bit 6 first."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 127):
        raise ValueError(f"trim code {code!r} is not 0 to 127")
    return " ".join(f"trim{6 - k}={b}" for k, b in enumerate(bits(int(code), 7)))


def code_params(ratio, icp):
    if not 14 <= ratio <= 18 or not 0 <= icp <= 15:
        raise ValueError(f"ratio {ratio} or icp {icp} out of range")
    icp_bits = bits(icp, 4)
    nsel_bits = bits(ratio - 14, 3)
    return (" ".join(f"icp{3 - k}={b}" for k, b in enumerate(icp_bits)) + " "
            + " ".join(f"nsel{2 - k}={b}" for k, b in enumerate(nsel_bits)))


def steps(values, boundaries):
    """PWL text holding values[k] up to boundaries[k], each step taking STEP_EDGE."""
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        pairs += [(boundaries[index - 1], values[index - 1]),
                  (boundaries[index - 1] + STEP_EDGE, values[index])]
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in pairs) + ")"


def clock(rises, stop, vdd, period=REF_PERIOD, grid=()):
    """PWL text of a 50 % clock with EDGE ramps rising at the given times, with a flat point at
    each time of grid that holds the simulator's step down there."""
    corners = clock_corners(rises, stop, vdd, period)
    times = np.array([time for time, _ in corners])
    grid = np.asarray(grid, dtype=float)
    grid = grid[(grid > 0) & (grid < times[-1])]
    if grid.size:
        if np.min(np.abs(grid[:, None] - times[None, :])) <= GRID_CLEARANCE:
            raise ValueError("a grid point lies on a corner of the clock")
        values = np.interp(grid, times, [value for _, value in corners])
        corners = sorted(corners + list(zip(grid, values)))
    return "PWL(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in corners) + ")"


def clock_corners(rises, stop, vdd, period=REF_PERIOD):
    corners = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        corners += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    corners.append((max(stop, corners[-1][0] + EDGE), 0.0))
    return corners


def edge_grid(ref_rises, fb_rises, read, stop, vdd, step=FINE_STEP):
    """Times of the flat points that both clocks of a pump run share: every step from
    FINE_BEFORE ahead of the earlier edge of each pair to FINE_AFTER past the later one, or
    every SETTLE_STEP on a cycle that is not read, less any time near a corner of either clock."""
    if not len(ref_rises) == len(fb_rises) == len(read):
        raise ValueError("one fb rise and one read flag are needed for every ref rise")
    grid = [np.arange(min(ref, fb) - FINE_BEFORE, max(ref, fb) + EDGE + FINE_AFTER,
                      step if kept else SETTLE_STEP)
            for ref, fb, kept in zip(ref_rises, fb_rises, read)]
    grid = np.concatenate(grid) if grid else np.zeros(0)
    corners = np.array([time for rises in (ref_rises, fb_rises)
                        for time, _ in clock_corners(rises, stop, vdd)])
    apart = np.min(np.abs(grid[:, None] - corners[None, :]), axis=1) > 2 * GRID_CLEARANCE
    return grid[apart]


def ring_segments(points, windows):
    """Start and end of each measured window; band and vctrl step right after every window, and a
    step of vctrl down gets the longer settling."""
    if len(points) != len(windows) or not points:
        raise ValueError("one window is needed for every point")
    vctrl = np.array([value for _, value in points], dtype=float)
    settle = np.where(np.diff(vctrl) < 0, RING_SETTLE_DOWN, RING_SETTLE)
    windows = np.asarray(windows, dtype=float)
    starts = RING_START + np.concatenate(([0.0], np.cumsum(windows[:-1] + settle)))
    return starts, starts + windows


def ring_stimulus(vdd, points, windows, ratio=RATIO, step=RING_STEP, hold=1):
    """Bands and control voltages of a ring run, one segment each."""
    starts, ends = ring_segments(points, windows)
    lines = [f".param mode=0 hold={hold} {code_params(ratio, 0)}",
             f".param stop={ends[-1]:.9g} max_step={step:.3g}",
             f"Vctrl vctrl 0 {steps([vctrl for _, vctrl in points], ends)}"]
    for bit in range(4):
        levels = [vdd * (band >> bit & 1) for band, _ in points]
        lines.append(f"Vband{bit} band{bit} 0 {steps(levels, ends)}")
    return "\n".join(lines) + "\n", starts, ends


def pump_stimulus(vdd, offsets, band, vctrl, ratio, icp, running, stop=None, read=None,
                  step=None, trim=NOMINAL_TRIM, fine=None):
    """Ref and fb clocks of a pump run, fb shifted by offsets[k] in cycle k.

    read flags the cycles whose charge is read; the others settle on the coarser grid. fine
    replaces the grid step of the read cycles, and step the largest step.
    """
    rises = FIRST_EDGE + REF_PERIOD * np.arange(len(offsets))
    fb_rises = rises + np.asarray(offsets, dtype=float)
    if stop is None:
        stop = rises[-1] + 3 * REF_PERIOD / 4 + EDGE
    read = [True] * len(rises) if read is None else list(read)
    if fine is None:
        fine = RUNNING_FINE_STEP if running else FINE_STEP
    if step is None:
        step = RUNNING_STEPS[0] if running else QUIET_STEPS[0]
    grid = edge_grid(rises, fb_rises, read, stop, vdd, fine)
    lines = [f".param mode={1 if running else 2} hold=0 vctrl_start={vctrl:.6g} "
             f"{code_params(ratio, icp)}",
             f".param {trim_params(trim)}",
             f".param stop={stop:.9g} max_step={step:.3g}",
             f"Vref ref_source 0 {clock(rises, stop, vdd, grid=grid)}",
             f"Vfb fb_source 0 {clock(fb_rises, stop, vdd, grid=grid)}"]
    lines += [f"Vband{bit} band{bit} 0 {vdd * (band >> bit & 1):.6g}" for bit in range(4)]
    lines.append(f".param xmu={PUMP_XMU}")
    if running:
        lines.append(f".param sense_start={rises[0] + REF_PERIOD / 2 + SENSE_DELAY:.9g}")
    return "\n".join(lines) + "\n", rises


# RUNS

class Bench:
    """Runs of one deck at one corner, each in its own folder, with their CPU time."""

    def __init__(self, corner, deck=DECK):
        self.corner = corner
        self.deck = Path(deck)
        self.name = self.deck.stem
        self.netlist = corner.netlist.read_text()
        self.cpu = 0.0
        self.restarts = []
        self.guess = None  # operating point of the nominal deck, {node: V}
        self.last_log = ""

    def run(self, name, stimulus, netlist=None, starts=("",), guess=None):
        """One run in its own folder; netlist replaces the corner's cells, as the mismatch
        seeds do. A run whose operating point fails is repeated from the next of starts, and
        guess, a .nodeset line, goes ahead of them."""
        folder = Path(self.corner.folder) / name
        self.corner.write_includes(folder, netlist=netlist)
        starts = ((guess,) if guess else ()) + tuple(starts)
        for index, start in enumerate(starts):
            (folder / STIMULUS).write_text(stimulus + (start + "\n" if start else ""))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                result = ngspice.run(self.deck, folder, self.name)
            except SimulationError as error:
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
                log = folder / f"{self.name}.log"
                self.last_log = log.read_text() if log.is_file() else ""
                if index + 1 == len(starts) or not NO_OPERATING_POINT.search(str(error)
                                                                             + self.last_log):
                    raise
                self.restarts.append(f"{name} from start {index + 2}")
                continue
            self.cpu += result.cpu_seconds
            self.last_log = result.log
            return result.raw()


def operating_point(log):
    """Node voltages of the operating point that an ngspice log prints before a transient."""
    lines = log.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError as error:
        raise MeasurementError("the log holds no operating point") from error
    table = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            if table:
                break
            continue
        if set(words[0]) <= {"-"} or words[0] == "Node":
            continue
        if len(words) != 2:
            raise MeasurementError(f"unexpected line {line.strip()!r} in the operating point")
        try:
            value = float(words[1])
        except ValueError as error:
            raise MeasurementError(f"{words[1]!r} is not a voltage") from error
        if not np.isfinite(value):
            raise MeasurementError(f"node {words[0]} has no finite voltage")
        table[words[0]] = value
    if not table:
        raise MeasurementError("the operating point holds no node")
    return table


def nodeset(table, running=False):
    """.nodeset line of every node voltage of an operating point, without branch currents,
    device nodes and the nodes that the deck holds by .ic. For a running ring the ring's own
    nodes are left out and its output is set low."""
    chosen = {node: value for node, value in table.items()
              if "#" not in node and node not in HELD
              and not (running and (node == RING_OUTPUT or node.startswith("xvco.")))}
    if not chosen:
        raise MeasurementError("no node to set")
    if running:
        chosen[RING_OUTPUT] = 0.0
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in chosen.items())


def find_guess(bench, band, vctrl, ratio, icp, trim=NOMINAL_TRIM):
    """Operating point of the nominal deck in mode 2 at vctrl, or at the nearest nudge of it
    where none is found there. Returns the nudge."""
    for nudge in GUESS_NUDGES:
        stimulus, _ = pump_stimulus(bench.corner.vdd, [0.0], band, vctrl + nudge, ratio, icp,
                                    False, stop=GUESS_STOP, trim=trim)
        name = f"operating_point_{1e3 * nudge:+.0f}mV"
        if trim != NOMINAL_TRIM:
            name += f"_trim_{trim}"
        try:
            bench.run(name, stimulus, starts=STARTS)
        except SimulationError as error:
            if not NO_OPERATING_POINT.search(str(error) + bench.last_log):
                raise
            bench.restarts.append(f"{name} failed")
            continue
        table = operating_point(bench.last_log)
        if not all(table.get(node, np.inf) < bench.corner.vdd / 2 for node in ("up", "dn")):
            bench.restarts.append(f"{name} with the detector out of reset")
            continue
        bench.guess = table
        return nudge
    raise MeasurementError(f"no operating point within {1e3 * max(GUESS_NUDGES):.0f} mV of "
                           f"{vctrl:.4f} V")


def ring_frequencies(bench, name, points, windows, ratio=RATIO, step=RING_STEP, hold=1,
                     drift=DRIFT):
    stimulus, starts, ends = ring_stimulus(bench.corner.vdd, points, windows, ratio, step, hold)
    wave = bench.run(name, stimulus)
    edges = measure.crossings(wave["time"], wave["v(ring)"], bench.corner.vdd / 2)
    return np.array([segment_frequency(edges, start, end, drift)
                     for start, end in zip(starts, ends)])


def tuning_points(guess, voltages, centres):
    """Points of a tuning pass: the guess's tuning points with the neighbours that have no
    frequency at vmid yet measured beside its own vmid point, so that vctrl never steps down."""
    vmid = voltages[len(voltages) // 2]
    neighbours = [(band, vmid) for band in (guess - 1, guess + 1)
                  if 0 <= band <= 15 and band not in centres]
    tuning = [(guess, float(vctrl)) for vctrl in voltages]
    middle = len(voltages) // 2 + 1
    return tuning[:middle] + neighbours + tuning[middle:]


def find_band(bench, goal, ratio=RATIO, step=RING_STEP):
    """Band nearest the goal at vmid and its tuning curve over the control window.

    Three bands at vmid give an estimate, and each run after that measures the estimate's tuning
    points with its neighbours at vmid. A further run is made only where a neighbour is nearer.
    Returns the band, the tuning voltages and frequencies, and every band's frequency at vmid.
    """
    vmid = bench.corner.vdd / 2
    voltages = np.linspace(WINDOW_EDGE, bench.corner.vdd - WINDOW_EDGE, TUNE_POINTS)
    voltages[TUNE_POINTS // 2] = vmid
    coarse = ring_frequencies(bench, "band_search", [(band, vmid) for band in COARSE_BANDS],
                              COARSE_WINDOWS, ratio, max(step, COARSE_STEP), drift=COARSE_DRIFT)
    centres = dict(zip(COARSE_BANDS, coarse))
    guess = estimated_band(COARSE_BANDS, coarse, goal)
    tried = set()
    while True:
        tried.add(guess)
        points = tuning_points(guess, voltages, centres)
        measured = ring_frequencies(bench, f"tuning_{guess}", points, [TUNE_WINDOW] * len(points),
                                    ratio, step)
        curve = np.array([frequency for (band, _), frequency in zip(points, measured)
                          if band == guess])
        centres.update({band: frequency for (band, _), frequency in zip(points, measured)
                        if band != guess})
        centres[guess] = curve[TUNE_POINTS // 2]
        band = nearest_neighbour(centres, guess, goal)
        if band == guess:
            return band, voltages, curve, centres
        if band in tried:
            raise MeasurementError(f"the search for {goal / 1e9:.4f} GHz turns back to band {band}")
        guess = band


def pump_cycles(bench, name, offsets, band, vctrl, ratio, icp, running=False, netlist=None,
                stop=None, read=None, trim=NOMINAL_TRIM, fine=None):
    """Pin offsets and net pump charges of every cycle of one run, and the waveform."""
    guess = nodeset(bench.guess, running) if bench.guess else None
    steps = RUNNING_STEPS if running else QUIET_STEPS
    for index, step in enumerate(steps):
        stimulus, rises = pump_stimulus(bench.corner.vdd, offsets, band, vctrl, ratio, icp,
                                        running, stop, read, step, trim, fine)
        try:
            wave = bench.run(name, stimulus, netlist, STARTS, guess)
            break
        except SimulationError as error:
            if index + 1 == len(steps) or not STEP_FAILURE.search(str(error) + bench.last_log):
                raise
            kind = "running" if running else "quiet"
            bench.restarts.append(f"{name} at a {step * 1e12:.0f} ps {kind} step")
    whole = rises[rises + 3 * REF_PERIOD / 4 <= wave["time"][-1] + 1e-15]
    pins, charges = cycle_record(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["i(vsense)"],
                                 bench.corner.vdd / 2, whole)
    return pins, charges, wave, rises


def search_zero(bench, name, centre, span, band, vctrl, ratio, icp, points=3, cycles=1,
                netlist=None, trim=NOMINAL_TRIM):
    """Zero-charge pin offset from runs of points offsets, each held for cycles cycles.

    Returns the zero, the mean of pin offset less source offset, and the points read.
    """
    history = []
    for attempt in range(SEARCH_TRIES):
        sources = centre + span * np.linspace(-1, 1, points)
        offsets = np.repeat(sources, cycles)
        last = np.arange(cycles - 1, offsets.size, cycles)
        read = np.isin(np.arange(offsets.size), last)
        pins, charges, _, _ = pump_cycles(bench, f"{name}_{attempt}", offsets, band, vctrl,
                                          ratio, icp, netlist=netlist, read=read, trim=trim)
        pins, charges = pins[last], charges[last]
        skew = float(np.mean(pins - sources))
        history.append((pins, charges))
        try:
            return zero_offset(pins, charges), skew, history
        except NotBracketed:
            centre = extrapolated_zero(pins, charges) - skew
    raise MeasurementError(f"no zero-charge offset found in {SEARCH_TRIES} runs near "
                           f"{centre * 1e12:.1f} ps")


def spur_run(bench, name, source_offset, band, vctrl, kvco, netlist=None, trim=NOMINAL_TRIM,
             fine=None):
    """Spur of SPUR_CYCLES cycles held at one source offset with the ring running.

    Returns spur_dbc, the ripple amplitude, the spur at half the reference, where the sense
    comparator's clocks toggle, and a line that records the run.
    """
    offsets = np.full(SPUR_CYCLES + 1, source_offset)
    start = FIRST_EDGE + REF_PERIOD / 4
    stop = start + SPUR_CYCLES * REF_PERIOD
    pins, charges, wave, _ = pump_cycles(bench, name, offsets, band, vctrl, RATIO, ICP,
                                         running=True, netlist=netlist, stop=stop,
                                         read=[False] + [True] * SPUR_CYCLES, trim=trim,
                                         fine=fine)
    vdd = bench.corner.vdd
    ring_edges = measure.crossings(wave["time"], wave["v(ring)"], vdd / 2)
    running_at = segment_frequency(ring_edges, start, stop, drift=np.inf)
    ripple = ripple_amplitude(wave["time"], wave["v(vctrl)"], start, stop, 1 / REF_PERIOD)
    half = ripple_amplitude(wave["time"], wave["v(vctrl)"], start, stop, 1 / (2 * REF_PERIOD),
                            2 * HARMONICS)
    record = (f"ring at {running_at / 1e9:.4f} GHz, pins {pins[0] * 1e12:.2f} ps, net charge "
              + ", ".join(f"{q * 1e15:+.4f}" for q in charges) + " fC a cycle, ripple at "
              f"250 MHz {ripple * 1e6:.3f} uV, at 125 MHz {half * 1e6:.3f} uV")
    return (spur_dbc(kvco, ripple, 1 / REF_PERIOD), ripple,
            spur_dbc(kvco, half, 1 / (2 * REF_PERIOD)), record)


def main():
    corner = ngspice.Corner()
    bench = Bench(corner)
    goal = RATIO / REF_PERIOD
    ps = 1e12

    # BAND AND RING GAIN
    band, voltages, curve, centres = find_band(bench, goal)
    print(f"pump at {corner.name}: bands at vmid (GHz) "
          + " ".join(f"{key}:{centres[key] / 1e9:.3f}" for key in sorted(centres)), file=sys.stderr)
    vctrl = lock_voltage(voltages, curve, goal)
    kvco = curve_gain(voltages, curve, vctrl)
    ring_cpu = bench.cpu
    print(f"  band {band}, vctrl {vctrl:.4f} V for {goal / 1e9:.3f} GHz, Kvco {kvco / 1e9:.3f} GHz/V "
          f"(parabola through the three tuning points nearest vctrl), {ring_cpu:.0f} s CPU",
          file=sys.stderr)
    print("  tuning of band (GHz) " + " ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in
                                            zip(voltages, curve)), file=sys.stderr)

    # OPERATING POINT
    nudge = find_guess(bench, band, vctrl, RATIO, ICP)
    guess_cpu = bench.cpu
    print(f"  operating point of the nominal deck found at {1e3 * nudge:+.0f} mV from vctrl, "
          f"{guess_cpu - ring_cpu:.0f} s CPU", file=sys.stderr)

    # ZERO-CHARGE OFFSET
    zero, skew, history = search_zero(bench, "offset", 0.0, SEARCH_SPAN, band, vctrl, RATIO, ICP,
                                      points=3, cycles=SEARCH_CYCLES)
    for pins, charges in history:
        print("  offset search: " + ", ".join(f"{p * ps:.2f} ps {q * 1e15:+.4f} fC"
                                              for p, q in zip(pins, charges)), file=sys.stderr)
    search_cpu = bench.cpu
    print(f"  zero-charge offset {zero * ps:.2f} ps (ring as load), pins less sources "
          f"{skew * ps:.2f} ps, {search_cpu - guess_cpu:.0f} s CPU", file=sys.stderr)

    # SPUR
    spur, ripple, half_spur, record = spur_run(bench, "spur", zero - skew, band, vctrl, kvco)
    spur_cpu = bench.cpu
    print(f"  spur run: {record}, {spur_cpu - search_cpu:.0f} s CPU", file=sys.stderr)

    # MISMATCH
    values, skews, netlists = [], [], []
    for seed in SEEDS:
        netlist, draws = mismatch_netlist(bench.netlist, MISMATCH_CELLS, seed)
        offset, seed_skew, _ = search_zero(bench, f"seed_{seed:02d}", zero - skew, SEED_SPAN, band,
                                           vctrl, RATIO, ICP, points=2, cycles=SEED_CYCLES,
                                           netlist=netlist)
        values.append(offset)
        skews.append(seed_skew)
        netlists.append(netlist)
    worst = worst_index(values)
    mean, sigma = spread(values)
    seeds_cpu = bench.cpu
    print(f"  mismatch: delvtrand on {len(draws)} devices of {', '.join(MISMATCH_CELLS)}, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"{SEED_CYCLES} cycles a point and the last read", file=sys.stderr)
    print("  zero-charge offsets (ps): "
          + " ".join(f"{seed}:{value * ps:.2f}" for seed, value in zip(SEEDS, values)),
          file=sys.stderr)
    print(f"  static error: worst {values[worst] * ps:+.2f} ps (seed {SEEDS[worst]}), mean "
          f"{mean * ps:+.2f} ps, 3 sigma {3 * sigma * ps:.2f} ps, mean - 3 sigma to mean + 3 sigma "
          f"{(mean - 3 * sigma) * ps:+.2f} to {(mean + 3 * sigma) * ps:+.2f} ps, "
          f"{seeds_cpu - spur_cpu:.0f} s CPU", file=sys.stderr)

    # SPUR AT THE WORST SEED
    seed_spur, _, seed_half_spur, record = spur_run(bench, f"spur_seed_{SEEDS[worst]:02d}",
                                    values[worst] - skews[worst], band, vctrl, kvco,
                                    netlists[worst])
    print(f"  spur run at seed {SEEDS[worst]}: {record}, {bench.cpu - seeds_cpu:.0f} s CPU",
          file=sys.stderr)
    print(f"  spur {spur:.2f} dBc nominal, {seed_spur:.2f} dBc at seed {SEEDS[worst]}, at half "
          f"the reference {half_spur:.2f} and {seed_half_spur:.2f} dBc", file=sys.stderr)

    # TRIM ENDS
    # The worst seed of trim 40 stands for the seeds at both ends, each at its own zero there.
    # Each end takes an operating point of its own as the guess: the one of trim 40 left seed 3
    # at trim 4 to the second start at tt.
    ends = {}
    nominal_guess = bench.guess
    for trim in TRIM_ENDS:
        start_cpu = bench.cpu
        find_guess(bench, band, vctrl, RATIO, ICP, trim)
        end_zero, end_skew, _ = search_zero(bench, f"offset_trim_{trim}", zero - skew,
                                            SEARCH_SPAN, band, vctrl, RATIO, ICP, points=3,
                                            cycles=SEARCH_CYCLES, trim=trim)
        zero_cpu = bench.cpu
        end_spur, _, end_half, record = spur_run(bench, f"spur_trim_{trim}", end_zero - end_skew,
                                                 band, vctrl, kvco, trim=trim,
                                                 fine=TRIM_FINE_STEP)
        print(f"  trim {trim}: zero-charge offset {end_zero * ps:.2f} ps "
              f"({zero_cpu - start_cpu:.0f} s CPU), spur run: {record}, "
              f"{bench.cpu - zero_cpu:.0f} s CPU", file=sys.stderr)
        seed_cpu = bench.cpu
        end_seed_zero, end_seed_skew, _ = search_zero(
            bench, f"seed_{SEEDS[worst]:02d}_trim_{trim}", values[worst] - skews[worst],
            SEED_SPAN, band, vctrl, RATIO, ICP, points=2, cycles=SEED_CYCLES,
            netlist=netlists[worst], trim=trim)
        end_seed_spur, _, end_seed_half, record = spur_run(
            bench, f"spur_seed_{SEEDS[worst]:02d}_trim_{trim}", end_seed_zero - end_seed_skew,
            band, vctrl, kvco, netlists[worst], trim=trim, fine=TRIM_FINE_STEP)
        print(f"  trim {trim}, seed {SEEDS[worst]}: zero-charge offset {end_seed_zero * ps:.2f} ps, "
              f"spur run: {record}, {bench.cpu - seed_cpu:.0f} s CPU", file=sys.stderr)
        print(f"  trim {trim}: spur {end_spur:.2f} dBc nominal, {end_seed_spur:.2f} dBc at seed "
              f"{SEEDS[worst]}, at half the reference {end_half:.2f} and {end_seed_half:.2f} dBc, "
              f"{bench.cpu - start_cpu:.0f} s CPU", file=sys.stderr)
        ends[trim] = {"zero": end_zero, "seed_zero": end_seed_zero, "spur": end_spur,
                      "seed_spur": end_seed_spur, "half": worse_spur(end_half, end_seed_half)}
    bench.guess = nominal_guess
    print(f"  {bench.cpu:.0f} s CPU in all", file=sys.stderr)
    print("  runs repeated from another start: " + (", ".join(bench.restarts) or "none"),
          file=sys.stderr)

    ngspice.figure("band", band)
    ngspice.figure("vctrl_v", vctrl)
    ngspice.figure("kvco_ghz_v", kvco / 1e9)
    ngspice.figure("zero_offset_ps", zero * ps)
    ngspice.figure("ripple_uv", ripple * 1e6)
    ngspice.figure("spur_nominal_dbc", spur)
    ngspice.figure("spur_seed_dbc", seed_spur)
    low, high = (ends[trim] for trim in TRIM_ENDS)
    for label, end in (("low", low), ("high", high)):
        ngspice.figure(f"zero_offset_trim_{label}_ps", end["zero"] * ps)
        ngspice.figure(f"spur_trim_{label}_nominal_dbc", end["spur"])
        ngspice.figure(f"spur_trim_{label}_seed_dbc", end["seed_spur"])
    ngspice.figure("spur_dbc", max(worse_spur(spur, seed_spur),
                                   *(worse_spur(end["spur"], end["seed_spur"]) for end in ends.values())))
    ngspice.figure("spur_half_nominal_dbc", half_spur)
    ngspice.figure("spur_half_seed_dbc", seed_half_spur)
    ngspice.figure("spur_half_dbc", max(worse_spur(half_spur, seed_half_spur),
                                        *(end["half"] for end in ends.values())))
    ngspice.figure("static_error_mean_ps", mean * ps)
    ngspice.figure("static_error_3sigma_ps", 3 * sigma * ps)
    ngspice.figure("static_error_ps", abs(values[worst]) * ps)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
