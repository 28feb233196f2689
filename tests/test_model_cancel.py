import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402
from model import cancel, channels, spread  # noqa: E402
from model.cancel import CancelError  # noqa: E402
from model.fits import Fit  # noqa: E402
from model.noise import NoiseError  # noqa: E402
import qdac  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 250e6
I_UNIT = 2.5e-6
LSB = I_UNIT / F_REF / 16


def ideal_transfer():
    steps = LSB * np.arange(64)
    return cancel.Transfer(steps, -steps, "ideal")


def test_the_ideal_transfer_of_a_unit_is_its_sixteenth_of_a_period_each_side():
    transfer = cancel.ideal_transfer(I_UNIT, 1 / F_REF)
    assert transfer.charges([0, 1], [16, 16]) == pytest.approx([16 * LSB, -16 * LSB], rel=1e-12,
                                                               abs=0)


@pytest.mark.parametrize("unit, period", [(0.0, 4e-9), (-I_UNIT, 4e-9), (float("nan"), 4e-9),
                                          (I_UNIT, "4 ns")])
def test_an_ideal_transfer_of_no_unit_or_a_garbled_period_fails(unit, period):
    with pytest.raises(cancel.CancelError):
        cancel.ideal_transfer(unit, period)


def bent_transfer(name="bent"):
    case = json.loads((CASES / "cancel_transfer_bent.json").read_text())
    return cancel.Transfer(case["source"], case["sink"], name)


# TRANSFER

def test_straight_transfer_puts_its_lsb_a_code_with_its_sign():
    transfer = ideal_transfer()
    assert LSB == pytest.approx(0.625e-15, rel=1e-9, abs=0)
    assert transfer.charges([0, 1, 1, 0], [5, 5, 0, 63]) == pytest.approx(
        [5 * LSB, -5 * LSB, 0.0, 63 * LSB], rel=1e-12, abs=0)
    assert transfer.per_period() == pytest.approx(16 * LSB, rel=1e-12, abs=0)


def test_measured_transfer_gives_its_own_slope_and_charges():
    # The case's source side is 3 % strong and its sink side 1 % weak, with a bow of period 16
    # codes on each, so code 16 is on the straight lines.
    transfer = bent_transfer()
    assert transfer.charges([0, 1], [16, 16]) / LSB == pytest.approx([16.48, -15.84],
                                                               rel=1e-5)
    assert 0.99 < transfer.per_period() / (16 * LSB) < 1.03
    assert transfer.per_period(largest=4) / transfer.per_period() > 1.02
    # Without the bow the line over codes -16 to 16 takes the mean of the two sides.
    codes = np.arange(64)
    straight = cancel.Transfer(1.03 * LSB * codes, -0.99 * LSB * codes, "straight")
    assert straight.per_period() == pytest.approx(16 * LSB * 1.01, rel=1e-9, abs=0)


def test_transfer_from_every_word_in_the_qdac_order():
    case = json.loads((CASES / "cancel_transfer_bent.json").read_text())
    magnitudes = np.arange(64)
    codes = np.concatenate((-magnitudes[::-1], magnitudes))
    charges = np.concatenate((np.array(case["sink"])[::-1], case["source"]))
    transfer = cancel.from_words(codes, charges, "words")
    assert transfer.charges([1, 1, 0, 0], [63, 1, 1, 63]) == pytest.approx(
        [case["sink"][63], case["sink"][1], case["source"][1], case["source"][63]], rel=1e-12,
        abs=0)
    for bad_codes, bad_charges in ((codes[::-1], charges), (codes[1:], charges[1:]),
                                   (codes, charges[:-1])):
        with pytest.raises(CancelError):
            cancel.from_words(bad_codes, bad_charges, "garbled")
    # the sides swapped put source charges on the sink side, whose signs are wrong
    with pytest.raises(CancelError):
        cancel.from_words(codes, charges[::-1], "swapped")


@pytest.mark.parametrize("change", [
    {"source": [0.0] * 63},
    {"sink_sign": 1.0},
    {"source_nan": math.nan},
])
def test_garbled_transfer_fails(change):
    case = json.loads((CASES / "cancel_transfer_bent.json").read_text())
    source, sink = list(case["source"]), list(case["sink"])
    if "source" in change:
        source = change["source"]
    if "sink_sign" in change:
        sink[7] = -sink[7]
    if "source_nan" in change:
        source[9] = change["source_nan"]
    with pytest.raises(CancelError):
        cancel.Transfer(source, sink, "garbled")


def test_codes_outside_the_dac_fail():
    transfer = ideal_transfer()
    for signs, codes in (([0], [64]), ([2], [3]), ([0, 1], [3]), ([0], [1.5]), ([1], [-1])):
        with pytest.raises(CancelError):
            transfer.charges(signs, codes)
    with pytest.raises(CancelError):
        transfer.per_period(largest=64)


# GAIN

def test_gain_word_of_the_pump_over_the_dac():
    gain = cancel.cancelling_gain(15 * I_UNIT / 3.875e9, 16 * LSB)
    assert gain == pytest.approx(15 / 15.5, rel=1e-12, abs=0)
    assert cancel.gain_word(gain) == 248
    assert cancel.gain_word(1.0) == 256
    assert cancel.gain_word(0.6 / 256) == 1
    for pump, dac in ((-1e-15, 1e-14), (1e-14, 0.0), (math.nan, 1e-14), ("1", 1e-14)):
        with pytest.raises(CancelError):
            cancel.cancelling_gain(pump, dac)
    for gain in (2.0, 0.0, math.inf, None):
        with pytest.raises(CancelError):
            cancel.gain_word(gain)


def test_bench_gain_from_the_fit_and_the_transfer():
    fit = Fit.synthetic(i_unit=I_UNIT)
    point = channels.Point("spread 3.875 GHz top", 3.875e9, 3.875e9, 15)
    entry = {"point": point, "vctrl": fit.vmid, "frequency": point.frequency}
    ideal = ideal_transfer()
    pump, gain, word = pll_model.cancel_gain(fit, entry, ideal, (-200e-12, 200e-12))
    assert pump == pytest.approx(15 * I_UNIT / 3.875e9, rel=1e-12, abs=0)
    assert (gain, word) == (pytest.approx(15 / 15.5), 248)
    _, strong_gain, strong_word = pll_model.cancel_gain(fit, entry, bent_transfer(),
                                                        (-200e-12, 200e-12))
    assert strong_gain == pytest.approx(gain * 16 * LSB / bent_transfer().per_period(),
                                        rel=1e-12, abs=0)
    assert strong_word == 246


# CALIBRATED GAIN

def steps_towards(signs, zero, amplitude, words):
    """vctrl steps at each word of windows whose step is amplitude times sgn(s~) at word 0 and
    falls linearly through 0 at word zero."""
    return {word: np.asarray(signs) * amplitude * (1 - word / zero) for word in words}


def test_balance_of_one_window_is_the_mean_decision():
    noise = 363e-6
    # A step of one sigma is decided up in 84.1 % of the windows, so the LMS moves 0.683.
    assert cancel.balance(np.array([1.0]), np.array([noise]), noise) == pytest.approx(
        0.68269, abs=1e-5)
    assert cancel.balance(np.array([-1.0, 1.0]), np.array([noise, noise]), noise) == 0.0


@pytest.mark.parametrize("words", [(0, 200), (250, 0), (210, 240)])
def test_calibrated_gain_where_the_steps_cross_zero(words):
    signs = np.tile([1, -1, 0, 1, -1], 40)
    steps = steps_towards(signs, 231.0, 400e-6, words)
    gain, word = cancel.calibrated_gain(signs, steps, 363e-6)
    assert gain == pytest.approx(231.0, abs=1e-6)
    assert word == 231


def test_calibrated_gain_weights_the_windows_by_the_comparator_noise():
    # Three windows cross zero at word 200 and one at 260, with equal slopes. A quiet
    # comparator counts decisions and settles at 200, a noisy one balances the mean step at
    # (3 * 200 + 260) / 4 = 215.
    signs = np.array([1, -1, 1, -1])
    zeros = np.array([200.0, 200.0, 200.0, 260.0])
    steps = {word: signs * 1e-6 * (zeros - word) for word in (0, 300)}
    assert cancel.calibrated_gain(signs, steps, 1e-9)[1] == 200
    gain, word = cancel.calibrated_gain(signs, steps, 1.0)
    assert gain == pytest.approx(215.0, abs=1e-3)
    assert word == 215


def test_calibrated_gain_of_a_dac_that_adds_to_the_pump_fails():
    signs = np.tile([1, -1], 20)
    adding = {word: signs * 400e-6 * (1 + word / 231) for word in (0, 200)}
    for steps in (adding, steps_towards(-signs, 231.0, 400e-6, (0, 200)),
                  steps_towards(signs, 100.0, 400e-6, (0, 200)),
                  steps_towards(signs, 400.0, 400e-6, (0, 200))):
        with pytest.raises(CancelError):
            cancel.calibrated_gain(signs, steps, 363e-6)


@pytest.mark.parametrize("change", ["nan", "short", "sign", "noise", "one run", "text word",
                                    "word"])
def test_garbled_calibration_input_fails(change):
    signs = np.tile([1.0, -1.0], 20)
    steps = steps_towards(signs, 231.0, 400e-6, (0, 200))
    noise = 363e-6
    if change == "nan":
        steps[200][3] = math.nan
    elif change == "short":
        steps[0] = steps[0][:-1]
    elif change == "sign":
        signs[5] = 2.0
    elif change == "noise":
        noise = 0.0
    elif change == "one run":
        del steps[0]
    elif change == "text word":
        steps = {0: steps[0], "200": steps[200]}
    elif change == "word":
        steps = {math.nan: steps[0], 200: steps[200]}
    with pytest.raises(CancelError):
        cancel.calibrated_gain(signs, steps, noise)


def test_calibration_unpacks_as_gain_and_word_and_is_resolved():
    signs = np.tile([1, -1, 0, 1, -1], 40)
    calibration = cancel.calibrated_gain(signs, steps_towards(signs, 231.0, 400e-6, (0, 200)),
                                         363e-6)
    gain, word = calibration
    assert (gain, word) == (calibration.gain, calibration.word)
    assert calibration.resolved and word == 231


def half_fraction_signs(lines):
    # The bits of 0.5 run 0 1 0 0 and then 1 1 0 0 over and over, so s~ is 0 in every even
    # division.
    bits = np.concatenate(([0, 1, 0, 0], np.tile([1, 1, 0, 0], lines // 4 - 1)))
    return np.sign(cancel.residues(np.full(bits.size, 1 << 19), bits))


@pytest.mark.parametrize("preset", [256, 240])
def test_a_record_without_votes_holds_the_preset_and_says_so(preset, capsys):
    signs = half_fraction_signs(400)[0::2]
    assert not np.any(signs)
    steps = {0: np.full(signs.size, 300e-6), 250: np.full(signs.size, -300e-6)}
    calibration = cancel.calibrated_gain(signs, steps, 363e-6, preset=preset)
    assert tuple(calibration) == (float(preset), preset)
    assert not calibration.resolved
    assert f"holds its preset {preset}" in capsys.readouterr().err


def test_the_other_parity_of_one_half_is_resolved(capsys):
    signs = half_fraction_signs(400)[1::2]
    assert np.all(np.abs(signs) == 1)
    calibration = cancel.calibrated_gain(signs, steps_towards(signs, 250.0, 300e-6, (0, 240)),
                                         363e-6)
    assert calibration.resolved
    assert calibration.gain == pytest.approx(250.0, abs=1e-6)
    assert capsys.readouterr().err == ""


def test_steps_that_never_move_hold_the_preset_and_a_limit_still_fails():
    signs = np.tile([1.0, -1.0], 20)
    still = {0: np.zeros(signs.size), 200: np.zeros(signs.size)}
    assert not cancel.calibrated_gain(signs, still, 363e-6).resolved
    with pytest.raises(CancelError, match="settles at a limit"):
        cancel.calibrated_gain(signs, steps_towards(signs, 100.0, 400e-6, (0, 200)), 363e-6)


@pytest.mark.parametrize("preset", [100, 400, 250.5, math.nan])
def test_a_preset_outside_the_lms_limits_fails(preset):
    signs = np.zeros(10)
    with pytest.raises(CancelError):
        cancel.calibrated_gain(signs, {0: np.zeros(10), 200: np.zeros(10)}, 363e-6, preset=preset)


# WINDOWS ON THE FILTER

FILTER = (28.6e-12, 2.86e-12, 3.65e3)  # C1, C2, R1 of spice/lpf.sp
PERIOD = 4e-9
RING = 3.875e9  # Hz
KVCO = 3e9  # Hz/V


def test_open_window_steps_follow_the_filter_under_each_pulse():
    # Each charge against qsense's own pulse response of the filter, which integrates a unit
    # current in closed form.
    import qsense
    rng = np.random.default_rng(5)
    residue = rng.uniform(-0.6, 0.6, 12)
    dac = rng.normal(0, 10e-15, 12)
    current = 37.5e-6
    start = 10e-12
    steps, charges = cancel.window_steps(residue, dac, FILTER, PERIOD,
                                         cancel.PumpTable.linear(current), RING, 0.0, start)
    assert charges == pytest.approx(current * residue / RING)
    c1, c2, r1 = FILTER
    falls = PERIOD / 2 + PERIOD * np.arange(residue.size)
    vctrl = np.zeros(residue.size)
    for cycle in range(residue.size):
        edge = PERIOD * cycle
        error = residue[cycle] / RING
        vctrl += np.sign(error) * current * qsense.pulse_response(
            falls, edge + min(0.0, error), abs(error), c1, c2, r1)
        spread = PERIOD / 2 - start
        vctrl += dac[cycle] / spread * qsense.pulse_response(falls, edge + start, spread, c1, c2, r1)
    assert steps == pytest.approx(np.diff(vctrl, prepend=0.0), rel=1e-3, abs=1e-10)


def test_a_dac_that_cancels_the_pump_leaves_a_step_against_its_sign():
    # The pump's charge at the edge has relaxed through R1 for half a period at the fall, and
    # the DAC's, spread over the high phase, for a quarter on average.
    charge = 10e-15
    residue = np.array([charge * RING, 0.0, 0.0])  # at 1 A, a pulse of 10 fs
    steps, charges = cancel.window_steps(residue, -residue / RING, FILTER, PERIOD,
                                         cancel.PumpTable.linear(1.0), RING, 0.0, 10e-12)
    c1, c2, r1 = FILTER
    tau = r1 * c1 * c2 / (c1 + c2)
    width = PERIOD / 2 - 10e-12
    pump_weight = 1 + c1 / c2 * math.exp(-PERIOD / 2 / tau)
    dac_weight = 1 + c1 / c2 * tau / width * (1 - math.exp(-width / tau))
    assert charges[0] == pytest.approx(charge)
    assert steps[0] == pytest.approx(charge / (c1 + c2) * (pump_weight - dac_weight), rel=1e-4)
    assert steps[0] < 0 < steps[1]
    assert steps[2] / steps[1] == pytest.approx(math.exp(-PERIOD / tau))


def test_the_ring_moves_the_next_edge_by_its_phase_gained_from_vctrl():
    # One charge at the edge of cycle 0: vctrl over the three quarters after it speeds the ring,
    # so the fb edge of cycle 1 comes early by the phase gained over the ring's frequency.
    current, charge = 1.0, 10e-15
    residue = np.array([charge * RING, 0.0])
    _, charges = cancel.window_steps(residue, np.zeros(2), FILTER, PERIOD,
                                     cancel.PumpTable.linear(current), RING, KVCO, 0.0)
    c1, c2, r1 = FILTER
    tau = r1 * c1 * c2 / (c1 + c2)
    span = 3 * PERIOD / 4
    integral = charge / (c1 + c2) * (span + c1 / c2 * tau * (1 - math.exp(-span / tau)))
    assert charges[1] == pytest.approx(-current * KVCO * integral / RING, rel=1e-6)


def test_the_loop_holds_a_long_record_and_differs_from_the_open_one():
    rng = np.random.default_rng(7)
    residue = rng.uniform(-0.6, 0.6, 4000)
    pump = cancel.PumpTable.linear(37.5e-6)
    closed, charges = cancel.window_steps(residue, np.zeros(residue.size), FILTER, PERIOD, pump,
                                          RING, KVCO, 10e-12)
    opened, _ = cancel.window_steps(residue, np.zeros(residue.size), FILTER, PERIOD, pump, RING,
                                    0.0, 10e-12)
    assert np.max(np.abs(charges[-1000:])) < 2 * np.max(np.abs(charges[:1000]))
    assert 1e-3 < np.sqrt(np.mean((closed - opened) ** 2) / np.mean(opened ** 2)) < 0.5


def test_pump_table_between_and_beyond_its_points_and_its_zero():
    table = cancel.PumpTable([-150e-12, 10e-12, -20e-12, 151e-12, 149e-12],
                             [-5.0e-15, 0.6e-15, -0.5e-15, 5.6e-15, 5.4e-15])
    assert list(table.errors) == pytest.approx([-150e-12, -20e-12, 10e-12, 150e-12])
    assert table.zero == pytest.approx(-20e-12 + 30e-12 * 0.5 / 1.1)
    assert table(-5e-12) == pytest.approx(0.05e-15)
    assert table(300e-12) == pytest.approx(5.5e-15 + 150e-12 * 4.9e-15 / 140e-12)
    assert table(-300e-12) == pytest.approx(-5.0e-15 - 150e-12 * 4.5e-15 / 130e-12)
    linear = cancel.PumpTable.linear(37.5e-6, zero=-6e-12)
    assert linear.zero == pytest.approx(-6e-12)
    assert linear(94e-12) == pytest.approx(37.5e-6 * 100e-12)


@pytest.mark.parametrize("points", [
    ([0.0], [1e-15]),
    ([-1e-10, 1e-10], [1e-15, -1e-15]),
    ([-1e-10, 0.0, 1e-10], [-1e-15, 2e-15, 1e-15]),
    ([1e-11, 1e-10], [1e-16, 1e-15]),
    ([-1e-10, math.nan], [-1e-15, 1e-15]),
    ([-1e-10, 1e-10], [-1e-15]),
])
def test_garbled_pump_table_fails(points):
    with pytest.raises(CancelError):
        cancel.PumpTable(*points)


def test_a_pump_steeper_near_its_zero_gives_small_errors_more_charge():
    # as the tt fit's pump, about 37.5 uA within 40 ps of its zero and 36.5 uA beyond
    errors = np.array([-591, -291, -141, -51, -21, -6.2, 4, 9, 13.9, 24, 39, 69, 159, 309, 609]) * 1e-12
    bent = cancel.PumpTable(errors, 36.5e-6 * (errors + 6.2e-12)
                            + 1.0e-6 * 30e-12 * np.tanh((errors + 6.2e-12) / 30e-12))
    straight = cancel.PumpTable.linear(36.5e-6, zero=-6.2e-12)
    rng = np.random.default_rng(3)
    residue = rng.uniform(-0.6, 0.6, 2000)
    charge = {name: cancel.window_steps(residue, np.zeros(residue.size), FILTER, PERIOD, table,
                                        RING, 0.0, 10e-12)[1]
              for name, table in (("bent", bent), ("straight", straight))}
    small = np.abs(residue) < 0.1
    assert np.all(np.abs(charge["bent"][small]) > np.abs(charge["straight"][small]))


@pytest.mark.parametrize("change", ["length", "nan", "current", "start", "long", "filter",
                                    "gain", "ring"])
def test_garbled_window_input_fails(change):
    residue, dac = np.full(4, 0.2), np.zeros(4)
    arguments = dict(filter_values=FILTER, period=PERIOD, pump=cancel.PumpTable.linear(37.5e-6),
                     ring_hz=RING, kvco=KVCO, dac_start=10e-12)
    if change == "length":
        dac = dac[:-1]
    elif change == "nan":
        residue[2] = math.nan
    elif change == "current":
        arguments["pump"] = 37.5e-6
    elif change == "start":
        arguments["dac_start"] = PERIOD / 2
    elif change == "long":
        residue[1] = 9.0
    elif change == "filter":
        arguments["filter_values"] = (28.6e-12, -2.86e-12, 3.65e3)
    elif change == "gain":
        arguments["kvco"] = -1e9
    elif change == "ring":
        arguments["ring_hz"] = 0.0
    with pytest.raises(CancelError):
        cancel.window_steps(residue, dac, **arguments)


def test_residues_at_a_fraction_of_half():
    # The bits of 0.5 run 0 1 0 0 1 1 0 0, so s~ runs 0, 0.5, 0, -0.5 in 2^-10 periods.
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    words = np.full(bits.size, 1 << 19)
    assert list(cancel.residues(words, bits)) == [0, 512, 0, -512] * 3
    for garbled in ((words[:-1], bits), (words, np.where(bits == 1, 2, 0)),
                    (words + 0.5, bits), (np.full(bits.size, 1 << 20), bits), (words[:1], bits[:1])):
        with pytest.raises(CancelError):
            cancel.residues(*garbled)


def test_code_signs_follow_the_rtl_through_the_spread(tmp_path):
    table = pll_model.rtl_bits(tmp_path, 15, 1 << 19, 200, 2400, gain_word=248)
    signs = cancel.code_signs(*table)
    fired = table[3] != 0
    assert np.all(signs[fired] == np.where(table[2][fired] == 1, 1, -1))
    assert np.sum(fired & (signs != 0)) > 2000
    assert np.sum(~fired & (signs != 0)) > 50
    flipped = np.flatnonzero(fired)[1000]
    dac_signs = table[2].copy()
    dac_signs[flipped] = 1 - dac_signs[flipped]
    with pytest.raises(CancelError):
        cancel.code_signs(table[0], table[1], dac_signs, table[3])
    with pytest.raises(CancelError):
        cancel.code_signs(table[0], table[1], table[2][:-1], table[3][:-1])


class Falls:
    def __init__(self, values):
        self.vctrl_at_falls = list(values)


def test_sensed_steps_of_each_parity_and_shift():
    falls = np.arange(pll_model.SPREAD_AT + pll_model.TRIANGLE + 10) ** 2 * 1e-9
    for parity in (0, 1):
        for shift in (0, 1):
            lines, steps = pll_model.sensed_steps(Falls(falls), shift, parity)
            assert lines[0] == pll_model.SPREAD_AT + parity and np.all(np.diff(lines) == 2)
            # The code of line j fires in reference cycle j - 1 + shift, fall j - 2 to j - 1.
            cycles = lines - 1 + shift
            assert steps == pytest.approx((2 * cycles - 1) * 1e-9, rel=1e-12, abs=0)
    with pytest.raises(pll_model.BenchError):
        pll_model.sensed_steps(Falls(falls[:pll_model.SPREAD_AT + pll_model.TRIANGLE - 5]), 0, 0)


# PAIRING

def test_dac_sequence_starts_at_its_first_cycle():
    dac = cancel.DacSequence([1e-15, -2e-15, 3e-15], 2)
    assert [dac(n) for n in range(6)] == [0.0, 0.0, 1e-15, -2e-15, 3e-15, 0.0]
    assert cancel.DacSequence([1e-15], -1)(-1) == 1e-15
    for charges, first in (([], 0), ([math.nan], 0), ([[1e-15]], 0), ([1e-15], 0.5)):
        with pytest.raises(CancelError):
            cancel.DacSequence(charges, first)


def test_least_residual_in_either_order_and_nearest_zero_on_a_tie():
    assert cancel.least_residual({-1: 3e-12, 0: 1e-12, 1: 2e-12}) == (0, 1e-12)
    assert cancel.least_residual({1: 2e-12, 0: 4e-12, -1: 3e-12}) == (1, 2e-12)
    assert cancel.least_residual({-2: 1e-12, 2: 1e-12, 1: 1e-12})[0] == 1
    for residuals in ({}, {0: math.nan}, {0: -1e-12}, {0.5: 1e-12}):
        with pytest.raises(CancelError):
            cancel.least_residual(residuals)


def test_worst_jitter_in_either_order():
    assert cancel.worst({"nominal": 1.2e-12, "seed 7": 2.3e-12}) == ("seed 7", 2.3e-12)
    assert cancel.worst({"seed 7": 2.3e-12, "nominal": 1.2e-12}) == ("seed 7", 2.3e-12)
    assert cancel.worst({"seed 7": 0.9e-12, "nominal": 1.2e-12}) == ("nominal", 1.2e-12)
    for jitters in ({}, {"nominal": math.nan}, {"nominal": None}, {"nominal": -1e-12}):
        with pytest.raises(CancelError):
            cancel.worst(jitters)


def first_order_bits(fraction, count):
    bits, total = [], 0.0
    for _ in range(count):
        total += fraction
        bits.append(int(total >= 1.0))
        total -= bits[-1]
    return np.array(bits)


def output_error(fit, shift=0, scale=1.0, count=1200):
    """rms timing error (s) of the output against a straight line, in a loop at 15.3 whose DAC
    puts scale times the pump's charge of the running sum, shifted by shift cycles."""
    goal = 15.3 * F_REF
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - goal) for b in range(16)]))
    grid = np.linspace(fit.window[0], fit.window[1], 401)
    vctrl = float(np.interp(goal, [fit.frequency(band, v) for v in grid], grid))
    point = channels.Point("spread test", goal, goal, 15)
    entry = {"point": point, "band": band, "vctrl": vctrl, "frequency": goal}
    mod_bits = first_order_bits(0.3, count)
    running = np.cumsum(mod_bits - 0.3)
    running -= np.mean(running)
    # The bit of fb edge j stretches the division that fb edge j + 2 ends.
    late = np.concatenate(([0.0, 0.0], running[:-2]))
    charges = -scale * fit.pump_current(point.icp) / goal * late
    model = pll_model.cancelled_run(fit, entry, mod_bits, charges, shift)
    cycles = np.array(model.cycles_at_ref)[400:count - 10]
    index = np.arange(cycles.size)
    return float(np.std(cycles - np.polyval(np.polyfit(index, cycles, 1), index))) / goal


def test_cancelled_run_cancels_the_pump_at_its_own_pairing_and_not_beside_it():
    # What stays at the right pairing and gain is the ring's phase gained from the vctrl step
    # between the pump's pulse at the edge and the DAC's over the reference's high phase.
    fit = Fit.synthetic(i_unit=I_UNIT)
    plain = output_error(fit, scale=0.0)
    assert plain > 3e-12
    assert output_error(fit) < 0.3 * plain
    assert 0.4 * plain < output_error(fit, scale=0.5) < 0.7 * plain
    assert output_error(fit, scale=-1.0) > 1.5 * plain
    for shift in (-1, 1):
        assert output_error(fit, shift=shift) > 0.5 * plain


# QUANTIZATION RESIDUAL

class Record:
    def __init__(self, ref_edges, cycles_at_ref):
        self.ref_edges = list(ref_edges)
        self.cycles_at_ref = list(cycles_at_ref)


def spread_record(words, lag, amplitude, hz, count):
    """Output cycles at reference edges of the ideal spread clock with the words lag cycles late,
    plus a sine of amplitude seconds at hz."""
    f_out = (pll_model.SPREAD_NINT + words[0] / 2 ** 20) * F_REF
    first = pll_model.SPREAD_AT
    step = pll_model.SPREAD_NINT + words[first - lag: first - lag + count - 1] / 2 ** 20
    before = pll_model.SPREAD_NINT + words[:first] / 2 ** 20
    cycles = np.concatenate(([0.0], np.cumsum(np.concatenate((before, step)))))
    time = np.arange(cycles.size) / F_REF
    cycles = cycles + f_out * amplitude * np.sin(2 * math.pi * hz * time)
    return Record(time, cycles), f_out


def test_quantization_error_of_a_known_sine_and_lag():
    count = pll_model.TRIANGLE + 2
    total = pll_model.SPREAD_AT + count + 10
    k0 = pll_model.SPREAD_FRACTION
    depth = 0.005 * (pll_model.SPREAD_NINT * 2 ** 20 + k0)
    phase = spread.triangle(np.arange(total) / pll_model.TRIANGLE)
    words = np.round(k0 - depth * phase).astype(float)
    record, f_out = spread_record(words, 2, 3e-12, 2.1e6, count)
    entry = {"frequency": f_out}
    error, lag, rms = pll_model.quantization_error(record, words, entry)
    assert lag == 2
    assert error.size == count
    assert rms == pytest.approx(3e-12 / math.sqrt(2), rel=0.03, abs=0)
    short = Record(record.ref_edges[:pll_model.SPREAD_AT + 100],
                   record.cycles_at_ref[:pll_model.SPREAD_AT + 100])
    with pytest.raises(pll_model.BenchError):
        pll_model.quantization_error(short, words, entry)


def test_band_density_of_white_noise_and_a_sine():
    rng = np.random.default_rng(3)
    white = rng.normal(0.0, 2e-12, 8001)
    grid = np.geomspace(1e5, 1e8, 600)
    density = spread.band_density(white, F_REF, grid)
    assert np.mean(density[grid > 1e6]) / (2 * 2e-12 ** 2 / F_REF) == pytest.approx(1, rel=0.05)
    time = np.arange(8001) / F_REF
    sine = 1e-12 * np.sin(2 * math.pi * 2.03e6 * time)
    density = spread.band_density(sine, F_REF, grid)
    assert math.sqrt(np.trapezoid(density, grid)) == pytest.approx(1e-12 / math.sqrt(2), rel=0.05,
                                                                   abs=0)
    assert grid[int(np.argmax(density))] == pytest.approx(2.03e6, rel=0.1, abs=0)
    for samples, frequencies in ((white[:10], grid), (white, [0.0]), (white, [2e8]),
                                 (np.full(100, math.nan), grid)):
        with pytest.raises(NoiseError):
            spread.band_density(samples, F_REF, frequencies)


# RTL CODES

def test_rtl_table_reads_words_bits_signs_and_codes():
    text = (CASES / "model_dsm_cancel.txt").read_text()
    words, bits, signs, codes = pll_model.rtl_table(text, 6, 4)
    assert list(words) == [524288] * 6
    assert list(bits) == [1, 0, 1, 0, 1, 0]
    assert list(signs) == [1, 0, 0, 1, 1, 0]
    assert list(codes) == [7, 3, 0, 12, 1, 9]
    plain = "\n".join(" ".join(line.split()[:2]) for line in text.splitlines())
    columns = pll_model.rtl_table(plain, 6, 2)
    assert [list(column) for column in columns] == [[524288] * 6, list(bits)]


@pytest.mark.parametrize("line, replacement", [
    ("524288 0 0 3", "524288 0 0"),
    ("524288 0 0 3", "524288 2 0 3"),
    ("524288 0 0 3", "524288 0 2 3"),
    ("524288 0 0 3", "524288 0 0 64"),
    ("524288 0 0 3", "524288 0 0 x"),
    ("524288 0 0 3\n", ""),
])
def test_garbled_rtl_table_fails(line, replacement):
    text = (CASES / "model_dsm_cancel.txt").read_text()
    assert line in text
    garbled = text.replace(line, replacement, 1)
    with pytest.raises(pll_model.BenchError):
        pll_model.rtl_table(garbled, 6, 4)


def test_rtl_codes_at_a_fraction_of_half_follow_the_gain(tmp_path):
    # At a fraction of 0.5 the bits run 0 0 1 1, so s~ runs 0, 0.5, 0, -0.5 and the code is 16
    # times the gain times that, two fb edges after the bit that ends its sum.
    words, bits = pll_model.rtl_bits(tmp_path / "plain", 15, 1 << 19, 400, 200)
    for word, magnitude in ((256, 8), (128, 4)):
        table = pll_model.rtl_bits(tmp_path / str(word), 15, 1 << 19, 400, 200, gain_word=word)
        assert np.array_equal(table[0], words) and np.array_equal(table[1], bits)
        signed = np.where(table[2] == 1, table[3], -table[3])[100:]
        assert set(np.abs(signed)) == {0, magnitude}
        assert np.sum(signed) == 0
        late = np.roll(np.cumsum(bits - 0.5), 2)[100:]
        assert np.all(np.abs(signed - 16 * word / 256 * (late - np.mean(late))) < 1e-9)


# MEASURED TRANSFER

def recorded_legs(seed, bend=0.0):
    """The recorded tt legs with the top source leg bent by a share, under a seed's number."""
    case = json.loads((CASES / "qdac_legs_tt.json").read_text())
    fire = dict(case["fire"], source5=case["fire"]["source5"] * (1 + bend))
    idle = {int(sign): values for sign, values in case["idle"].items()}
    return qdac.LegCharges(seed, fire, idle, {}, case["unit"], {}, {})


class Corner:
    header, netlist, vdd = Path("header.spice"), Path("cells.spice"), 0.7


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_transfers_are_the_nominal_and_the_seed_of_worst_inl(monkeypatch, order):
    bends = {None: 0.0, 1: 0.01, 2: 0.05}
    seen = {}

    def measured(folder, header, netlist, vdd, vctrl=None):
        seen.update(folder=folder, vctrl=vctrl)
        return [recorded_legs(seed, bends[seed]) for seed in (None, *order)]
    monkeypatch.setattr(pll_model.qdac, "transfer", measured)
    transfers, inl = pll_model.dac_transfers(Corner(), Path("qdac"), pll_model.Ledger(), 0.349)
    assert list(transfers) == ["nominal", "seed 2"]
    assert seen == {"folder": Path("qdac"), "vctrl": 0.349}
    case = json.loads((CASES / "qdac_legs_tt.json").read_text())
    assert inl["nominal"] == pytest.approx(case["inl_lsb"], rel=1e-3)
    assert inl["seed 2"] > inl["seed 1"] > inl["nominal"]
    top = transfers["seed 2"].charges([0], [32])[0]
    assert top == pytest.approx(case["fire"]["source5"] * 1.05 + sum(
        case["idle"]["0"][leg] for leg in qdac.LEGS if leg != "source5"), rel=1e-9, abs=0)


def test_transfers_without_a_seed_fail(monkeypatch):
    monkeypatch.setattr(pll_model.qdac, "transfer", lambda *args, **kwargs: [recorded_legs(None)])
    with pytest.raises(pll_model.BenchError):
        pll_model.dac_transfers(Corner(), Path("qdac"), pll_model.Ledger(), 0.349)
