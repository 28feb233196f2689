import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import pll_model  # noqa: E402
from ngspice import SimulationError  # noqa: E402


class Quadratic:
    """A fit whose band 5 runs at 3.8 GHz + 4 GHz/V (v - 0.3) + 2 GHz/V^2 (v - 0.3)^2."""

    def frequency(self, band, v):
        assert band == 5
        return 3.8e9 + 4e9 * (v - 0.3) + 2e9 * (v - 0.3) ** 2


def test_behavioural_ring_reads_gain_and_curve_of_the_fit():
    ring = pll_model.behavioural_ring(Quadratic(), 5, 0.35, 0.002, 80e-9)
    assert ring.hz == pytest.approx(3.8e9 + 4e9 * 0.05 + 2e9 * 0.05 ** 2)
    assert ring.gain == pytest.approx(4e9 + 2 * 2e9 * 0.05)
    assert ring.curve == pytest.approx(2e9, rel=1e-6)
    assert (ring.gap, ring.tau) == (0.002, 80e-9)


def test_ring_that_does_not_drift_has_no_gap():
    ring = pll_model.behavioural_ring(Quadratic(), 5, 0.35, 0.002, None)
    assert (ring.gap, ring.tau) == (0.0, 1.0)


def test_ring_parameters_name_every_value():
    text = loop.ring_params(loop.Ring(3.875e9, 0.33, 4.4e9, -1e9, 0.001, 5e-8), ratio=15)
    assert text == (".param ratio=15 ring_hz=3.875e+09 ring_v=0.33 ring_gain=4.4e+09 ring_curve=-1e+09 "
                    "ring_gap=0.001 ring_tau=5e-08")


@pytest.mark.parametrize("ring", [loop.Ring(3.875e9, 0.33, -4.4e9, 0.0),
                                  loop.Ring(0.0, 0.33, 4.4e9, 0.0),
                                  loop.Ring(3.875e9, 0.33, 4.4e9, float("nan")),
                                  loop.Ring(3.875e9, 0.33, 4.4e9, 0.0, 0.5, 1e-7),
                                  loop.Ring(3.875e9, 0.33, 4.4e9, 0.0, 0.0, 0.0)])
def test_ring_that_cannot_run_fails(ring):
    with pytest.raises(SimulationError):
        loop.ring_params(ring)


def test_settling_deck_reads_its_run_parameters():
    deck = (Path(loop.HERE) / "settle.sp").read_text()
    for name in ("ring_hz", "ring_v", "ring_gain", "ring_curve", "ring_gap", "ring_tau", "ratio",
                 "ref_delay", "vctrl_start", "step", "stop"):
        assert "{" + name in deck or name + "*" in deck or f"*{name}" in deck or f"/{name}" in deck \
            or f"({name}" in deck or f"- {name}" in deck, name
    assert ".include settle_run.sp" in deck and ".include modulator.sp" in deck
