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


# RECORDED TRANSISTOR RUN

CASES = Path(__file__).resolve().parent / "cases"


def recorded():
    import json
    return json.loads((CASES / "loop_run_tt.json").read_text()), Fit.from_json(CASES / "fit_tt.json")


def test_the_tt_fit_follows_the_recorded_transistor_step():
    run, fit = recorded()
    percent, model, _ = agreement.compare(fit, run["band"], run["vctrl"], 11, 15, run["mod_bits"],
                                          run["start_error"], run["t"], run["error"])
    assert percent < 20
    assert model[1][0] == pytest.approx(run["start_error"], abs=1e-15)


def test_the_recorded_run_catches_bits_one_division_late():
    run, fit = recorded()
    percent, _, _ = agreement.compare(fit, run["band"], run["vctrl"], 11, 15, run["mod_bits"][1:],
                                      run["start_error"], run["t"], run["error"])
    assert percent > 20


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
