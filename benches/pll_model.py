import argparse
import os
import dataclasses
import tomllib
import json
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ngspice  # noqa: E402
import level_source  # noqa: E402
import qdac  # noqa: E402
import sense_noise  # noqa: E402
from measure import MeasurementError, crossings, high_intervals  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402
from pump_current import DELIVERED_UNITS  # noqa: E402
from model import agreement, blocks, calibration, cancel, channels, noise, rtl, spread  # noqa: E402
from model.events import LoopModel, ModelError  # noqa: E402
from model.fits import BANDS, Fit, FitError  # noqa: E402
from model.loop import LoopError, SampledLoop  # noqa: E402
from model.noise import NoiseError  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
LIMITS = ROOT / "signoff" / "bamspreadclock.limits.toml"
WINDOW_EDGE = 0.2  # V, the control window is WINDOW_EDGE to vdd - WINDOW_EDGE
ESTIMATE = "estimate from simulated sensitivities and device noise"

# RING TRANSIENTS
# Against 4 ps, an 8 ps step moved the bands at vmid by 0.14 % at most at tt and 0.16 % at
# ff_cold. The kicks keep 4 ps.
TUNING_STEP = 8e-12  # s, at most
KICK_STEP = 4e-12  # s, at most; the ISF read at 2 ps differed by 3 % rms at tt
START = 2e-9  # s of ring start before the first segment, in hold with the bias up
# A segment settles for the longer of a time and a count of its own periods, and its window holds
# WINDOW_PERIODS. A short run of the slowest band sets the periods of the first pass, and is itself
# laid out for a ring of SLOWEST_HZ.
SETTLE = 1.2e-9  # s after a step of band or of vctrl up
SETTLE_PERIODS = 3
# After a step of vctrl down the tuning branch undershoots, and the ring takes six cycles to settle.
SETTLE_DOWN = 2.6e-9
SETTLE_DOWN_PERIODS = 6
WINDOW_PERIODS = 3  # in each segment, from the crossings of four nodes
# The drift with hold low is read at one band and vctrl from the ring's start, since each band
# kicks the ring bias filter at its own rate. At ss_hot the gain band at vmid slowed by 0.05 %
# over 51 ns between groups of other bands in the first pass, and band 5 held at 0.3234 V moved
# by 0.005 % over 40 ns.
DRIFT_WINDOW = 4e-9  # s
DRIFT_WINDOWS = 5
SLOWEST_HZ = 1.5e9
# A point below vmid is taken to run this many times the band's relative gain slower, so that its
# window still holds its periods where the curve bends down.
LOW_SIDE_MARGIN = 1.5
RING_NODES = ("v(out)", "v(xvco.n1)", "v(xvco.n2)", "v(xvco.n3)")
SWING_AFTER = 0.5e-9  # s; the held node is released at 0 and swings fully within this
# Band and vctrl steps ramp over EDGE; at 10 ps a 133 mV vctrl step stopped ss_hot with
# "Timestep too small".
EDGE = 40e-12  # s
QUIET = 10e-12  # s between a window's end and the next ramp
GAIN_BAND = 8
GAIN_DELTA = 0.025  # V either side of vmid
FINE_POINTS = 5  # vctrl points of each picked band, window edge to window edge, vmid in the middle
SETTLED = 2e-3  # share of the settled frequency within which the ring's start has settled
ISF_CHANNEL = "spread 3.875 GHz top"
NOISE_CHANNELS = tuple(f"integer {n}" for n in range(14, 19)) + (ISF_CHANNEL,)
ISF_SETTLE = 1.0e-9  # s at least after the step into the kicked segment
# Against 30 kicks, 20 moved the integer jitter by -1.4 % at tt and -1.2 % at ss_hot.
KICKS = 20
KICK_SPACING = 2  # periods from one kick slot to the next
# A kick of 0.4 fC moved the fourfold ring's edge by only a third of a picosecond, and its ISF
# then read the ring's gain 19 % low at tt. 1.6 fC reads it within 0.1 %.
KICK_CURRENT = 160e-6  # A
KICK_WIDTH = 8e-12  # s at full current
KICK_EDGE = 2e-12  # s
GOLDEN = 0.6180339887
# Seed 20 at ff_cold_rhigh found no operating point by any method with the default gmin factor
# of 10 and converged with 2. The factor can land the divider in another state, which moved a
# seed's ring gain by 0.4 % at tt, so it serves only where the default fails.
NO_OPERATING_POINT = "the operating point could not be simulated successfully"  # lower case
# At ss_hot the first Newton iteration, dynamic and true gmin stepping all fail before source
# stepping finds the ring's operating point, which took 5.6 s of a seed deck's 9.7 s. Once a ring
# deck's log shows that path at a corner, the later ring decks and the noise deck skip gmin
# stepping (gminsteps=0), which gave the same ring edges and noise within 0.03 %. At tt and the
# ff corners gmin stepping succeeds and is kept, because source stepping alone took 45 % longer
# in a seed's ring deck at tt and failed at four noise points at ff_cold_rhigh.
GMIN_FAILED = ("warning: dynamic gmin stepping failed", "warning: true gmin stepping failed",
               "note: source stepping completed")  # lower case
SOURCE_STEPPING = set()  # corners whose ring decks skip gmin stepping

# NOISE
# 12 points a cycle read the integer jitter at tt within 0.2 % of 18 points, and 9 points 3.8 % low.
BIAS_POINTS = 12
# test, test source and node of each node shared by the three stages
SHARED_NODES = (("bias", "Ibias_test", "vbias_filtered"), ("ground", "Iground_test", "vbot"),
                ("tune", "Itune_test", "tune_n"))
TOP_DEVICES = 5
TRANSIENT_OP = "transient op started"  # in the log, read in lower case

# DETECTOR AND PUMP
PUMP_ERRORS = np.array([-600, -300, -150, -60, -30, -15, -5, 0, 5, 15, 30, 60, 150, 300, 600]) * 1e-12
WARMUP_CYCLES = 2
PUMP_STEP = 5e-12  # s, at most; within 0.01 fC of 3 ps at tt, where 10 ps moved it by 0.13 fC
EDGE_TIME = 20e-12  # s, reference and fb drive edges
SWEEP_STEP = 0.025  # V
TABLE_POINT = "spread 3.875 GHz top"

# MISMATCH
# Every device of these blocks draws its own threshold offset; the pump's unit and array, the
# amplifier and the ring's mirrors all reach the loop's gain.
MISMATCH_CELLS = ("bias", "cp", "cp_amp", "vco")
SEED_SLOW_SHARE = 0.8  # a seed's ring is laid out as if it ran this share of the nominal
# The seeds' gain is read as a ratio to the nominal's, taken the same way, so a short start and
# settling serve there. At tt a 0.5 ns start and two periods of settling moved the 20 seeds'
# ratios by -0.8 to +0.7 % against 0.8 ns and three periods. The window keeps three periods,
# since a seed's ring can run at 0.63 of the nominal's at a fixed vctrl, and two periods moved
# seed 6's ratio by 1.05 % at tt.
SEED_START = 0.5e-9  # s
SEED_SETTLE = 0.4e-9  # s at least, and SEED_SETTLE_PERIODS
SEED_SETTLE_PERIODS = 2
SEED_WINDOW_PERIODS = 3
SEED_STEP = 8e-12  # s, at most
PUMP_LINE = re.compile(r"^(?:pump code (\S+)|table) trim (\S+) (up|dn) (\S+) unit (\S+)\s*$",
                       re.MULTILINE)
LEG_LINE = re.compile(r"^leg (\S+) (\S+)\s*$", re.MULTILINE)
LEVEL_LINE = re.compile(r"^level (low|high) (\S+)\s*$", re.MULTILINE)
TRIM_LEGS = ("unit",) + tuple(f"trim{bit}" for bit in range(7))
# Every new trim code costs a gmin stepping of the pump deck, so the nominal netlist's table
# over the trim takes every 8th code, within 0.12 % of all 128 on a line between them at tt.
NOMINAL_TABLE = tuple(range(0, 121, 8)) + (127,)


# LOOP COMPARISON
RING_GAIN_DELTA = 0.025  # V either side of the run's start
START_STEPS = 4  # Newton steps from the measured curve's vctrl to the loop's start
# The 10 ns windows of a ring that does not drift scatter by up to about 0.006 % at the loop's
# step, so a record within DRIFT_FLOOR counts as settled.
DRIFT_FLOOR = 1e-4  # share of the frequency
# The ring's slowest node is its 20 kHz bias filter. A fitted time constant longer than the
# filter's, or a negative one, is no time constant of the ring, so such a drift is fitted again
# with the filter's own, which over the record and the run is a straight line.
DRIFT_SLOWEST = 8e-6  # s

# LOOP RUN LENGTH
# The agreement window holds the model's step response, from the same start and bits, until it
# stays below WINDOW_SHARE of its peak, and the run goes on until its settling rule is decided.
WINDOW_SHARE = 0.02  # 10 ps of the 0.5 ns start
SETTLE_WINDOW = 64  # cycles of the settling rule's centred mean
SETTLE_TAIL = 200e-9  # s, the settling rule's
AGREEMENT_CYCLES = 6  # reference cycles past the agreement window, for the divisions it replays
# A settling run that stops on a time step too small is made again at 5 ps, which held at tt,
# ss_hot and ff_cold once pd and hold were tied low and the divider's RC was taken out.
SETTLE_RETRY_STEP = 5e-12  # s
# The wrapper holds mod low through its reset, so the first fb edges launch zeros before the
# modulator bench's first cycle.
RESET_EDGES = 4

# SPREAD
SPREAD_NINT = 15
SPREAD_FRACTION = 1 << 19
SPREAD_AT = 1000  # fb cycles of fixed fraction before the sweep
TRIANGLE = 8000  # fb cycles
SPREAD_TAIL = 300
INTEGRATION_POINTS = 600

# CANCELLATION
CANCELLED_POINT = "spread 3.875 GHz cancelled"
DIVIDER_LATENCY = 1  # divisions from a mod bit to the division it stretches, as in spread_run
# The model starts at fb edge 0, and its first fb edge (edge 1) meets reference edge 0.
FIRST_EDGE_CYCLE = -1
# model_dsm's cancel logic holds vctrl for the codes of even fb cycles, counted from its first
# line. In the loop the parity follows the cycle at which lock is asserted, so both are run.
PARITIES = ("even", "odd")
RTL_PARITY = 0
CALIBRATION_RUNS = 8  # runs at new words before the calibrated word must settle
TRIM_ENDS = (0, 127)  # codes at which the LMS's gain word is shown

# STABILITY
# A loop with no positive margin cannot hold lock. Every corner's loop holds more than 47 degrees,
# on the nominal netlist and under the seeds, so this stop lies far from the specification's limit.
UNSTABLE_MARGIN = 0.0  # deg

# COLD START AND MODE SWITCHES
# The widest integer-to-spread pairs for their frequency, each searched at its middle
SWITCH_PAIRS = (15, 14)
SWITCH_FRACTION = 0.9


class BenchError(RuntimeError):
    pass


# CPU

class Ledger:
    """CPU seconds of each part: this process and the simulators it starts."""

    def __init__(self):
        self.parts = {}

    def _now(self):
        own = time.process_time()
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own + children.ru_utime + children.ru_stime

    def part(self, name):
        ledger = self

        class Part:
            def __enter__(self):
                self.start = ledger._now()

            def __exit__(self, *exc):
                ledger.parts[name] = ledger.parts.get(name, 0.0) + ledger._now() - self.start
                return False
        return Part()

    def report(self, folder):
        total = sum(self.parts.values())
        print(f"CPU by part, {total:.0f} s in all:", file=sys.stderr)
        for name, seconds in self.parts.items():
            print(f"  {name:28s} {seconds:7.1f} s", file=sys.stderr)
        (folder / "cpu.json").write_text(json.dumps(self.parts, indent=1) + "\n")


# DECKS

def deck_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def write_corner(corner, folder, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(f".include {corner.header}\n")
    cells = f".include {corner.netlist}\n" if netlist is None else netlist
    (folder / "cells.sp").write_text(cells)


def simulate(corner, folder, name, files, outputs=(), netlist=None):
    """Runs a deck of benches/ in folder with its corner, its cells and the stimulus files that
    the driver wrote, after removing the outputs of an earlier run. netlist is the text of a
    mismatch seed's cells, which takes the place of the corner's own."""
    write_corner(corner, folder, netlist)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    for pattern in outputs:
        for path in folder.glob(pattern):
            path.unlink()
    result = ngspice.run(deck_text(name), folder, name)
    print(f"{name}: {result.cpu_seconds:.1f} s CPU", file=sys.stderr)
    return result


def pwl(pairs):
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in pairs) + ")"


def stepped(values, starts, edge=EDGE):
    """PWL pairs holding values[0] from time 0 and stepping to values[i] at starts[i]."""
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            pairs += [(starts[index] - edge, values[index - 1]), (starts[index], values[index])]
    return pairs


def bits(value, width=4):
    return [(value >> bit) & 1 for bit in range(width)]


def vector_line(name, values, digits=6):
    """A vector of values for a deck's control block. A negative value is put in parentheses,
    because ngspice reads a minus between two numbers as a subtraction."""
    words = [f"{value:.{digits}g}" for value in values]
    if not words:
        raise BenchError(f"the vector {name} has no values")
    return f"compose {name} values " + " ".join(
        f"({word})" if word.startswith("-") else word for word in words)


def band_sources(bands, starts, vdd):
    lines = []
    for bit in range(4):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        lines.append(f"Vband{bit} band{bit} 0 {pwl(stepped(levels, starts))}")
    return lines


# RING TRANSIENTS

def ring_deck(corner, folder, ledger, part, segments, stop, step, kicks=(), netlist=None,
              hold=True):
    """One transient of the ring through segments of (start, band, vctrl), in hold or with
    hold low, with charge kicks into n1 centred at kicks, in a folder of its own. Returns the
    waveforms."""
    vdd = corner.vdd
    starts = [start for start, _, _ in segments]
    pairs = [(0.0, 0.0)]
    for centre in kicks:
        left, right = centre - KICK_WIDTH / 2, centre + KICK_WIDTH / 2
        pairs += [(left - KICK_EDGE, 0.0), (left, KICK_CURRENT), (right, KICK_CURRENT),
                  (right + KICK_EDGE, 0.0)]
    kick = f"Ikick 0 xvco.n1 {pwl(pairs)}" if len(kicks) else "Ikick 0 xvco.n1 0"
    lines = ["Vpd pd 0 0", f"Vhold hold 0 {vdd if hold else 0}",
             f"Vctrl vctrl 0 {pwl(stepped([v for _, _, v in segments], starts))}",
             *band_sources([b for _, b, _ in segments], starts, vdd), kick,
             f".param tstop={stop:.9g} tmax={step:.3g}"]
    attempts = [(0, 0, 0), (1, 0, 0), (0, 0, 1)]
    if corner.name in SOURCE_STEPPING:
        attempts.insert(0, (0, 1, 0))
    for index, (retry, skip, start_n3) in enumerate(attempts):
        files = {"model_ring_steps.sp": "\n".join(
            lines + [f".csparam op_retry={retry}", f".csparam skip_gmin={skip}",
                     f".param start_n3={start_n3}", ""])}
        try:
            with ledger.part(part):
                result = simulate(corner, folder, "model_ring", files,
                                  outputs=("model_ring.raw",), netlist=netlist)
        except ngspice.SimulationError:
            log = folder / "model_ring.log"
            if index + 1 == len(attempts) or not (
                    skip or (log.is_file() and NO_OPERATING_POINT in log.read_text().lower())):
                raise
            following = attempts[index + 1]
            print(f"{part}: " + (f"the deck in {folder} failed without gmin stepping, so it runs "
                                 "again with it" if skip else f"no operating point in {folder}, so "
                                 "the deck runs again " + ("with n3 held low in place of n1"
                                                           if following[2] else
                                                           "with a gmin factor of 2")),
                  file=sys.stderr)
            continue
        log = result.log.lower()
        # A transient operating point would start the ring from another state.
        if skip and TRANSIENT_OP in log:
            print(f"{part}: source stepping alone missed the operating point in {folder}, so "
                  "the deck runs again with gmin stepping", file=sys.stderr)
            continue
        if all(line in log for line in GMIN_FAILED):
            SOURCE_STEPPING.add(corner.name)
        break
    return ngspice.read_raw(folder / "model_ring.raw")


def ring_waves(wave, vdd):
    """The waveforms of RING_NODES and the level at which each is read: half of vdd for the
    buffered output, the middle of its own swing for each inner node."""
    waves = [wave[node] for node in RING_NODES]
    levels = [vdd / 2 if node == "v(out)" else blocks.swing_middle(wave["time"], wave[node], SWING_AFTER)
              for node in RING_NODES]
    return waves, levels


def settling(previous, vctrl, hz, settle=SETTLE, periods=SETTLE_PERIODS):
    """Settling time (s) after a step from control voltage previous to vctrl, for a ring that
    runs at hz or faster; settle and periods set the least time after a step up or of band."""
    if not (math.isfinite(hz) and hz > 0):
        raise BenchError(f"expected ring frequency {hz!r} Hz is not positive")
    if previous is not None and vctrl < previous:
        return max(SETTLE_DOWN, SETTLE_DOWN_PERIODS / hz)
    return max(settle, periods / hz)


def expected_hz(vmid_hz, relative_gain, v, vmid):
    """A lower bound of a band's frequency at v from its frequency at vmid."""
    if not (vmid_hz > 0 and relative_gain >= 0):
        raise BenchError(f"band at {vmid_hz!r} Hz with a relative gain of {relative_gain!r} a volt")
    share = 1 - LOW_SIDE_MARGIN * relative_gain * max(vmid - v, 0.0)
    return vmid_hz * max(share, 0.5)


def segments_from(points, hz=None, start=START, settle=SETTLE, periods=None,
                  settle_periods=SETTLE_PERIODS):
    """(start, band, vctrl) of consecutive segments after the ring's start of start seconds,
    their measured windows and the end of the last one. hz holds a lower bound of each point's
    frequency, SLOWEST_HZ where it is not given, settle and settle_periods are passed to
    settling, and periods holds each window's length in periods, WINDOW_PERIODS where it is not
    given. The first segment holds from time 0."""
    hz = [SLOWEST_HZ] * len(points) if hz is None else list(hz)
    periods = [WINDOW_PERIODS] * len(points) if periods is None else list(periods)
    if len(hz) != len(points) or len(periods) != len(points):
        raise BenchError(f"{len(hz)} expected frequencies and {len(periods)} window lengths for "
                         f"{len(points)} ring points")
    segments, windows = [], []
    moment = start
    previous = None
    for (band, v), rate, count in zip(points, hz, periods):
        segments.append((moment if segments else 0.0, band, v))
        wait = settling(previous, v, rate, settle, settle_periods)
        window = count / rate
        # the window closes before the next step's ramp begins
        windows.append((moment + wait, moment + wait + window))
        moment += wait + window + EDGE + QUIET
        previous = v
    return segments, windows, moment


def start_settling(edges, settled):
    """Time constant of the ring's frequency settling from its start: fitted where the start
    is slow enough, else the time to come within SETTLED of the settled value over
    ln(1 / SETTLED)."""
    try:
        return blocks.start_time_constant(edges, 0.0, settled)
    except MeasurementError:
        share = 1 / np.diff(edges) / settled
        outside = np.flatnonzero(np.abs(share - 1) > SETTLED)
        last = edges[outside[-1] + 1] if outside.size else edges[0]
        return float(last / math.log(1 / SETTLED))


def slowest_band(corner, folder, ledger):
    """Frequency (Hz) of the slowest band at vmid, from a run in hold laid out for SLOWEST_HZ,
    and the time constant of the ring's start in hold."""
    vdd = corner.vdd
    segments, windows, stop = segments_from([(BANDS - 1, vdd / 2)])
    wave = ring_deck(corner, folder, ledger, "ring, slowest band", segments, stop, TUNING_STEP)
    (hz,) = blocks.window_frequencies(wave["time"], *ring_waves(wave, vdd), windows)
    edges = crossings(wave["time"], wave["v(out)"], vdd / 2)
    tau_hold = start_settling(edges[edges < windows[0][1]], hz)
    print(f"band {BANDS - 1} at vmid {hz / 1e9:.4f} GHz, ring start in hold {tau_hold * 1e9:.3f} ns",
          file=sys.stderr)
    return float(hz), tau_hold


def first_pass(corner, folder, ledger):
    """Bands at vmid, the gain of the gain band and the divider delay, with hold low as the
    loop runs, each with its window's time."""
    vdd = corner.vdd
    vmid = vdd / 2
    slowest, tau_hold = slowest_band(corner, folder / "slowest", ledger)
    # The gain band's low point opens the run and its high point closes it, so that no step
    # of vctrl goes down.
    points = [(GAIN_BAND, vmid - GAIN_DELTA)] + [(band, vmid) for band in range(BANDS)]
    points += [(GAIN_BAND, vmid + GAIN_DELTA)]
    # every band runs at least as fast as the slowest at vmid, which sets each segment
    segments, windows, stop = segments_from(points, [slowest] * len(points))
    wave = ring_deck(corner, folder / "vmid", ledger, "ring, every band at vmid", segments, stop,
                     TUNING_STEP, hold=False)
    time_, out = wave["time"], wave["v(out)"]
    frequencies = np.asarray(blocks.window_frequencies(time_, *ring_waves(wave, vdd), windows))
    middles = np.array([(start + end) / 2 for start, end in windows])
    edges = crossings(time_, out, vdd / 2)
    fb_edges = crossings(time_, wave["v(fb)"], vdd / 2)
    delay = blocks.divider_delay(edges[edges > START], fb_edges[fb_edges > START])
    vmid_hz = frequencies[1:BANDS + 1]
    relative_gain = float((frequencies[-1] - frequencies[0]) / (2 * GAIN_DELTA) / vmid_hz[GAIN_BAND])
    print(f"hold low: bands at vmid {vmid_hz[0] / 1e9:.4f} to {vmid_hz[-1] / 1e9:.4f} GHz, gain "
          f"{relative_gain:.3f} of f a volt, divider delay {delay * 1e12:.1f} ps", file=sys.stderr)
    return {"vmid_hz": vmid_hz, "vmid_time": middles[1:BANDS + 1],
            "relative_gain": relative_gain, "tau_hold": tau_hold, "divider_delay": delay}


def drift_pass(corner, folder, ledger, band, vctrl):
    """The ring's drift with hold low at one band and control voltage from its start, as
    ring_settling fits it to DRIFT_WINDOWS windows."""
    vdd = corner.vdd
    windows = [(START + k * DRIFT_WINDOW, START + (k + 1) * DRIFT_WINDOW)
               for k in range(DRIFT_WINDOWS)]
    wave = ring_deck(corner, folder / "drift", ledger, "ring, drift with hold low",
                     [(0.0, band, vctrl)], windows[-1][1] + QUIET, TUNING_STEP, hold=False)
    frequencies = blocks.window_frequencies(wave["time"], *ring_waves(wave, vdd), windows)
    middles = [(start + end) / 2 for start, end in windows]
    drift = ring_settling(middles, frequencies)
    _, gap, tau = drift
    print(f"hold low at band {band} and {vctrl:.4f} V: " + (
        f"drifting by {100 * gap:+.4f} % with {tau * 1e9:.0f} ns" if tau else "not drifting")
        + f" over {1e9 * (middles[-1] - middles[0]):.0f} ns", file=sys.stderr)
    return drift


def drift_share(drift, times):
    """The ring's share of its settled frequency at each time, from a drift fit of
    ring_settling."""
    _, gap, tau = drift
    times = np.asarray(times, dtype=float)
    return 1 - gap * np.exp(-times / tau) if tau else np.ones(times.size)


def fine_points(picked, grid, middle):
    """(band, grid index) of the fine pass in run order: the picked bands at each voltage off
    the middle, lowest voltage first, every other voltage with the bands in reverse, so that
    vctrl only steps up and each band step is to a neighbour."""
    points = []
    for order, k in enumerate(k for k in range(len(grid)) if k != middle):
        bands = picked if order % 2 == 0 else picked[::-1]
        points += [(band, k) for band in bands]
    return points


def fine_pass(corner, folder, ledger, picked, first):
    """Curves of the picked bands on a grid over the control window, with hold low, and each
    point's window time; the middle point is the first pass's own, from the same step and
    loads."""
    vdd = corner.vdd
    grid = np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, FINE_POINTS)
    middle = FINE_POINTS // 2
    picked = sorted(set(picked))
    order = fine_points(picked, grid, middle)
    points = [(band, grid[k]) for band, k in order]
    hz = [expected_hz(first["vmid_hz"][band], first["relative_gain"], v, vdd / 2)
          for band, v in points]
    segments, windows, stop = segments_from(points, hz)
    wave = ring_deck(corner, folder / "fine", ledger, "ring, picked bands", segments, stop,
                     TUNING_STEP, hold=False)
    frequencies = blocks.window_frequencies(wave["time"], *ring_waves(wave, vdd), windows)
    measured = {point: (value, (start + end) / 2)
                for point, value, (start, end) in zip(order, frequencies, windows)}
    curves, times = {}, {}
    for band in picked:
        rows = [(first["vmid_hz"][band], first["vmid_time"][band]) if k == middle
                else measured[(band, k)] for k in range(FINE_POINTS)]
        curves[band] = np.array([value for value, _ in rows])
        times[band] = np.array([moment for _, moment in rows])
        if np.any(np.diff(curves[band]) <= 0):
            raise BenchError(f"band {band} does not rise with vctrl: {curves[band] / 1e9}")
    print(f"picked bands {picked}", file=sys.stderr)
    return {"grid": grid, "curves": curves, "times": times}


def settled_passes(first, fine, drift):
    """The first and fine passes with every frequency brought to its settled value by the
    drift, at its own window's time."""
    first = dict(first, vmid_hz=np.asarray(first["vmid_hz"]) / drift_share(drift,
                                                                              first["vmid_time"]))
    curves = {band: curve / drift_share(drift, fine["times"][band])
              for band, curve in fine["curves"].items()}
    return first, dict(fine, curves=curves)


def bias_cycle(time_, wave, start, stop, period=None):
    """Node levels at BIAS_POINTS phases of one cycle of n1 that starts on its rising crossing,
    the period and the lags of n2 and n3 behind n1 in cycles."""
    rises = {node: crossings(time_, wave[f"v(xvco.{node})"],
                             blocks.swing_middle(time_, wave[f"v(xvco.{node})"], SWING_AFTER))
             for node in ("n1", "n2", "n3")}
    inside = rises["n1"][(rises["n1"] > start) & (rises["n1"] < stop)]
    if inside.size < 3:
        raise BenchError(f"fewer than three n1 edges from {start:.4g} s to {stop:.4g} s")
    base = inside[-3]
    period = inside[-2] - inside[-3] if period is None else period
    lags = {}
    for node in ("n2", "n3"):
        later = rises[node][rises[node] > base]
        lags[node] = float(((later[0] - base) / period) % 1.0)
    for node, expected in (("n2", 2 / 3), ("n3", 1 / 3)):
        if abs(lags[node] - expected) > 0.05:
            raise BenchError(f"{node} lags n1 by {lags[node]:.3f} of a cycle, not "
                             f"{expected:.3f}; the stages are not alike")
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = {node: np.interp(base + phases * period, time_, wave[f"v(xvco.{node})"])
              for node in ("n1", "n2", "n3")}
    return {"levels": levels, "phases": phases, "period": period, "lags": lags}


def kick_pass(corner, folder, ledger, plan, names, kicked):
    """One cycle of the ring at each channel in names, then charge kicks into n1 at kicked."""
    vdd = corner.vdd
    segments, windows = [], {}
    moment = 0.0
    previous = None
    # Rising vctrl settles sooner, and the kicked channel goes last so that its kicks follow
    # its own cycle without a step.
    ordered = sorted((name for name in names if name != kicked), key=lambda name: plan[name]["vctrl"])
    ordered += [kicked] if kicked in names else []
    for name in ordered:
        band, hz, v = plan[name]["band"], plan[name]["frequency"], plan[name]["vctrl"]
        segments.append((moment, band, v))
        settle = START if previous is None else settling(previous, v, hz)
        windows[name] = (moment + settle, moment + settle + 3.5 / hz, band, v)
        moment = windows[name][1]
        previous = v
    band, hz, v = plan[kicked]["band"], plan[kicked]["frequency"], plan[kicked]["vctrl"]
    period = 1 / hz
    if segments and segments[-1][1:] == (band, v):
        first_slot = moment
    else:
        segments.append((moment, band, v))
        first_slot = moment + max(ISF_SETTLE, settling(previous, v, hz))
    kicks = np.array([first_slot + (KICK_SPACING * (k + 1) + (k * GOLDEN) % 1.0) * period
                      for k in range(KICKS)])
    stop = kicks[-1] + 4 * period
    wave = ring_deck(corner, folder / "kicks", ledger, "ring, kicks", segments, stop, KICK_STEP,
                     kicks=kicks)
    time_ = wave["time"]
    edges = {}
    for node in ("n1", "n2", "n3"):
        middle = blocks.swing_middle(time_, wave[f"v(xvco.{node})"], SWING_AFTER)
        for rising in (True, False):
            found = crossings(time_, wave[f"v(xvco.{node})"], middle, rising)
            edges[f"{node}_{'rise' if rising else 'fall'}"] = found[(found > first_slot)
                                                                    & (found < stop)]
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    isf = noise.isf_from_kicks(edges, "n1_rise", kicks, charge)
    print(f"ISF at {kicked} from {KICKS} kicks of {charge * 1e15:.2f} fC: "
          f"{np.min(isf.value):.3g} to {np.max(isf.value):.3g} s/C, mean {np.mean(isf.value):.3g}",
          file=sys.stderr)
    channels_ = {}
    for name, (start, end, band, v) in windows.items():
        cycle = bias_cycle(time_, wave, start, end)
        channels_[name] = {"band": band, "vctrl": v, "frequency": 1 / cycle["period"], **cycle}
    return isf, channels_


# DETECTOR AND PUMP

SCALAR = r"^{name}\s*=\s*(\S+)"


def printed(log, name):
    """A scalar that an ngspice print wrote into the log."""
    found = re.findall(SCALAR.format(name=re.escape(name)), log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name}, not one")
    return float(found[0])


def pump_dc(corner, folder, ledger, icp):
    vdd = corner.vdd
    lines = [f"Vicp{bit} icp{bit} 0 {vdd * level}" for bit, level in enumerate(bits(icp))]
    lines += [f".param window_edge={WINDOW_EDGE} sweep_step={SWEEP_STEP}", ""]
    with ledger.part("pump, current against vctrl"):
        result = simulate(corner, folder, "model_pump_dc",
                          {"model_pump_dc_code.sp": "\n".join(lines)}, outputs=("pump_dc_*.txt",))
    unit = printed(result.log, "i(viu)") / DELIVERED_UNITS
    vmid_measured = printed(result.log, "v(vmid)")
    # The bias block's nodes start the noise deck's operating points, whose source stepping can
    # otherwise land its start-up circuit in the wrong state.
    bias_nodes = {("iu" if name == "bias_iu" else name): float(value) for name, value in
                  re.findall(r"^(xbias\.[a-z0-9_]+|vbias|vmid|iamp|bias_iu) = (\S+)$", result.log,
                             re.MULTILINE)}
    if "vbias" not in bias_nodes or not any(name.startswith("xbias.") for name in bias_nodes):
        raise BenchError("the pump deck printed no bias block nodes")
    sweeps = {}
    for direction in ("up", "dn"):
        table = np.loadtxt(folder / f"pump_dc_{direction}.txt", ndmin=2)
        if table.shape[1] != 3 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
            raise BenchError(f"pump_dc_{direction}.txt is not a sweep of two currents")
        sweeps[direction] = (table[:, 0], table[:, 1])
    if not (math.isfinite(unit) and unit > 0):
        raise BenchError(f"unit current {unit!r} A is not positive")
    vctrl = sweeps["up"][0]
    up_current = sweeps["up"][1]
    dn_current = -sweeps["dn"][1]
    if np.any(up_current <= 0) or np.any(dn_current <= 0):
        raise BenchError("the pump's up current does not source or its dn current does not sink")
    code = icp + 4
    return {"i_unit": unit, "vmid": vmid_measured, "sweep_vctrl": vctrl,
            "bias_nodes": bias_nodes,
            "up_scale": up_current / (code * unit), "dn_scale": dn_current / (code * unit)}


def pump_transient(corner, folder, ledger, icp, vctrl, errors=PUMP_ERRORS):
    """Charge a cycle against the pin phase error, the detector's timing, the unit current and
    the filter's element values as the netlist gives them at the corner."""
    vdd = corner.vdd
    elements = blocks.lpf_elements(corner.netlist.read_text())
    sequence = np.concatenate((np.zeros(WARMUP_CYCLES), errors))
    ref_edges = PERIOD * (1 + np.arange(sequence.size))
    stop = ref_edges[-1] + PERIOD
    high = PERIOD / 2

    def clock(rises, invert):
        low_level, high_level = (vdd, 0.0) if invert else (0.0, vdd)
        pairs = [(0.0, low_level)]
        for rise in rises:
            pairs += [(rise, low_level), (rise + EDGE_TIME, high_level),
                      (rise + high, high_level), (rise + high + EDGE_TIME, low_level)]
        return pwl(pairs)

    lines = [f"Vref ref_source 0 {clock(ref_edges, False)}",
             f"Vfb fb_drive 0 {clock(ref_edges + sequence, True)}",
             *[f"Vicp{bit} icp{bit} 0 {vdd * level}" for bit, level in enumerate(bits(icp))],
             f".param vctrl_start={vctrl:.6g} tstop={stop:.9g} tmax={PUMP_STEP:.3g}", ""]
    with ledger.part("pump, charge against phase"):
        result = simulate(corner, folder, "model_pump", {"model_pump_steps.sp": "\n".join(lines)},
                          outputs=("model_pump.raw",))
    values = blocks.lpf_values(elements, blocks.element_values(result.log))
    wave = ngspice.read_raw(folder / "model_pump.raw")
    time_ = wave["time"]
    half = vdd / 2
    refs = crossings(time_, wave["v(ref)"], half)
    fbs = crossings(time_, wave["v(fb)"], half)
    up = high_intervals(time_, wave["v(up)"], half)
    dn = high_intervals(time_, wave["v(dn)"], half)
    if refs.size != sequence.size or fbs.size != sequence.size:
        raise BenchError(f"{refs.size} ref and {fbs.size} fb edges for {sequence.size} cycles")
    if up.shape[0] != sequence.size or dn.shape[0] != sequence.size:
        raise BenchError(f"{up.shape[0]} up and {dn.shape[0]} dn pulses for {sequence.size} cycles")
    keep = slice(WARMUP_CYCLES, None)
    error = fbs[keep] - refs[keep]
    charge = blocks.cycle_charges(time_, wave["i(vsense)"], ref_edges[keep], PERIOD)
    timing = blocks.pulse_timing(refs[keep], fbs[keep], up[keep], dn[keep])
    unit = float(np.mean(wave["i(viu)"])) / DELIVERED_UNITS
    order = np.argsort(error)
    return {"error": error[order], "charge": charge[order], "unit": unit, **timing, **values}


# NOISE AT BIAS POINTS

def noise_deck(corner, folder, ledger, noise_channels, kicked, bias_nodes):
    """The ring's noise and small-signal tests at every bias point of each channel, the ring
    bias filter's impedance, and the pump's noise at each channel's code and vctrl. Returns each
    channel's index, which names its files."""
    names = list(noise_channels)
    channels_ = [noise_channels[name] for name in names]
    stages = ("n1", "n2", "n3")
    for name, channel in zip(names, channels_):
        if any(len(channel["levels"][node]) != BIAS_POINTS for node in stages):
            raise BenchError(f"{name} has no level at each of {BIAS_POINTS} bias points")
    nodeset = " ".join(f"v({name})={value:.6g}" for name, value in sorted(bias_nodes.items()))
    data = [f"let channel_count = {len(names)}", f"let point_count = {BIAS_POINTS}",
            f"let kicked = {names.index(kicked) if kicked in names else -1}"]
    if names:
        settings = [(int(channel["band"]), int(channel["icp"]), channel["vctrl"],
                     int(channel["trim"])) for channel in channels_]
        levels = [channel["levels"][node][point] for channel in channels_
                  for point in range(BIAS_POINTS) for node in stages]
        data += [vector_line("channels", np.ravel(settings)), vector_line("levels", levels)]
    for skip in ((1, 0) if corner.name in SOURCE_STEPPING else (0,)):
        files = {"model_noise_nodeset.sp": f".nodeset {nodeset}\n",
                 "model_noise_points.sp": "\n".join(data + [f"let skip_gmin = {skip}"]) + "\n"}
        try:
            with ledger.part("noise at bias points"):
                result = simulate(corner, folder, "model_noise", files,
                                  outputs=("ring_*.raw", "node_*.raw", "pump_*.raw", "ac_*.txt"))
        except ngspice.SimulationError:
            if not skip:
                raise
            print("noise at bias points: source stepping alone missed an operating point, so the "
                  "deck runs again with gmin stepping", file=sys.stderr)
            continue
        if not (skip and TRANSIENT_OP in result.log.lower()):
            break
        print("noise at bias points: source stepping alone fell back to a transient operating "
              "point, so the deck runs again with gmin stepping", file=sys.stderr)
    # A transient operating point ends long before the ring bias filter settles, so a point
    # that needed one is refused rather than used.
    if TRANSIENT_OP in result.log.lower():
        raise BenchError("an operating point of the noise deck fell back to a transient, whose "
                         "ring bias filter had not settled")
    return {name: index for index, name in enumerate(names)}


def ring_rates(folder, index, channel, isf, kicked):
    """Rate-of-drift PSD (1/Hz) of the ring at the channel of the noise run's index by source
    group and by device, and the ring gain that its ISF and the control's transfer give where
    the channel is the kicked one."""
    h = isf(channel["phases"])
    runs = [blocks.device_noise(ngspice.read_raw(folder / f"ring_{index}_{point}.raw"))
            for point in range(BIAS_POINTS)]
    frequency = ngspice.read_raw(folder / f"ring_{index}_0.raw")["frequency"]
    tests = {}
    names = [test for test, _, _ in SHARED_NODES] + (["ctrl"] if kicked else [])
    for test in names:
        rows = [blocks.read_wrdata(folder / f"ac_{test}_{index}_{point}.txt", 1 + len(SHARED_NODES))
                for point in range(BIAS_POINTS)]
        if not np.allclose(rows[0][0], frequency):
            raise BenchError("the small-signal and noise runs use different frequencies")
        tests[test] = {"current": np.array([row[1][0] for row in rows])}
        for column, (node_test, _, _) in enumerate(SHARED_NODES, start=1):
            tests[test][f"node_{node_test}"] = np.array([row[1][column] for row in rows])
    nodes = {test: blocks.device_noise(ngspice.read_raw(folder / f"node_{test}_{index}.raw"),
                                       prefix="onoise_") for test, _, _ in SHARED_NODES}

    # Ring gain from the control's transfer, as a check of the ISF against the tuning curve.
    ring_gain = None
    if "ctrl" in tests:
        ring_gain = noise.gain_from_isf(h, np.real(tests["ctrl"]["current"][:, 0]),
                                        channel["frequency"])

    rates, by_device = {}, {}
    for device in sorted(runs[0]):
        total = np.array([run[device][0] for run in runs])
        flicker = np.array([run[device][1] for run in runs])
        if np.max(total) <= 0:
            continue
        white = np.sqrt(np.maximum(total[:, -1] ** 2 - flicker[:, -1] ** 2, 0.0))
        sign, _ = shared_sign(total, {test: nodes[test].get(device) for test in nodes}, tests)
        coherent = sign is not None
        sign = np.ones(BIAS_POINTS) if sign is None else sign
        rate = noise.cycle_rate_density((h * sign)[:, None] * total, h * sign * white, coherent)
        name = blocks.group(device)
        rates[name] = rates.get(name, 0.0) + rate
        by_device[device] = rate
    return frequency, rates, ring_gain, by_device


def shared_sign(total, at_nodes, tests):
    """Sign at each bias point and the test of the shared node through which a device drives
    the ring, or (None, None) for a device of one stage.

    total is the device's noise current at n1 (bias point by frequency), at_nodes its noise
    voltage at each shared node (or None), and tests the short-circuit current at n1 and the
    node voltages for a unit test current into each node. A device counts as acting through a
    node where the node's own noise, carried to n1 by the test's transfer, gives half its
    largest current or more.
    """
    total = np.asarray(total, dtype=float)
    if total.ndim != 2 or not np.all(np.isfinite(total)):
        raise BenchError("a device's noise at n1 must be a finite table of points by frequency")
    if np.max(total) <= 0:
        return None, None
    for test, _, _ in SHARED_NODES:
        at_node = at_nodes.get(test)
        if at_node is None:
            continue
        if test not in tests:
            raise BenchError(f"no small-signal test of the {test} node")
        impedance = np.abs(tests[test][f"node_{test}"])
        if np.any(impedance <= 0):
            raise BenchError(f"the {test} node shows no impedance to its test current")
        explained = np.abs(tests[test]["current"]) * np.asarray(at_node[0]) / impedance
        if np.max(explained) >= 0.5 * np.max(total):
            sign = np.sign(np.real(tests[test]["current"][:, 0]))
            sign[sign == 0] = 1.0
            return sign, test
    return None, None


def top_devices(jitters, count=TOP_DEVICES):
    """The count devices of largest jitter, largest first, as (device, jitter) pairs."""
    for device, value in jitters.items():
        if not (isinstance(value, float) and math.isfinite(value) and value >= 0):
            raise BenchError(f"jitter of {device} is {value!r}")
    return sorted(jitters.items(), key=lambda item: (-item[1], item[0]))[:count]


def pump_rates(folder, index, duty):
    """Current PSD (A^2/Hz) into the filter by source group at the code and vctrl of the channel
    of the noise run's index."""
    on = blocks.device_noise(ngspice.read_raw(folder / f"pump_{index}_on.raw"))
    off = blocks.device_noise(ngspice.read_raw(folder / f"pump_{index}_off.raw"))
    frequency = ngspice.read_raw(folder / f"pump_{index}_on.raw")["frequency"]
    rates = {}
    for device in sorted(set(on) | set(off)):
        zero = (np.zeros_like(frequency), np.zeros_like(frequency))
        total_on, flicker_on = on.get(device, zero)
        total_off, flicker_off = off.get(device, zero)
        white_on = math.sqrt(max(total_on[-1] ** 2 - flicker_on[-1] ** 2, 0.0))
        white_off = math.sqrt(max(total_off[-1] ** 2 - flicker_off[-1] ** 2, 0.0))
        # The filter's resistor is never switched; every other source is weighted by the pump state.
        share = duty if blocks.group(device) != "filter" else 1.0
        rate = noise.gated_rate_density(total_on, total_off, white_on, white_off, share)
        name = blocks.group(device)
        rates[name] = rates.get(name, 0.0) + rate
    return frequency, rates


def single_pole(frequency, impedance):
    """Time constant (s) of a node whose impedance falls as one pole: 1 / |Z|^2 is fitted as a
    straight line in f^2 where |Z| is within a factor of 30 of its value at the lowest point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    usable = magnitude > magnitude[0] / 30
    if np.count_nonzero(usable) < 3:
        raise BenchError("the bias node has fewer than three points above its roll-off")
    slope, floor = np.polyfit(frequency[usable] ** 2, 1 / magnitude[usable] ** 2, 1)
    if not (slope > 0 and floor > 0):
        raise BenchError("the bias node's impedance does not fall as one pole")
    residual = np.abs(floor + slope * frequency[usable] ** 2 - 1 / magnitude[usable] ** 2)
    if np.max(residual * magnitude[usable] ** 2) > 0.05:
        raise BenchError("the bias node's impedance does not fall as one pole")
    return math.sqrt(slope / floor) / (2 * math.pi)


# PUMP AT ITS CODES AND TRIMS

def read_pump_codes(log, codes, table=(), whole=True):
    """From the lines of the codes deck: with whole, the pump current (the mean of up and dn) at
    each of codes with trim BASE, the unit current there, each trim leg's current and ical; and
    the table's current at each of its trims."""
    rows = {}
    for icp_text, trim_text, direction, current_text, unit_text in PUMP_LINE.findall(log):
        try:
            key = ("table" if not icp_text else int(float(icp_text)), int(float(trim_text)),
                   direction)
            values = (float(current_text), float(unit_text))
        except ValueError as error:
            raise BenchError(f"unreadable pump line for code {icp_text}: {error}") from error
        if key in rows:
            raise BenchError(f"the pump deck printed code {key[0]} trim {key[1]} {key[2]} twice")
        rows[key] = values
    wanted = {("table", int(trim)) for trim in table}
    if whole:
        wanted |= {(int(code), calibration.BASE) for code in codes}
    found = {(icp, trim) for icp, trim, _ in rows}
    if found != wanted or len(rows) != 2 * len(wanted):
        raise BenchError(f"the pump deck printed {sorted(found, key=str)} in {len(rows)} lines, "
                         f"not {sorted(wanted, key=str)} up and dn")
    currents, units = {}, {}
    for icp, trim in wanted:
        (up, unit_up), (dn, unit_dn) = rows[(icp, trim, "up")], rows[(icp, trim, "dn")]
        if not all(math.isfinite(value) for value in (up, dn, unit_up, unit_dn)):
            raise BenchError(f"code {icp} trim {trim}: a pump current is not finite")
        # Vsense reads the current into vctrl, so the dn current reads negative.
        if not (up > 0 and dn < 0 and unit_up > 0 and unit_dn > 0):
            raise BenchError(f"code {icp} trim {trim}: up {up!r} A does not source or dn "
                             f"{dn!r} A does not sink")
        currents[(icp, trim)] = (up - dn) / 2
        units[(icp, trim)] = (unit_up + unit_dn) / 2 / DELIVERED_UNITS
    result = {"table": {int(trim): currents[("table", int(trim))] for trim in table} or None}
    legs = {}
    for name, text in LEG_LINE.findall(log):
        if name in legs or name not in TRIM_LEGS:
            raise BenchError(f"the pump deck printed leg {name} twice or a leg it has not")
        try:
            legs[name] = float(text)
        except ValueError as error:
            raise BenchError(f"unreadable current of leg {name}") from error
    found_ical = re.findall(r"^ical (\S+)\s*$", log, re.MULTILINE)
    if not whole:
        if legs or found_ical:
            raise BenchError("the pump deck printed the legs or ical where it ran the table only")
        return result
    if set(legs) != set(TRIM_LEGS) or not all(math.isfinite(v) and v > 0 for v in legs.values()):
        raise BenchError(f"the trim's legs read {legs}, not a positive current for each")
    try:
        ical = float(found_ical[0]) if len(found_ical) == 1 else math.nan
    except ValueError:
        ical = math.nan
    if not (math.isfinite(ical) and ical > 0):
        raise BenchError(f"the pump deck printed {len(found_ical)} lines of ical, not one "
                         "positive current")
    return dict(result, pump={int(code): currents[(int(code), calibration.BASE)] for code in codes},
                unit={int(code): units[(int(code), calibration.BASE)] for code in codes},
                legs=legs, ical=ical)


def pump_trims(corner, folder, ledger, codes, table_code=None, netlist=None, table=(),
               whole=True):
    """The pump deck at the corner for the nominal netlist or a seed's, with the trim's meters
    in the bias block: read_pump_codes of its log. With whole the deck runs every pump code at
    trim BASE, the legs and ical; table_code, where given, runs at each trim of table."""
    codes = sorted(int(code) for code in codes)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError(f"pump codes {codes} are not a run of whole numbers")
    table = sorted({int(trim) for trim in table})
    if table and table_code is None:
        raise BenchError("a table over the trim needs its pump code")
    text = corner.netlist.read_text() if netlist is None else netlist
    # The vector ends with a copy of its last value, because ngspice cannot index a vector of one.
    padded = table + table[-1:] if table else [calibration.BASE, calibration.BASE]
    lines = [f"let first_code = {codes[0]}", f"let last_code = {codes[-1]}",
             f"let whole = {int(whole)}",
             f"let table_code = {codes[0] if table_code is None else int(table_code)}",
             f"let table_count = {len(table)}",
             "compose table_trims values " + " ".join(str(trim) for trim in padded)]
    for retry in (0, 1):
        try:
            with ledger.part("pump at its codes and trims"):
                result = simulate(corner, folder, "model_pump_codes",
                                  {"model_pump_codes_list.sp": "\n".join(
                                      lines + [f"let op_retry = {retry}", ""])},
                                  netlist=blocks.metered_bias(text, TRIM_LEGS))
            break
        except ngspice.SimulationError:
            log = folder / "model_pump_codes.log"
            if retry or not (log.is_file() and NO_OPERATING_POINT in log.read_text().lower()):
                raise
            print(f"pump deck: no operating point in {folder}, so the deck runs again with gmin "
                  "steps of the default factor", file=sys.stderr)
    return read_pump_codes(result.log, codes, table, whole)


def measured_trim(table):
    """t(c) of every code, the nominal pump's table over the trim against its current at code
    BASE."""
    return np.array([calibration.table_ratio(table, code) for code in range(calibration.TOP + 1)])


# LEVEL SOURCE

def level_source_run(corner, folder, ledger):
    """The levels, dV and settling of benches/vcal.sp at the corner, read by the level source
    bench's own readers, and the single time constant that takes as long as the slowest of the
    calibration's three steps to come within 1 % of dV."""
    with ledger.part("level source"):
        result = simulate(corner, folder, "vcal", {},
                          outputs=(level_source.STEPS, level_source.LEAKAGE))
        figures = level_source.read_figures(result.log)
        time_, vctrl, vzero = level_source.read_steps(folder / level_source.STEPS)
        times = level_source.settling(figures, time_, vctrl, vzero)
    steps = {"low": figures["v_mid"] - figures["v_low"],
             "high": figures["v_high"] - figures["v_low"],
             "mid": figures["v_high"] - figures["v_mid"]}
    tau, by_step = calibration.level_time_constant({name: times[name] for name in steps}, steps,
                                                   figures["delta_v"])
    print(f"level source: {figures['v_low']:.4f}, {figures['v_mid']:.4f} and "
          f"{figures['v_high']:.4f} V, dV {figures['delta_v'] * 1e3:.2f} mV; to 1 % of dV in "
          + ", ".join(f"{times[name] * 1e9:.0f} ns to {name}" for name in steps)
          + f", each as a single pole {', '.join(f'{value * 1e9:.1f}' for value in by_step.values())}"
          f" ns, so tau_cal {tau * 1e9:.1f} ns", file=sys.stderr)
    return {"low": figures["v_low"], "mid": figures["v_mid"], "high": figures["v_high"],
            "delta_v": figures["delta_v"], "tau": tau}


# CALIBRATION

def level_ring(corner, folder, ledger, band, levels, hz, netlist=None):
    """The ring's frequency at band at each of three rising control voltages, from a short run
    in hold, for the nominal netlist or a seed's; hz is about the frequency at the middle."""
    points = [(band, float(v)) for v in levels]
    if len(points) != 3 or not points[0][1] < points[1][1] < points[2][1]:
        raise BenchError(f"the levels {levels} are not three rising voltages")
    segments, windows, stop = segments_from(points, [SEED_SLOW_SHARE * hz] * 3, SEED_START,
                                            SEED_SETTLE, [SEED_WINDOW_PERIODS] * 3,
                                            SEED_SETTLE_PERIODS)
    wave = ring_deck(corner, folder, ledger, "ring at the levels", segments, stop, SEED_STEP,
                     netlist=netlist)
    frequencies = blocks.window_frequencies(wave["time"], *ring_waves(wave, corner.vdd), windows)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"band {band} does not speed up over {levels} V: {frequencies}")
    return [float(v) for v in levels], [float(f) for f in frequencies]


def seed_levels(levels, ical, nominal_ical):
    """vmid - dV, vmid and vmid + dV of a seed, whose dV follows its ical."""
    step = levels["delta_v"] * ical / nominal_ical
    return (levels["mid"] - step, levels["mid"], levels["mid"] + step)


def netlist_points(fit, plan, first, ring, levels, visited=None, own_bands=True):
    """Each loop point of one netlist: the band its search picks (the plan's, unless own_bands),
    its lock, its local gain, its counts over the windows' phases and the sampled loop there at
    trim BASE, or vctrl None where its band does not reach it."""
    vmid_hz = ring.at_vmid(first["vmid_hz"], fit.vmid)
    rows = []
    for name, entry in plan.items():
        point = entry["point"]
        band = channels.pick_band(vmid_hz, point.target) if own_bands else entry["band"]
        v = ring.lock(band, point.frequency, solve_vctrl)
        f_low, f_high = ring.levels(band, levels[0], levels[-1])
        ratio = point.target / F_REF
        pairs = calibration.count_choices(f_low, f_high, ratio)
        row = {"name": name, "point": point, "band": band, "vctrl": v, "pairs": pairs,
               "d": [high - low for low, high in pairs],
               "exact": calibration.cycles(f_high, ratio) - calibration.cycles(f_low, ratio),
               "secant": (f_high - f_low) / (levels[-1] - levels[0])}
        if v is not None:
            row["loop"] = dataclasses.replace(loop_at(fit, band, v, point, visited),
                                              kvco=ring.kvco(band, v))
        rows.append(row)
    return rows


def trim_cases(rows):
    """The gain_trim cases of every row's count pairs."""
    return [(low, high, row["point"].nint, calibration.LOGIC_KINDS[row["point"].kind])
            for row in rows for low, high in row["pairs"]]


def apply_codes(rows, results):
    """Each row's codes and limit flags from gain_trim's results in the order of trim_cases,
    checked against the RTL's D."""
    index = 0
    for row in rows:
        row["codes"], row["limits"] = [], []
        for d in row["d"]:
            code, limit, difference = results[index]
            if difference != max(min(d, 511), -512):
                raise BenchError(f"{row['name']}: gain_trim read D {difference}, the counts give {d}")
            row["codes"].append(code)
            row["limits"].append(limit)
            index += 1
    if index != len(results):
        raise BenchError(f"{len(results)} trim results for {index} cases")


def scale_rows(rows, pump, nominal, table_code):
    """Each solved row's loop scale at trim BASE (before) and at each of its codes (after): its
    loop's gain, measured at table_code and BASE, taken to its own code and trim by its netlist's
    pump against the nominal's at table_code and BASE."""
    base = nominal["pump"][table_code]
    for row in rows:
        if row["vctrl"] is None:
            continue
        point, loop = row["point"], row["loop"]
        ideal = (table_code + 4) / (point.icp + 4)

        def scale(code):
            current = calibration.pump_at(pump["pump"], nominal["table"], pump["legs"],
                                          nominal["legs"], point.icp, code,
                                          pump.get("correction"))
            return loop.gain * current / base * ideal * loop.kvco / point.frequency
        row["before"] = scale(calibration.BASE)
        row["after"] = [scale(code) for code in row["codes"]]
        row["trimmed_gain"] = loop.gain * row["after"][0] / loop.scale


def corner_family(fit, rows):
    """The corner's loop family over every row's scales, with room either side."""
    scales = [scale for row in rows if row["vctrl"] is not None
              for scale in [row["before"], *row["after"]]]
    if not scales:
        raise BenchError("no loop point to judge")
    delay = fit.divider_delay + (fit.up_delay + fit.dn_delay) / 2
    return calibration.LoopFamily(fit.r1, fit.c1, fit.c2, delay, fit.f_ref, min(scales) / 2,
                                  max(scales) * 2)


def extremes(rows, family, after=True):
    """Least bandwidth, most bandwidth and least margin over rows (and over each row's codes
    where after), each as (value, row, scale), from the family's table and then the exact loop
    at the scale picked. Of equal values the first row counts."""
    items = [(row, scale) for row in rows if row["vctrl"] is not None
             for scale in (row["after"] if after else [row["before"]])]
    if not items:
        raise BenchError("no solved loop point to judge")
    widths = [family.bandwidth(scale) for _, scale in items]
    margins = [family.margin(scale) for _, scale in items]
    found = {}
    for figure, values, pick in (("least", widths, min), ("most", widths, max),
                                 ("margin", margins, min)):
        index = values.index(pick(values))
        row, scale = items[index]
        margin, width = family.exact(scale)
        found[figure] = (margin if figure == "margin" else width, row, scale)
    return found


def netlist_label(row):
    return "nominal" if row.get("seed") is None else f"seed {row['seed']}"


def print_nominal_points(rows, family):
    print("  point                                  band  vctrl   D          code      "
          "before MHz  after MHz", file=sys.stderr)
    for row in rows:
        if row["vctrl"] is None:
            print(f"  {row['name']:38s} {row['band']:4d}  band does not reach it",
                  file=sys.stderr)
            continue
        after = [family.bandwidth(scale) / 1e6 for scale in row["after"]]
        d = "/".join(str(value) for value in row["d"])
        codes = "/".join(str(value) for value in row["codes"])
        print(f"  {row['name']:38s} {row['band']:4d}  {row['vctrl']:.4f}  {d:9s}  {codes:8s}  "
              f"{family.bandwidth(row['before']) / 1e6:10.2f}  {min(after):.2f} to "
              f"{max(after):.2f}" + ("  clamped" if any(row["limits"]) else ""), file=sys.stderr)


def describe_extremes(label, found):
    return (f"{label}: {found['least'][0] / 1e6:.3f} to {found['most'][0] / 1e6:.3f} MHz "
            f"({netlist_label(found['least'][1])}, {found['least'][1]['name']}; "
            f"{netlist_label(found['most'][1])}, {found['most'][1]['name']}), least PM "
            f"{found['margin'][0]:.2f} deg ({netlist_label(found['margin'][1])}, "
            f"{found['margin'][1]['name']})")


def calibrated_limits(path=LIMITS):
    """The least and most bandwidth (Hz) of the calibrated rows."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return (float(rows["bandwidth_calibrated_low"]["min"]) * 1e6,
                float(rows["bandwidth_calibrated_high"]["max"]) * 1e6)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} has no limits of the calibrated bandwidth rows") from error


def print_calibrated(figures):
    for name in ("phase_margin_deg", "bandwidth_min_mhz", "bandwidth_max_mhz"):
        ngspice.figure(name, figures[name])


def stopped_early(found, limits):
    """Where the nominal netlist's calibrated bandwidths (extremes) already miss the calibrated
    rows' limits (Hz), prints its phase margin and bandwidths and says so, since the seeds can
    only widen the range. Returns whether it stopped."""
    low, high = limits
    if low <= found["least"][0] and found["most"][0] <= high:
        return False
    print(f"the nominal netlist's calibrated bandwidth, {found['least'][0] / 1e6:.3f} to "
          f"{found['most'][0] / 1e6:.3f} MHz, already lies outside {low / 1e6:g} to "
          f"{high / 1e6:g} MHz, so the bench stops before the seeds, the kicks, the noise deck, "
          "the cancellation and the cold starts; the phase margin and bandwidths printed are the "
          "nominal netlist's alone", file=sys.stderr)
    print_calibrated(judged_figures(found))
    return True


def judged_figures(found):
    return {"phase_margin_deg": found["margin"][0], "bandwidth_min_mhz": found["least"][0] / 1e6,
            "bandwidth_max_mhz": found["most"][0] / 1e6}


def seed_runs(corner, folder, ledger, fit, plan, first, levels, nominal_pump, codes, table_code,
              visited):
    """Every seed's pump, levels, ring at its levels and points, their codes from one gain_trim
    run and their loop scales. Returns the rows and each seed's measurements."""
    locked = plan[TABLE_POINT]
    band, at, hz = locked["band"], locked["vctrl"], locked["frequency"]
    nominal_levels = (levels["low"], levels["mid"], levels["high"])
    nominal_run = level_ring(corner, folder / "nominal", ledger, band, nominal_levels, hz)
    text = corner.netlist.read_text()
    rows, data = [], {}
    for seed in SEEDS:
        netlist, draws = mismatch_netlist(text, MISMATCH_CELLS, seed)
        seed_folder = folder / f"seed_{seed:02d}"
        pump = pump_trims(corner, seed_folder, ledger, codes, None, netlist)
        seed_lv = seed_levels(levels, pump["ical"], nominal_pump["ical"])
        run = level_ring(corner, seed_folder, ledger, band, seed_lv, hz, netlist)
        with ledger.part("calibration"):
            ring = calibration.SeedRing.measured(fit, band, at, nominal_run, run)
            found = netlist_points(fit, plan, first, ring, seed_lv, visited)
        for row in found:
            row["seed"] = seed
        rows += found
        data[seed] = {"pump": pump, "levels": seed_lv, "ring": run,
                      "ratios": {"offset": ring.offset, "local": ring.local,
                                 "secant": ring.secant}}
    with ledger.part("calibration"):
        results, _ = rtl.trim_codes(trim_cases(rows), folder / "trim")
        apply_codes(rows, results)
    # Each seed's pump at its lowest and highest code, at the table's pump code, sets a
    # correction of its estimate between them.
    for seed in SEEDS:
        netlist, _ = mismatch_netlist(text, MISMATCH_CELLS, seed)
        mine = [row for row in rows if row["seed"] == seed]
        used = [code for row in mine for code in row["codes"]]
        ends = sorted({min(used), max(used)} - {calibration.BASE})
        pump = data[seed]["pump"]
        if ends:
            ends_run = pump_trims(corner, folder / f"seed_{seed:02d}" / "ends", ledger, codes,
                                  table_code, netlist, table=ends, whole=False)
            pump["correction"] = {calibration.BASE: 1.0, **{
                code: ends_run["table"][code] / calibration.pump_at(
                    pump["pump"], nominal_pump["table"], pump["legs"], nominal_pump["legs"],
                    table_code, code) for code in ends}}
        with ledger.part("calibration"):
            scale_rows(mine, pump, nominal_pump, table_code)
    print(f"mismatch: delvtrand on {len(draws)} devices of {', '.join(MISMATCH_CELLS)}, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}; ring at band "
          f"{band} at the levels, its ratios read at {at:.4f} V", file=sys.stderr)
    print("  seed  pump at trim 40 over nominal, codes " + " ".join(f"{code:d}" for code in codes)
          + "  ical   ring at lock  local gain  secant   D        codes     estimate "
          "corrected", file=sys.stderr)
    for seed in SEEDS:
        pump, ratios = data[seed]["pump"], data[seed]["ratios"]
        mine = [row for row in rows if row["seed"] == seed]
        used = [code for row in mine for code in row["codes"]]
        counts = [d for row in mine for d in row["d"]]
        correction = pump.get("correction") or {}
        print(f"  {seed:4d}  " + " ".join(f"{pump['pump'][code] / nominal_pump['pump'][code]:.4f}"
                                          for code in codes)
              + f"  {pump['ical'] / nominal_pump['ical']:.4f}  {ratios['offset']:12.4f}  "
              f"{ratios['local']:10.4f}  {ratios['secant']:.4f}  {min(counts)} to {max(counts)}"
              f"  {min(used)} to {max(used)}  " + ", ".join(
                  f"{100 * (value - 1):+.2f} % at {code}" for code, value in correction.items()
                  if code != calibration.BASE), file=sys.stderr)
    return rows, {"nominal": {"ring": nominal_run}, **data}


def write_calibration(path, levels, nominal, seeds_, rows, constants):
    """Every netlist's levels, pump and points, before and after the trim, for the design
    arithmetic of benches/calibration_budget.py."""
    def plain(row):
        loop = row.get("loop")
        return {"seed": row.get("seed"), "name": row["name"], "kind": row["point"].kind,
                "nint": row["point"].nint, "frequency": row["point"].frequency,
                "band": row["band"], "vctrl": row["vctrl"], "pairs": row["pairs"],
                "exact": row["exact"], "secant": row["secant"],
                "kvco": None if loop is None else loop.kvco,
                "gain": None if loop is None else loop.gain, "codes": row.get("codes"),
                "before": row.get("before"), "after": row.get("after")}
    data = {"levels": levels, "constants": constants, "nominal": nominal, "seeds": seeds_,
            "rows": [plain(row) for row in rows]}
    Path(path).write_text(json.dumps(data, indent=1, default=float) + "\n")


# FIT

def assemble_fit(corner, first, fine, dc, table, tau_open, source):
    vdd = corner.vdd
    grid = fine["grid"]
    vmid = vdd / 2
    measured = sorted(fine["curves"])
    band_hz = np.zeros((BANDS, grid.size))
    for band in measured:
        band_hz[band] = fine["curves"][band]
    middle = int(np.argmin(np.abs(grid - vmid)))
    for band in range(BANDS):
        if band in measured:
            continue
        nearest = min(measured, key=lambda other: abs(other - band))
        shape = fine["curves"][nearest] / fine["curves"][nearest][middle]
        band_hz[band] = first["vmid_hz"][band] * shape
    up_scale = np.interp(grid, dc["sweep_vctrl"], dc["up_scale"])
    dn_scale = np.interp(grid, dc["sweep_vctrl"], dc["dn_scale"])
    return Fit(corner=corner.name, vdd=vdd, vctrl=grid, band_hz=band_hz, i_unit=dc["i_unit"],
               r1=table["r1"], c1=table["c1"], c2=table["c2"], reset_width=table["reset_width"],
               up_scale=up_scale, dn_scale=dn_scale, up_delay=table["up_delay"],
               dn_delay=table["dn_delay"], divider_delay=first["divider_delay"], latency=1,
               window=(WINDOW_EDGE, vdd - WINDOW_EDGE), vmid=dc["vmid"],
               bias_tau_hold=first["tau_hold"], bias_tau_open=tau_open,
               charge_error=table["error"], charge=table["charge"], charge_icp=table["icp"],
               charge_vctrl=table["vctrl"], measured_bands=measured, source=source)


def solve_vctrl(fit, band, hz):
    """Control voltage at which band runs at hz inside the control window, or None.

    hz must lie between the fitted curve's values at the window's ends, and the curve must pass
    it exactly once inside the window, rising. Where the curve's cubic dips near a flat end of
    the window, a frequency inside the dip has two or no crossings and is refused.
    """
    low, high = fit.window
    grid = np.linspace(low, high, 601)
    curve = np.array([fit.frequency(band, v) for v in grid])
    if not curve[0] <= hz <= curve[-1]:
        return None
    above = curve >= hz
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        return None
    index = int(changes[0])
    if not curve[index + 1] > curve[index]:
        return None
    return float(np.interp(hz, curve[index:index + 2], grid[index:index + 2]))


def fractional(point):
    ratio = point.frequency / F_REF
    return abs(ratio - round(ratio)) > 1e-9


def loop_at(fit, band, vctrl, point, visited=None):
    """The sampled loop at a point. At a fractional point the pump gain is averaged over the
    phase errors visited, a (lowest, highest) pair from the spread run, where one is given,
    and elsewhere it is the table's slope at its zero-charge error."""
    delay = fit.divider_delay + (fit.up_delay + fit.dn_delay) / 2
    if visited is not None and fractional(point):
        gain = fit.average_charge_gain(point.icp, vctrl, *visited)
    else:
        gain = fit.charge_gain(point.icp, vctrl)
    return SampledLoop(gain=gain, kvco=fit.kvco(band, vctrl),
                       f_out=point.frequency, r1=fit.r1, c1=fit.c1, c2=fit.c2, delay=delay,
                       f_ref=fit.f_ref)


def plan_points(vmid_hz):
    plan = {}
    for point in channels.points():
        plan[point.name] = {"point": point, "band": channels.pick_band(vmid_hz, point.target),
                            "frequency": point.frequency}
    return plan


def block_fit(corner, folder, ledger, source, loop_band=None, stop=None):
    """The fit from the block decks at the corner: the ring with hold low as the loop runs it
    (every band at vmid, then the curves of the picked bands) and the pump at the table point.
    The model bench picks the band of every loop point. The loop bench passes its own band,
    whose curve alone is then measured and holds the table point. The drift is read at the
    table point, and every frequency of the fit is its settled value. The ring bias filter's time
    constant stays at DRIFT_SLOWEST until the noise deck gives it. Returns the fit, the loop
    points, the first pass and the pump's DC results. stop, where given, is called with the fit
    before the drift is read and with the loop points, and where it returns True the drift is
    not read and None is returned."""
    first = first_pass(corner, folder / "ring", ledger)
    plan = plan_points(first["vmid_hz"])
    table_entry = plan[TABLE_POINT]
    if loop_band is None:
        picked = {entry["band"] for entry in plan.values()}
        table_band = table_entry["band"]
    else:
        picked, table_band = {int(loop_band)}, int(loop_band)
    fine = fine_pass(corner, folder / "ring", ledger, picked, first)
    table_vctrl = float(np.interp(table_entry["frequency"], fine["curves"][table_band],
                                  fine["grid"]))
    table_icp = table_entry["point"].icp
    dc = pump_dc(corner, folder / "pump", ledger, table_icp)
    table = pump_transient(corner, folder / "pump", ledger, table_icp, table_vctrl)
    table.update(icp=table_icp, vctrl=table_vctrl)
    print(f"pump: unit {dc['i_unit'] * 1e6:.3f} uA, reset width {table['reset_width'] * 1e12:.1f} ps, "
          f"up and dn delays {table['up_delay'] * 1e12:.1f} and {table['dn_delay'] * 1e12:.1f} ps, "
          f"filter {table['r1'] / 1e3:.2f} kohm, {table['c1'] * 1e12:.3f} pF, "
          f"{table['c2'] * 1e12:.3f} pF", file=sys.stderr)
    # The pump decks do not depend on the drift, which read below the record's scatter at tt,
    # ss_hot, ff_cold and ff_cold_rhigh, so it is read after them and a fit that stop refuses
    # costs no drift run.
    if stop is not None and stop(assemble_fit(corner, first, fine, dc, table, DRIFT_SLOWEST,
                                              source), plan):
        return None
    drift = drift_pass(corner, folder / "ring", ledger, table_band, table_vctrl)
    first, fine = settled_passes(first, fine, drift)
    first["drift"] = drift[1:]
    with ledger.part("fit and loop"):
        fit = assemble_fit(corner, first, fine, dc, table, DRIFT_SLOWEST, source)
    return fit, plan, first, dc


# MODEL BENCH

def figures_of_loop(fit, plan, visited=None):
    falling = {band: fit.falling_below(band) for band in sorted({entry["band"] for entry in
                                                                 plan.values()})}
    falling = {band: v for band, v in falling.items() if v is not None}
    if falling:
        print("  the fitted curve falls inside the window up to " + ", ".join(
            f"{v:.4f} V at band {band}" for band, v in falling.items())
            + "; no point is solved there", file=sys.stderr)
    rows, failed, slope_rows = [], [], []
    for name, entry in plan.items():
        point, band = entry["point"], entry["band"]
        v = solve_vctrl(fit, band, point.frequency)
        if v is None:
            failed.append(name)
            print(f"  {name}: band {band} does not reach {point.frequency / 1e9:.4f} GHz inside "
                  "the control window", file=sys.stderr)
            continue
        loop = loop_at(fit, band, v, point, visited)
        crossover, pm = loop.phase_margin()
        _, pm_continuous = loop.phase_margin(sampled=False)
        bandwidth = loop.bandwidth()
        entry.update(vctrl=v, loop=loop)
        rows.append((name, band, v, loop.kvco, loop.gain, crossover, pm, pm_continuous, bandwidth))
        at_slope = loop_at(fit, band, v, point)
        slope_rows.append((at_slope.phase_margin()[1], at_slope.bandwidth()))
    print("  point                                  band  vctrl   Kvco GHz/V  gain uA  "
          "crossover MHz  PM sampled  PM continuous  -3 dB MHz", file=sys.stderr)
    for name, band, v, kvco, gain, crossover, pm, pm_c, bandwidth in rows:
        print(f"  {name:38s} {band:4d}  {v:.4f}  {kvco / 1e9:7.3f}  {gain * 1e6:7.2f}  "
              f"{crossover / 1e6:10.2f}  {pm:9.2f}  {pm_c:12.2f}  {bandwidth / 1e6:9.2f}",
              file=sys.stderr)
    if rows and visited is not None:
        margins, widths = np.array(slope_rows).T
        print(f"  nominal netlist, fractional points at the pump gain over {visited[0] * 1e12:.1f} "
              f"to {visited[1] * 1e12:.1f} ps: least PM {min(row[6] for row in rows):.2f} deg, "
              f"bandwidth {min(row[8] for row in rows) / 1e6:.3f} to "
              f"{max(row[8] for row in rows) / 1e6:.3f} MHz; at the slope at zero error "
              f"{np.min(margins):.2f} deg, {np.min(widths) / 1e6:.3f} to "
              f"{np.max(widths) / 1e6:.3f} MHz", file=sys.stderr)
    return rows, failed


def closed_loop_jitter(fit, entry, ring, pump, frequency_grid):
    """Timing PSD (s^2/Hz) at the output by group, and the open-loop ring's, on a fine grid."""
    loop, point = entry["loop"], entry["point"]
    ring_f, ring_rates_ = ring
    pump_f, pump_rates_ = pump
    f = frequency_grid
    omega = 2 * math.pi * f
    shaping = np.abs(loop.error_transfer(f)) ** 2
    impedance = np.abs(loop.impedance(f)) ** 2
    result, free = {}, {}

    def on_grid(source_f, density):
        return np.exp(np.interp(np.log(f), np.log(source_f), np.log(np.maximum(density, 1e-300))))

    for name, rate in ring_rates_.items():
        free[name] = free.get(name, 0.0) + on_grid(ring_f, rate) / omega ** 2
    for name, current in pump_rates_.items():
        voltage = on_grid(pump_f, current) * impedance
        free[name] = free.get(name, 0.0) + (loop.kvco / point.frequency) ** 2 * voltage / omega ** 2
    for name, density in free.items():
        result[name] = density * shaping
    return result, free


def rtl_table(text, cycles, columns):
    """The columns of the RTL bench's lines: fraction word and mod bit, then dac_sign and
    dac_code where there are four."""
    rows = [line.split() for line in text.splitlines() if line and line[0].isdigit()]
    if len(rows) != cycles or any(len(row) != columns for row in rows):
        raise BenchError(f"the RTL bench printed {len(rows)} cycles of "
                         f"{sorted({len(row) for row in rows})} columns, not {cycles} of {columns}")
    try:
        table = np.array(rows, dtype=np.int64)
    except ValueError as error:
        raise BenchError(f"the RTL bench printed a value that is not a whole number: {error}")
    if not np.all(np.isin(table[:, 1], (0, 1))):
        raise BenchError("the RTL bench printed a mod value that is not 0 or 1")
    if columns == 4 and not (np.all(np.isin(table[:, 2], (0, 1)))
                             and np.all((table[:, 3] >= 0) & (table[:, 3] < cancel.CODES))):
        raise BenchError("the RTL bench printed a dac_sign that is not 0 or 1, or a dac_code "
                         f"outside 0 to {cancel.CODES - 1}")
    return tuple(table.T)


def rtl_bits(folder, nint, fraction, spread_at, cycles, gain_word=None):
    """Fraction word and mod bit of every fb cycle from the RTL in Icarus. With a gain word the
    cancel logic runs frozen at that gain and each cycle also gives the dac_sign and dac_code
    that fire in the reference cycle beginning at that fb edge."""
    sources = [ROOT / "benches" / "model_dsm.sv", ROOT / "rtl" / "spread_profile.sv",
               ROOT / "rtl" / "dsm2.sv", ROOT / "rtl" / "qcancel.sv"]
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_dsm.vvp"
    cancelled = [] if gain_word is None else ["-Pmodel_dsm.CANCEL=1",
                                              f"-Pmodel_dsm.GAIN={int(gain_word)}"]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_dsm",
               f"-Pmodel_dsm.N={nint}", f"-Pmodel_dsm.K0={fraction}",
               f"-Pmodel_dsm.SPREAD_AT={spread_at}", f"-Pmodel_dsm.CYCLES={cycles}", *cancelled,
               "-o", str(program), *[str(path) for path in sources]]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or (compiled.stdout + compiled.stderr).strip():
        raise BenchError(f"iverilog failed or warned: {(compiled.stdout + compiled.stderr).strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed: {ran.stderr.strip()}")
    return rtl_table(ran.stdout, cycles, 2 if gain_word is None else 4)


def spread_run(fit, entry, words, mod_bits):
    point = entry["point"]
    band, vctrl = entry["band"], entry["vctrl"]
    division_ratios = agreement.ratios(point.nint, mod_bits, mod_bits.size)
    model = LoopModel(fit, band, vctrl, point.icp, ref_start=division_ratios[0] / point.frequency,
                      trim=entry.get("trim"))
    for ratio in division_ratios:
        model.next_fb_edge(ratio)
    return model


def midway(fit, target):
    """The fit with every band scaled so that target falls midway between two band centres:
    the two that straddle it, or the two at the end of the bank that it lies beyond."""
    centres = np.array([fit.frequency(band, fit.vmid) for band in range(BANDS)])
    if np.any(np.diff(centres) >= 0):
        raise BenchError("the band centres do not fall from band 0")
    above = np.flatnonzero(centres >= target)
    upper = min(int(above[-1]), BANDS - 2) if above.size else 0
    if above.size in (0, BANDS):
        print(f"{target / 1e9:.4f} GHz lies beyond the band centres, so the ring is scaled to "
              f"put it midway between bands {upper} and {upper + 1}", file=sys.stderr)
    scale = target / ((centres[upper] + centres[upper + 1]) / 2)
    return dataclasses.replace(fit, band_hz=fit.band_hz * scale,
                               source=fit.source + f", scaled by {scale:.5f}")


def margins_of_loop(fit, plan):
    """(name, crossover, sampled phase margin) of every point that its band reaches, at the
    pump gain of the table's slope at zero error."""
    rows = []
    for name, entry in plan.items():
        point, band = entry["point"], entry["band"]
        v = solve_vctrl(fit, band, point.frequency)
        if v is None:
            continue
        crossover, pm = loop_at(fit, band, v, point).phase_margin()
        rows.append((name, crossover, pm))
    return rows


def unstable_points(rows):
    """The rows of (name, crossover, phase margin) with no more than UNSTABLE_MARGIN, least
    margin first."""
    if not rows:
        raise BenchError("no loop point to judge for stability")
    for row in rows:
        if len(row) != 3 or not all(isinstance(value, float) and math.isfinite(value)
                                    for value in row[1:]):
            raise BenchError(f"loop point {row!r} has no finite crossover and phase margin")
    return sorted((row for row in rows if row[2] <= UNSTABLE_MARGIN),
                  key=lambda row: (row[2], row[0]))


def stop_unstable(unstable, count):
    """Prints the margin of a loop that cannot hold lock. The bench stops after it."""
    print(f"the sampled loop has no positive phase margin at {len(unstable)} of {count} points, "
          "so it cannot hold lock there; the bench stops before the drift run, the kicks, the "
          "noise deck, the seeds and the cold starts", file=sys.stderr)
    for name, crossover, pm in unstable:
        print(f"  {name}: crossover {crossover / 1e6:.2f} MHz, PM sampled {pm:.2f} deg",
              file=sys.stderr)
    print("phase_margin_deg is the least margin of the nominal netlist, before the drift and the "
          "seeds; an unstable loop has no closed-loop bandwidth, so the bandwidths and the other "
          "figures are not printed", file=sys.stderr)
    ngspice.figure("phase_margin_deg", unstable[0][2])


def model_bench():
    corner = ngspice.Corner()
    folder = corner.folder
    ledger = Ledger()
    source = f"signoff sim signoff/bamspreadclock.toml model --corner {corner.name}, schematic"
    print(f"model bench at {corner.name}; random jitter and phase noise are an {ESTIMATE}",
          file=sys.stderr)

    # STABILITY
    # The sampled loop needs neither the drift, the noise deck's bias filter nor the spread run,
    # so a loop that cannot lock stops the bench once the pump is measured.
    def cannot_lock(fit, plan):
        with ledger.part("fit and loop"):
            margins = margins_of_loop(fit, plan)
            unstable = unstable_points(margins)
        if unstable:
            stop_unstable(unstable, len(margins))
            return True
        print(f"least sampled phase margin before the drift and the seeds "
              f"{min(row[2] for row in margins):.2f} deg over {len(margins)} points",
              file=sys.stderr)
        return False

    fitted = block_fit(corner, folder, ledger, source, stop=cannot_lock)
    if fitted is None:
        ledger.report(folder)
        return 0
    provisional, plan, first, dc = fitted

    # LEVEL SOURCE AND THE PUMP'S TRIM
    # The hold level, dV and tau_cal come from the level source, and the trim's transfer from
    # the pump's table at the spread channel's code.
    levels = level_source_run(corner, folder / "levels", ledger)
    table_code = plan[TABLE_POINT]["point"].icp
    codes = sorted({entry["point"].icp for entry in plan.values()})
    nominal_pump = pump_trims(corner, folder / "pump" / "codes", ledger, codes, table_code,
                              table=NOMINAL_TABLE)
    transfer = measured_trim(nominal_pump["table"])
    provisional = dataclasses.replace(provisional, vmid=levels["mid"], delta_v=levels["delta_v"],
                                      tau_cal=levels["tau"], trim_ratio=transfer,
                                      trim_fit=calibration.BASE)
    print(f"pump at code {table_code}: t(c) over (40 + c)/80 " + ", ".join(
        f"{transfer[code] / calibration.trim_share(code):.4f} at {code}"
        for code in (0, 4, 20, 60, 100, 127)) + f"; ical {nominal_pump['ical'] * 1e6:.3f} uA",
        file=sys.stderr)

    # NOMINAL COUNTS AND CODES
    nominal_levels = (levels["low"], levels["mid"], levels["high"])
    nominal_ring = calibration.SeedRing(provisional)
    with ledger.part("calibration"):
        counted = netlist_points(provisional, plan, first, nominal_ring, nominal_levels,
                                 own_bands=False)
        results, constants = rtl.trim_codes(trim_cases(counted), folder / "trim" / "nominal")
        apply_codes(counted, results)
    print("gain_trim's constants: " + ", ".join(f"K_{kind} {value}"
                                                 for kind, value in constants.items()),
          file=sys.stderr)
    for row in counted:
        plan[row["name"]]["trim"] = row["codes"][0]

    # The fit before the bias filter's time constant is known sets every channel's vctrl.
    with ledger.part("fit and loop"):
        reachable = []
        for name in NOISE_CHANNELS:
            entry = plan[name]
            entry["vctrl"] = solve_vctrl(provisional, entry["band"], entry["frequency"])
            if entry["vctrl"] is None:
                print(f"{name}: band {entry['band']} does not reach {entry['frequency'] / 1e9:.4f} "
                      "GHz inside the control window, so its noise is not run", file=sys.stderr)
            else:
                reachable.append(name)

    # The fractional points take the pump gain over the errors that the spread run visits, at
    # the spread channel's own trim. The run starts with the ring settled, so the bias filter's
    # time constant does not enter it.
    swept_run = visited = None
    if plan[TABLE_POINT].get("vctrl") is None:
        print(f"{TABLE_POINT} is not reached, so the spread run is not made and the fractional "
              "points take the pump gain at zero error", file=sys.stderr)
    else:
        swept_run = spread_model(folder, ledger, provisional, plan[TABLE_POINT])
        visited = swept_run[2]
    with ledger.part("fit and loop"):
        _, failed = figures_of_loop(provisional, plan, visited)

    # NOMINAL NETLIST, BEFORE AND AFTER THE TRIM
    with ledger.part("calibration"):
        nominal_rows = netlist_points(provisional, plan, first, nominal_ring, nominal_levels,
                                      visited, own_bands=False)
        for row, done in zip(nominal_rows, counted):
            row.update(codes=done["codes"], limits=done["limits"], seed=None)
        scale_rows(nominal_rows, nominal_pump, nominal_pump, table_code)
        family = None if failed else corner_family(provisional, nominal_rows)
    if family is not None:
        print("nominal netlist, each point at its band, its lock and its own count pairs over the "
              "windows' phases:", file=sys.stderr)
        print_nominal_points(nominal_rows, family)
        nominal_found = extremes(nominal_rows, family)
        print("  " + describe_extremes("before the trim",
                                        extremes(nominal_rows, family, after=False)),
              file=sys.stderr)
        print("  " + describe_extremes("after the trim", nominal_found), file=sys.stderr)
        for row in nominal_rows:
            entry = plan[row["name"]]
            entry.update(vctrl=row["vctrl"], trim=row["codes"][0],
                         loop=dataclasses.replace(entry["loop"], gain=row["trimmed_gain"]))
        if stopped_early(nominal_found, calibrated_limits()):
            ledger.report(folder)
            return 0

    isf = waves = None
    kicked = ISF_CHANNEL if ISF_CHANNEL in reachable else (reachable[0] if reachable else None)
    if kicked:
        isf, waves = kick_pass(corner, folder / "ring", ledger, plan, reachable, kicked)
    noise_folder = folder / "noise"
    noise_channels = {name: dict(channel, icp=plan[name]["point"].icp, trim=plan[name]["trim"])
                      for name, channel in (waves or {}).items()}
    noise_index = noise_deck(corner, noise_folder, ledger, noise_channels, kicked,
                             dc["bias_nodes"])

    with ledger.part("fit and loop"):
        frequency, (node_bias,) = blocks.read_wrdata(noise_folder / "ac_bias_node.txt", 1)
        tau_open = single_pole(frequency, node_bias)
        fit = dataclasses.replace(provisional, bias_tau_open=tau_open)
        fit.to_json(folder / "fit.json")
        print(f"fit written to {folder / 'fit.json'}; ring bias filter {tau_open * 1e6:.2f} us",
              file=sys.stderr)

    # SEEDS
    # The phase margin and bandwidths need every point of every seed.
    under_seeds = None
    if failed:
        print("the mismatch seeds are not run, since phase margin and bandwidth are not printed",
              file=sys.stderr)
    else:
        seed_rows, seed_data = seed_runs(corner, folder / "mismatch", ledger, fit, plan, first,
                                         levels, nominal_pump, codes, table_code, visited)
        all_rows = nominal_rows + seed_rows
        with ledger.part("calibration"):
            unsolved = [row for row in seed_rows if row["vctrl"] is None]
            if unsolved:
                print("phase margin and bandwidth are not printed: " + "; ".join(
                    f"seed {row['seed']} {row['name']} on band {row['band']}"
                    for row in unsolved[:6]) + f" ({len(unsolved)} in all) lie outside the "
                    "control window", file=sys.stderr)
            else:
                before = extremes(all_rows, family, after=False)
                after = extremes(all_rows, family)
                print("nominal netlist and 20 seeds, every point:", file=sys.stderr)
                print("  " + describe_extremes("before the trim", before), file=sys.stderr)
                print("  " + describe_extremes("after the trim", after), file=sys.stderr)
                used = [code for row in all_rows for code in row["codes"]]
                differences = [d for row in all_rows for d in row["d"]]
                print(f"  codes {min(used)} to {max(used)}, D {min(differences)} to "
                      f"{max(differences)}, {sum(any(row['limits']) for row in all_rows)} points "
                      "clamped", file=sys.stderr)
                under_seeds = judged_figures(after)
            write_calibration(folder / "calibration.json", levels, nominal_pump, seed_data,
                              all_rows, constants)

    with ledger.part("noise and jitter"):
        ring = {}
        devices = {}
        for name, channel in (waves or {}).items():
            f, rates, gain, devices[name] = ring_rates(noise_folder, noise_index[name], channel,
                                                       isf, name == kicked)
            ring[name] = (f, rates)
            if gain is not None:
                tuning = fit.kvco(channel["band"], channel["vctrl"])
                print(f"  {name}: ring gain from the ISF and the control's transfer "
                      f"{gain / 1e9:.3f} GHz/V, from the tuning curve {tuning / 1e9:.3f} GHz/V",
                      file=sys.stderr)
        grid = np.geomspace(noise.BAND[0], noise.BAND[1], INTEGRATION_POINTS)
        jitters, spectra = {}, {}
        duty = fit.reset_width * F_REF
        for nint in channels.INTEGER_RATIOS:
            name = f"integer {nint}"
            entry = plan[name]
            if "loop" not in entry or name not in ring:
                continue
            pump = pump_rates(noise_folder, noise_index[name], duty)
            closed, free = closed_loop_jitter(fit, entry, ring[name], pump, grid)
            by_group = {group: noise.rms_jitter(grid, density) for group, density in closed.items()}
            total = noise.rms_jitter(grid, sum(closed.values()))
            jitters[name] = total
            spectra[name] = (closed, free, entry["frequency"])
            parts = ", ".join(f"{group} {value * 1e12:.3f}" for group, value in sorted(by_group.items()))
            print(f"  {name}: {total * 1e12:.3f} ps rms ({parts} ps)", file=sys.stderr)
        if jitters:
            worst = max(jitters, key=jitters.get)
            f, _ = ring[worst]
            closed, _ = closed_loop_jitter(fit, plan[worst], (f, devices[worst]), (f, {}), grid)
            ranked = top_devices({device: noise.rms_jitter(grid, density)
                                  for device, density in closed.items()})
            print(f"  largest ring sources at {worst}: " + ", ".join(
                f"{device} {value * 1e12:.2f} ps" for device, value in ranked), file=sys.stderr)

    spread_pct = jitter_spread = cancelled = None
    entry = plan[TABLE_POINT]
    if "loop" not in entry or TABLE_POINT not in ring or swept_run is None:
        print(f"{TABLE_POINT} has no loop, so the spread figures are not printed", file=sys.stderr)
    else:
        spread_pct, jitter_spread, random_spread = spread_figures(
            ledger, fit, entry, ring, noise_folder, noise_index[TABLE_POINT], grid, spectra,
            swept_run)
        cancelled = cancel_figures(corner, folder, ledger, fit, entry, swept_run, random_spread,
                                   spectra, grid)
    if spectra:
        write_spectra(folder / "phase_noise.csv", spectra, jitters)

    with ledger.part("cold start and mode switches"):
        starts, switches = rtl_runs(fit, folder / "rtl")
    lock_time, lock_reason = lock_time_of(starts)
    slips, slip_reason = switch_slips_of(switches)

    # FIGURES
    print("reference, detector and divider noise are left out of the jitter", file=sys.stderr)
    if len(jitters) == len(channels.INTEGER_RATIOS):
        worst = max(jitters, key=jitters.get)
        print(f"jitter_integer_ps is {worst}, an {ESTIMATE}", file=sys.stderr)
        ngspice.figure("jitter_integer_ps", jitters[worst] * 1e12)
    else:
        print("jitter_integer_ps is not printed: an integer channel has no loop", file=sys.stderr)
    if jitter_spread is not None:
        ngspice.figure("jitter_spread_ps", jitter_spread * 1e12)
    if cancelled is not None:
        worst_name, worst_jitter = cancel.worst(cancelled)
        print(f"jitter_spread_cancelled_ps is the worse DAC transfer, {worst_name}, of "
              + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in cancelled.items())
            + f"; its random part is an {ESTIMATE}, without the DAC's own device noise",
            file=sys.stderr)
        ngspice.figure("jitter_spread_cancelled_ps", worst_jitter * 1e12)
    if failed:
        print(f"phase margin and bandwidth are not printed: {len(failed)} points lie outside "
              "their band's control window", file=sys.stderr)
    elif under_seeds is not None:
        print("phase margin and bandwidths are the calibrated loop's, the worst of every point "
              "of the nominal netlist and of the 20 seeds, each at its own count pairs' codes",
              file=sys.stderr)
        print_calibrated(under_seeds)
    if spread_pct is not None:
        ngspice.figure("spread_pct", spread_pct)
    if lock_time is None:
        print(f"lock_time_us is not printed: {lock_reason}", file=sys.stderr)
    else:
        ngspice.figure("lock_time_us", lock_time * 1e6)
    if slips is None:
        print(f"mode_switch_slips is not printed: {slip_reason}", file=sys.stderr)
    else:
        ngspice.figure("mode_switch_slips", slips)
    ledger.report(folder)
    return 0


def spread_model(folder, ledger, fit, entry):
    """The event model through the RTL's own bits at 3.875 GHz: one triangle after a stretch
    of fixed fraction. Returns the fraction words, the model, the lowest and highest e_k over
    the triangle, and the mod bits."""
    with ledger.part("spread run"):
        cycles = SPREAD_AT + TRIANGLE + SPREAD_TAIL
        words, mod_bits = rtl_bits(folder, SPREAD_NINT, SPREAD_FRACTION, SPREAD_AT, cycles)
        model = spread_run(fit, entry, words, mod_bits)
        _, e_k = model.phase_errors()
        if e_k.size <= SPREAD_AT + TRIANGLE + 1:
            raise BenchError("the spread run ended before a whole triangle")
        swept = e_k[SPREAD_AT:SPREAD_AT + TRIANGLE + 1]
    return words, model, (float(np.min(swept)), float(np.max(swept))), mod_bits


def triangle_record(model):
    """Reference edges and output cycles over the triangle of a spread run."""
    refs = np.array(model.ref_edges)
    out_cycles = np.array(model.cycles_at_ref)
    last_ref = SPREAD_AT + TRIANGLE + 1
    if out_cycles.size <= last_ref:
        raise BenchError("the spread run ended before a whole triangle")
    record = slice(SPREAD_AT, last_ref + 1)
    return refs[record], out_cycles[record]


def quantization_error(model, words, entry):
    """Timing error (s) over the triangle with the profile removed, its profile lag, and its rms
    in the jitter band."""
    _, out_cycles = triangle_record(model)
    error, lag = spread.profile_removed_error(out_cycles, words, SPREAD_AT, SPREAD_NINT,
                                              entry["frequency"])
    return error, lag, spread.band_rms(error, F_REF)


def spread_figures(ledger, fit, entry, ring, noise_folder, noise_index, grid, spectra, swept_run):
    """Down-spread and spread-mode jitter at 3.875 GHz from spread_model's run, and the random
    part of that jitter."""
    words, model = swept_run[:2]
    with ledger.part("spread run"):
        first_ref = SPREAD_AT
        last_ref = first_ref + TRIANGLE + 1
        refs, out_cycles = triangle_record(model)
        frequency_out = np.diff(out_cycles) / np.diff(refs)
        middles = (refs[1:] + refs[:-1]) / 2
        spread_pct = spread.spread_percent(middles, frequency_out, TRIANGLE * PERIOD)
        _, lag, quantization = quantization_error(model, words, entry)
        _, e_k = model.phase_errors()
        mean_error = float(np.mean(np.abs(e_k[first_ref:last_ref])))

    with ledger.part("noise and jitter"):
        key = TABLE_POINT
        duty = min(1.0, (fit.reset_width + mean_error) * F_REF)
        pump = pump_rates(noise_folder, noise_index, duty)
        closed, free = closed_loop_jitter(fit, entry, ring[key], pump, grid)
        random_spread = noise.rms_jitter(grid, sum(closed.values()))
        spectra[key] = (closed, free, entry["frequency"])
        jitter_spread = math.sqrt(quantization ** 2 + random_spread ** 2)
        print(f"  spread at 3.875 GHz: quantization and loop {quantization * 1e12:.3f} ps (profile "
              f"lag {lag} cycles), random {random_spread * 1e12:.3f} ps with the pump on "
              f"{100 * duty:.2f} % of a cycle", file=sys.stderr)
    return spread_pct, jitter_spread, random_spread


# CANCELLATION

def dac_transfers(corner, folder, ledger, vctrl):
    """The DAC's transfer at the corner from the qdac decks with the control at vctrl: the
    nominal netlist and the mismatch seed of worst INL, by name, with the INL of each (LSB)."""
    with ledger.part("qdac transfer"):
        measured = qdac.transfer(folder, corner.header, corner.netlist, corner.vdd, vctrl=vctrl)
        transfers, inl = {}, {}
        for legs in measured:
            name = "nominal" if legs.seed is None else f"seed {legs.seed}"
            codes, charges = qdac.code_charges(legs)
            transfers[name] = cancel.from_words(codes, charges, name)
            inl[name] = qdac.linearity(codes, charges).inl_lsb
    seeds = [name for name in transfers if name != "nominal"]
    if not seeds or "nominal" not in transfers:
        raise BenchError("the qdac decks gave no nominal netlist or no seed")
    worst = seeds[qdac.worst_index([inl[name] for name in seeds])]
    print(f"  qdac at vctrl {vctrl:.4f} V: INL {inl['nominal']:.3f} LSB on the nominal netlist, "
          f"worst of {len(seeds)} seeds {inl[worst]:.3f} LSB at {worst}", file=sys.stderr)
    return {"nominal": transfers["nominal"], worst: transfers[worst]}, inl


def cancel_gain(fit, entry, transfer, visited):
    """The pump's charge a ring period of phase error (the chord of its table over the errors
    the spread run visits), the gain at which the DAC cancels it, and that gain's word."""
    point = entry["point"]
    pump = fit.average_charge_gain(point.icp, entry["vctrl"], *visited) / entry["frequency"]
    gain = cancel.cancelling_gain(pump, transfer.per_period())
    return pump, gain, cancel.gain_word(gain)


def cancelled_run(fit, entry, mod_bits, charges, shift):
    """spread_run with the DAC, the charge of the code printed at fb edge j going to the
    reference cycle that fb edge meets, plus shift."""
    point = entry["point"]
    division_ratios = agreement.ratios(point.nint, mod_bits, mod_bits.size,
                                       latency=DIVIDER_LATENCY)
    model = LoopModel(fit, entry["band"], entry["vctrl"], point.icp,
                      ref_start=division_ratios[0] / point.frequency,
                      dac=cancel.DacSequence(charges, FIRST_EDGE_CYCLE + shift),
                      trim=entry.get("trim"))
    for ratio in division_ratios:
        model.next_fb_edge(ratio)
    return model


def sensed_steps(model, shift, parity):
    """vctrl step (V) across the sense window of the code printed at each fb cycle of the
    triangle of the given parity: fall n - 1 to fall n of the reference cycle n that the code
    fires in. Returns the cycles and the steps."""
    falls = np.array(model.vctrl_at_falls)
    lines = np.arange(SPREAD_AT + parity, SPREAD_AT + TRIANGLE, 2)
    cycles = lines + FIRST_EDGE_CYCLE + shift
    if cycles[0] < 1 or cycles[-1] >= falls.size:
        raise BenchError(f"the run recorded {falls.size} falling edges, too few for the triangle")
    return lines, falls[cycles] - falls[cycles - 1]


def calibrate(fit, entry, folder, tables, transfer, cancelled, signs, shift, parity, noise):
    """The word at which the sign-sign LMS settles when it senses the fb cycles of a parity, by
    the line through the vctrl steps with the DAC off and at the last word run, from the
    cancelling word on, until the line gives a word already run. cancelled maps word 0 and
    each word run to its model and grows with each run, and tables holds the RTL's tables by
    word. Returns the gain (in words), the word and the runs it took.

    Two runs a word or two apart do not give the line, because the shaped codes of the two
    differ by more than the gain between them. With the DAC off the line spans the whole
    step and holds the answer within a word at tt.
    """
    off, cancelling = list(cancelled)[:2]
    lines, off_steps = sensed_steps(cancelled[off], shift, parity)
    visited = [cancelling]
    for _ in range(CALIBRATION_RUNS):
        steps = {off: off_steps, visited[-1]: sensed_steps(cancelled[visited[-1]], shift, parity)[1]}
        gain, word = cancel.calibrated_gain(signs[lines], steps, noise)
        if word in visited:
            return gain, word, len(visited) - 1
        if word not in cancelled:
            if word not in tables:
                tables[word] = cancelled_table(folder, word, signs)
            table = tables[word]
            charges = transfer.charges(table[2], table[3])
            cancelled[word] = cancelled_run(fit, entry, table[1], charges, shift)
        visited.append(word)
    raise BenchError(f"the calibrated word moved through {visited} without settling")


def cancelled_table(folder, word, signs):
    """The RTL's words, bits, signs and codes at a frozen gain word, with each code's sign
    checked against s~ from the words and bits."""
    cycles = SPREAD_AT + TRIANGLE + SPREAD_TAIL
    table = rtl_bits(folder / "cancel", SPREAD_NINT, SPREAD_FRACTION, SPREAD_AT, cycles,
                     gain_word=word)
    if signs is not None and not np.array_equal(
            cancel.code_signs(table[0], table[1], table[2], table[3]), signs):
        raise BenchError(f"sgn(s~) at word {word} differs from that of the first word")
    return table


def cancel_figures(corner, folder, ledger, fit, entry, swept_run, random_spread, spectra, grid):
    """Spread-mode jitter at 3.875 GHz with the DAC at each transfer's own cancelling gain and at
    the gain the sign-sign LMS settles to, on the RTL's codes at each gain, the pairing fixed by
    least residual at the nominal transfer and the cancelling gain. Returns the jitter at the
    calibrated gain by transfer and sensed parity."""
    words, uncancelled, visited, mod_bits = swept_run
    with ledger.part("comparator noise"):
        sensed = sense_noise.input_noise(corner, folder / "sense_noise")
    print("  " + sense_noise.describe(sensed), file=sys.stderr)
    noise = sensed.sigma
    jitters, rows, presets, errors, tables = {}, [], [], {}, {}
    shift = signs = None
    transfers, inl = dac_transfers(corner, folder / "qdac", ledger, entry["vctrl"])
    for name, transfer in transfers.items():
        with ledger.part("cancelled spread run"):
            pump, gain, word = cancel_gain(fit, entry, transfer, visited)
            if word not in tables:
                tables[word] = cancelled_table(folder, word, signs)
            table = tables[word]
            if not (np.array_equal(table[0], words) and np.array_equal(table[1], mod_bits)):
                raise BenchError("the fraction words or mod bits with the cancel logic differ "
                                 "from those of the spread run")
            if signs is None:
                signs = cancel.code_signs(*table)
            charges = transfer.charges(table[2], table[3])
            if shift is None:
                residuals, runs = {}, {}
                for trial in cancel.SHIFTS:
                    runs[trial] = cancelled_run(fit, entry, table[1], charges, trial)
                    residuals[trial] = quantization_error(runs[trial], words, entry)[2]
                shift, _ = cancel.least_residual(residuals)
                print("  pairing of code and division by least residual: " + ", ".join(
                    f"shift {trial:+d} {value * 1e12:.3f} ps" for trial, value in
                    residuals.items()) + f"; shift {shift:+d} taken", file=sys.stderr)
                model = runs[shift]
            else:
                model = cancelled_run(fit, entry, table[1], charges, shift)
        with ledger.part("calibrated spread run"):
            cancelled = {0: uncancelled, word: model}
            for parity, sensed in enumerate(PARITIES):
                calibrated, used, extra = calibrate(fit, entry, folder, tables, transfer,
                                                   cancelled, signs, shift, parity, noise)
                lines, steps = sensed_steps(cancelled[used], shift, parity)
                drift = cancel.balance(signs[lines], steps, noise)
                key = f"{name}, {sensed} cycles sensed"
                error, lag, quantization = quantization_error(cancelled[used], words, entry)
                jitters[key] = math.sqrt(quantization ** 2 + random_spread ** 2)
                errors[key] = error
                rows.append((key, calibrated / cancel.GAIN_ONE, used, used / word, drift, extra,
                             lag, quantization, jitters[key]))
        error, lag, quantization = quantization_error(model, words, entry)
        preset = math.sqrt(quantization ** 2 + random_spread ** 2)
        presets.append((name, inl[name], transfer.per_period(), pump, gain, word, lag,
                        quantization, preset))
    print("  at the cancelling gain", file=sys.stderr)
    print("  transfer of the DAC  INL (LSB)  16 codes (fC)  pump (fC/period)  gain    G  "
          "profile lag  quantization (ps)  jitter (ps)", file=sys.stderr)
    for name, lsb, dac, pump, gain, word, lag, quantization, jitter in presets:
        print(f"  {name:19s}  {lsb:9.3f}  {dac * 1e15:13.4f}  {pump * 1e15:16.4f}  {gain:.4f}  "
              f"{word:3d}  {lag:11d}  {quantization * 1e12:17.3f}  {jitter * 1e12:11.3f}",
              file=sys.stderr)
    print(f"  at the calibrated gain, where the sign-sign LMS balances with the comparator's "
          f"noise of {noise * 1e6:.0f} uV rms (the qsense noise deck); the RTL of model_dsm senses the "
          f"{PARITIES[RTL_PARITY]} cycles", file=sys.stderr)
    print("  transfer and sensed cycles           gain    G  against the cancelling G  "
          "drift at G  runs  profile lag  quantization (ps)  jitter (ps)", file=sys.stderr)
    for name, gain, word, ratio, drift, extra, lag, quantization, jitter in rows:
        print(f"  {name:35s}  {gain:.4f}  {word:3d}  {ratio:24.3f}  {drift:+10.4f}  {extra:4d}  "
              f"{lag:11d}  {quantization * 1e12:17.3f}  {jitter * 1e12:11.3f}", file=sys.stderr)

    with ledger.part("calibrated spread run at the trim's ends"):
        ends = trim_end_words(fit, entry, folder, tables, transfers["nominal"], signs, shift,
                              noise, swept_run)
    own = next(row for row in rows if row[0] == f"nominal, {PARITIES[RTL_PARITY]} cycles sensed")
    print(f"  LMS gain word with the nominal DAC transfer, {PARITIES[RTL_PARITY]} cycles sensed, "
          f"the DAC's unit following the pump's trim: G {own[2]} at the channel's code "
          f"{entry['trim']}, " + ", ".join(f"G {word} ({gain:.4f}) at code {code}"
                                         for code, (gain, word) in ends.items()), file=sys.stderr)

    worst_name, _ = cancel.worst(jitters)
    closed, free, f_out = spectra[TABLE_POINT]
    residual = spread.band_density(errors[worst_name], F_REF, grid)
    spectra[CANCELLED_POINT] = ({**closed, "quantization": residual}, free, f_out)
    return jitters


def trim_end_words(fit, entry, folder, tables, transfer, signs, shift, noise, swept_run,
                   codes=TRIM_ENDS):
    """The gain (in words) and word at which the sign-sign LMS settles with the loop at each of
    the trim codes, on the spread channel, sensing the RTL's parity. The DAC's unit follows the
    pump's measured trim, as the event model scales both."""
    words, _, visited, mod_bits = swept_run
    found = {}
    for code in codes:
        at_code = dict(entry, trim=code)
        uncancelled = spread_run(fit, at_code, words, mod_bits)
        _, _, word = cancel_gain(fit, at_code, transfer, visited)
        if word not in tables:
            tables[word] = cancelled_table(folder, word, signs)
        table = tables[word]
        charges = transfer.charges(table[2], table[3])
        cancelled = {0: uncancelled, word: cancelled_run(fit, at_code, table[1], charges, shift)}
        gain, used, _ = calibrate(fit, at_code, folder, tables, transfer, cancelled, signs, shift,
                                  RTL_PARITY, noise)
        found[code] = (gain / cancel.GAIN_ONE, used)
    return found


def rtl_runs(fit, folder):
    """Cold starts of every integer channel and of 3.875 GHz with spread, then the mode
    switches of each pair in SWITCH_PAIRS on the fit scaled to put the pair's search target
    midway between two band centres. All run in one simulation, each from its own power-up,
    which saves the simulator's start-up of each."""
    frac = SPREAD_FRACTION / (1 << 20)
    starts = {f"integer {nint}": rtl.cold_start_job(fit, nint) for nint in channels.INTEGER_RATIOS}
    starts[f"spread {SPREAD_NINT + frac:g}"] = rtl.cold_start_job(fit, SPREAD_NINT, frac=frac,
                                                                   spread=True)
    switches = {}
    for nint in SWITCH_PAIRS:
        # Spread on and off is one case, so it runs with the first pair only.
        target = (nint + SWITCH_FRACTION / 2) * F_REF
        switches[f"pair {nint} and {nint + SWITCH_FRACTION:g}"] = rtl.mode_switch_job(
            midway(fit, target), nint, SWITCH_FRACTION, spread_nint=SPREAD_NINT,
            spread_frac=frac, spread_on_off=nint == SWITCH_PAIRS[0])
    results = rtl.run_jobs(folder, [*starts.values(), *switches.values()])
    starts = dict(zip(starts, results[:len(starts)]))
    switches = dict(zip(switches, results[len(starts):]))
    for name, result in starts.items():
        print(f"  cold start {name}: {describe_start(result)}", file=sys.stderr)
    for name, result in switches.items():
        print(f"  mode switch {name}: {describe_switch(result)}", file=sys.stderr)
    return starts, switches


def _microseconds(value):
    return "none" if value is None else f"{value * 1e6:.3f} us"


def describe_start(result):
    calibration_run = result.get("calibration") or {}
    return (f"band {result.get('band')}, search from "
            f"{_microseconds(result.get('search_start_s'))}, calibration from "
            f"{_microseconds(result.get('calibration_start_s'))}, trim {result.get('trim')} "
            f"(D {calibration_run.get('difference')}), release "
            f"{_microseconds(result.get('release_s'))}, "
            f"settled {_microseconds(result.get('settle_time_s'))}, lock "
            f"{_microseconds(result.get('lock_asserted_s'))}, cal_fail {result.get('cal_fail')}, "
            f"{result.get('slips')} slips, {result.get('cpu_s', 0.0):.1f} s CPU")


def describe_switch(result):
    parts = []
    for leg in ("spread_on_off", "integer_spread"):
        if leg in result and result[leg] is None:
            parts.append(f"{leg.replace('_', ' ')} not run")
            continue
        run = result.get(leg) or {}
        error = run.get("max_error_s")
        parts.append(f"{leg.replace('_', ' ')} {run.get('slips')} slips, lost lock "
                     f"{run.get('lost_lock')}, new search {run.get('new_searches')}, largest error "
                     + ("none" if error is None else f"{error * 1e12:.0f} ps"))
    return "; ".join(parts) + f", {result.get('cpu_s', 0.0):.1f} s CPU"


def lock_time_of(starts):
    """Longest cold start (s) from reset release to settled and lock asserted, or None and the
    reason where a start did not get there."""
    if not starts:
        raise BenchError("no cold start was run")
    missed = []
    times = {}
    for name, result in starts.items():
        if not isinstance(result, dict) or "lock_time_s" not in result:
            raise BenchError(f"cold start {name} returned no lock time")
        value = result["lock_time_s"]
        if value is None or result.get("cal_fail"):
            missed.append(f"{name} did not lock and settle (state {result.get('state')}, "
                          f"cal_fail {result.get('cal_fail')})")
            continue
        value = float(value)
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"cold start {name} gave a lock time of {value!r} s")
        times[name] = value
    if missed:
        return None, "; ".join(missed)
    worst = max(times, key=times.get)
    print(f"lock_time_us is the cold start at {worst}", file=sys.stderr)
    return times[worst], None


def switch_slips_of(switches):
    """Slips over every mode switch, or None and the reason where a switch was not made as
    defined: locked first, every ramp arrived, lock held and no new band search. Every pair
    holds a ramp run, and spread on and off may be None in all pairs but one."""
    if not switches:
        raise BenchError("no mode switch was run")
    total, missed, on_off_runs = 0, [], 0
    for name, result in switches.items():
        if not isinstance(result, dict) or "spread_on_off" not in result:
            raise BenchError(f"mode switch {name} returned no spread_on_off entry")
        legs = {leg: result.get(leg) for leg in ("spread_on_off", "integer_spread")}
        if legs["spread_on_off"] is None:
            del legs["spread_on_off"]
        else:
            on_off_runs += 1
        for leg, run in legs.items():
            if not isinstance(run, dict) or "locked" not in run:
                raise BenchError(f"mode switch {name} returned no {leg} run")
            if not run["locked"]:
                missed.append(f"{name}: the {leg.replace('_', ' ')} run never locked")
                continue
            if not isinstance(run.get("slips"), int) or run["slips"] < 0:
                raise BenchError(f"mode switch {name}, {leg}: slips {run.get('slips')!r}")
            if run.get("new_searches"):
                missed.append(f"{name}: the {leg.replace('_', ' ')} run searched again")
            if run.get("lost_lock"):
                missed.append(f"{name}: the {leg.replace('_', ' ')} run lost lock")
            if leg == "integer_spread":
                if not run.get("legs"):
                    raise BenchError(f"mode switch {name} ran no ramp")
                if not all(part.get("arrived") for part in run["legs"]):
                    missed.append(f"{name}: a ramp did not arrive")
            total += run["slips"]
    if not on_off_runs:
        raise BenchError("no mode switch ran spread on and off")
    if missed:
        return None, "; ".join(missed)
    return total, None


def write_spectra(path, spectra, jitters):
    """Phase noise by source of the worst integer channel, of the spread channel and of the
    spread channel with the DAC."""
    names = ([max(jitters, key=jitters.get)] if jitters else []) + [
        name for name in (TABLE_POINT, CANCELLED_POINT) if name in spectra]
    rows = {}
    for name in names:
        closed, free, f_out = spectra[name]
        for group, density in closed.items():
            rows[f"{name}: {group}"] = noise.phase_noise_dbc(density, f_out)
        rows[f"{name}: total"] = noise.phase_noise_dbc(sum(closed.values()), f_out)
        rows[f"{name}: free-running ring"] = noise.phase_noise_dbc(free.get("ring", 0.0), f_out)
    grid = np.geomspace(noise.BAND[0], noise.BAND[1], INTEGRATION_POINTS)
    header = "frequency_hz," + ",".join(rows)
    table = np.column_stack([grid] + [np.broadcast_to(values, grid.shape) for values in rows.values()])
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6g")


# LOOP BENCH

def field(record, name):
    if isinstance(record, dict):
        if name not in record:
            raise BenchError(f"the loop run has no {name}")
        return record[name]
    if not hasattr(record, name):
        raise BenchError(f"the loop run has no {name}")
    return getattr(record, name)


def ring_settling(times, hz):
    """Settled frequency, gap and time constant of a ring whose frequency follows
    f(t) = f_settled (1 - gap exp(-t / tau)); gap 0 and tau None where it does not move."""
    from scipy import optimize
    times = np.asarray(times, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if times.ndim != 1 or times.shape != hz.shape or times.size < 4:
        raise BenchError("the ring's drift needs four or more windows with one frequency each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(hz)) and np.all(hz > 0)):
        raise BenchError("the ring's drift holds a value that is not finite and positive")
    if np.any(np.diff(times) <= 0):
        raise BenchError("the ring's drift windows are not in time order")
    if np.ptp(hz) < DRIFT_FLOOR * np.mean(hz):
        return float(np.mean(hz)), 0.0, None
    span = times[-1] - times[0]

    def curve(t, settled, gap, tau):
        return settled * (1 - gap * np.exp(-t / tau))

    guess = (hz[-1], (hz[-1] - hz[0]) / hz[-1] * 2, span)
    try:
        (settled, gap, tau), _ = optimize.curve_fit(curve, times, hz, p0=guess, maxfev=20000)
    except (RuntimeError, ValueError):
        tau = math.nan
    if not (np.isfinite(tau) and 0 < tau <= DRIFT_SLOWEST):
        tau = DRIFT_SLOWEST
        decay = np.exp(-times / tau)
        (settled, product), *_ = np.linalg.lstsq(np.column_stack((np.ones(times.size), -decay)),
                                                hz, rcond=None)
        gap = product / settled
    if not (np.isfinite(gap) and abs(gap) < 0.1 and np.isfinite(settled) and settled > 0):
        raise BenchError(f"the ring's drift fit is unusable (gap {gap:.3g}, tau {tau:.3g} s)")
    residual = hz - curve(times, settled, gap, tau)
    if np.max(np.abs(residual)) > 0.25 * np.ptp(hz) + DRIFT_FLOOR * np.mean(hz):
        raise BenchError("the ring's drift does not follow one time constant")
    return float(settled), float(gap), float(tau)


def start_error_of(record):
    """The run's start error, fb less ref of its first detector reset, as the model replays it."""
    error = np.asarray(field(record, "error"), dtype=float)
    if error.ndim != 1 or error.size == 0 or not math.isfinite(error[0]):
        raise BenchError("the loop run has no first phase error")
    return float(error[0])


def comparison(record, fit, drift, base, window=None, dac=None):
    """Model agreement of a loop run against a fit of the model bench's, with the ring's drift
    with hold low as (gap, tau), over window (s): an agreement.Comparison. Without a window it
    is the agreement window of the fit, from the run's own start and bits. dac(n) is the
    cancellation DAC's charge in reference cycle n of the run, which the model replays.

    The ring starts with the run at time 0, and the model starts agreement.LEAD before the run's
    first reference edge, so its ring share there follows the drift.
    """
    band = int(field(record, "band"))
    vctrl = float(field(record, "vctrl"))
    gap, tau = drift
    if tau:
        fit = dataclasses.replace(fit, bias_tau_open=tau)
    run_t = np.asarray(field(record, "t"), dtype=float)
    if run_t.size == 0:
        raise BenchError("the loop run has no pairs")
    bias = start_bias(gap, tau, run_t[0])
    bits = np.asarray(field(record, "mod_bits"))
    if window is None:
        window, _ = agreement_window(fit, band, vctrl, base - 4, base, bits,
                                     start_error_of(record), run_t[0], bias)
    return agreement.compare(fit, band, vctrl, base - 4, base, bits, start_error_of(record), run_t,
                             field(record, "error"), latency=fit.latency, span=window, bias=bias,
                             dac=dac)


def write_record(path, record, fit, drift, corner, source, length=None):
    """The run's start, ring points, the fit and the ring's drift, e_k and mod bits, for
    replay off line; length holds the agreement window and the run's shortest and actual end."""
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value

    gap, tau = drift
    data = {"source": source, "corner": corner.name, "vdd": corner.vdd,
            "band": int(field(record, "band")), "vctrl": float(field(record, "vctrl")),
            "points": [list(map(float, row)) for row in field(record, "points")],
            "fit": json.loads(fit.to_json()), "drift": {"gap": gap, "tau": tau},
            "start_error": start_error_of(record),
            "t": plain(np.asarray(field(record, "t"))),
            "error": plain(np.asarray(field(record, "error"))),
            "mod_bits": [int(bit) for bit in field(record, "mod_bits")],
            "dac_codes": (None if getattr(record, "dac_codes", None) is None
                          else [int(code) for code in record.dac_codes]),
            "cpu_seconds": float(getattr(record, "cpu_seconds", float("nan")))}
    if length is not None:
        data["length"] = {key: plain(value) for key, value in length.items()}
    Path(path).write_text(json.dumps(data) + "\n")


def cancel_preset(fit, entry):
    """The cancel logic's gain word preset from a fit by the model's own cancel_gain at the
    loop's channel entry, against the ideal DAC of the fit's unit (q_lsb = Iu T_ref / 16), over
    one ring period of phase error either side, about what the channel's quantization visits
    (|s~| within 0.91). Returns the word, the pump's charge a period (C) and the transfer.

    The loop bench does not run the qdac decks, whose 20 seeds the model bench's transfers take."""
    transfer = cancel.ideal_transfer(fit.i_unit, PERIOD)
    period = 1 / entry["frequency"]
    pump, _, word = cancel_gain(fit, entry, transfer, (-period, period))
    return word, pump, transfer


def recorded_dac(codes, transfer):
    """dac(n) of the model's replay: the charge of the signed code recorded in reference cycle n
    of the run, on the transfer."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.all(np.abs(codes) < cancel.CODES):
        raise BenchError(f"the run's DAC codes must be one record of codes within "
                         f"+-{cancel.CODES - 1}")
    charges = transfer.charges((codes < 0).astype(int), np.abs(codes))

    def dac(n):
        if not 0 <= n < charges.size:
            raise BenchError(f"the run recorded no DAC code for reference cycle {n}")
        return float(charges[n])
    return dac


def cosim_bits(folder, cycles):
    """The mod bit that each fb edge of the loop run launches, from the RTL's own profile and
    modulator behind the co-simulation wrapper's reset."""
    import loop as transistor_loop
    if cycles <= RESET_EDGES:
        raise BenchError(f"{cycles} fb cycles do not reach past the wrapper's reset")
    _, bits = rtl_bits(folder, transistor_loop.RATIO, transistor_loop.FRACTION, 0,
                       cycles - RESET_EDGES)
    return np.concatenate((np.zeros(RESET_EDGES, dtype=np.int64), bits))


def start_voltage(fit, band, goal, vctrl, share=1.0):
    """vctrl near vctrl at which the fitted ring, at share of its settled frequency, runs at
    goal."""
    if not (math.isfinite(goal) and goal > 0 and math.isfinite(share) and share > 0):
        raise BenchError(f"goal {goal!r} Hz or share {share!r} is unusable")
    voltage = float(vctrl)
    for _ in range(START_STEPS):
        rate = fit.frequency(band, voltage) * share
        slope = fit.kvco(band, voltage) * share
        if not slope > 0:
            raise BenchError(f"the ring's gain at {voltage:.4f} V is not positive")
        voltage += (goal - rate) / slope
    if abs(fit.frequency(band, voltage) * share / goal - 1) > 1e-6:
        raise BenchError(f"no control voltage near {vctrl:.4f} V gives {goal / 1e9:.4f} GHz")
    if abs(voltage - vctrl) > RING_GAIN_DELTA:
        raise BenchError(f"the ring with hold low reaches {goal / 1e9:.4f} GHz at {voltage:.4f} V, "
                         f"more than {RING_GAIN_DELTA * 1e3:.0f} mV from {vctrl:.4f} V on the "
                         "measured curve")
    return voltage


def loop_band_of(plan, target):
    """The band that the fit picked for the spread channel whose top the loop runs at, target
    (Hz)."""
    entry = plan.get(TABLE_POINT) if isinstance(plan, dict) else None
    if entry is None or "band" not in entry or "frequency" not in entry:
        raise BenchError(f"the fit's plan has no band for {TABLE_POINT}")
    if not (math.isfinite(target) and abs(entry["frequency"] / target - 1) < 1e-9):
        raise BenchError(f"{TABLE_POINT} runs at {entry['frequency'] / 1e9:.4f} GHz, not at the "
                         f"loop's {target / 1e9:.4f} GHz")
    band = int(entry["band"])
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} of {TABLE_POINT} is outside the bank")
    return band


def ring_points(first, fit, band):
    """(band, vctrl, frequency) of the fit's ring measurements that set the loop's start: every
    band at vmid and the curve of the loop's band, settled."""
    measured = range(BANDS) if fit.measured_bands is None else fit.measured_bands
    if band not in measured:
        raise BenchError(f"the fit has no measured curve of band {band}")
    vmid_hz = np.asarray(first["vmid_hz"], dtype=float)
    if vmid_hz.size != BANDS:
        raise BenchError(f"the first pass holds {vmid_hz.size} bands, not {BANDS}")
    vmid = fit.vdd / 2
    points = [(b, vmid, float(hz)) for b, hz in enumerate(vmid_hz)]
    points += [(band, float(v), float(hz)) for v, hz in zip(fit.vctrl, fit.band_hz[band])]
    return points


def start_bias(gap, tau, first_ref):
    """The ring's share of its settled frequency where the model starts, agreement.LEAD before
    the run's first reference edge, or None for a ring that does not drift."""
    return 1 - gap * math.exp(-(first_ref - agreement.LEAD) / tau) if tau else None


def agreement_window(fit, band, vctrl, icp, base, bits, start_error, first_ref, bias=None):
    """The agreement window (s) of a run from the model's own step response: the model with the
    start error less the model from the same bits without it, until it stays below
    WINDOW_SHARE of its peak, and at most agreement.SPAN. Also the step response (t, step)."""
    bits = np.asarray(bits)
    division_ratios = agreement.ratios(base, bits, bits.size)
    _, t, stepped = agreement.replay(fit, band, vctrl, icp, division_ratios, start_error,
                                     first_ref, bias)
    _, t_free, free = agreement.replay(fit, band, vctrl, icp, division_ratios, 0.0, first_ref,
                                       bias)
    count = min(t.size, t_free.size)
    step = stepped[:count] - free[:count]
    length = agreement.step_length(t[:count], step, WINDOW_SHARE, 1.0 / fit.f_ref)
    return min(length, agreement.SPAN), (t[:count], step)


def shortest_run(window, first_ref):
    """The earliest end (s) of a transistor run: the agreement window with the divisions that it
    replays, and the first cycle that the settling rule can take with the rule's tail."""
    if not (math.isfinite(first_ref) and first_ref >= 0 and math.isfinite(window) and window > 0):
        raise BenchError(f"first reference edge {first_ref!r} s or window {window!r} s is unusable")
    return first_ref + max(window + AGREEMENT_CYCLES * PERIOD,
                           SETTLE_WINDOW // 2 * PERIOD + SETTLE_TAIL)


def first_difference(predicted, recorded):
    """Index of the first fb edge at which two bit sequences differ over their common length,
    or None."""
    predicted, recorded = np.asarray(predicted), np.asarray(recorded)
    count = min(predicted.size, recorded.size)
    differ = np.flatnonzero(predicted[:count] != recorded[:count])
    return int(differ[0]) if differ.size else None


def behavioural_ring(fit, band, vctrl, gap, tau, delta=RING_GAIN_DELTA):
    """The settling run's ring from the fit of the ring with hold low: frequency, gain and
    curvature at vctrl, and the drift."""
    import loop as transistor_loop
    low, middle, high = (fit.frequency(band, v) for v in (vctrl - delta, vctrl, vctrl + delta))
    return transistor_loop.Ring(hz=float(middle), vctrl=float(vctrl),
                                gain=float((high - low) / (2 * delta)),
                                curve=float((high - 2 * middle + low) / (2 * delta ** 2)),
                                gap=float(gap) if tau else 0.0, tau=float(tau) if tau else 1.0)


def transistor_trim(corner, folder, ledger, fit, plan):
    """The trim code of the loop's channel from the transistor ring: the level source's DC
    levels, the ring in hold at its band at each level, the counts over CAL_WINDOW at the
    search ratio as the counter counts them, and gain_trim in Icarus. Returns the code and the
    fit whose pump, charge table and DAC unit are taken to that code by the pump's measured
    trim."""
    entry = plan[TABLE_POINT]
    point, band = entry["point"], entry["band"]
    with ledger.part("trim, levels"):
        result = simulate(corner, folder / "levels", "model_levels", {})
    found = dict(LEVEL_LINE.findall(result.log))
    mids = re.findall(r"^level mid (\S+)\s*$", result.log, re.MULTILINE)
    try:
        levels = (float(found["low"]), float(mids[0]), float(found["high"]))
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError("the levels deck did not print its three levels") from error
    if len(mids) != 1 or not levels[0] < levels[1] < levels[2]:
        raise BenchError(f"the levels {levels} V do not rise from cal_low to cal_high")
    voltages, frequencies = level_ring(corner, folder / "ring", ledger, band, levels,
                                       entry["frequency"])
    low, high = calibration.count_choices(frequencies[0], frequencies[-1],
                                          point.target / F_REF)[0]
    code, limit, d = rtl.trim_code(low, high, point.nint,
                                   calibration.LOGIC_KINDS[point.kind], folder / "icarus")
    pump = pump_trims(corner, folder / "pump", ledger, [point.icp], point.icp,
                      table=(calibration.BASE, code), whole=False)
    share = pump["table"][code] / pump["table"][calibration.BASE]
    print(f"trim: levels {levels[0]:.4f} and {levels[2]:.4f} V, ring at band {band} "
          f"{frequencies[0] / 1e9:.4f} and {frequencies[-1] / 1e9:.4f} GHz in hold, counts {low} and "
          f"{high} over {calibration.WINDOW} cycles at {point.target / F_REF:.4f}, D {d}, gain_trim "
          f"code {code}" + (" (clamped)" if limit else "") + f", the pump's current there "
          f"{share:.4f} of code {calibration.BASE}'s", file=sys.stderr)
    return code, agreement.with_offset(fit, 0.0, share)


def loop_bench(settling=False):
    """The loop bench: the whole transistor loop, or with settling the settling run of the
    detector, pump, amplifier, filter and bias on transistors around a behavioural ring and
    divider fitted with hold low at the corner."""
    import loop as transistor_loop
    corner = ngspice.Corner()
    ledger = Ledger()
    for name in ("probe", "closed_loop", "target_hz"):
        if not hasattr(transistor_loop, name):
            raise BenchError(f"benches/loop.py has no {name}, which the loop bench needs")
    base = int(transistor_loop.RATIO)
    step = float(transistor_loop.MAX_STEP)

    # COMPARISON BLOCKS
    # The model bench's own fit, from the same decks: every band at vmid and the curves of the
    # picked bands with hold low, as the loop runs the ring.
    folder = corner.folder / "comparison"
    fit, plan, first, _ = block_fit(corner, folder, ledger, "")
    gap, tau = first["drift"]

    # TRIM
    # The transistor loop runs at the code that gain_trim gives for the transistor ring's counts
    # at the level source's levels, and the model at the same code. The settling run's bias block
    # holds code 40.
    trim = calibration.BASE
    if not settling:
        trim, fit = transistor_trim(corner, corner.folder / "trim", ledger, fit, plan)
    settled = dataclasses.replace(fit, bias_tau_open=tau) if tau else fit

    # START
    # The loop runs the fit's spread channel at the target, in the band that the fit picked for
    # it, and starts where the fitted ring runs at the target, so that only the phase error is
    # left to settle, as the cycles bench starts its runs.
    target = transistor_loop.target_hz()
    band = loop_band_of(plan, target)
    table_vctrl = float(fit.charge_vctrl)
    vctrl = start_voltage(settled, band, target, table_vctrl, 1 - gap if tau else 1.0)
    points = ring_points(first, fit, band)
    drift = (f"drifting by {100 * gap:+.3f} % with {tau * 1e9:.0f} ns" if tau
             else "not drifting")
    print(f"ring in band {band} with hold low: the fit reaches {target / 1e9:.4f} GHz at {vctrl:.4f} V "
          f"({table_vctrl:.4f} V between the measured points) with "
          f"{settled.kvco(band, vctrl) / 1e9:.3f} GHz/V, {drift}; the loop starts there",
          file=sys.stderr)
    ring_run = None
    if settling:
        ring_run = behavioural_ring(settled, band, vctrl, gap, tau)
        step = float(transistor_loop.SETTLE_STEP)
        print(f"settling run: detector, pump, amplifier, filter and bias on transistors, ring and "
              f"divider behavioural at {ring_run.hz / 1e9:.4f} GHz and {ring_run.gain / 1e9:.3f} GHz/V "
              f"({ring_run.curve / 1e9:.2f} GHz/V^2) from the ring with hold low, step "
              f"{step * 1e12:.0f} ps", file=sys.stderr)
    # CANCELLATION DAC
    # The transistor loop runs the cancel logic frozen at the gain that the fit gives, and the
    # model replays the codes that the run records. The settling run has no DAC.
    gain, q_period, transfer = cancel_preset(settled, {**plan[TABLE_POINT], "vctrl": vctrl})
    if not settling:
        print(f"DAC at G = {gain} ({gain / cancel.GAIN_ONE:.4f}) from the fit's Q_period "
              f"{q_period * 1e15:.4f} fC against 16 codes of the {transfer.name} transfer, "
              f"{transfer.per_period() * 1e15:.4f} fC", file=sys.stderr)
    with ledger.part("probe"):
        start = transistor_loop.probe(corner, band, vctrl, points, step=step, ring=ring_run,
                                      gain=0 if settling else gain, trim=trim)

    # AGREEMENT WINDOW AND RUN LENGTH
    with ledger.part("agreement window"):
        longest = float(transistor_loop.RUN)
        bits = cosim_bits(folder, int(math.ceil(longest / PERIOD)) + 8)
        window, _ = agreement_window(settled, band, vctrl, base - 4, base, bits, start.error,
                                     start.ref_delay, start_bias(gap, tau, start.ref_delay))
        shortest = shortest_run(window, start.ref_delay)
    print(f"agreement window {window * 1e9:.0f} ns, where the model's step response stays below "
          f"{100 * WINDOW_SHARE:.0f} % of its peak; the run lasts at least {shortest * 1e9:.1f} ns "
          f"and ends once its settling is decided", file=sys.stderr)

    with ledger.part("settling run" if settling else "transistor loop"):
        try:
            record = transistor_loop.closed_loop(corner, start, shortest, step, longest)
        except ngspice.SimulationError as error:
            log = start.folder / "core.log"
            if not settling or not (log.is_file() and "timestep too small" in log.read_text().lower()):
                raise
            print(f"settling run: {error}; ngspice stopped on a time step too small, so the run is "
                  f"made again at {SETTLE_RETRY_STEP * 1e12:.0f} ps", file=sys.stderr)
            step = SETTLE_RETRY_STEP
            record = transistor_loop.closed_loop(corner, start, shortest, step, longest)
    differ = first_difference(bits, field(record, "mod_bits"))
    if differ is not None:
        print(f"the run's mod bits differ from the RTL's own sequence from fb edge {differ}, so "
              "the agreement window was found on other bits", file=sys.stderr)
    ngspice.figure("slips", field(record, "slips"))
    settling_of_run = field(record, "settling")
    settle_time = getattr(settling_of_run, "time", settling_of_run)
    run_end = float(field(record, "run_end"))
    if settle_time is None:
        print(f"loop: not settled in {run_end * 1e9:.1f} ns with the rule's tail, so settle_ns is "
              "not printed", file=sys.stderr)
    else:
        ngspice.figure("settle_ns", float(settle_time) * 1e9)

    source = (f"make settle CORNER={corner.name}, settling run on the schematic's detector, pump, "
              "amplifier, filter and bias around a behavioural ring and divider" if settling
              else f"signoff sim signoff/bamspreadclock.toml loop --corner {corner.name}, schematic, "
                   f"whole transistor loop at trim code {trim}, the fit's pump taken to that code")
    length = {"window": window, "shortest": shortest, "stop": run_end,
              "ref_delay": start.ref_delay, "planned_error": start.error, "predicted_bits": bits}
    fit = dataclasses.replace(fit, source=source)
    write_record(corner.folder / "loop_record.json", record, fit, (gap, tau), corner, source,
                 length)
    codes = getattr(record, "dac_codes", None)
    dac = None if codes is None else recorded_dac(codes, transfer)
    with ledger.part("comparison model"):
        result = comparison(record, fit, (gap, tau), base, window, dac)
    np.savetxt(folder / "model_phase_error.txt", np.column_stack(result.model), header="t_s e_s")
    print(f"model against transistors over the first {window * 1e9:.0f} ns, with the "
          f"ring {100 * result.offset:+.4f} % in frequency: rms {result.rms_percent:.2f} % of the "
          f"step response; bandwidth {result.model_bandwidth / 1e6:.3f} MHz against "
          f"{result.run_bandwidth / 1e6:.3f} MHz at the loop gain fitted to the run "
          f"({result.gain:.4f} of the model's), {result.bandwidth_percent:.2f} %", file=sys.stderr)
    ngspice.figure("model_error_pct", result.percent)
    ledger.report(corner.folder)
    return 0


def main():
    parser = argparse.ArgumentParser(description="Phase-domain model bench and loop comparison.")
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--settling", action="store_true",
                        help="loop: the settling run on a behavioural ring and divider in place of "
                             "the whole transistor loop")
    arguments = parser.parse_args()
    try:
        settling = arguments.settling or os.environ.get("BAMSPREAD_LOOP") == "settle"
        return model_bench() if arguments.bench == "model" else loop_bench(settling)
    except (ngspice.SimulationError, MeasurementError, NoiseError, FitError, LoopError,
            ModelError, agreement.AgreementError, channels.ChannelError, rtl.HarnessError,
            calibration.CalibrationError, BenchError, OSError) as error:
        print(f"pll_model {arguments.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
