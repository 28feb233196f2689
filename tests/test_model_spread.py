import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spread  # noqa: E402
from model.noise import NoiseError  # noqa: E402

F_REF = 250e6
PERIOD = 8000 / F_REF
TOP = 3.875e9


def swept(depth, dither, cycles=8400, offset=3.1e-6, seed=5):
    time = np.arange(cycles) / F_REF
    rng = np.random.default_rng(seed)
    ideal = TOP * (1 - depth * spread.triangle((time - offset) / PERIOD))
    return time, ideal * (1 + dither * rng.uniform(-1, 1, cycles))


# TRIANGLE DEPTH

def test_depth_of_an_exact_profile_under_quantization():
    time, frequency = swept(0.005, 0.0025)
    raw_peak = 100 * (frequency.max() - frequency.min()) / frequency.max()
    assert raw_peak > 0.9
    assert spread.spread_percent(time, frequency, PERIOD) == pytest.approx(0.5, abs=0.005)


def test_half_the_depth_reads_half():
    time, frequency = swept(0.0025, 0.0025)
    assert spread.spread_percent(time, frequency, PERIOD) == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("offset", [3.1e-6, 11.7e-6, 19.0e-6, 27.3e-6])
def test_the_top_and_a_positive_depth_are_found_at_any_offset(offset):
    time, frequency = swept(0.005, 0.0, offset=offset)
    top, depth, found = spread.triangle_depth(time, frequency, PERIOD)
    assert top == pytest.approx(TOP, rel=1e-9)
    assert depth == pytest.approx(0.005 * TOP, rel=1e-6)
    assert (found - offset + PERIOD / 2) % PERIOD - PERIOD / 2 == pytest.approx(0.0, abs=1e-12)


def test_a_turned_over_fit_is_set_upright():
    top, depth, offset = spread.upright(TOP * 0.995, -0.005 * TOP, 20e-6, PERIOD, 0.0)
    assert (top, depth) == pytest.approx((TOP, 0.005 * TOP))
    assert offset == pytest.approx(4e-6)
    time = np.linspace(0, PERIOD, 400)
    first = TOP * 0.995 + 0.005 * TOP * spread.triangle((time - 20e-6) / PERIOD)
    second = top - depth * spread.triangle((time - offset) / PERIOD)
    assert second == pytest.approx(first, rel=1e-12)


def test_depth_needs_a_whole_period_of_clean_samples():
    time, frequency = swept(0.005, 0.0025, cycles=6000)
    with pytest.raises(NoiseError):
        spread.triangle_depth(time, frequency, PERIOD)
    time, frequency = swept(0.005, 0.0025)
    frequency[100] = np.nan
    with pytest.raises(NoiseError):
        spread.triangle_depth(time, frequency, PERIOD)


# BAND-LIMITED RMS

def tone(frequency, amplitude, count=8000):
    time = np.arange(count) / F_REF
    return amplitude * np.sin(2 * math.pi * frequency * time + 0.4)


@pytest.mark.parametrize("frequency", [1e6, 20e6, 90e6])
def test_a_tone_inside_the_band_keeps_its_rms(frequency):
    assert spread.band_rms(tone(frequency, 10e-12), F_REF) == pytest.approx(10e-12 / math.sqrt(2),
                                                                             rel=0.03)


@pytest.mark.parametrize("frequency", [20e3, 120e6])
def test_a_tone_outside_the_band_is_left_out(frequency):
    assert spread.band_rms(tone(frequency, 10e-12), F_REF) < 0.5e-12


def test_band_rms_refuses_a_short_or_garbled_record():
    with pytest.raises(NoiseError):
        spread.band_rms(tone(1e6, 1.0, count=1000), F_REF)
    samples = tone(1e6, 1.0)
    samples[5] = np.inf
    with pytest.raises(NoiseError):
        spread.band_rms(samples, F_REF)


# PROFILE REMOVAL

def words(count, base=15, k0=0.5):
    depth = round(0.005 * (base + k0) * (1 << 20))
    steps = np.arange(count)
    return np.round(k0 * (1 << 20) - depth * spread.triangle(steps / 8000)).astype(float)


def test_profile_is_removed_at_its_own_lag():
    fractions = words(8300)
    first, lag, count = 100, 2, 8100
    ideal = np.concatenate(([0.0], np.cumsum(15 + fractions[first - lag: first - lag + count - 1]
                                              / (1 << 20))))
    rng = np.random.default_rng(2)
    wobble = 0.02 * rng.standard_normal(count)
    error, found = spread.profile_removed_error(ideal + 7.25 + wobble, fractions, first, 15, TOP)
    assert found == lag
    assert np.std(error) == pytest.approx(0.02 / TOP, rel=0.05)


def test_profile_removal_needs_history_and_fractions_in_range():
    fractions = words(8300)
    with pytest.raises(NoiseError):
        spread.profile_removed_error(np.zeros(8100), fractions, 2, 15, TOP)
    fractions[50] = -1
    with pytest.raises(NoiseError):
        spread.profile_removed_error(np.zeros(8100), fractions, 100, 15, TOP)
