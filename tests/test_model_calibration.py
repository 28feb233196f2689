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


def counts(step, ratio=15.0, phase_low=0.0, phase_high=0.0):
    low = calibration.fb_count(linear(0.35 - step), ratio, phase=phase_low)
    high = calibration.fb_count(linear(0.35 + step), ratio, phase=phase_high)
    return low, high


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
    assert calibration.fb_count(3.5e9, 14) == 640
    assert calibration.fb_count(3.5e9, 14, phase=0.999) == 640
    assert calibration.fb_count(3.5e9, 14, window=128) == 128


def test_the_window_phase_moves_a_count_by_one_at_most():
    low, high = calibration.difference_span(linear(0.28), linear(0.42), 15)
    assert (low, high) == (94, 96)
    seen = {calibration.difference(*counts(0.07, phase_low=a, phase_high=b))
            for a in (0.0, 0.5, 0.9) for b in (0.0, 0.5, 0.9)}
    assert seen == {94, 95, 96}
    # whole periods at both levels leave no phase to step on
    assert calibration.difference_span(3.5e9, 3.75e9, 15, window=600) == (40, 40)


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
    lambda: calibration.fb_count(math.nan, 15), lambda: calibration.fb_count(3.5e9, 0),
    lambda: calibration.fb_count(3.5e9, 15, phase=1.0),
    lambda: calibration.fb_count(3.5e9, 15, phase=-0.1),
    lambda: calibration.fb_count(3.5e9, 15, window=640.0),
    lambda: calibration.trim_share(128), lambda: calibration.trim_share(-1),
    lambda: calibration.level_step(2.5e-6, -3.65e3, 7.67),
    lambda: calibration.centre([]), lambda: calibration.centre([1.0, math.inf])])
def test_garbled_inputs_fail(call):
    with pytest.raises(CalibrationError):
        call()


# TRIMMED LOOP

def test_the_ideal_transfer_scales_from_the_fit_code():
    assert calibration.trim_ratio(40) == 1.0
    assert calibration.trim_ratio(120) == pytest.approx(2.0)
    assert calibration.trim_ratio(0) == pytest.approx(0.5)
    assert calibration.trim_ratio(40, fit_code=0) == pytest.approx(2.0)
    assert calibration.trim_ratio(0, fit_code=40) == pytest.approx(0.5)


def test_a_measured_transfer_is_read_code_by_code():
    transfer = {40: 20e-6, 60: 24.5e-6}
    assert calibration.trim_ratio(60, transfer=transfer) == pytest.approx(1.225)
    assert calibration.trim_ratio(40, fit_code=60, transfer=transfer) == pytest.approx(1 / 1.225)
    with pytest.raises(CalibrationError):
        calibration.trim_ratio(61, transfer=transfer)
    with pytest.raises(CalibrationError):
        calibration.trim_ratio(60, transfer={40: 20e-6, 60: 0.0})


def test_the_calibrated_loop_carries_the_trimmed_pump():
    loop = loop_of()
    trimmed = calibration.calibrated_loop(loop, 120)
    assert trimmed.gain == pytest.approx(2 * loop.gain, rel=1e-12)
    assert trimmed.kvco == loop.kvco
    doubled = dataclasses.replace(loop, gain=2 * loop.gain)
    margin, bandwidth = calibration.calibrated_figures(loop, 120)
    assert margin == pytest.approx(doubled.phase_margin()[1], rel=1e-12)
    assert bandwidth == pytest.approx(doubled.bandwidth(), rel=1e-12)
    assert bandwidth > 1.6 * loop.bandwidth()
    with pytest.raises(CalibrationError):
        calibration.calibrated_loop("loop", 40)


# LEVELS AND CONSTANTS

def test_the_step_follows_iu_r1():
    assert calibration.level_step(2.5e-6, 3.65e3, 7.67) == pytest.approx(0.06999, rel=1e-4)
    assert calibration.level_step(5e-6, 3.65e3, 7.67) == pytest.approx(0.13998, rel=1e-4)


def test_the_ideal_constant_gives_back_its_share():
    constant = calibration.ideal_constant(0.875, 95, 15)
    assert constant == pytest.approx(99_750)
    assert calibration.trim_code(592, 687, 15, int(round(constant)))[0] == 30


def test_the_centre_is_the_geometric_middle_in_either_order():
    assert calibration.centre([2.0, 8.0, 5.0]) == pytest.approx(4.0)
    assert calibration.centre([8.0, 5.0, 2.0]) == pytest.approx(4.0)


def test_every_loop_point_has_a_kind():
    kinds = [point.kind for point in channels.points()]
    assert set(kinds) <= set(calibration.KINDS)
    assert kinds.count("integer") == 5 and kinds.count("pair") == 12
    assert all(point.kind == "spread" for point in channels.points()
               if point.name.startswith("spread"))


def test_every_kind_has_a_constant_that_the_logic_can_hold():
    assert set(calibration.CONSTANTS) == set(calibration.KINDS)
    for constant in calibration.CONSTANTS.values():
        assert isinstance(constant, int) and 0 < constant < 1 << 17
    # a count of 50 to 110 at nint 14 to 18 stays inside the trim's reach
    for constant in calibration.CONSTANTS.values():
        assert calibration.trim_code(0, 110, 18, constant)[1] is False
        assert calibration.trim_code(0, 50, 14, constant)[1] is False
