import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SETTLED = 3.875e9


def windows(count=15, window=10e-9, start=3e-9):
    return start + window * (np.arange(count) + 0.5)


def scatter(count, share, seed=7):
    return share * np.random.default_rng(seed).uniform(-0.5, 0.5, count)


# RECORDED RINGS

@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_the_recorded_current_controlled_ring_does_not_drift(corner):
    # the ff_cold record once gave a fit with a negative time constant
    case = json.loads((CASES / f"loop_drift_{corner}.json").read_text())
    settled, gap, tau = pll_model.ring_settling(case["drift_time"], case["drift_hz"])
    assert (gap, tau) == (0.0, None)
    assert settled == pytest.approx(np.mean(case["drift_hz"]), rel=1e-9)


# SETTLED RING

def test_scatter_below_the_floor_counts_as_settled():
    times = windows()
    hz = SETTLED * (1 + scatter(times.size, 0.8 * pll_model.DRIFT_FLOOR))
    settled, gap, tau = pll_model.ring_settling(times, hz)
    assert (gap, tau) == (0.0, None)
    assert settled == pytest.approx(SETTLED, rel=1e-4)


def test_scatter_above_the_floor_is_not_taken_for_a_settled_ring():
    times = windows()
    hz = SETTLED * (1 + scatter(times.size, 4 * pll_model.DRIFT_FLOOR))
    with pytest.raises(pll_model.BenchError, match="one time constant"):
        pll_model.ring_settling(times, hz)


# SLOW DRIFT

def fitted_drift(times, hz):
    settled, gap, tau = pll_model.ring_settling(times, hz)
    assert 0 < tau <= pll_model.DRIFT_SLOWEST
    return settled * (1 - gap * np.exp(-times / tau))


@pytest.mark.parametrize("change", [4e-4, -4e-4, 8e-4, -8e-4])
def test_a_slow_drift_is_followed_in_both_directions(change):
    times = windows()
    hz = SETTLED * (1 + change * (times - times[0]) / (times[-1] - times[0]))
    fitted = fitted_drift(times, hz)
    assert np.allclose(fitted, hz, rtol=2e-6)
    assert fitted[-1] / fitted[0] - 1 == pytest.approx(change, rel=0.02)


def test_a_slow_drift_that_doubles_reads_twice_the_slope():
    times = windows()
    changes = []
    for change in (3e-4, 6e-4):
        fitted = fitted_drift(times, SETTLED * (1 + change * (times - times[0]) /
                                                (times[-1] - times[0])))
        changes.append(fitted[-1] / fitted[0] - 1)
    assert changes[1] / changes[0] == pytest.approx(2.0, rel=0.01)


def test_a_drift_that_speeds_up_is_fitted_as_its_line():
    # an exponential would need a negative time constant here
    times = windows()
    share = (times - times[0]) / (times[-1] - times[0])
    hz = SETTLED * (1 + 3e-4 * share ** 2)
    settled, gap, tau = pll_model.ring_settling(times, hz)
    assert tau == pll_model.DRIFT_SLOWEST and gap > 0
    assert settled > hz[-1]


# DRIFT OF ONE TIME CONSTANT

def test_time_constants_a_factor_of_two_apart_are_told_apart():
    times = windows()
    for tau in (60e-9, 120e-9):
        hz = SETTLED * (1 - 0.002 * np.exp(-times / tau))
        _, gap, read = pll_model.ring_settling(times, hz)
        assert read == pytest.approx(tau, rel=0.01)
        assert gap == pytest.approx(0.002, rel=0.01)


# UNUSABLE RECORDS

def test_a_drift_that_turns_back_fails():
    times = windows()
    middle = times[times.size // 2]
    hz = SETTLED * (1 - 1e-3 + 1e-3 * np.abs(times - middle) / (middle - times[0]))
    with pytest.raises(pll_model.BenchError):
        pll_model.ring_settling(times, hz)


def test_a_drift_too_steep_for_the_bias_filter_fails():
    times = windows()
    hz = SETTLED * (1 + 5e-3 * (times - times[0]) / (times[-1] - times[0]))
    with pytest.raises(pll_model.BenchError, match="unusable"):
        pll_model.ring_settling(times, hz)


@pytest.mark.parametrize("times, hz", [
    ([], []),
    ("0 1 2 3", [3.8e9] * 4),
    (windows(5), [3.8e9, 3.8e9, -3.8e9, 3.8e9, 3.8e9]),
    (windows(5), [3.8e9] * 4),
])
def test_garbled_drift_records_fail(times, hz):
    with pytest.raises((pll_model.BenchError, ValueError)):
        pll_model.ring_settling(times, hz)

