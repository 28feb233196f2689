import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import pll_model  # noqa: E402
from model import agreement  # noqa: E402
from model.fits import Fit  # noqa: E402
from signals import modulator  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
GOAL = 15.5 * F_REF
FIRST_REF = 2.5e-9


@pytest.fixture(scope="module")
def start():
    fit = Fit.synthetic()
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - GOAL) for b in range(16)]))
    grid = np.linspace(0.2, 0.5, 601)
    vctrl = float(np.interp(GOAL, [fit.frequency(band, v) for v in grid], grid))
    return fit, band, vctrl, np.concatenate((np.zeros(4, dtype=int), modulator(0.5, 156)))


# AGREEMENT WINDOW

def decaying(count=120, tau=40e-9, ring=0.0):
    """A step response of 500 ps from its first pair, decaying with tau, and turning negative
    as a cosine of ring (Hz) where given."""
    t = FIRST_REF + PERIOD * np.arange(count)
    since = t - FIRST_REF
    return t, 500e-12 * np.exp(-since / tau) * np.cos(2 * np.pi * ring * since)


def test_step_length_of_an_exponential():
    t, step = decaying()
    # 2 % of the peak is reached at 40 ns ln(50) = 156.5 ns, pair 39
    assert agreement.step_length(t, step, 0.02, PERIOD) == pytest.approx(40 * PERIOD)
    assert agreement.step_length(t, step, 0.05, PERIOD) == pytest.approx(30 * PERIOD)
    assert agreement.step_length(t, 2 * step, 0.02, PERIOD) == pytest.approx(40 * PERIOD)


def test_step_length_reads_an_undershoot_by_its_size():
    t, step = decaying(tau=60e-9, ring=2e6)
    length = agreement.step_length(t, step, 0.02, PERIOD)
    above = np.flatnonzero(np.abs(step) >= 0.02 * 500e-12)
    assert length == pytest.approx((above[-1] + 1) * PERIOD)
    assert length > agreement.step_length(t, np.clip(step, 0, None), 0.02, PERIOD)
    assert agreement.step_length(t, -step, 0.02, PERIOD) == pytest.approx(length)


def test_a_late_bump_lengthens_the_step_in_either_order():
    t, step = decaying()
    late = step.copy()
    late[80] = 0.03 * 500e-12
    assert agreement.step_length(t, late, 0.02, PERIOD) == pytest.approx(81 * PERIOD)
    early = step.copy()
    early[20] = 0.5 * 500e-12
    assert agreement.step_length(t, early, 0.02, PERIOD) == pytest.approx(40 * PERIOD)


@pytest.mark.parametrize("change", ["nan", "short", "length", "zero", "unsettled", "gap", "share"])
def test_a_garbled_step_response_fails(change):
    t, step = decaying()
    share = 0.02
    if change == "nan":
        step[5] = np.nan
    elif change == "short":
        t, step = t[:1], step[:1]
    elif change == "length":
        t = t[:-1]
    elif change == "zero":
        step = np.zeros_like(step)
    elif change == "unsettled":
        t, step = t[:30], step[:30]
    elif change == "gap":
        t, step = np.delete(t, 10), np.delete(step, 10)
    else:
        share = 1.5
    with pytest.raises(agreement.AgreementError):
        agreement.step_length(t, step, share, PERIOD)


def test_the_window_holds_the_model_step_response(start):
    fit, band, vctrl, bits = start
    window, (t, step) = pll_model.agreement_window(fit, band, vctrl, 11, 15, bits, 0.5e-9,
                                                   FIRST_REF)
    assert t[0] == pytest.approx(FIRST_REF, abs=1e-15) and step[0] == pytest.approx(0.5e-9)
    inside = t < FIRST_REF + window - PERIOD / 2
    assert np.all(np.abs(step[~inside]) < pll_model.WINDOW_SHARE * 0.5e-9)
    assert np.abs(step[inside][-1]) >= pll_model.WINDOW_SHARE * 0.5e-9
    assert 100e-9 < window < agreement.SPAN


def test_a_slower_loop_gets_a_longer_window_up_to_the_span(start):
    fit, band, vctrl, bits = start
    normal, _ = pll_model.agreement_window(fit, band, vctrl, 11, 15, bits, 0.5e-9, FIRST_REF)
    weaker = Fit.synthetic(i_unit=fit.i_unit * 0.5)
    slow, _ = pll_model.agreement_window(weaker, band, vctrl, 11, 15, bits, 0.5e-9, FIRST_REF)
    assert normal < slow
    # 0.3 of the pump current holds the step above its share for about 540 ns
    weak = Fit.synthetic(i_unit=fit.i_unit * 0.3)
    longest, _ = pll_model.agreement_window(weak, band, vctrl, 11, 15, bits, 0.5e-9, FIRST_REF)
    assert longest == agreement.SPAN


def test_a_step_response_that_outlasts_its_bits_fails(start):
    fit, band, vctrl, bits = start
    weak = Fit.synthetic(i_unit=fit.i_unit * 0.1)
    with pytest.raises(agreement.AgreementError, match="last pair"):
        pll_model.agreement_window(weak, band, vctrl, 11, 15, bits, 0.5e-9, FIRST_REF)


# RUN LENGTH

def test_shortest_run_of_known_windows():
    rule = FIRST_REF + 32 * PERIOD + pll_model.SETTLE_TAIL
    assert pll_model.shortest_run(200e-9, FIRST_REF) == pytest.approx(rule)
    assert pll_model.shortest_run(360e-9, FIRST_REF) == pytest.approx(FIRST_REF + 384e-9)


@pytest.mark.parametrize("window, first_ref", [(0.0, FIRST_REF), (math.nan, FIRST_REF),
                                               (200e-9, -1e-9), (200e-9, math.inf)])
def test_garbled_run_length_inputs_fail(window, first_ref):
    with pytest.raises(pll_model.BenchError):
        pll_model.shortest_run(window, first_ref)


def test_pauses_of_a_run():
    stops = loop.pauses(330e-9, 360e-9)
    assert stops == [(pytest.approx(100e-9), False), (pytest.approx(200e-9), False),
                     (pytest.approx(300e-9), False), (pytest.approx(330e-9), True),
                     (pytest.approx(338e-9), True), (pytest.approx(346e-9), True),
                     (pytest.approx(354e-9), True), (pytest.approx(360e-9), True)]
    assert loop.pauses(600e-9, 600e-9)[-1] == (pytest.approx(600e-9), True)
    with pytest.raises(loop.SimulationError):
        loop.pauses(400e-9, 300e-9)


def test_first_difference_of_two_bit_sequences():
    assert pll_model.first_difference([0, 1, 1, 0], [0, 1, 1]) is None
    assert pll_model.first_difference([0, 1, 1, 0], [0, 1, 0, 0, 1]) == 2


# RECORDED TRANSISTOR RUNS OF THE PRESENT RING

LENGTH_CASES = ("tt", "ss_hot", "ff_cold")


def recorded(corner):
    case = json.loads((ROOT / "tests" / "cases" / f"loop_length_{corner}.json").read_text())
    table = {key: np.asarray(value) if isinstance(value, list) else value
             for key, value in case["table"].items()}
    return case, table


def fit_of_record(case, table):
    """The fit of a record made before the loop bench took the model bench's fit: its ring run
    with hold low, each point brought to its settled value by the drift, at every band, and its
    pump table."""
    ring = case["ring"]
    _, gap, tau = pll_model.ring_settling(ring["drift_time"], ring["drift_hz"])
    share = pll_model.drift_share((None, gap, tau), ring["time"])
    hz = np.asarray(ring["hz"]) / share
    vdd = case["vdd"]
    fit = Fit(corner=case["corner"], vdd=vdd, vctrl=ring["vctrl"], band_hz=np.tile(hz, (16, 1)),
              i_unit=table["unit"], r1=table["r1"], c1=table["c1"], c2=table["c2"],
              reset_width=table["reset_width"], up_delay=table["up_delay"],
              dn_delay=table["dn_delay"], window=(0.2, vdd - 0.2), charge_error=table["error"],
              charge=table["charge"], charge_icp=table["icp"], charge_vctrl=table["vctrl"],
              measured_bands=[case["band"]], **({"bias_tau_open": tau} if tau else {}))
    return fit, gap, tau


@pytest.fixture(scope="module")
def rtl_bits(tmp_path_factory):
    return pll_model.cosim_bits(tmp_path_factory.mktemp("bits"), 160)


@pytest.mark.parametrize("corner", LENGTH_CASES)
def test_the_rtl_bits_are_the_bits_of_the_recorded_run(corner, rtl_bits):
    case, _ = recorded(corner)
    recorded_bits = np.asarray(case["mod_bits"])
    assert np.array_equal(rtl_bits[:recorded_bits.size], recorded_bits)
    assert pll_model.first_difference(rtl_bits[1:], recorded_bits) is not None


@pytest.mark.parametrize("corner, window, stop", [("tt", 268e-9, 410.9e-9),
                                                  ("ss_hot", 372e-9, 476.9e-9),
                                                  ("ff_cold", 188e-9, 330.9e-9)])
def test_the_recorded_run_is_decided_where_the_whole_run_settles(corner, window, stop, rtl_bits):
    # each record is a 600 ns run, read at every check of a run with a decided end
    case, table = recorded(corner)
    fit, gap, tau = fit_of_record(case, table)
    t, error = np.asarray(case["t"]), np.asarray(case["error"])
    found, _ = pll_model.agreement_window(fit, case["band"], case["vctrl"], 11, 15, rtl_bits,
                                          error[0], t[0], pll_model.start_bias(gap, tau, t[0]))
    assert found == pytest.approx(window, abs=1e-12)
    whole = measure.settle(t, error, t[-1] + 1e-9)
    for time, checked in loop.pauses(pll_model.shortest_run(found, t[0]), 600e-9):
        inside = t <= time - 1e-9
        settling = loop.decided_settling(t[inside], error[inside], time) if checked else None
        if settling is not None:
            break
    assert time == pytest.approx(stop, abs=0.1e-9)
    assert settling.time == pytest.approx(whole.time, abs=1e-12)
    assert loop.decided_settling(t[t <= time - 9e-9], error[t <= time - 9e-9], time - 8e-9) is None
