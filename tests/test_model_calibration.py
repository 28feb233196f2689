import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration, channels  # noqa: E402
from model.calibration import CalibrationError  # noqa: E402
from model.loop import SampledLoop  # noqa: E402

F_REF = 250e6
KVCO = 4e9  # Hz/V, a straight tuning line through 3.75 GHz at vmid
CENTRE = 3.75e9


def linear(v, vmid=0.35):
    return CENTRE + KVCO * (v - vmid)


def counts(step, ratio=15.0):
    return calibration.count_choices(linear(0.35 - step), linear(0.35 + step), ratio)[0]


def loop_of(gain=40e-6):
    return SampledLoop(gain=gain, kvco=4.4e9, f_out=3.875e9, r1=3.65e3, c1=28.6e-12,
                       c2=2.86e-12, delay=150e-12)


# COUNTS ON A STRAIGHT LINE

def test_a_straight_line_counts_as_by_hand():
    # 3.47 and 4.03 GHz over 15 give 592.21 and 687.79 fb periods in 640 reference cycles
    assert counts(0.07) == (592, 687)
    assert calibration.difference(*counts(0.07)) == 95
    exact = 2 * KVCO * 0.07 * 640 / (15 * F_REF)
    assert exact == pytest.approx(95.573, abs=1e-3)
    assert (calibration.cycles(linear(0.42), 15) - calibration.cycles(linear(0.28), 15)
            == pytest.approx(exact, rel=1e-12))


def test_an_exact_ratio_counts_its_whole_periods():
    # nine decimals keep 3.5 GHz over 14 from landing a count below 640
    assert calibration.count_choices(3.5e9, 3.5e9 * 1.125, 14) == [(640, 720)]
    assert calibration.cycles(3.5e9, 14, window=128) == pytest.approx(128)


def test_a_higher_level_counts_more_and_the_difference_keeps_its_sign():
    low, high = counts(0.07)
    assert calibration.difference(low, high) > 0
    assert calibration.difference(high, low) == -95


# TRIM CODE

def test_the_trim_of_a_straight_line_is_known():
    # 100000 / (95 * 15) = 70.18, so the code is 70 - 40 = 30 and t = 0.875
    code, limit, d = calibration.trim_code(592, 687, 15, 100_000)
    assert (code, limit, d) == (30, False, 95)
    assert calibration.trim_share(code) == pytest.approx(0.875)


def test_twice_the_step_halves_the_trim():
    single = calibration.trim_code(*counts(0.07), 15, 200_000)
    double = calibration.trim_code(*counts(0.14), 15, 200_000)
    assert single[2] == 95 and double[2] == 191
    assert single[:2] == (100, False) and double[:2] == (30, False)
    ratio = calibration.trim_share(single[0]) / calibration.trim_share(double[0])
    assert ratio == pytest.approx(2.0)


def test_a_half_rounds_up():
    # d * nint = 150: 9075 / 150 = 60.5 and 9074 / 150 = 60.49
    assert calibration.trim_code(0, 10, 15, 9075)[0] == 21
    assert calibration.trim_code(0, 10, 15, 9074)[0] == 20


def test_the_code_clamps_at_each_end():
    product = 100 * 15
    assert calibration.trim_code(500, 600, 15, 40 * product) == (0, False, 100)
    assert calibration.trim_code(500, 600, 15, 39 * product) == (0, True, 100)
    assert calibration.trim_code(500, 600, 15, 1) == (0, True, 100)
    assert calibration.trim_code(500, 600, 15, 167 * product) == (127, False, 100)
    assert calibration.trim_code(500, 600, 15, 168 * product) == (127, True, 100)


def test_no_rise_between_the_levels_clamps_high():
    assert calibration.trim_code(640, 640, 15, 100_000) == (127, True, 0)
    assert calibration.trim_code(641, 640, 15, 100_000) == (127, True, -1)


@pytest.mark.parametrize("arguments", [
    (592.0, 687, 15, 100_000), (592, None, 15, 100_000), (-1, 687, 15, 100_000),
    (True, 687, 15, 100_000), (592, 687, 0, 100_000), (592, 687, 15, 1e5),
    (592, 687, 15, 0), ("592", 687, 15, 100_000)])
def test_garbled_trim_inputs_fail(arguments):
    with pytest.raises(CalibrationError):
        calibration.trim_code(*arguments)


@pytest.mark.parametrize("call", [
    lambda: calibration.count_choices(math.nan, 3.9e9, 15),
    lambda: calibration.count_choices(3.5e9, 3.9e9, 0),
    lambda: calibration.count_choices(3.5e9, 3.9e9, 15, window=640.0),
    lambda: calibration.trim_share(128), lambda: calibration.trim_share(-1),
    lambda: calibration.centre([]), lambda: calibration.centre([1.0, math.inf])])
def test_garbled_inputs_fail(call):
    with pytest.raises(CalibrationError):
        call()


# CONSTANTS

def test_the_centre_is_the_geometric_middle_in_either_order():
    assert calibration.centre([2.0, 8.0, 5.0]) == pytest.approx(4.0)
    assert calibration.centre([8.0, 5.0, 2.0]) == pytest.approx(4.0)


def test_every_loop_point_has_a_kind():
    kinds = [point.kind for point in channels.points()]
    assert set(kinds) <= set(calibration.KINDS)
    assert kinds.count("integer") == 5 and kinds.count("pair") == 12
    assert kinds.count("fraction") == 1
    assert all(point.kind == "spread" for point in channels.points()
               if point.name.startswith("spread"))


# COUNT PAIRS OVER THE WINDOWS' PHASES

def test_count_pairs_take_each_window_one_count_up():
    # 592.21 and 687.79 fb periods: either window can count one more over its phase
    pairs = calibration.count_choices(linear(0.28), linear(0.42), 15)
    assert pairs == [(592, 687), (592, 688), (593, 687)]
    assert [high - low for low, high in pairs] == [95, 96, 94]
    # whole periods in both windows leave the one pair
    assert calibration.count_choices(3.5e9, 3.9375e9, 14) == [(640, 720)]


# LEVEL SOURCE

def test_the_level_time_constant_of_known_poles():
    delta_v = 0.07
    steps = {"low": 0.07, "high": 0.14, "mid": 0.07}
    taus = {"low": 30e-9, "high": 20e-9, "mid": 25e-9}
    times = {name: taus[name] * math.log(steps[name] / (0.01 * delta_v)) for name in steps}
    tau, found = calibration.level_time_constant(times, steps, delta_v)
    assert tau == pytest.approx(30e-9)
    assert found == pytest.approx(taus)
    # the slowest step counts whatever its place
    times["high"], times["low"] = times["low"] * 2, times["high"]
    assert calibration.level_time_constant(times, steps, delta_v)[0] == pytest.approx(
        times["high"] / math.log(200))


@pytest.mark.parametrize("times, steps", [
    ({"low": 1e-7}, {"low": 0.07, "high": 0.14}), ({"low": 0.0}, {"low": 0.07}),
    ({"low": 1e-7}, {"low": 0.0005}), ({"low": math.nan}, {"low": 0.07}), ({}, {})])
def test_garbled_level_settling_fails(times, steps):
    with pytest.raises(CalibrationError):
        calibration.level_time_constant(times, steps, 0.07)


# LOOP FAMILY

def test_the_family_reads_the_exact_loop_between_its_points():
    loop = loop_of()
    family = calibration.LoopFamily(loop.r1, loop.c1, loop.c2, loop.delay, loop.f_ref,
                                    loop.scale / 3, loop.scale * 3, points=120)
    for share in (0.5, 1.0, 1.7):
        margin, bandwidth = family.exact(loop.scale * share)
        scaled = dataclasses.replace(loop, gain=loop.gain * share)
        assert bandwidth == pytest.approx(scaled.bandwidth(), rel=1e-9)
        assert margin == pytest.approx(scaled.phase_margin()[1], rel=1e-9)
        assert family.bandwidth(loop.scale * share) == pytest.approx(bandwidth, rel=2e-3)
        assert family.margin(loop.scale * share) == pytest.approx(margin, abs=0.05)
    assert family.bandwidth(2 * loop.scale) > 1.6 * family.bandwidth(loop.scale)
    for bad in (loop.scale / 4, loop.scale * 4, -1.0):
        with pytest.raises(CalibrationError):
            family.bandwidth(bad)
    with pytest.raises(CalibrationError):
        calibration.LoopFamily(loop.r1, loop.c1, loop.c2, loop.delay, loop.f_ref, 2.0, 1.0)


# A SEED'S RING

def ring_fit():
    from model.fits import Fit
    return Fit.synthetic()


def test_the_nominal_ring_is_the_fit():
    fit = ring_fit()
    ring = calibration.SeedRing(fit)
    assert ring.frequency(8, 0.33) == fit.frequency(8, 0.33)
    assert ring.kvco(8, 0.33) == fit.kvco(8, 0.33)
    low, high = ring.levels(8, 0.28, 0.42)
    assert (low, high) == (fit.frequency(8, 0.28), fit.frequency(8, 0.42))


def test_a_seed_ten_percent_fast_reads_ten_percent_in_every_ratio():
    fit = ring_fit()
    nominal_v, seed_v = (0.28, 0.35, 0.42), (0.275, 0.35, 0.425)
    nominal = (nominal_v, [fit.frequency(8, v) for v in nominal_v])
    seed = (seed_v, [1.1 * fit.frequency(8, v) for v in seed_v])
    ring = calibration.SeedRing.measured(fit, 8, 0.33, nominal, seed)
    assert (ring.offset, ring.local, ring.secant) == pytest.approx((1.1, 1.1, 1.1), rel=1e-9)
    assert ring.kvco(5, 0.3) == pytest.approx(1.1 * fit.kvco(5, 0.3))
    low, high = ring.levels(5, 0.28, 0.42)
    span = fit.frequency(5, 0.42) - fit.frequency(5, 0.28)
    assert high - low == pytest.approx(1.1 * span)
    assert ring.lock(8, 1.1 * fit.frequency(8, 0.33), lambda f, b, hz: hz) == pytest.approx(
        fit.frequency(8, 0.33), rel=1e-9)


def test_a_seed_of_a_steeper_slope_only_moves_its_gains_not_its_offset():
    fit = ring_fit()
    voltages = (0.28, 0.35, 0.42)
    nominal = (voltages, [fit.frequency(8, v) for v in voltages])
    centre = fit.frequency(8, 0.35)
    seed = (voltages, [centre + 1.2 * (fit.frequency(8, v) - centre) for v in voltages])
    ring = calibration.SeedRing.measured(fit, 8, 0.35, nominal, seed)
    assert ring.offset == pytest.approx(1.0, rel=1e-9)
    assert (ring.local, ring.secant) == pytest.approx((1.2, 1.2), rel=1e-9)


@pytest.mark.parametrize("seed", [
    ((0.28, 0.35), (3.0e9, 3.2e9)), ((0.42, 0.35, 0.28), (3.3e9, 3.2e9, 3.0e9)),
    ((0.28, 0.35, 0.42), (3.0e9, 3.0e9, 3.3e9)), ((0.28, 0.35, 0.42), (3.0e9, math.nan, 3.3e9))])
def test_a_garbled_seed_ring_fails(seed):
    fit = ring_fit()
    voltages = (0.28, 0.35, 0.42)
    nominal = (voltages, [fit.frequency(8, v) for v in voltages])
    with pytest.raises(CalibrationError):
        calibration.SeedRing.measured(fit, 8, 0.35, nominal, seed)


# PUMP AT ITS TRIM

LEGS = {"unit": 10e-6, **{f"trim{bit}": 0.25e-6 * 2 ** bit for bit in range(7)}}


def test_the_legs_of_a_code_add_up():
    assert calibration.leg_sum(LEGS, 40) == pytest.approx(20e-6)
    assert calibration.leg_sum(LEGS, 0) == pytest.approx(10e-6)
    assert calibration.leg_sum(LEGS, 127) == pytest.approx(10e-6 + 127 * 0.25e-6)
    with pytest.raises(CalibrationError):
        calibration.leg_sum({"unit": 1e-5}, 1)
    with pytest.raises(CalibrationError):
        calibration.leg_sum(LEGS, 128)


def test_the_table_is_read_on_a_line_against_its_base():
    table = {0: 20e-6, 40: 40e-6, 80: 56e-6}
    assert calibration.table_ratio(table, 40) == 1.0
    assert calibration.table_ratio(table, 20) == pytest.approx(0.75)
    assert calibration.table_ratio(table, 60) == pytest.approx(1.2)
    for bad in ({0: 1.0, 80: 2.0}, {40: 1.0, 80: 2.0}):
        with pytest.raises(CalibrationError):
            calibration.table_ratio(bad, 20)


def test_a_seed_pump_follows_its_own_legs_against_the_nominal():
    table = {0: 20e-6, 40: 40e-6, 80: 56e-6}
    pump = {11: 44e-6}
    nominal = calibration.pump_at(pump, table, LEGS, LEGS, 11, 60)
    assert nominal == pytest.approx(44e-6 * 1.2)
    # a seed whose leg of 16 runs 10 % high: code 56 (32 + 16 + 8) against code 40 (32 + 8)
    seed_legs = dict(LEGS, trim4=LEGS["trim4"] * 1.1)
    ratio = (calibration.leg_sum(seed_legs, 56) / calibration.leg_sum(LEGS, 56))
    seed = calibration.pump_at({11: 46e-6}, table, seed_legs, LEGS, 11, 56)
    assert seed == pytest.approx(46e-6 * calibration.table_ratio(table, 56) * ratio)
    assert ratio == pytest.approx(1 + 0.4e-6 / 24e-6)
    # at its own base code the legs cancel
    assert calibration.pump_at({11: 46e-6}, table, seed_legs, LEGS, 11, 40) == pytest.approx(46e-6)
    with pytest.raises(CalibrationError):
        calibration.pump_at(pump, table, LEGS, LEGS, 12, 40)


def test_a_correction_is_read_on_a_line_between_its_codes():
    table = {0: 20e-6, 40: 40e-6, 80: 56e-6}
    pump = {11: 44e-6}
    correction = {"12": 1.02, 40: 1.0, 68: 0.99}
    plain = calibration.pump_at(pump, table, LEGS, LEGS, 11, 26)
    assert calibration.pump_at(pump, table, LEGS, LEGS, 11, 26, correction) == pytest.approx(
        plain * 1.01)
    assert calibration.pump_at(pump, table, LEGS, LEGS, 11, 68, correction) == pytest.approx(
        calibration.pump_at(pump, table, LEGS, LEGS, 11, 68) * 0.99)
    for code in (11, 69):
        with pytest.raises(CalibrationError):
            calibration.pump_at(pump, table, LEGS, LEGS, 11, code, correction)
