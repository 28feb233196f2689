import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import LoopError, SampledLoop, margin, minus_3db  # noqa: E402

F_REF = 250e6
R1, C1, C2 = 14.5e3, 7.6e-12, 0.76e-12


def tuned(crossover, b=11.0, delay=0.0):
    """A loop whose continuous crossover sits at the geometric mean of its zero and pole."""
    c1 = C1
    c2 = c1 / (b - 1)
    r1 = math.sqrt(b) / (2 * math.pi * crossover * c1)
    unit = SampledLoop(gain=1.0, kvco=1e9, f_out=4e9, r1=r1, c1=c1, c2=c2, delay=delay)
    gain = 1.0 / abs(unit.continuous_open_loop(crossover))
    return SampledLoop(gain=gain, kvco=1e9, f_out=4e9, r1=r1, c1=c1, c2=c2, delay=delay)


# CLOSED-LOOP BANDWIDTH

def second_order(fn, zeta):
    wn = 2 * math.pi * fn

    def response(f):
        s = 2j * math.pi * f
        return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    return response


def test_second_order_loop_falls_3db_at_2_06_fn():
    fn = 3e6
    bandwidth = minus_3db(second_order(fn, 1 / math.sqrt(2)), 1e3, 1e9)
    assert bandwidth / fn == pytest.approx(math.sqrt(2 + math.sqrt(5)), rel=1e-4)
    assert bandwidth / fn == pytest.approx(2.06, abs=0.01)


def test_a_heavily_damped_loop_has_a_lower_bandwidth_ratio():
    fn = 3e6
    zeta = 2.0
    expected = math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert minus_3db(second_order(fn, zeta), 1e3, 1e9) / fn == pytest.approx(expected, rel=1e-4)


def test_bandwidth_search_fails_where_the_response_never_falls():
    with pytest.raises(LoopError):
        minus_3db(lambda f: 1.0, 1e3, 1e8)
    with pytest.raises(LoopError):
        minus_3db(lambda f: float("nan"), 1e3, 1e8)


# PHASE MARGIN

def test_continuous_margin_at_the_geometric_mean_is_the_textbook_maximum():
    loop = tuned(1e5, b=11)
    crossover, pm = loop.phase_margin(sampled=False)
    assert crossover == pytest.approx(1e5, rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(10 / (2 * math.sqrt(11)))), abs=0.01)


def test_sampled_margin_meets_the_continuous_one_at_a_low_bandwidth_ratio():
    loop = tuned(F_REF / 2000)
    assert loop.phase_margin()[1] == pytest.approx(loop.phase_margin(sampled=False)[1], abs=0.2)


def test_sampling_costs_margin_at_a_high_bandwidth_ratio():
    loop = tuned(F_REF / 10)
    continuous, sampled = loop.phase_margin(sampled=False)[1], loop.phase_margin()[1]
    assert continuous - 8.0 < sampled < continuous - 3.0


def test_delay_costs_its_phase_at_the_crossover():
    crossover = 1e5
    delay = 0.5e-6
    expected = 360 * crossover * delay
    plain = tuned(crossover).phase_margin(sampled=False)[1]
    late = tuned(crossover, delay=delay).phase_margin(sampled=False)[1]
    assert plain - late == pytest.approx(expected, rel=1e-3)


def test_closed_form_equals_the_sum_of_the_impulse_responses():
    loop = SampledLoop(gain=40e-6, kvco=1.2e9, f_out=3.9e9, r1=R1, c1=C1, c2=C2, delay=5.3e-9)
    period, tau = loop.period, loop.tau_pole
    m = np.arange(1, 200_000)
    t = m * period - loop.delay
    w = np.where(t > 0, t / loop.c_total + C1 * tau / (C2 * loop.c_total) * (1 - np.exp(-t / tau)),
                 0.0)
    for f in (1e5, 3e6, 4.7e7):
        u = np.exp(-2j * math.pi * f * period)
        # the tail of the linear part is summed in closed form
        head = np.sum(loop.scale * w * u ** m)
        last = m[-1]
        tail = loop.scale / loop.c_total * sum(
            ((last + k) * period - loop.delay) * u ** (last + k) for k in range(1, 3))
        assert abs(loop.open_loop(f) - head) < 1e-3 * abs(loop.open_loop(f)) + abs(tail) * 1e4


def test_margin_of_an_unstable_loop_is_negative():
    def open_loop(f):
        s = 2j * math.pi * f
        return (2 * math.pi * 1e6) ** 2 / s ** 2 * np.exp(-s * 50e-9)
    assert margin(open_loop, 1e3, 1e8)[1] < 0


def test_loop_parameters_must_be_positive():
    with pytest.raises(LoopError):
        SampledLoop(gain=-1e-6, kvco=1e9, f_out=4e9, r1=R1, c1=C1, c2=C2)
    with pytest.raises(LoopError):
        SampledLoop(gain=1e-6, kvco=1e9, f_out=4e9, r1=R1, c1=C1, c2=C2, delay=float("nan"))


def test_design_point_lands_near_the_plan():
    # 37.5 uA at 1 GHz/V on the first-cut filter: crossover near 5 MHz, bandwidth near 8.7 MHz
    loop = SampledLoop(gain=37.5e-6, kvco=1.0e9, f_out=3.875e9, r1=R1, c1=C1, c2=C2, delay=2e-9)
    crossover, pm = loop.phase_margin()
    assert 3e6 < crossover < 7e6
    assert 45 < pm < 60
    assert 6e6 < loop.bandwidth() < 12e6
