import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll_model  # noqa: E402
from model.fits import Fit  # noqa: E402

BAND = 8


@pytest.fixture(scope="module")
def fit():
    return Fit.synthetic()


def test_the_start_lands_on_the_goal(fit):
    goal = fit.frequency(BAND, 0.36)
    assert pll_model.start_voltage(fit, BAND, goal, 0.35) == pytest.approx(0.36, abs=1e-6)
    assert pll_model.start_voltage(fit, BAND, goal, 0.37) == pytest.approx(0.36, abs=1e-6)


def test_a_slower_ring_starts_higher_by_its_share(fit):
    goal = fit.frequency(BAND, 0.35)
    shifts = [pll_model.start_voltage(fit, BAND, goal, 0.35, share) - 0.35
              for share in (0.999, 0.998)]
    assert shifts[0] > 0
    assert shifts[0] == pytest.approx(0.001 * goal / fit.kvco(BAND, 0.35), rel=0.02)
    assert shifts[1] / shifts[0] == pytest.approx(2.0, rel=0.02)
    faster = pll_model.start_voltage(fit, BAND, goal, 0.35, 1.001) - 0.35
    assert faster == pytest.approx(-shifts[0], rel=0.02)


def test_a_start_far_from_the_search_fails(fit):
    goal = fit.frequency(BAND, 0.35) * 1.05
    with pytest.raises(pll_model.BenchError, match="mV from the search"):
        pll_model.start_voltage(fit, BAND, goal, 0.35)


@pytest.mark.parametrize("goal, share", [(float("nan"), 1.0), (-3.9e9, 1.0), (3.9e9, 0.0),
                                         (3.9e9, float("inf"))])
def test_garbled_start_inputs_fail(fit, goal, share):
    with pytest.raises(pll_model.BenchError):
        pll_model.start_voltage(fit, BAND, goal, 0.35, share)
