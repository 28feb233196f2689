import numpy as np
import pytest

import pfd_check
from pfd_check import MeasurementError

PS = 1e-12
VDD = 0.7


def pulse_train(starts, widths, edge=10 * PS, stop=2e-9, step=0.5 * PS):
    """Trapezoid pulses whose half-supply widths are exactly the given widths."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip((time - (start + width - edge / 2)) / edge, 0, 1)
        value += VDD * (rise - fall)
    return time, value


# CROSSINGS AND PULSES

def test_crossings_of_a_ramp_by_direction():
    time = np.array([0, 100, 200, 300]) * PS
    value = np.array([0, VDD, VDD, 0])
    assert pfd_check.crossings(time, value, VDD / 2, +1) == pytest.approx([50 * PS])
    assert pfd_check.crossings(time, value, VDD / 2, -1) == pytest.approx([250 * PS])
    assert pfd_check.crossings(time, value, VDD / 2) == pytest.approx([50 * PS, 250 * PS])


def test_pulse_widths_known_answer():
    time, value = pulse_train([200 * PS, 900 * PS], [40 * PS, 80 * PS])
    found = pfd_check.pulses(time, value, VDD / 2)
    assert found[:, 0] == pytest.approx([200 * PS, 900 * PS], abs=0.01 * PS)
    assert np.diff(found, axis=1).ravel() == pytest.approx([40 * PS, 80 * PS], abs=0.01 * PS)


def test_pulses_drop_an_unfinished_pulse():
    time, value = pulse_train([200 * PS, 1900 * PS], [40 * PS, 400 * PS])
    assert pfd_check.pulses(time, value, VDD / 2).shape == (1, 2)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.7])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 0.7, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.7])),
    (np.array([]), np.array([])),
])
def test_crossings_refuse_garbled_waveforms(time, value):
    with pytest.raises(MeasurementError):
        pfd_check.crossings(time, value, VDD / 2)


# ON-TIME AND OVERLAP

def test_net_on_time_sign_follows_up_less_dn():
    up = [(100 * PS, 200 * PS)]
    dn = [(160 * PS, 200 * PS)]
    assert pfd_check.net_on_time(up, dn, 0, 1e-9) == pytest.approx(60 * PS)
    assert pfd_check.net_on_time(dn, up, 0, 1e-9) == pytest.approx(-60 * PS)


def test_on_time_is_clipped_to_its_window():
    intervals = [(100 * PS, 300 * PS), (500 * PS, 600 * PS)]
    assert pfd_check.on_time(intervals, 200 * PS, 550 * PS) == pytest.approx(150 * PS)
    with pytest.raises(MeasurementError):
        pfd_check.on_time(intervals, 300 * PS, 300 * PS)


def test_longest_overlap_in_both_orders():
    up = [(0, 50 * PS), (1000 * PS, 1100 * PS)]
    dn = [(40 * PS, 90 * PS), (1070 * PS, 1200 * PS)]
    assert pfd_check.longest_overlap(up, dn) == pytest.approx(30 * PS)
    assert pfd_check.longest_overlap(dn, up) == pytest.approx(30 * PS)
    assert pfd_check.longest_overlap(up[::-1], dn[::-1]) == pytest.approx(30 * PS)
    assert pfd_check.longest_overlap(up, []) == 0


# WORST AND SKEW

def test_worst_keeps_sign_in_both_orders():
    assert pfd_check.worst([3 * PS, -5 * PS]) == pytest.approx(-5 * PS)
    assert pfd_check.worst([-5 * PS, 3 * PS]) == pytest.approx(-5 * PS)
    assert pfd_check.worst([5 * PS, -3 * PS]) == pytest.approx(5 * PS)
    with pytest.raises(MeasurementError):
        pfd_check.worst([])


@pytest.mark.parametrize("rise_skew, fall_skew", [(3 * PS, 1 * PS), (1 * PS, -3 * PS)])
def test_complement_skew_known_answer(rise_skew, fall_skew):
    width = 400 * PS
    time, true = pulse_train([500 * PS], [width])
    _, complement = pulse_train([500 * PS + rise_skew], [width - rise_skew + fall_skew])
    skews = pfd_check.complement_skew(time, true, VDD - complement, VDD / 2)
    assert sorted(skews) == pytest.approx(sorted([rise_skew, fall_skew]), abs=0.01 * PS)
    assert pfd_check.worst(skews) == pytest.approx(3 * PS if rise_skew > 2 * PS else -3 * PS,
                                                   abs=0.01 * PS)


def test_complement_skew_needs_both_signals():
    time, true = pulse_train([500 * PS], [400 * PS])
    with pytest.raises(MeasurementError):
        pfd_check.complement_skew(time, true, np.full_like(time, VDD), VDD / 2)


# TRANSFER

def test_transfer_slope_catches_a_factor_of_two():
    errors = np.arange(-60, 61, 10) * PS
    assert pfd_check.transfer_slope(errors, errors - 2 * PS, 50 * PS) == pytest.approx(1.0)
    assert pfd_check.transfer_slope(errors, 2 * errors, 50 * PS) == pytest.approx(2.0)
    assert pfd_check.transfer_slope(errors, -errors, 50 * PS) == pytest.approx(-1.0)
    with pytest.raises(MeasurementError):
        pfd_check.transfer_slope(errors, errors, 5 * PS)


def test_monotonic_finds_a_dead_zone_and_a_fold_in_any_order():
    errors = np.array([-30, -20, -10, 0, 10, 20, 30]) * PS
    assert pfd_check.monotonic(errors, errors) == pytest.approx(1.0)
    dead = np.where(np.abs(errors) <= 10 * PS, 0, errors)
    assert pfd_check.monotonic(errors, dead) == pytest.approx(0.0)
    folded = errors.copy()
    folded[4] = -15 * PS
    shuffle = np.array([6, 2, 4, 0, 5, 1, 3])
    assert pfd_check.monotonic(errors[shuffle], folded[shuffle]) == pytest.approx(-1.5)
    assert pfd_check.monotonic(errors[::-1], folded[::-1]) == pytest.approx(-1.5)


def test_monotonic_refuses_repeated_or_missing_points():
    with pytest.raises(MeasurementError):
        pfd_check.monotonic([0, 0, PS], [0, 1, 2])
    with pytest.raises(MeasurementError):
        pfd_check.monotonic([0, PS], [0, np.nan])
    with pytest.raises(MeasurementError):
        pfd_check.monotonic([0], [0])


def test_at_zero_interpolates_between_the_bracketing_points():
    errors = np.array([-9, -3, 2, 8]) * PS
    values = np.array([50, 44, 34, 20]) * PS
    assert pfd_check.at_zero(errors, values) == pytest.approx(38 * PS)
    assert pfd_check.at_zero(errors[::-1], values[::-1]) == pytest.approx(38 * PS)
    with pytest.raises(MeasurementError):
        pfd_check.at_zero(errors[2:], values[2:])


def test_charge_of_a_known_current():
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, 1e-6, 0.0)
    assert pfd_check.charge(time, current, 0, 2e-9) == pytest.approx(1e-15, rel=0.01)
    with pytest.raises(MeasurementError):
        pfd_check.charge(time, current, 3e-9, 4e-9)


def test_edges_in_wants_exactly_one_edge():
    edges = np.array([1.0, 2.0, 2.5])
    assert pfd_check.edges_in(edges, 0.5, 1.5) == 1.0
    for window in ((1.5, 3.0), (3.0, 4.0)):
        with pytest.raises(MeasurementError):
            pfd_check.edges_in(edges, *window)


# VERDICT AND STIMULUS

def good_result():
    transfer = {"reset_width": 42 * PS, "min_slope": 0.99, "slope": 1.01,
                "skew_up": 1.8 * PS, "skew_dn": -1.8 * PS}
    ref_fast = {"up_duty": 0.43, "dn_duty": 0.01, "overlap": 44 * PS}
    fb_fast = {"up_duty": 0.01, "dn_duty": 0.42, "overlap": 41 * PS}
    return {"transfer": transfer, "ref_fast": ref_fast, "fb_fast": fb_fast}


def test_failures_pass_a_good_detector():
    assert pfd_check.failures(good_result()) == []


def test_failures_catch_swapped_outputs_and_long_overlap():
    result = good_result()
    result["ref_fast"], result["fb_fast"] = result["fb_fast"], result["ref_fast"]
    assert len(pfd_check.failures(result)) == 2
    result = good_result()
    result["fb_fast"]["overlap"] = 63 * PS
    assert pfd_check.failures(result) == ["fb_fast: up and dn high together too long"]


@pytest.mark.parametrize("width, count", [(29 * PS, 1), (61 * PS, 1), (30 * PS, 0)])
def test_failures_hold_the_reset_window(width, count):
    result = good_result()
    result["transfer"]["reset_width"] = width
    assert len(pfd_check.failures(result)) == count


def test_clock_pwl_edges_and_polarity():
    points = np.array(pfd_check.clock_pwl([1e-9], 2e-9, 4e-9, VDD).split(), dtype=float)
    time, value = points[0::2], points[1::2]
    assert pfd_check.crossings(time, value, VDD / 2, +1) == pytest.approx([1.01e-9])
    assert pfd_check.crossings(time, value, VDD / 2, -1) == pytest.approx([3.01e-9])
    points = np.array(pfd_check.clock_pwl([1e-9], 2e-9, 4e-9, VDD, invert=True).split(),
                      dtype=float)
    assert pfd_check.crossings(points[0::2], points[1::2], VDD / 2, -1) == pytest.approx([1.01e-9])


# RESET FROM WRONG STATES

def test_leading_wrong_counts_entries_before_the_correct_run():
    assert pfd_check.leading_wrong(np.array([True] * 4)) == 0
    assert pfd_check.leading_wrong(np.array([False, True, True, True])) == 1
    assert pfd_check.leading_wrong(np.array([True, False, True, True, True])) == 2
    with pytest.raises(MeasurementError):
        pfd_check.leading_wrong(np.array([True, True, True, False]))
    with pytest.raises(MeasurementError):
        pfd_check.leading_wrong(np.array([1, 1, 1, 1]))


def divided(ratios, release=1.5e-9, period=1e-9 / 3.75):
    inputs = release + period * (0.3 + np.arange(sum(ratios) + 40))
    indices = np.concatenate(([2], 2 + np.cumsum(ratios)))
    return inputs, inputs[indices] + 0.4 * period


def test_wrong_divisions_known_answers():
    assert pfd_check.wrong_divisions(*divided([15] * 5), 1.5e-9, 15) == 0
    assert pfd_check.wrong_divisions(*divided([14, 15, 15, 15]), 1.5e-9, 15) == 1
    assert pfd_check.wrong_divisions(*divided([15, 16, 15, 15, 15]), 1.5e-9, 15) == 2
    # a divider at half the ratio is wrong everywhere
    with pytest.raises(MeasurementError):
        pfd_check.wrong_divisions(*divided([15] * 5), 1.5e-9, 30)


def test_wrong_divisions_ignore_edges_before_release():
    inputs, outputs = divided([15] * 5)
    early = np.concatenate(([inputs[0] - 1e-9, inputs[0] - 0.5e-9], inputs))
    outputs = np.concatenate(([early[1]], outputs))
    assert pfd_check.wrong_divisions(early, outputs, inputs[0] - 0.1e-9, 15) == 0


@pytest.mark.parametrize("garble", ["reversed", "empty", "outside"])
def test_wrong_divisions_refuse_garbled_edges(garble):
    inputs, outputs = divided([15] * 5)
    if garble == "reversed":
        outputs = outputs[::-1]
    elif garble == "empty":
        outputs = outputs[:0]
    else:
        outputs = np.append(outputs, inputs[-1] + 1e-9)
    with pytest.raises(MeasurementError):
        pfd_check.wrong_divisions(inputs, outputs, 1.5e-9, 15)


def cycles(count=5, error=150e-12, width=40e-12, stuck=None):
    """ref edges every 4 ns and the pulses of a detector whose fb trails ref by error."""
    ref = 2.5e-9 + 4e-9 * np.arange(count)
    fb = ref + error
    up = np.column_stack((np.minimum(ref, fb), np.maximum(ref, fb) + width))
    dn = up.copy()
    up[:, 0] = ref + 20e-12
    dn[:, 0] = fb + 20e-12
    if stuck is not None:
        up[stuck, 1] = dn[stuck, 1] = up[stuck, 1] + 1e-9
    return ref, up, dn


@pytest.mark.parametrize("error", [150e-12, -150e-12])
def test_wrong_cycles_pass_normal_resets_in_both_orders(error):
    assert pfd_check.wrong_cycles(*cycles(error=error), 1.5e-9) == 0


def test_wrong_cycles_catch_both_outputs_held_high_and_a_missing_pulse():
    assert pfd_check.wrong_cycles(*cycles(stuck=0), 1.5e-9) == 1
    ref, up, dn = cycles(count=6)
    assert pfd_check.wrong_cycles(ref, up, dn[1:], 1.5e-9) == 1
    assert pfd_check.wrong_cycles(ref, up, np.delete(dn, 1, axis=0), 1.5e-9) == 2


def test_wrong_cycles_refuse_too_few_edges():
    ref, up, dn = cycles()
    with pytest.raises(MeasurementError):
        pfd_check.wrong_cycles(ref[:1], up, dn, 1.5e-9)
    with pytest.raises(MeasurementError):
        pfd_check.wrong_cycles(ref[::-1], up, dn, 1.5e-9)
    with pytest.raises(MeasurementError):
        pfd_check.wrong_cycles(ref, up, dn, 1.5e-9 + 8e-9)
