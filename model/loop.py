import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

F_REF = 250e6
SCAN_POINTS = 400  # log-spaced points a search scans before it bisects


class LoopError(ValueError):
    pass


# MEASURES ON A RESPONSE

def _scan(function, low, high, points=SCAN_POINTS):
    if not (0 < low < high and math.isfinite(high)):
        raise LoopError(f"search range {low:.4g} to {high:.4g} Hz is not usable")
    grid = np.geomspace(low, high, points)
    values = np.array([function(f) for f in grid])
    if not np.all(np.isfinite(values)):
        raise LoopError("the response is not finite on the search range")
    return grid, values


def first_crossing(function, level, low, high):
    """Lowest frequency in low to high at which function(f) falls through level.

    The value at low must be above level, so that a response starting below it fails.
    """
    grid, values = _scan(function, low, high)
    if values[0] <= level:
        raise LoopError(f"the response starts at {values[0]:.4g}, not above {level:.4g}")
    below = np.flatnonzero(values <= level)
    if below.size == 0:
        raise LoopError(f"the response stays above {level:.4g} up to {high:.4g} Hz")
    index = int(below[0])
    return float(optimize.brentq(lambda f: function(f) - level, grid[index - 1], grid[index],
                                 xtol=1e-9 * grid[index], rtol=1e-12))


def minus_3db(closed_loop, low, high):
    """Closed-loop -3 dB frequency: the first frequency above low at which |H| falls below
    1/sqrt(2) of its value at low, peaking or not."""
    reference = abs(closed_loop(low))
    if not (math.isfinite(reference) and reference > 0):
        raise LoopError("the closed loop has no finite gain at the low end")
    return first_crossing(lambda f: abs(closed_loop(f)) / reference, 1 / math.sqrt(2), low, high)


def margin(open_loop, low, high):
    """Unity-gain crossover (Hz) and phase margin (degrees) of an open-loop response."""
    crossover = first_crossing(lambda f: abs(open_loop(f)), 1.0, low, high)
    phase = math.degrees(np.angle(open_loop(crossover)))
    # The loop is type 2, so its phase runs from -180 degrees downwards.
    phase = (phase + 360.0) % 360.0 - 360.0
    return crossover, 180.0 + phase


# CHARGE-PUMP LOOP

@dataclass(frozen=True)
class SampledLoop:
    """Charge-pump loop sampled once a reference period, with a passive R, C1, C2 filter.

    The detector and pump give a charge gain * e a cycle for a phase error e (s), as an impulse
    delay seconds after the fb edge that sampled e, counting the divider's own delay. The ring runs at
    f_out with local gain kvco. The open loop is the exact sum over the ring's response to each
    impulse at the fb edges that follow it, in closed form; the continuous loop is its
    low-frequency approximation, with the same delay.
    """

    gain: float  # A, charge per cycle per second of phase error
    kvco: float  # Hz/V
    f_out: float  # Hz
    r1: float  # ohm
    c1: float  # F
    c2: float  # F
    delay: float = 0.0  # s
    f_ref: float = F_REF  # Hz

    def __post_init__(self):
        for name in ("gain", "kvco", "f_out", "r1", "c1", "c2", "f_ref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive and finite, not {value!r}")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise LoopError(f"delay must be finite and not negative, not {self.delay!r}")

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def c_total(self):
        return self.c1 + self.c2

    @property
    def tau_pole(self):
        return self.r1 * self.c1 * self.c2 / self.c_total

    @property
    def scale(self):
        """Timing shift of the fb edges (s) per second of phase error, times the integral of the
        filter's impulse response per coulomb."""
        return self.gain * self.kvco / self.f_out

    def impedance(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (1 + s * self.r1 * self.c1) / (s * self.c_total * (1 + s * self.tau_pole))

    def continuous_open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.scale / self.period * self.impedance(f) / s * np.exp(-s * self.delay)

    def open_loop(self, f):
        """L(z) at z = exp(j 2 pi f T): the sum over m >= 1 of g_m z^-m with
        g_m = scale * w(m T - delay) and w the integral of the filter's impulse response."""
        period, tau = self.period, self.tau_pole
        whole, rest = divmod(self.delay, period)
        u = np.exp(-2j * math.pi * np.asarray(f, dtype=float) * period)
        decay = math.exp(-period / tau)
        ramp = (period * u / (1 - u) ** 2 - rest * u / (1 - u)) / self.c_total
        settle = self.c1 * tau / (self.c2 * self.c_total) * (
            u / (1 - u) - math.exp(rest / tau) * decay * u / (1 - decay * u))
        return self.scale * (ramp + settle) * u ** whole

    def closed_loop(self, f):
        """Reference phase to output phase: L_c(f) / (1 + L(z))."""
        return self.continuous_open_loop(f) / (1 + self.open_loop(f))

    def error_transfer(self, f):
        """Ring, pump and filter disturbances to output phase: 1 - H."""
        return 1 - self.closed_loop(f)

    def _range(self):
        return 1e-6 * self.f_ref, 0.5 * self.f_ref * (1 - 1e-6)

    def phase_margin(self, sampled=True):
        """Crossover (Hz) and phase margin (degrees) of the sampled or the continuous loop."""
        open_loop = self.open_loop if sampled else self.continuous_open_loop
        return margin(open_loop, *self._range())

    def bandwidth(self):
        """Closed-loop -3 dB frequency (Hz) of reference phase to output phase."""
        return minus_3db(self.closed_loop, *self._range())
