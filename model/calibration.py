import dataclasses
import math

import numpy as np

from model.loop import F_REF, SampledLoop

WINDOW = 640  # reference cycles a count, CAL_WINDOW of the sequencer
BASE = 40  # code of unit trim
STEPS = 80  # codes a unit of trim
TOP = 127
KINDS = ("integer", "fraction", "spread", "pair")
# The logic's name of each kind, whose index is its code on gain_trim's kind input
LOGIC_KINDS = {"integer": "integer", "fraction": "fixed", "spread": "spread", "pair": "pair"}
SETTLED_SHARE = 0.01  # of dV, the level source's settling
TABLE_POINTS = 300  # log-spaced loop scales of a corner's table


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


def difference(count_low, count_high):
    """D, the count at the high level less the count at the low level."""
    low = _whole("low count", count_low, 0)
    high = _whole("high count", count_high, 0)
    return high - low


def count_choices(f_low, f_high, ratio, window=WINDOW, f_ref=F_REF):
    """(count_low, count_high) pairs that the two windows can count over their phases, one a
    difference D, the pair of phase 0 (floor of the fb periods, as the counter counts from an
    fb edge) first. A window whose periods are not whole can count one more."""
    low = round(cycles(f_low, ratio, window, f_ref), 9)
    high = round(cycles(f_high, ratio, window, f_ref), 9)
    base = (math.floor(low), math.floor(high))
    pairs = [base]
    if high > base[1]:
        pairs.append((base[0], base[1] + 1))
    if low > base[0]:
        pairs.append((base[0] + 1, base[1]))
    return pairs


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


# CONSTANTS

def centre(values):
    """The geometric middle of the least and the most of values."""
    values = [_positive("value", value) for value in values]
    if not values:
        raise CalibrationError("no value to centre")
    return math.sqrt(min(values) * max(values))


# LEVEL SOURCE

def level_time_constant(times, steps, delta_v, share=SETTLED_SHARE):
    """The level source's time constant (s): the longest over its steps of a single pole that
    takes as long as the step did to come within share of dV. times and steps map each step's
    name to its time (s) and its size (V)."""
    delta_v = _positive("dV", delta_v)
    share = _positive("share", share)
    if not times or set(times) != set(steps):
        raise CalibrationError(f"steps {sorted(steps)} and times {sorted(times)} differ")
    found = {}
    for name, time in times.items():
        time = _positive(f"time of step {name}", time)
        size = abs(_real(f"size of step {name}", steps[name]))
        if not size > share * delta_v:
            raise CalibrationError(f"step {name} of {size * 1e3:.3f} mV lies inside the "
                                   "settling band")
        found[name] = time / math.log(size / (share * delta_v))
    return max(found.values()), found


# LOOPS OF A CORNER

class LoopFamily:
    """Every loop of a corner differs only in its scale, gain * kvco / f_out, so its
    bandwidth and margin are tabulated once against the scale and read by interpolation in
    the logarithm of the scale. exact() gives the sampled loop's own figures."""

    def __init__(self, r1, c1, c2, delay, f_ref, low, high, points=TABLE_POINTS):
        low, high = _positive("lowest scale", low), _positive("highest scale", high)
        if not low < high:
            raise CalibrationError(f"scales {low:.4g} to {high:.4g} are not a range")
        self.base = SampledLoop(gain=1.0, kvco=1.0, f_out=1.0, r1=r1, c1=c1, c2=c2, delay=delay,
                                f_ref=f_ref)
        self.scales = np.log(np.geomspace(low, high, points))
        loops = [dataclasses.replace(self.base, gain=float(math.exp(x))) for x in self.scales]
        self.widths = np.log([loop.bandwidth() for loop in loops])
        self.margins = np.array([loop.phase_margin()[1] for loop in loops])
        if np.any(np.diff(self.widths) <= 0):
            raise CalibrationError("the bandwidth does not rise with the loop's scale")

    def _at(self, scale):
        x = math.log(_positive("scale", scale))
        if not self.scales[0] <= x <= self.scales[-1]:
            raise CalibrationError(f"scale {scale:.4g} is outside the corner's table")
        return x

    def bandwidth(self, scale):
        return math.exp(float(np.interp(self._at(scale), self.scales, self.widths)))

    def margin(self, scale):
        return float(np.interp(self._at(scale), self.scales, self.margins))

    def scale_for(self, bandwidth):
        """The scale of the given bandwidth (Hz), inside the table."""
        x = math.log(_positive("bandwidth", bandwidth))
        if not self.widths[0] <= x <= self.widths[-1]:
            raise CalibrationError(f"{bandwidth / 1e6:.3f} MHz is outside the corner's table")
        return math.exp(float(np.interp(x, self.widths, self.scales)))

    def exact(self, scale):
        """(phase margin in degrees, -3 dB bandwidth in Hz) of the loop of this scale."""
        loop = dataclasses.replace(self.base, gain=_positive("scale", scale))
        return loop.phase_margin()[1], loop.bandwidth()


# A SEED'S RING

@dataclasses.dataclass(frozen=True)
class SeedRing:
    """A mismatch seed's ring from the fit's curves and three ratios read at one band and
    control voltage (at): its frequency there, its local gain there and its secant over its
    calibration levels, each over the nominal's. Near lock every band runs offset times the
    fit's frequency at at, plus local times the fit's change from at; between the levels
    every band's secant is secant times the fit's. The nominal netlist has no at and runs on
    the fit itself."""

    fit: object
    at: float = None  # V; None for the nominal netlist
    offset: float = 1.0
    local: float = 1.0
    secant: float = 1.0

    def frequency(self, band, v):
        nominal = self.fit.frequency(band, v)
        if self.at is None:
            return nominal
        there = self.fit.frequency(band, self.at)
        return self.offset * there + self.local * (nominal - there)

    def kvco(self, band, v):
        return self.local * self.fit.kvco(band, v)

    def lock(self, band, hz, solve):
        """vctrl at which band runs at hz, by solve(fit, band, hz) on the fit's curve, or None."""
        if self.at is None:
            return solve(self.fit, band, hz)
        there = self.fit.frequency(band, self.at)
        return solve(self.fit, band, there + (hz - self.offset * there) / self.local)

    def at_vmid(self, measured, vmid):
        """The bands' frequencies at vmid from the nominal's measured ones."""
        measured = np.asarray(measured, dtype=float)
        if self.at is None:
            return measured
        there = np.array([self.fit.frequency(band, self.at) for band in range(measured.size)])
        return self.offset * there + self.local * (measured - there)

    @classmethod
    def measured(cls, fit, band, at, nominal, seed):
        """A seed's ring from the nominal's and the seed's runs at one band, each a pair of
        three rising control voltages and the frequencies there: the ratios of the quadratics
        through them at at, and of the secants over each run's outer points, that of the seed
        taken against the fit's over the same voltages."""
        runs = []
        for name, (voltages, frequencies) in (("nominal", nominal), ("seed", seed)):
            voltages = np.asarray(voltages, dtype=float)
            frequencies = np.asarray(frequencies, dtype=float)
            if (voltages.shape != (3,) or frequencies.shape != (3,)
                    or not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(frequencies))
                    or np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0)):
                raise CalibrationError(f"the {name} ring needs three rising voltages with "
                                       "rising frequencies")
            runs.append((voltages, frequencies, np.polyfit(voltages, frequencies, 2)))
        (v_n, f_n, q_n), (v_s, f_s, q_s) = runs
        at = _real("at", at)
        offset = np.polyval(q_s, at) / np.polyval(q_n, at)
        local = np.polyval(np.polyder(q_s), at) / np.polyval(np.polyder(q_n), at)

        def secant(voltages, frequencies):
            return (frequencies[-1] - frequencies[0]) / (voltages[-1] - voltages[0])

        def fitted(voltages):
            return secant(voltages, [fit.frequency(band, v) for v in voltages])

        ratio = (secant(v_s, f_s) / fitted(v_s)) / (secant(v_n, f_n) / fitted(v_n))
        for name, value in (("offset", offset), ("local gain", local), ("secant", ratio)):
            _positive(f"the seed's {name} ratio", float(value))
        return cls(fit, at, float(offset), float(local), float(ratio))

    def levels(self, band, v_low, v_high):
        """Frequencies (Hz) at the two calibration levels."""
        if not v_low < v_high:
            raise CalibrationError(f"levels {v_low!r} and {v_high!r} V do not rise")
        low = self.frequency(band, v_low)
        span = self.fit.frequency(band, v_high) - self.fit.frequency(band, v_low)
        return low, low + self.secant * span


# PUMP AT ITS TRIM

def leg_sum(legs, code):
    """The trim's base and the legs that code switches on, from each leg's current."""
    code = _whole("code", code, 0, TOP)
    names = ["unit"] + [f"trim{bit}" for bit in range(7) if code >> bit & 1]
    missing = [name for name in names if name not in legs]
    if missing:
        raise CalibrationError(f"no current of leg {', '.join(missing)}")
    return sum(_positive(f"leg {name}", legs[name]) for name in names)


def table_ratio(table, code):
    """A pump current at code over the current at BASE, on a line between the codes of table
    (code to current), which must hold BASE and reach code from both sides."""
    code = _whole("code", code, 0, TOP)
    codes = sorted(table)
    if BASE not in table or not codes[0] <= code <= codes[-1]:
        raise CalibrationError(f"the trim table over codes {codes[0]} to {codes[-1]} does not "
                               f"hold code {BASE} or reach code {code}")
    values = [_positive(f"table at code {key}", table[key]) for key in codes]
    return float(np.interp(code, codes, values)) / table[BASE]


def pump_at(pump, table, legs, nominal_legs, icp, code, correction=None):
    """A netlist's pump current (A) at pump code icp and trim code: its own current at icp and
    BASE, times the nominal netlist's table ratio at code, times its legs' sum at code over the
    nominal's, taken against the same at BASE. The nominal netlist passes its own legs.
    correction maps trim codes to a measured share of this estimate, read on a line between
    them, and must span code."""
    if icp not in pump:
        raise CalibrationError(f"no pump current at code {icp}")
    legs_ratio = ((leg_sum(legs, code) / leg_sum(nominal_legs, code))
                  / (leg_sum(legs, BASE) / leg_sum(nominal_legs, BASE)))
    share = 1.0
    if correction:
        points = sorted((int(key), _positive("correction", value))
                        for key, value in correction.items())
        if not points[0][0] <= code <= points[-1][0]:
            raise CalibrationError(f"the correction over codes {points[0][0]} to "
                                   f"{points[-1][0]} does not reach {code}")
        share = float(np.interp(code, *zip(*points)))
    return (_positive(f"pump at code {icp}", pump[icp]) * table_ratio(table, code) * legs_ratio
            * share)
