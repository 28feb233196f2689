import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

F_OUT = 4e9


# INTEGRATED JITTER

def test_flat_phase_noise_integrates_to_its_closed_form():
    f = np.geomspace(1e4, 1e9, 31)
    density = noise.timing_density(np.full(f.size, -100.0), F_OUT)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e5)) / (2 * math.pi * F_OUT)
    assert noise.rms_jitter(f, density) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.62e-12, rel=1e-3)


def test_one_over_f_squared_phase_noise_integrates_to_its_closed_form():
    f = np.geomspace(1e4, 1e9, 11)
    dbc = -90 + 20 * np.log10(1e6 / f)
    expected = math.sqrt(2 * 1e-9 * 1e12 * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * F_OUT)
    assert noise.rms_jitter(f, noise.timing_density(dbc, F_OUT)) == pytest.approx(expected, rel=1e-9)


def test_phase_noise_and_timing_density_invert_each_other():
    dbc = np.array([-80.0, -95.5, -130.0])
    assert noise.phase_noise_dbc(noise.timing_density(dbc, F_OUT), F_OUT) == pytest.approx(dbc)


def test_integration_needs_the_whole_band_and_a_clean_spectrum():
    f = np.geomspace(1e5, 1e7, 5)
    with pytest.raises(NoiseError):
        noise.rms_jitter(f, np.ones(5))
    with pytest.raises(NoiseError):
        noise.rms_jitter(np.geomspace(1e4, 1e9, 5), [1, 1, -1, 1, 1])
    with pytest.raises(NoiseError):
        noise.rms_jitter(np.geomspace(1e4, 1e9, 5), [1, 1, np.nan, 1, 1])
    with pytest.raises(NoiseError):
        noise.rms_jitter(np.geomspace(1e4, 1e9, 5)[::-1], np.ones(5))


# ISF FROM KICKS

PERIOD = 250e-12
CHARGE = 0.4e-15


def shape(phase):
    return 1.5e3 * np.sin(2 * np.pi * phase) + 0.4e3 * np.cos(4 * np.pi * phase) + 0.2e3


def kicked_ring(kick_phases, spacing=2.0, drift=0.0, recovery=0.0):
    """Edge times of a ring with three edge sets, shifted by each kick after it."""
    start = 1e-9
    kicks = start + PERIOD * (4 + spacing * np.arange(kick_phases.size) + kick_phases)
    shifts = shape(kick_phases) * CHARGE
    count = int((kicks[-1] - start) / PERIOD) + 8
    edges = {}
    for name, offset in (("n1_rise", 0.0), ("n2_rise", 2 / 3), ("n3_fall", 1 / 6)):
        n = np.arange(count)
        times = start + (n + offset) * PERIOD + drift * (n * PERIOD) ** 2
        for kick, shift in zip(kicks, shifts):
            late = times > kick
            times = times + shift * late
            near = late & (times < kick + 0.8 * PERIOD)
            times = times + recovery * near
        edges[name] = times
    return edges, kicks


def test_isf_recovers_a_known_shape():
    phases = (np.arange(24) * 0.618034) % 1.0
    edges, kicks = kicked_ring(phases, drift=2e3, recovery=0.3e-12)
    isf = noise.isf_from_kicks(edges, "n1_rise", kicks, CHARGE)
    assert isf.period == pytest.approx(PERIOD, rel=1e-3)
    rises = edges["n1_rise"]
    before = rises[np.searchsorted(rises, kicks) - 1]
    assert isf.phase == pytest.approx((kicks - before) / PERIOD, abs=1e-3)
    assert isf.value == pytest.approx(shape(phases), rel=2e-3, abs=5.0)


def test_isf_from_a_swapped_sign_or_doubled_charge_differs():
    phases = (np.arange(20) * 0.618034) % 1.0
    edges, kicks = kicked_ring(phases)
    assert noise.isf_from_kicks(edges, "n1_rise", kicks, 2 * CHARGE).value == pytest.approx(
        shape(phases) / 2, rel=2e-3, abs=5.0)
    assert noise.isf_from_kicks(edges, "n1_rise", kicks, -CHARGE).value == pytest.approx(
        -shape(phases), rel=2e-3, abs=5.0)


def test_isf_interpolates_around_the_cycle():
    isf = noise.Isf(phase=np.array([0.1, 0.5, 0.9]), value=np.array([1.0, 3.0, -1.0]), period=1.0)
    assert isf(0.3) == pytest.approx(2.0)
    assert isf(0.0) == pytest.approx(0.0)
    assert isf(1.3) == pytest.approx(2.0)


def test_isf_fails_on_crowded_or_missing_kicks():
    phases = (np.arange(20) * 0.618034) % 1.0
    edges, kicks = kicked_ring(phases, spacing=1.0)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, "n1_rise", kicks, CHARGE, guard=1.0)
    edges, kicks = kicked_ring(phases)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, "n4_rise", kicks, CHARGE)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, "n1_rise", kicks + 1e-6, CHARGE)
    edges["n2_rise"] = np.delete(edges["n2_rise"], 30)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, "n1_rise", kicks, CHARGE)


# CYCLOSTATIONARY SOURCES

def test_a_steady_local_source_counts_once_a_stage():
    total = np.full((12, 3), 2.0)
    white = np.full(12, 2.0)
    assert noise.cycle_rate_density(total, white, coherent=False) == pytest.approx([12.0] * 3)
    assert noise.cycle_rate_density(total, white, coherent=True) == pytest.approx([36.0] * 3)


def test_a_source_that_flips_sign_each_half_cycle_only_folds():
    signs = np.where(np.arange(12) < 6, 1.0, -1.0)
    total = np.column_stack((signs, signs))
    result = noise.cycle_rate_density(total, signs, coherent=False)
    assert result == pytest.approx([3.0, 3.0])


def test_bias_points_must_divide_into_stages():
    with pytest.raises(NoiseError):
        noise.cycle_rate_density(np.ones((10, 2)), np.ones(10), coherent=False)
    with pytest.raises(NoiseError):
        noise.cycle_rate_density(np.ones((12, 2)), np.ones(9), coherent=False)


def test_gated_white_noise_keeps_its_duty_share():
    assert noise.gated_rate_density(np.array([1.0]), np.array([0.0]), 1.0, 0.0, 0.25) == (
        pytest.approx([0.25]))
    assert noise.gated_rate_density(np.array([1.0]), np.array([0.0]), 0.0, 0.0, 0.25) == (
        pytest.approx([0.0625]))
    with pytest.raises(NoiseError):
        noise.gated_rate_density(np.array([1.0]), np.array([0.0]), 1.0, 0.0, 1.5)


def test_gain_from_isf_has_the_sign_of_a_faster_ring():
    # positive charge that shifts edges early (negative ISF) speeds the ring up
    gain = noise.gain_from_isf(np.full(6, -1e3), np.full(6, 1e-4), 4e9)
    assert gain == pytest.approx(3 * 4e9 * 1e3 * 1e-4)


# SPUR

def test_spur_of_a_known_ripple():
    f_ref = 250e6
    time = np.linspace(0, 40e-9, 4001)
    ripple = 0.35 + 1e-3 * np.sin(2 * np.pi * f_ref * time + 0.3) + 2e-3 * np.sin(4 * np.pi * f_ref * time)
    expected = 20 * math.log10(1e9 * 1e-3 / f_ref / 2)
    assert noise.spur_dbc(time, ripple, 1e9, f_ref) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-53.98, abs=0.01)
    doubled = 0.35 + 2e-3 * np.sin(2 * np.pi * f_ref * time)
    assert noise.spur_dbc(time, doubled, 1e9, f_ref) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_needs_a_whole_period():
    with pytest.raises(NoiseError):
        noise.spur_dbc(np.linspace(0, 1e-9, 20), np.ones(20), 1e9, 250e6)
    with pytest.raises(NoiseError):
        noise.spur_dbc(np.linspace(0, 8e-9, 20), np.full(20, np.nan), 1e9, 250e6)
