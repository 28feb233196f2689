import operator
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

# Edges closer than this to either end of a PFD pulse are never slips, and one at the pulse's rise
# is its setting edge. Synthetic pulses may rise on their edge with no clock-to-q delay.
COINCIDENCE = 1e-15  # s


class MeasurementError(ValueError):
    pass


class NotSettled(MeasurementError):
    pass


class Slips(NamedTuple):
    count: int
    times: np.ndarray  # s, every slipping edge in order


class Settling(NamedTuple):
    time: float  # s, ref edge of the settling cycle
    index: int  # cycle


class LoopEdges(NamedTuple):
    ref: np.ndarray  # s, rising edges
    fb: np.ndarray  # s, rising edges
    up: np.ndarray  # s, rows of rise and fall
    dn: np.ndarray  # s, rows of rise and fall
    run_end: float  # s


class LoopRecord(NamedTuple):
    t: np.ndarray  # s, ref edge of each pair
    error: np.ndarray  # s, fb edge less ref edge
    slips: int
    slip_times: np.ndarray  # s
    run_end: float  # s
    edges: LoopEdges


# INPUT CHECKS

def vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite")
    return number


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        first = int(np.flatnonzero(np.diff(array) <= 0)[0])
        raise MeasurementError(f"{name} is not strictly increasing at sample {first + 1}")
    return array


def _waveform(time, voltage, time_name="time", voltage_name="voltage"):
    time = vector(time_name, time)
    voltage = vector(voltage_name, voltage)
    if time.size != voltage.size:
        raise MeasurementError(f"{time_name} has {time.size} samples and {voltage_name} "
                               f"{voltage.size}")
    if time.size < 2:
        raise MeasurementError(f"{voltage_name} needs at least two samples, it has {time.size}")
    return _increasing(time_name, time), voltage


def _edges(name, edges):
    return _increasing(name, vector(name, edges))


def _intervals(name, intervals):
    try:
        array = np.asarray(intervals, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.size == 0:
        return np.empty((0, 2))
    if array.ndim != 2 or array.shape[1] != 2:
        raise MeasurementError(f"{name} must be rows of rise and fall, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    _increasing(name, array.ravel())
    return array


def _window(window):
    if isinstance(window, bool):
        raise MeasurementError("window must be a whole number of cycles")
    try:
        window = operator.index(window)
    except TypeError as error:
        raise MeasurementError("window must be a whole number of cycles") from error
    if window < 1:
        raise MeasurementError(f"window must be at least one cycle, not {window}")
    return window


# EDGES AND PULSES

def _crossings(time, voltage, level, rising):
    # A sample exactly on the level belongs to neither side, so a touch gives no edge and an edge
    # through such samples is placed at the first of them.
    side = np.sign(voltage - level)
    decided = np.flatnonzero(side)
    before, after = decided[:-1], decided[1:]
    if rising:
        start = before[side[before] < side[after]]
    else:
        start = before[side[before] > side[after]]
    fraction = (level - voltage[start]) / (voltage[start + 1] - voltage[start])
    return time[start] + fraction * (time[start + 1] - time[start])


def crossings(time, voltage, level, rising=True):
    """Linearly interpolated times (s) at which a sampled waveform crosses the level."""
    time, voltage = _waveform(time, voltage)
    return _crossings(time, voltage, _scalar("level", level), bool(rising))


def high_intervals(time, voltage, level):
    """Rows of rise and fall (s) where the waveform is above the level.

    A waveform high at an end of the record has a row beginning at time[0] or ending at time[-1].
    """
    time, voltage = _waveform(time, voltage)
    return _high_intervals(time, voltage, _scalar("level", level))


def _high_intervals(time, voltage, level):
    rises = _crossings(time, voltage, level, True)
    falls = _crossings(time, voltage, level, False)
    side = np.sign(voltage - level)
    decided = side[side != 0]
    if decided.size == 0:
        return np.empty((0, 2))
    if decided[0] > 0:
        rises = np.concatenate(([time[0]], rises))
    if decided[-1] > 0:
        falls = np.append(falls, time[-1])
    return np.column_stack((rises, falls))


# PHASE ERROR AND SLIPS

def _overlaps(first, second):
    low = np.searchsorted(second[:, 1], first[:, 0], side="right")
    high = np.searchsorted(second[:, 0], first[:, 1], side="left")
    return low, high - low


def _resets(up, dn):
    low, count = _overlaps(up, dn)
    _, count_back = _overlaps(dn, up)
    for name, other, pulses, counts in (("up", "dn", up, count), ("dn", "up", dn, count_back)):
        if np.any(counts > 1):
            index = int(np.flatnonzero(counts > 1)[0])
            raise MeasurementError(f"the {name} pulse rising at {pulses[index, 0]:.6g} s overlaps "
                                   f"{counts[index]} {other} pulses")
    up_index = np.flatnonzero(count == 1)
    return up_index, low[up_index]


def _setting_edge(name, output, edges, rises):
    index = np.searchsorted(edges, rises + COINCIDENCE, side="right") - 1
    if np.any(index < 0):
        first = rises[index < 0][0]
        raise MeasurementError(f"{output} rose at {first:.6g} s with no {name} edge at or "
                               "before it")
    return edges[index]


def phase_errors(ref_rise, fb_rise, up_intervals, dn_intervals):
    """Phase error of every PFD reset as (t_k, e_k) in s, t_k the ref edge and e_k fb less ref.

    A reset is an overlap of an up pulse and a dn pulse. Its pair is the latest ref edge at or
    before the rise of up and the latest fb edge at or before the rise of dn.
    """
    ref_rise = _edges("ref_rise", ref_rise)
    fb_rise = _edges("fb_rise", fb_rise)
    up = _intervals("up_intervals", up_intervals)
    dn = _intervals("dn_intervals", dn_intervals)

    up_index, dn_index = _resets(up, dn)
    ref = _setting_edge("ref", "up", ref_rise, up[up_index, 0])
    fb = _setting_edge("fb", "dn", fb_rise, dn[dn_index, 0])
    return ref, fb - ref


def _inside(edges, intervals):
    if intervals.size == 0:
        return edges[:0]
    index = np.searchsorted(intervals[:, 0], edges, side="right") - 1
    start = intervals[np.maximum(index, 0), 0]
    end = intervals[np.maximum(index, 0), 1]
    inside = (index >= 0) & (edges > start + COINCIDENCE) & (edges < end - COINCIDENCE)
    return edges[inside]


def slips(ref_rise, fb_rise, up_intervals, dn_intervals):
    """Ref edges inside an up pulse and fb edges inside a dn pulse, ends of the pulse excluded."""
    ref_rise = _edges("ref_rise", ref_rise)
    fb_rise = _edges("fb_rise", fb_rise)
    up = _intervals("up_intervals", up_intervals)
    dn = _intervals("dn_intervals", dn_intervals)

    times = np.sort(np.concatenate((_inside(ref_rise, up), _inside(fb_rise, dn))))
    return Slips(int(times.size), times)


# SETTLING

def centred_mean(error, window=64):
    """Means of cycles k - window//2 to k - window//2 + window - 1, and the cycles k having one."""
    error = vector("error", error)
    window = _window(window)
    if error.size < window:
        return np.empty(0), np.empty(0, dtype=int)
    means = sliding_window_view(error, window).mean(axis=1)
    return means, np.arange(means.size) + window // 2


def settle(t, error, run_end, tolerance=25e-12, window=64, tail=200e-9):
    """Time and index of the first cycle from which the centred mean of e_k stays within the
    tolerance to the last full window.

    Raises NotSettled where no such cycle exists or the run ends less than the tail after it.
    """
    t = _edges("t", t)
    error = vector("error", error)
    if t.size != error.size:
        raise MeasurementError(f"t has {t.size} cycles and error {error.size}")
    if t.size == 0:
        raise MeasurementError("no cycles")
    run_end = _scalar("run_end", run_end)
    if run_end < t[-1]:
        raise MeasurementError(f"run_end {run_end:.6g} s comes before the last cycle at "
                               f"{t[-1]:.6g} s")
    tolerance = _scalar("tolerance", tolerance)
    tail = _scalar("tail", tail)
    if tolerance <= 0 or tail < 0:
        raise MeasurementError("tolerance must be positive and tail not negative")

    means, cycles = centred_mean(error, window)
    if means.size == 0:
        raise NotSettled(f"{t.size} cycles hold no full window of {_window(window)}")
    outside = np.flatnonzero(np.abs(means) > tolerance)
    if outside.size and outside[-1] == means.size - 1:
        raise NotSettled(f"never settles, the last full-window mean is {means[-1] * 1e12:.1f} ps")

    first = int(outside[-1]) + 1 if outside.size else 0
    index = int(cycles[first])
    if run_end - t[index] < tail:
        raise NotSettled(f"settles at {t[index] * 1e9:.1f} ns but the run ends "
                         f"{(run_end - t[index]) * 1e9:.1f} ns later, short of {tail * 1e9:.1f} ns")
    return Settling(float(t[index]), index)


# NGSPICE RUNS

def loop_edges(raw, threshold, ref="v(ref)", fb="v(fb)", up="v(up)", dn="v(dn)", time="time",
               drop_start_pulses=False):
    """PFD input edges and output pulses of a run read by ngspice.read_raw.

    With drop_start_pulses, a PFD output already high at the first sample is dropped, with the
    reset it ends and the slips inside it, since its rise was not recorded.
    """
    if not isinstance(raw, Mapping):
        raise MeasurementError("the run must be a mapping of vector names to arrays")
    missing = [name for name in (time, ref, fb, up, dn) if name not in raw]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)} "
                               f"(it has {', '.join(sorted(raw))})")
    threshold = _scalar("threshold", threshold)

    edges = {}
    for name in (ref, fb):
        samples, voltage = _waveform(raw[time], raw[name], time, name)
        edges[name] = _crossings(samples, voltage, threshold, True)
        if edges[name].size == 0:
            raise MeasurementError(f"{name} never rises through {threshold:.4g} V")
    pulses = {}
    for name in (up, dn):
        samples, voltage = _waveform(raw[time], raw[name], time, name)
        pulses[name] = _high_intervals(samples, voltage, threshold)
        if drop_start_pulses:
            pulses[name] = pulses[name][pulses[name][:, 0] > samples[0]]
    return LoopEdges(edges[ref], edges[fb], pulses[up], pulses[dn], float(samples[-1]))


def measure_loop(raw, threshold, **options):
    """Phase errors and slips of a run, with the names and options of loop_edges."""
    edges = loop_edges(raw, threshold, **options)
    t, error = phase_errors(edges.ref, edges.fb, edges.up, edges.dn)
    if t.size == 0:
        raise MeasurementError("up and dn are never high together, no PFD reset")
    count, slip_times = slips(edges.ref, edges.fb, edges.up, edges.dn)
    return LoopRecord(t, error, count, slip_times, edges.run_end, edges)
