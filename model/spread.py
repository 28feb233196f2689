import math

import numpy as np
from scipy import optimize

from model.noise import BAND, NoiseError

FRACTION_ONE = 1 << 20
LAGS = range(0, 7)  # ref cycles tried between the fraction word and the divisions it sets
OFFSET_STEPS = 256


def _record(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 16:
        raise NoiseError(f"time and {name} must be one record of sixteen or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise NoiseError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time must increase")
    return time, values


# TRIANGLE

def triangle(x):
    """0 at whole numbers, 1 half-way between, straight in between."""
    fraction = np.mod(x, 1.0)
    return np.where(fraction < 0.5, 2.0 * fraction, 2.0 - 2.0 * fraction)


def _fit_at(time, frequency, period, offset):
    shape = triangle((time - offset) / period)
    matrix = np.column_stack((np.ones_like(shape), -shape))
    (top, depth), residual, _, _ = np.linalg.lstsq(matrix, frequency, rcond=None)
    error = frequency - matrix @ np.array([top, depth])
    return float(top), float(depth), float(np.mean(error ** 2))


def triangle_depth(time, frequency, period):
    """Top, depth and offset of f = top - depth * triangle((t - offset) / period) fitted by least
    squares to a record that spans at least one whole period."""
    time, frequency = _record(time, frequency, "frequency")
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period {period!r} is not positive")
    if time[-1] - time[0] < period * (1 - 1e-6):
        raise NoiseError(f"the record spans {(time[-1] - time[0]) / period:.3f} of a period, "
                         "not a whole one")
    offsets = time[0] + period * np.arange(OFFSET_STEPS) / OFFSET_STEPS
    errors = [_fit_at(time, frequency, period, offset)[2] for offset in offsets]
    best = offsets[int(np.argmin(errors))]
    step = period / OFFSET_STEPS
    refined = optimize.minimize_scalar(lambda o: _fit_at(time, frequency, period, o)[2],
                                       bounds=(best - step, best + step), method="bounded",
                                       options={"xatol": 1e-6 * step})
    top, depth, _ = _fit_at(time, frequency, period, refined.x)
    return upright(top, depth, float(refined.x), period, time[0])


def upright(top, depth, offset, period, start):
    """The same triangle with a depth that is not negative and its offset in the first period.

    A triangle turned over and shifted by half a period is the same wave, so a fit may land on
    a negative depth; the top is always the triangle's highest point.
    """
    if depth < 0:
        top, depth, offset = top - depth, -depth, offset + period / 2
    return top, depth, start + (offset - start) % period


def spread_percent(time, frequency, period):
    top, depth, _ = triangle_depth(time, frequency, period)
    if top <= 0:
        raise NoiseError("the fitted top frequency is not positive")
    return 100.0 * depth / top


# JITTER WITH THE PROFILE REMOVED

def _periodogram(samples, rate):
    """Bin frequencies and |X|^2 / sum(w^2) of a record with its mean and slope removed, X its
    Hann-windowed spectrum."""
    index = np.arange(samples.size)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft(samples * window)
    return np.fft.rfftfreq(samples.size, 1 / rate), np.abs(spectrum) ** 2 / np.sum(window ** 2)


def band_rms(samples, rate, low=BAND[0], high=BAND[1]):
    """rms of a uniformly sampled record between low and high (Hz), from a Hann-windowed
    spectrum of the record with its mean and slope removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64 or not np.all(np.isfinite(samples)):
        raise NoiseError("samples must be one finite record of 64 or more")
    if not (0 < low < high <= rate / 2):
        raise NoiseError(f"band {low:.4g} to {high:.4g} Hz does not fit a rate of {rate:.4g} Hz")
    if samples.size / rate < 3 / low:
        raise NoiseError(f"a record of {samples.size / rate:.3g} s is too short for {low:.4g} Hz")
    frequency, periodogram = _periodogram(samples, rate)
    # one-sided power of each bin, corrected for the window's noise bandwidth
    power = 2 * periodogram / samples.size
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.sum(power[inside])))


def band_density(samples, rate, grid, share=0.1):
    """One-sided PSD (unit^2/Hz) of a uniformly sampled record at each frequency of grid: the
    Hann-windowed periodogram of band_rms averaged over the bins within share of that
    frequency, or its nearest bin where none lies there."""
    samples = np.asarray(samples, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if samples.ndim != 1 or samples.size < 64 or not np.all(np.isfinite(samples)):
        raise NoiseError("samples must be one finite record of 64 or more")
    if (grid.ndim != 1 or grid.size == 0 or not np.all(np.isfinite(grid)) or np.any(grid <= 0)
            or np.any(grid > rate / 2)):
        raise NoiseError(f"the grid must be positive frequencies up to {rate / 2:.4g} Hz")
    if not 0 < share < 1:
        raise NoiseError(f"share {share!r} is not between 0 and 1")
    frequency, periodogram = _periodogram(samples, rate)
    density = 2 * periodogram / rate
    result = np.empty(grid.size)
    for k, f in enumerate(grid):
        near = (frequency >= f * (1 - share)) & (frequency <= f * (1 + share))
        result[k] = (np.mean(density[near]) if np.any(near)
                     else density[int(np.argmin(np.abs(frequency - f)))])
    return result


def profile_removed_error(output_cycles, fractions, first, base, f_out):
    """Timing error (s) at each reference edge of the output against the ideal spread clock.

    output_cycles holds the output's cycles at each reference edge of the record. The ideal
    clock gains base + fractions[first + j - lag] / 2^20 cycles in reference period j, where the
    lag is the number of cycles the fraction word takes to reach the divisions; every lag in
    LAGS is tried and the one leaving the least residual is used. Returns the error and the lag.
    """
    output_cycles = np.asarray(output_cycles, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if output_cycles.ndim != 1 or output_cycles.size < 64 or not np.all(np.isfinite(output_cycles)):
        raise NoiseError("output cycles must be one finite record of 64 or more")
    count = output_cycles.size
    if fractions.ndim != 1 or first < max(LAGS) or fractions.size < first + count - 1:
        raise NoiseError("the fraction words must cover the record and every lag before it")
    if np.any(fractions < 0) or np.any(fractions >= FRACTION_ONE):
        raise NoiseError("a fraction word is outside 0 to 2^20")
    index = np.arange(count)
    best = None
    for lag in LAGS:
        words = fractions[first - lag: first - lag + count - 1]
        ideal = np.concatenate(([0.0], np.cumsum(base + words / FRACTION_ONE)))
        residual = output_cycles - output_cycles[0] - ideal
        residual -= np.polyval(np.polyfit(index, residual, 1), index)
        score = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or score < best[0]:
            best = (score, lag, residual)
    return best[2] / f_out, best[1]
