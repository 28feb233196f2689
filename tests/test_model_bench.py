import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402
from model.fits import Fit  # noqa: E402


def test_single_pole_of_a_known_node():
    frequency = np.geomspace(1e3, 1e9, 19)
    tau = 8e-6
    impedance = 2e6 / (1 + 2j * math.pi * frequency * tau)
    assert pll_model.single_pole(frequency, impedance) == pytest.approx(tau, rel=1e-6)
    assert pll_model.single_pole(frequency, impedance * 3) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(pll_model.BenchError):
        pll_model.single_pole(frequency, np.full(frequency.size, 2e6))


def test_printed_scalar_is_read_once_or_fails():
    log = "Doing analysis\ni(viu) = 2.488536e-06\nv(vmid) = 3.499536e-01\n"
    assert pll_model.printed(log, "i(viu)") == pytest.approx(2.488536e-06)
    assert pll_model.printed(log, "v(vmid)") == pytest.approx(0.3499536)
    with pytest.raises(pll_model.BenchError):
        pll_model.printed(log, "v(out)")
    with pytest.raises(pll_model.BenchError):
        pll_model.printed(log + log, "i(viu)")


def test_vctrl_of_a_band_inside_its_window_or_none():
    fit = Fit.synthetic(fastest_hz=5.0e9, step=0.06, span=0.13)
    hz = fit.frequency(3, 0.41)
    assert pll_model.solve_vctrl(fit, 3, hz) == pytest.approx(0.41, abs=1e-4)
    assert pll_model.solve_vctrl(fit, 3, fit.frequency(3, 0.2) * 0.99) is None


def test_bias_cycle_of_a_three_stage_ring():
    period = 250e-12
    time = np.arange(0, 3e-9, 1e-12)

    def node(lag):
        return 0.35 + 0.35 * np.sin(2 * math.pi * (time / period - lag))
    wave = {"v(xvco.n1)": node(0.0), "v(xvco.n2)": node(2 / 3), "v(xvco.n3)": node(1 / 3)}
    cycle = pll_model.bias_cycle(time, wave, 0.5e-9, 2.9e-9)
    assert cycle["period"] == pytest.approx(period, rel=1e-4)
    assert cycle["lags"]["n2"] == pytest.approx(2 / 3, abs=1e-3)
    assert cycle["levels"]["n1"][0] == pytest.approx(0.35, abs=2e-3)
    quarter = pll_model.BIAS_POINTS // 4
    assert cycle["levels"]["n1"][quarter] > 0.6
    swapped = dict(wave, **{"v(xvco.n2)": node(1 / 3), "v(xvco.n3)": node(2 / 3)})
    with pytest.raises(pll_model.BenchError):
        pll_model.bias_cycle(time, swapped, 0.5e-9, 2.9e-9)


def test_midway_scaling_puts_the_target_between_two_centres():
    fit = Fit.synthetic(fastest_hz=5.0e9, step=0.06, span=0.13)
    target = 3.8625e9
    scaled = pll_model.midway(fit, target)
    centres = sorted(scaled.frequency(band, scaled.vmid) for band in range(16))
    upper = min(c for c in centres if c >= target)
    lower = max(c for c in centres if c < target)
    assert (upper + lower) / 2 == pytest.approx(target, rel=1e-9)


def test_steps_hold_each_value_until_the_next_start():
    pairs = pll_model.stepped([0.2, 0.2, 0.5], [0.0, 1e-9, 2e-9], edge=40e-12)
    assert pairs == [(0.0, 0.2), (2e-9 - 40e-12, 0.2), (2e-9, 0.5)]
    assert pll_model.pwl(pairs).startswith("PWL(0 0.2 1.96e-09 0.2")
