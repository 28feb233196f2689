import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import agreement  # noqa: E402
from model.agreement import AgreementError  # noqa: E402
from model.fits import Fit  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
GOAL = 15.5 * F_REF


def modulator(fraction, count):
    """Second-order single-bit loop of the RTL's equations, on floats."""
    first, second, bits = 0.0, -1e-6, []
    for _ in range(count):
        bit = 1 if second >= 0 else 0
        bits.append(bit)
        first += fraction - bit
        second += first - bit
    return np.array(bits)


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


def test_the_same_model_agrees_with_itself(setup):
    fit, band, vctrl, bits, t, error = setup
    percent, _, _ = agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    assert percent < 0.01


def test_a_known_offset_gives_its_share_of_the_step(setup):
    fit, band, vctrl, bits, t, error = setup
    percent, model, free = agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, t,
                                             error + 10e-12)
    count = 100
    step = model[1][:count] - free[1][:count]
    assert percent == pytest.approx(100 * 10e-12 / math.sqrt(np.mean(step ** 2)), rel=1e-6)


def test_bits_one_division_out_of_step_are_caught(setup):
    fit, band, vctrl, bits, t, error = setup
    late, _, _ = agreement.compare(fit, band, vctrl, 11, 15, bits[1:], 0.5e-9, t, error)
    early, _, _ = agreement.compare(fit, band, vctrl, 11, 15, np.concatenate(([0], bits)), 0.5e-9,
                                    t, error)
    assert late > 20 and early > 20


def test_a_slower_pump_is_seen_but_the_quantization_is_not_counted(setup):
    fit, band, vctrl, bits, t, error = setup
    weaker = Fit.synthetic(i_unit=fit.i_unit * 0.8)
    percent, _, _ = agreement.compare(weaker, band, vctrl, 11, 15, bits, 0.5e-9, t, error)
    assert 2 < percent < 20


def test_missing_pairs_and_a_zero_step_fail(setup):
    fit, band, vctrl, bits, t, error = setup
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, np.delete(t, 30),
                          np.delete(error, 30))
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, 0.0, t, error)
    with pytest.raises(AgreementError):
        agreement.compare(fit, band, vctrl, 11, 15, bits, 0.5e-9, t[:50], error[:50])


# RECORDED TRANSISTOR RUNS

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")


def recorded(corner):
    import json
    case = json.loads((CASES / f"loop_run_{corner}.json").read_text())
    table = {key: np.asarray(value) if isinstance(value, list) else value
             for key, value in case["table"].items()}
    return case, table


@pytest.mark.parametrize("corner", CORNERS)
def test_the_recorded_run_agrees_with_its_own_ring_and_pump(corner):
    pll_model = bench_module()
    case, table = recorded(corner)
    percent, model = pll_model.comparison(case, table, case["ring"], corner, case["vdd"], 15,
                                          case["source"])
    assert percent < 20
    assert model[1][0] == pytest.approx(case["error"][0], abs=1e-15)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_recorded_run_catches_bits_one_division_late(corner):
    pll_model = bench_module()
    case, table = recorded(corner)
    late = dict(case, mod_bits=case["mod_bits"][1:])
    percent, _ = pll_model.comparison(late, table, case["ring"], corner, case["vdd"], 15, "x")
    assert percent > 20


@pytest.mark.parametrize("corner", CORNERS)
def test_the_recorded_run_needs_the_ring_as_the_loop_runs_it(corner):
    # the search's own points, hold high at 2 ps, leave the ring 0.3 % fast
    pll_model = bench_module()
    case, table = recorded(corner)
    searched = pll_model.search_curve(case["points"], case["band"])
    with_search, _ = pll_model.comparison(case, table, searched, corner, case["vdd"], 15, "x")
    with_ring, _ = pll_model.comparison(case, table, case["ring"], corner, case["vdd"], 15, "x")
    assert with_search > with_ring + 5


# LOOP BENCH COMPARISON

def bench_module():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import pll_model
    return pll_model


def synthetic_record(setup):
    fit, band, vctrl, bits, t, error = setup
    grid = np.linspace(0.25, 0.45, 5)
    points = [(band, v, fit.frequency(band, v)) for v in grid] + [(band + 1, 0.35, 3e9)]
    curve = (grid, np.array([fit.frequency(band, v) for v in grid]))
    errors = np.linspace(-600e-12, 600e-12, 13)
    table = {"unit": fit.i_unit, "r1": fit.r1, "c1": fit.c1, "c2": fit.c2,
             "reset_width": fit.reset_width, "up_delay": fit.up_delay, "dn_delay": fit.dn_delay,
             "error": errors, "charge": np.array([fit.ideal_charge(e, 11, vctrl) for e in errors]),
             "icp": 11, "vctrl": vctrl}
    # benches/loop.py gives the start error as ref less fb, the opposite sign of e_k
    record = {"band": band, "vctrl": vctrl, "points": points, "mod_bits": bits,
              "start_error": -0.5e-9, "t": t, "error": error}
    return record, table, curve


def test_the_loop_bench_comparison_on_a_synthetic_run(setup):
    pll_model = bench_module()
    record, table, curve = synthetic_record(setup)
    percent, _ = pll_model.comparison(record, table, curve, "made-up", 0.7, 15, "synthetic")
    assert percent < 1.0
    late = dict(record, mod_bits=record["mod_bits"][1:])
    assert pll_model.comparison(late, table, curve, "made-up", 0.7, 15, "synthetic")[0] > 20
    with pytest.raises(pll_model.BenchError):
        pll_model.comparison(record, table, (curve[0][:2], curve[1][:2]), "made-up", 0.7, 15, "x")
    with pytest.raises(pll_model.BenchError):
        pll_model.comparison({"band": record["band"]}, table, curve, "made-up", 0.7, 15, "x")
    with pytest.raises(pll_model.BenchError):
        pll_model.comparison(dict(record, error=[]), table, curve, "made-up", 0.7, 15, "x")


def test_the_comparison_starts_from_the_first_pair_of_the_run(setup):
    pll_model = bench_module()
    record, table, curve = synthetic_record(setup)
    assert pll_model.start_error_of(record) == pytest.approx(0.5e-9, abs=1e-15)
    flipped = dict(record, error=-np.asarray(record["error"]))
    assert pll_model.start_error_of(flipped) == pytest.approx(-0.5e-9, abs=1e-15)
    # the same run replayed from the opposite start reads about twice the step
    fit, band, vctrl, bits, t, error = setup
    wrong, _, _ = agreement.compare(fit, band, vctrl, 11, 15, bits, -0.5e-9, t, error)
    assert wrong > 150


def test_a_ring_slower_than_the_fit_is_seen(setup):
    pll_model = bench_module()
    record, table, curve = synthetic_record(setup)
    slower = (curve[0], curve[1] * 0.997)
    percent, _ = pll_model.comparison(record, table, slower, "made-up", 0.7, 15, "synthetic")
    assert percent > 15


def test_search_points_measured_twice_count_once():
    pll_model = bench_module()
    points = [(6, 0.3325, 3.80e9), (3, 0.3325, 4.3e9), (6, 0.2325, 3.60e9), (6, 0.2825, 3.70e9),
              (6, 0.3325, 3.81e9), (6, 0.3825, 3.90e9), (6, 0.4325, 4.00e9)]
    vctrl, hz = pll_model.search_curve(points, 6)
    assert list(vctrl) == pytest.approx([0.2325, 0.2825, 0.3325, 0.3825, 0.4325])
    assert hz[2] == pytest.approx(3.81e9)
    falling = points + [(6, 0.4825, 3.95e9)]
    with pytest.raises(pll_model.BenchError):
        pll_model.search_curve(falling, 6)
    with pytest.raises(pll_model.BenchError):
        pll_model.search_curve(points[:3], 6)
    with pytest.raises(pll_model.BenchError):
        pll_model.search_curve([(6, 0.3, 3.8e9, 1)], 6)


def test_comparison_voltages_hold_the_start_and_its_neighbours():
    pll_model = bench_module()
    voltages = pll_model.comparison_voltages(0.35, 0.3702)
    assert np.all(np.diff(voltages) > 0)
    for v in (0.25, 0.30, 0.35, 0.40, 0.45, 0.3452, 0.3702, 0.3952):
        assert np.min(np.abs(voltages - v)) < 1e-9
    assert voltages.size == 8
    assert pll_model.comparison_voltages(0.35, 0.375).size == 6


# RING DRIFT WITH HOLD LOW

def settling_ring(gap, tau, count=15, window=10e-9, settled=3.87e9):
    times = 3e-9 + window * (np.arange(count) + 0.5)
    return times, settled * (1 - gap * np.exp(-times / tau))


def test_ring_settling_of_a_known_drift():
    pll_model = bench_module()
    times, hz = settling_ring(0.002, 250e-9)
    settled, gap, tau = pll_model.ring_settling(times, hz)
    assert settled == pytest.approx(3.87e9, rel=1e-6)
    assert gap == pytest.approx(0.002, rel=0.01)
    assert tau == pytest.approx(250e-9, rel=0.01)
    times, hz = settling_ring(-0.001, 120e-9)
    _, gap, tau = pll_model.ring_settling(times, hz)
    assert gap == pytest.approx(-0.001, rel=0.01) and tau == pytest.approx(120e-9, rel=0.01)
    assert pll_model.ring_settling(times, np.full(times.size, 3.87e9)) == (3.87e9, 0.0, None)


def test_ring_settling_fails_on_a_garbled_drift():
    pll_model = bench_module()
    times, hz = settling_ring(0.002, 250e-9)
    with pytest.raises(pll_model.BenchError):
        pll_model.ring_settling(times[:3], hz[:3])
    with pytest.raises(pll_model.BenchError):
        pll_model.ring_settling(times, np.where(np.arange(hz.size) == 4, np.nan, hz))
    with pytest.raises(pll_model.BenchError):
        pll_model.ring_settling(times[::-1], hz)
    with pytest.raises(pll_model.BenchError):
        pll_model.ring_settling(times, hz * (1 + 0.002 * (-1) ** np.arange(hz.size)))


def test_ring_model_brings_each_point_to_its_settled_value():
    pll_model = bench_module()
    gap, tau = 0.003, 200e-9
    voltages = np.array([0.30, 0.35, 0.40])
    settled = np.array([3.70e9, 3.82e9, 3.94e9])
    times = np.array([4.2e-9, 7.8e-9, 11.4e-9])
    drift_time, drift_hz = settling_ring(gap, tau, settled=3.82e9)
    ring = {"vctrl": voltages, "hz": settled * (1 - gap * np.exp(-times / tau)), "time": times,
            "drift_time": drift_time, "drift_hz": drift_hz}
    (v, hz), gap_read, tau_read = pll_model.ring_model(ring)
    assert np.allclose(hz, settled, rtol=1e-5)
    assert gap_read == pytest.approx(gap, rel=0.01) and tau_read == pytest.approx(tau, rel=0.01)
    with pytest.raises(pll_model.BenchError):
        pll_model.ring_model({key: value for key, value in ring.items() if key != "time"})


def test_a_drifting_ring_is_followed_and_its_drift_is_needed(setup):
    import dataclasses
    pll_model = bench_module()
    fit, band, vctrl, bits, t, error = setup
    gap, tau = 0.002, 150e-9
    drifting = dataclasses.replace(fit, bias_tau_open=tau)
    bias = 1 - gap * math.exp(-(20e-9 - agreement.LEAD) / tau)
    ratios = agreement.ratios(15, bits, 110)
    _, run_t, run_error = agreement.replay(drifting, band, vctrl, 11, ratios, 0.5e-9, 20e-9, bias)
    record, table, curve = synthetic_record(setup)
    record = dict(record, t=run_t, error=run_error)
    drift_time, drift_hz = settling_ring(gap, tau, settled=fit.frequency(band, vctrl))
    times = np.linspace(4e-9, 8e-9, curve[0].size)
    ring = {"vctrl": curve[0], "hz": curve[1] * (1 - gap * np.exp(-times / tau)),
            "time": times, "drift_time": drift_time, "drift_hz": drift_hz}
    followed, _ = pll_model.comparison(record, table, ring, "made-up", 0.7, 15, "synthetic")
    assert followed < 1.0
    settled_only, _ = pll_model.comparison(record, table, curve, "made-up", 0.7, 15, "synthetic")
    assert settled_only > 5


def test_a_record_without_its_ring_or_table_is_refused():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import record_loop_case
    case, _ = recorded("tt")
    record = dict(case, cpu_seconds=1.0)
    kept = record_loop_case.case_of(record, "python3 benches/record_loop_case.py RUN OUT")
    assert "cpu_seconds" not in kept and kept["ring"] == case["ring"]
    assert "record_loop_case.py RUN OUT" in kept["source"]
    with pytest.raises(SystemExit):
        record_loop_case.case_of({key: value for key, value in record.items() if key != "ring"}, "x")
    table = {key: value for key, value in case["table"].items() if key != "charge"}
    with pytest.raises(SystemExit):
        record_loop_case.case_of(dict(record, table=table), "x")
