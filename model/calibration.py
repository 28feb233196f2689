import dataclasses
import math

from model.loop import F_REF, SampledLoop

WINDOW = 640  # reference cycles a count, CAL_WINDOW of the sequencer
BASE = 40  # code of unit trim
STEPS = 80  # codes a unit of trim
TOP = 127
KINDS = ("integer", "fraction", "spread", "pair")
LEVEL_SCALE = 7.67  # dV over Iu R1, 70 mV at tt

# K = 80 G_target F of each kind, from benches/calibration_budget.py on the five corners' model
# runs. A fixed fraction has no loop point of its own and takes the spread channels' value.
CONSTANTS = {"integer": 98252, "fraction": 105967, "spread": 105967, "pair": 99568}


class CalibrationError(ValueError):
    pass


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CalibrationError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise CalibrationError(f"{name} is {value!r}, not positive")
    return value


def _whole(name, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CalibrationError(f"{name} is {value!r}, not an integer")
    if (low is not None and value < low) or (high is not None and value > high):
        raise CalibrationError(f"{name} {value} is outside {low} to {high}")
    return value


# COUNTS

def cycles(f_ring, ratio, window=WINDOW, f_ref=F_REF):
    """fb periods (not rounded) in a window of reference cycles."""
    return (_positive("ring frequency", f_ring) * _whole("window", window, 1)
            / (_positive("ratio", ratio) * _positive("reference", f_ref)))


def fb_count(f_ring, ratio, window=WINDOW, phase=0.0, f_ref=F_REF):
    """fb edges that the counter counts in a window, with the window's first reference edge
    phase (0 to 1) of an fb period after an fb edge."""
    phase = _real("phase", phase)
    if not 0 <= phase < 1:
        raise CalibrationError(f"phase {phase} is outside 0 to 1")
    # Nine decimals keep an exact ratio (3.5 GHz over 14 f_ref) from landing a count below.
    return math.floor(round(cycles(f_ring, ratio, window, f_ref) + phase, 9))


def difference(count_low, count_high):
    """D, the count at the high level less the count at the low level."""
    low = _whole("low count", count_low, 0)
    high = _whole("high count", count_high, 0)
    return high - low


def difference_span(f_low, f_high, ratio, window=WINDOW, f_ref=F_REF):
    """Least and most D over every phase of the two windows: one count either side of the
    difference of the counts at phase 0, where a window's count can step up."""
    low = round(cycles(f_low, ratio, window, f_ref), 9)
    high = round(cycles(f_high, ratio, window, f_ref), 9)
    base = math.floor(high) - math.floor(low)
    return base - (low > math.floor(low)), base + (high > math.floor(high))


# TRIM

def trim_code(count_low, count_high, nint, constant):
    """(code, limit, D) as the trim logic computes them from the two counts.

    The code is round(constant / (D * nint)) - 40 with a half rounded up, clamped to 0 to 127.
    D <= 0, which no rising curve gives, asks for an unbounded trim and clamps at 127. limit is
    set wherever the code was clamped.
    """
    d = difference(count_low, count_high)
    nint = _whole("nint", nint, 1)
    constant = _whole("constant", constant, 1)
    if d <= 0:
        return TOP, True, d
    product = d * nint
    code = (2 * constant + product) // (2 * product) - BASE
    if code < 0:
        return 0, True, d
    if code > TOP:
        return TOP, True, d
    return code, False, d


def trim_share(code):
    """t of a code, (40 + code) / 80."""
    return (BASE + _whole("code", code, 0, TOP)) / STEPS


def trim_ratio(code, fit_code=BASE, transfer=None):
    """The pump's current at code over its current at fit_code, the code the fit was measured at.
    transfer maps codes to measured currents (or shares), and the ideal steps stand where it is
    None."""
    if transfer is None:
        return trim_share(code) / trim_share(fit_code)
    values = []
    for name, value in (("code", code), ("fit code", fit_code)):
        _whole(name, value, 0, TOP)
        if value not in transfer:
            raise CalibrationError(f"the trim transfer has no code {value}")
        values.append(_positive(f"trim transfer at code {value}", transfer[value]))
    return values[0] / values[1]


def calibrated_loop(loop, code, fit_code=BASE, transfer=None):
    """The loop with its pump current trimmed from fit_code to code."""
    if not isinstance(loop, SampledLoop):
        raise CalibrationError(f"{loop!r} is not a sampled loop")
    return dataclasses.replace(loop, gain=loop.gain * trim_ratio(code, fit_code, transfer))


def calibrated_figures(loop, code, fit_code=BASE, transfer=None):
    """(phase margin in degrees, -3 dB bandwidth in Hz) of the trimmed loop."""
    trimmed = calibrated_loop(loop, code, fit_code, transfer)
    return trimmed.phase_margin()[1], trimmed.bandwidth()


# LEVELS AND CONSTANTS

def level_step(i_unit, r1, scale):
    """dV, the level source's step either side of vmid: I_cal R_cal as a multiple of Iu R1."""
    return _positive("unit current", i_unit) * _positive("R1", r1) * _positive("scale", scale)


def ideal_constant(share, d, nint):
    """The constant that gives a loop counting d at nint exactly the trim share, unrounded."""
    return STEPS * _positive("share", share) * _positive("D", d) * _whole("nint", nint, 1)


def centre(values):
    """The geometric middle of the least and the most of values."""
    values = [_positive("value", value) for value in values]
    if not values:
        raise CalibrationError("no value to centre")
    return math.sqrt(min(values) * max(values))
