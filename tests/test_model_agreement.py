import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import agreement  # noqa: E402
from model.agreement import AgreementError  # noqa: E402
from model.events import ModelError  # noqa: E402
from model.fits import Fit  # noqa: E402
from signals import modulator  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
GOAL = 15.5 * F_REF


@pytest.fixture(scope="module")
def setup():
    fit = Fit.synthetic()
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - GOAL) for b in range(16)]))
    grid = np.linspace(0.2, 0.5, 601)
    vctrl = float(np.interp(GOAL, [fit.frequency(band, v) for v in grid], grid))
    bits = modulator(0.5, 140)
    ratios = agreement.ratios(15, bits, 110)
    _, t, error = agreement.replay(fit, band, vctrl, 11, ratios, 0.5e-9, 20e-9)
    return fit, band, vctrl, bits, t, error


def test_ratios_follow_the_bits_one_division_late():
    assert list(agreement.ratios(15, [1, 0, 1, 1], 5)) == [15, 16, 15, 16, 16]
    assert list(agreement.ratios(15, [1, 0, 1, 1], 4, latency=2)) == [15, 15, 16, 15]
    with pytest.raises(AgreementError):
        agreement.ratios(15, [1, 0, 2], 3)
    with pytest.raises(AgreementError):
        agreement.ratios(15, [1, 0], 5)


def test_replay_starts_at_the_recorded_error_and_settles(setup):
    fit, band, vctrl, bits, t, error = setup
    assert t[0] == pytest.approx(20e-9, abs=1e-15)
    assert error[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert abs(np.mean(error[-40:])) < 0.1 * 0.5e-9


def test_replay_delivers_the_dac_charge_of_each_reference_cycle(setup):
    # A steady 0.375 fC into vctrl each cycle must be taken out by the pump, so the loop settles
    # with fb early by the charge over the pump current, 10 ps at (11 + 4) units of 2.5 uA.
    fit, band, vctrl, bits, t, error = setup
    ratios = agreement.ratios(15, bits, 110)
    charge = 0.375e-15
    cycles = []

    def dac(n):
        cycles.append(n)
        return charge

    _, t_dac, with_dac = agreement.replay(fit, band, vctrl, 11, ratios, 0.5e-9, 20e-9, dac=dac)
    shift = np.mean(with_dac[-40:] - error[-40:])
    assert shift == pytest.approx(-charge / fit.pump_current(11), abs=1e-12)
    # the alignment of the first fb edge starts the model again, and each start asks from cycle 0
    assert sorted(set(cycles))[:3] == [0, 1, 2] and t_dac[0] == pytest.approx(20e-9, abs=1e-15)
    with pytest.raises(ModelError):
        agreement.replay(fit, band, vctrl, 11, ratios, 0.5e-9, 20e-9, dac=lambda n: "0.3 fC")


def scaled(fit, gain=1.0, **changes):
    """The fit with its pump's charge a cycle scaled by gain and other fields replaced."""
    return dataclasses.replace(agreement.with_offset(fit, 0.0, gain), **changes)


def bandwidth(fit, band, vctrl):
    return agreement.loop_bandwidth(fit, band, vctrl, 11, GOAL)


def test_the_same_model_agrees_with_itself(setup):
    fit, band, vctrl, bits, t, error = setup
    result = agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    assert result.percent < 0.01
    assert result.offset == pytest.approx(0.0, abs=1e-7)
    assert result.gain == pytest.approx(1.0, abs=1e-4)


def test_a_known_offset_gives_its_share_of_the_step(setup):
    fit, band, vctrl, bits, t, error = setup
    result = agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    count = 100
    step = result.model[1][:count] - result.free[1][:count]
    percent = agreement.agreement((t, error + 10e-12), result.model, result.free, t[0], PERIOD)
    assert percent == pytest.approx(100 * 10e-12 / math.sqrt(np.mean(step ** 2)), rel=1e-6)


@pytest.mark.parametrize("ring", [1.003, 0.997])
def test_a_static_frequency_offset_is_fitted_in_either_direction(setup, ring):
    fit, band, vctrl, bits, t, error = setup
    result = agreement.compare(agreement.with_offset(fit, ring - 1), band, vctrl, 11, 15, bits,
                               0.5e-9, t, error)
    assert result.offset == pytest.approx(1 / ring - 1, rel=1e-3)
    assert result.percent < 0.05


def test_an_offset_beyond_its_limit_fails(setup):
    fit, band, vctrl, bits, t, error = setup
    with pytest.raises(AgreementError):
        agreement.compare(agreement.with_offset(fit, 0.05), band, vctrl, 11, 15, bits, 0.5e-9, t,
                          error)


@pytest.mark.parametrize("gain", [0.8, 1.25])
def test_the_fitted_gain_and_bandwidth_of_a_known_pump_error(setup, gain):
    fit, band, vctrl, bits, t, error = setup
    wrong = scaled(fit, gain)
    result = agreement.compare(wrong, band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    assert result.gain == pytest.approx(1 / gain, rel=0.01)
    assert result.run_bandwidth == pytest.approx(bandwidth(fit, band, vctrl), rel=0.01)
    assert result.model_bandwidth == pytest.approx(bandwidth(wrong, band, vctrl), rel=1e-3)
    expected = 100 * abs(bandwidth(wrong, band, vctrl) / bandwidth(fit, band, vctrl) - 1)
    assert result.bandwidth_percent == pytest.approx(expected, abs=0.5)
    assert result.percent == max(result.rms_percent, result.bandwidth_percent)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_a_pump_off_by_a_factor_of_two_is_caught(setup, gain):
    fit, band, vctrl, bits, t, error = setup
    result = agreement.compare(scaled(fit, gain), band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    assert result.gain == pytest.approx(1 / gain, rel=0.02)
    assert result.bandwidth_percent > 30 and result.percent > 30


def test_the_fitted_gain_follows_the_run_not_the_model(setup):
    # a run made with a stronger pump reads a gain above one, a weaker one below
    fit, band, vctrl, bits, t, error = setup
    ratios = agreement.ratios(15, bits, 110)
    for gain in (0.7, 1.4):
        _, run_t, run_error = agreement.replay(scaled(fit, gain), band, vctrl, 11, ratios, 0.5e-9,
                                               20e-9)
        result = agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, run_t, run_error)
        assert result.gain == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("field, ratio", [("r1", 0.7), ("r1", 1.4), ("c2", 0.5), ("c2", 2.0)])
def test_the_fitted_filter_of_a_known_filter_error(setup, field, ratio):
    fit, band, vctrl, bits, t, error = setup
    wrong = dataclasses.replace(fit, **{field: getattr(fit, field) * ratio})
    result = agreement.compare(wrong, band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    other = "c2" if field == "r1" else "r1"
    tolerance = {"r1": 0.01, "c2": 0.02}
    assert getattr(result.loop, field) == pytest.approx(1 / ratio, rel=tolerance[field])
    assert getattr(result.loop, other) == pytest.approx(1.0, rel=tolerance[other])
    assert result.loop.gain == pytest.approx(1.0, rel=0.01)
    assert result.run_bandwidth == pytest.approx(bandwidth(fit, band, vctrl), rel=0.005)
    expected = 100 * abs(bandwidth(wrong, band, vctrl) / bandwidth(fit, band, vctrl) - 1)
    assert result.bandwidth_percent == pytest.approx(expected, abs=0.5)


def linear_model(loop):
    columns = np.cos(np.outer(np.arange(40), [0.0, 1.0, 2.0, 3.0]))
    return columns @ np.array([loop.offset * 1e-9, loop.gain * 1e-12, loop.r1 * 2e-12,
                               loop.c2 * 3e-12])


def test_fitted_run_of_a_linear_model_is_exact():
    loop = agreement.fitted_run(linear_model(agreement.Loop(offset=3e-3)), linear_model)
    assert loop == pytest.approx((3e-3, 1.0, 1.0, 1.0), rel=1e-6) and loop[1:] == (1.0, 1.0, 1.0)
    planted = agreement.Loop(3e-3, 2.0, 0.5, 1.7)
    loop = agreement.fitted_run(linear_model(planted), linear_model, agreement.SHAPE)
    assert loop == pytest.approx(planted, rel=1e-6)
    flipped = agreement.Loop(-3e-3, 0.5, 2.0, 0.6)
    loop = agreement.fitted_run(linear_model(flipped), linear_model, agreement.SHAPE)
    assert loop == pytest.approx(flipped, rel=1e-6)
    partial = agreement.Loop(offset=-2e-3, c2=1.7)
    loop = agreement.fitted_run(linear_model(partial), linear_model, ("c2", "offset"))
    assert loop == pytest.approx(partial, rel=1e-6) and loop.gain == 1.0 and loop.r1 == 1.0


def test_fitted_run_fails_on_garbled_input():
    def flat(loop):
        return np.full(10, loop.offset)

    with pytest.raises(AgreementError):
        agreement.fitted_run([1e-3] * 5 + [np.nan] * 5, flat)
    with pytest.raises(AgreementError):
        agreement.fitted_run([1e-3], flat)
    with pytest.raises(AgreementError):
        agreement.fitted_run(np.full(10, 1e-3), flat, ("offset", "gain"))
    for free in ((), ("offset", "offset"), ("offset", "zero")):
        with pytest.raises(AgreementError):
            agreement.fitted_run(np.full(10, 1e-3), flat, free)
    with pytest.raises(AgreementError):
        agreement.fitted_run(np.full(10, 1e-3), lambda loop: np.full(9, loop.offset))
    with pytest.raises(AgreementError):
        agreement.fitted_run(np.full(10, 1e-3), lambda loop: np.full(10, np.nan))


@pytest.mark.parametrize("field", ["gain", "r1", "c2"])
def test_a_fitted_filter_beyond_its_limits_fails(field):
    planted = agreement.Loop()._replace(**{field: 8.0})
    with pytest.raises(AgreementError, match=field):
        agreement.fitted_run(linear_model(planted), linear_model, agreement.SHAPE)


def test_bits_one_division_out_of_step_are_caught(setup):
    fit, band, vctrl, bits, t, error = setup
    late = agreement.compare(fit, band, vctrl, 11, 15, bits[1:], 0.5e-9, t, error).percent
    early = agreement.compare(fit, band, vctrl, 11, 15, np.concatenate(([0], bits)), 0.5e-9, t,
                              error).percent
    assert late > 20 and early > 20


def test_missing_pairs_and_a_zero_step_fail(setup):
    fit, band, vctrl, bits, t, error = setup
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, np.delete(t, 30),
                          np.delete(error, 30))
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, 0.0, t, error)
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, t[:50], error[:50])


# LOOP BENCH COMPARISON

def bench_module():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import pll_model
    return pll_model


def synthetic_record(setup):
    fit, band, vctrl, bits, t, error = setup
    points = [(band, v, fit.frequency(band, v)) for v in np.linspace(0.25, 0.45, 5)]
    record = {"band": band, "vctrl": vctrl, "points": points, "mod_bits": bits,
              "start_error": -0.5e-9, "t": t, "error": error}
    return record


def test_the_loop_bench_comparison_on_a_synthetic_run(setup):
    pll_model = bench_module()
    fit = setup[0]
    record = synthetic_record(setup)
    assert pll_model.comparison(record, fit, (0.0, None), 15).percent < 0.05
    late = dict(record, mod_bits=record["mod_bits"][1:])
    assert pll_model.comparison(late, fit, (0.0, None), 15).percent > 20
    with pytest.raises(pll_model.BenchError):
        pll_model.comparison({"band": record["band"]}, fit, (0.0, None), 15)
    with pytest.raises(pll_model.BenchError):
        pll_model.comparison(dict(record, error=[]), fit, (0.0, None), 15)


def test_the_comparison_starts_from_the_first_pair_of_the_run(setup):
    pll_model = bench_module()
    record = synthetic_record(setup)
    assert pll_model.start_error_of(record) == pytest.approx(0.5e-9, abs=1e-15)
    flipped = dict(record, error=-np.asarray(record["error"]))
    assert pll_model.start_error_of(flipped) == pytest.approx(-0.5e-9, abs=1e-15)
    # no loop gain brings the model from the opposite start onto the run
    fit, band, vctrl, bits, t, error = setup
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, -0.5e-9, t, error)


def test_a_drifting_ring_is_followed_and_its_drift_is_needed(setup):
    pll_model = bench_module()
    fit, band, vctrl, bits, t, error = setup
    gap, tau = 0.002, 150e-9
    drifting = dataclasses.replace(fit, bias_tau_open=tau)
    bias = 1 - gap * math.exp(-(20e-9 - agreement.LEAD) / tau)
    ratios = agreement.ratios(15, bits, 110)
    _, run_t, run_error = agreement.replay(drifting, band, vctrl, 11, ratios, 0.5e-9, 20e-9, bias)
    record = dict(synthetic_record(setup), t=run_t, error=run_error)
    assert pll_model.comparison(record, fit, (gap, tau), 15).percent < 0.05
    assert pll_model.comparison(record, fit, (0.0, None), 15).percent > 5


def test_a_record_without_its_fit_or_drift_is_refused(setup):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import record_loop_case
    fit = setup[0]
    record = dict(synthetic_record(setup), source="synthetic", corner="made-up", vdd=0.7,
                  fit=json.loads(fit.to_json()), drift={"gap": 0.0, "tau": None},
                  cpu_seconds=1.0)
    record = {key: value.tolist() if isinstance(value, np.ndarray) else value
              for key, value in record.items()}
    kept = record_loop_case.case_of(record, "python3 benches/record_loop_case.py RUN OUT")
    assert "cpu_seconds" not in kept and kept["fit"] == record["fit"]
    assert "record_loop_case.py RUN OUT" in kept["source"]
    for key in ("fit", "drift", "mod_bits"):
        with pytest.raises(SystemExit):
            record_loop_case.case_of({name: value for name, value in record.items()
                                      if name != key}, "x")


# RECORDED RUNS AT TT
# The settling run of 507828d and the transistor loop of 2259b0a, both written by
# benches/record_loop_case.py. The settling run is replayed on its own window and on the 400 ns
# window of before; the transistor run ends too soon for 400 ns.

CASES = Path(__file__).resolve().parent / "cases"
SETTLING = "loop_settle_tt.json"
TRANSISTOR = "loop_transistor_tt.json"
REPLAYS = [(SETTLING, None), (SETTLING, agreement.SPAN), (TRANSISTOR, None)]


def recorded_run(name=SETTLING):
    case = json.loads((CASES / name).read_text())
    return case, Fit.from_text(json.dumps(case["fit"])), (case["drift"]["gap"], case["drift"]["tau"])


@pytest.mark.parametrize("name, window, percent, bandwidth", [
    (SETTLING, 264e-9, 1.73, 1.55), (TRANSISTOR, 264e-9, 1.37, 1.37)])
def test_the_recorded_run_agrees_with_the_model_bench_fit(name, window, percent, bandwidth):
    pll_model = bench_module()
    case, fit, drift = recorded_run(name)
    found, _ = pll_model.agreement_window(fit, case["band"], case["vctrl"], 11, 15,
                                          case["mod_bits"], case["error"][0], case["t"][0])
    assert found == pytest.approx(window, abs=1e-12)
    result = pll_model.comparison(case, fit, drift, 15)
    assert result.percent == pytest.approx(percent, abs=0.05)
    assert result.bandwidth_percent == pytest.approx(bandwidth, abs=0.05)
    assert result.model[1][0] == pytest.approx(case["error"][0], abs=1e-15)


def test_the_recorded_settling_run_over_the_window_of_before():
    pll_model = bench_module()
    case, fit, drift = recorded_run()
    assert pll_model.comparison(case, fit, drift, 15, agreement.SPAN).percent == \
        pytest.approx(2.47, abs=0.05)


def test_the_transistor_run_is_too_short_for_the_window_of_before():
    pll_model = bench_module()
    case, fit, drift = recorded_run(TRANSISTOR)
    with pytest.raises(AgreementError, match="do not cover"):
        pll_model.comparison(case, fit, drift, 15, agreement.SPAN)


@pytest.mark.parametrize("name, window", REPLAYS)
@pytest.mark.parametrize("gain", [0.75, 1.25])
def test_the_recorded_run_sees_a_pump_gain_25_percent_off(gain, name, window):
    pll_model = bench_module()
    case, fit, drift = recorded_run(name)
    assert pll_model.comparison(case, scaled(fit, gain), drift, 15, window).percent > 20


@pytest.mark.parametrize("name, window", REPLAYS)
@pytest.mark.parametrize("ratio", [0.7, 1.4])
def test_the_recorded_run_sees_r1_off(ratio, name, window):
    pll_model = bench_module()
    case, fit, drift = recorded_run(name)
    wrong = dataclasses.replace(fit, r1=fit.r1 * ratio)
    assert pll_model.comparison(case, wrong, drift, 15, window).percent > 20


def test_the_fitted_filter_of_the_recorded_run_takes_up_c2_halved():
    # the run's loop is the same one whichever model it is fitted from
    pll_model = bench_module()
    case, fit, drift = recorded_run()
    nominal = pll_model.comparison(case, fit, drift, 15)
    halved = pll_model.comparison(case, dataclasses.replace(fit, c2=fit.c2 / 2), drift, 15)
    assert halved.loop.c2 == pytest.approx(2 * nominal.loop.c2, rel=0.01)
    assert halved.run_bandwidth == pytest.approx(nominal.run_bandwidth, rel=0.002)
    assert halved.model_bandwidth == pytest.approx(0.980 * nominal.model_bandwidth, rel=0.002)


@pytest.mark.xfail(strict=True, reason="listed miss: C2 halved reads 14.59 % (rms term 14.59 %, "
                   "bandwidth term 3.49 %) on the recorded tt settling run over its 272 ns window, "
                   "because halving C2 moves the model's -3 dB bandwidth by 1.95 % and its step "
                   "response by 13.0 % rms")
def test_the_recorded_run_sees_c2_halved():
    pll_model = bench_module()
    case, fit, drift = recorded_run()
    halved = dataclasses.replace(fit, c2=fit.c2 / 2)
    assert pll_model.comparison(case, halved, drift, 15).percent > 20


@pytest.mark.parametrize("name", [SETTLING, TRANSISTOR])
def test_the_recorded_run_catches_bits_one_division_late(name):
    pll_model = bench_module()
    case, fit, drift = recorded_run(name)
    late = dict(case, mod_bits=case["mod_bits"][1:])
    assert pll_model.comparison(late, fit, drift, 15).percent > 20


def test_the_recorded_run_fails_with_bits_one_division_early():
    # no filter fits this run, so the comparison stops instead of giving a figure
    pll_model = bench_module()
    case, fit, drift = recorded_run()
    early = dict(case, mod_bits=[0] + case["mod_bits"])
    with pytest.raises(AgreementError, match="c2"):
        pll_model.comparison(early, fit, drift, 15)
