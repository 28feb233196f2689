from pathlib import Path

import numpy as np
import pytest

import cancel
import cosim
import cycles
import sense_noise
from measure import MeasurementError
from model import cancel as model_cancel
from signals import modulator, trapezoids

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FC = 1e-15
VDD = 0.7
PERIOD = 4e-9
PUMP = 37.5e-6  # A, N Iu at N = 15


def read_case(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:]]
    table = np.array(rows, dtype=float)
    return table[:, 0] * PS, table[:, 1] * FC, table[:, 2] * FC


# PHASE WALK AND START

def test_phase_walk_known_answer():
    # Division i is stretched by the bit that edge i - 1 launched.
    walk = cancel.phase_walk([1, 0, 1, 1, 0], 15, 0.5)
    assert walk == pytest.approx([0, -0.5, 0, -0.5, 0, 0.5])
    assert cancel.phase_walk([1, 0, 1, 1, 0], 15, 0.5, latency=0) == pytest.approx(
        [0, 0.5, 0, 0.5, 1, 0.5])


def test_the_walk_of_the_modulator_stays_near_its_mean():
    # A second-order modulator walks about -2 alpha from the edge where its state starts at 0.
    for fraction in (0.3, 0.5, 0.7):
        bits = modulator(fraction, 2000)
        walk = cancel.phase_walk(bits, 15, fraction)
        middle = cancel.lock_offset(walk, 16, 1024)
        assert middle == pytest.approx(-2 * fraction, abs=0.05)
        assert np.ptp(walk[16:]) < 4


@pytest.mark.parametrize("bits", [[1], [0, 2, 1], [0, np.nan, 1]])
def test_a_garbled_walk_fails(bits):
    with pytest.raises(MeasurementError):
        cancel.phase_walk(bits, 15, 0.5)


def test_a_walk_shorter_than_its_window_fails():
    with pytest.raises(MeasurementError):
        cancel.lock_offset(np.zeros(100), 16, 256)


def test_start_reference_known_answer():
    # fb 300 ps after t = 3 ns, a walk centred one period low: ref leads by e0 less a period
    ring_period = 1 / 3.875e9
    start = cancel.start_reference(3e-9, -6 * PS, -1.0, ring_period)
    assert start == pytest.approx(3e-9 + 6 * PS - ring_period)
    # the first cycle then reads e0 plus a period, fb late
    assert 3e-9 - start == pytest.approx(-6 * PS + ring_period)
    with pytest.raises(MeasurementError):
        cancel.start_reference(3e-9, np.nan, -1.0, ring_period)
    with pytest.raises(MeasurementError):
        cancel.start_reference(3e-9, 0.0, -1.0, 0.0)


# PUMP GAIN AND RESIDUAL

def test_pump_gain_and_residual_of_the_recorded_case():
    errors, without, with_dac = read_case(CASES / "cancel_charges.txt")
    assert cancel.pump_gain(errors, without) == pytest.approx(PUMP, rel=1e-4)
    assert cancel.residual_percent(with_dac, without) == pytest.approx(3.0566, rel=1e-3)
    assert cancel.residual_percent(2 * with_dac, without) == pytest.approx(6.1131, rel=1e-3)


def test_pump_gain_fails_on_a_falling_or_short_record():
    errors, without, _ = read_case(CASES / "cancel_charges.txt")
    with pytest.raises(MeasurementError):
        cancel.pump_gain(errors, -without)
    with pytest.raises(MeasurementError):
        cancel.pump_gain(errors[:2], without[:2])
    with pytest.raises(MeasurementError):
        cancel.pump_gain(np.full(10, 1e-12) + np.arange(10) * 1e-15, without)


def test_residual_fails_on_unequal_or_empty_runs():
    with pytest.raises(MeasurementError):
        cancel.residual_percent(np.ones(9), np.ones(10))
    with pytest.raises(MeasurementError):
        cancel.residual_percent(np.zeros(0), np.zeros(0))
    with pytest.raises(MeasurementError):
        cancel.residual_percent(np.ones(10), np.zeros(10))
    with pytest.raises(MeasurementError):
        cancel.residual_percent(np.full(10, np.nan), np.ones(10))


def test_a_garbled_case_fails(tmp_path):
    text = (CASES / "cancel_charges.txt").read_text().replace("4.668750", "4.66e8750")
    (tmp_path / "garbled.txt").write_text(text)
    errors, without, with_dac = read_case(tmp_path / "garbled.txt")
    with pytest.raises(MeasurementError):
        cancel.pump_gain(errors, without)
    with pytest.raises(MeasurementError):
        cancel.residual_percent(with_dac, without)


# CHARGE OF PUMP AND DAC PULSES

def pulses(errors, dac_gain, dac_delay=10 * PS):
    """Current into the filter of ideal pump pulses of PUMP for each e_k and a DAC pulse over
    the reference's high phase that takes dac_gain of the pump's charge away."""
    ref = 2e-9 + PERIOD * np.arange(len(errors))
    time = np.arange(0, ref[-1] + PERIOD, 0.5 * PS)
    start = np.minimum(ref, ref + errors)
    width = np.abs(errors)
    pump = PUMP * np.sign(errors)[None, :] * (
        (time[:, None] >= start[None, :]) & (time[:, None] < (start + width)[None, :]))
    width_dac = PERIOD / 2 - dac_delay
    dac = -dac_gain * PUMP * errors / width_dac
    dac_current = dac[None, :] * ((time[:, None] >= (ref + dac_delay)[None, :])
                                  & (time[:, None] < (ref + PERIOD / 2)[None, :]))
    return time, pump.sum(axis=1) + dac_current.sum(axis=1), ref


@pytest.mark.parametrize("dac_gain, expected", [(0.0, 100.0), (0.75, 25.0), (1.0, 0.0),
                                                 (1.5, 50.0), (-1.0, 200.0)])
def test_residual_of_pump_and_dac_pulses(dac_gain, expected):
    errors = np.array([212, 118, -64, 30, -151, 87, -19, -238, 140, 5]) * PS
    time, alone, ref = pulses(errors, 0.0)
    off = cycles.cycle_charges(time, alone, ref)
    assert off == pytest.approx(PUMP * errors, abs=0.03 * FC)  # half a sample at each edge
    time, both, ref = pulses(errors, dac_gain)
    on = cycles.cycle_charges(time, both, ref)
    assert cancel.residual_percent(on, off) == pytest.approx(expected, abs=0.5)


# LOGIC LEVELS

def code_wave(codes, delay=30 * PS):
    """DAC code and sign nodes that take code i a delay after the falling edge before ref i."""
    ref = 2e-9 + PERIOD * np.arange(len(codes))
    time = np.arange(0, ref[-1] + PERIOD, 2 * PS)
    wave = {"time": time}
    changes = ref - PERIOD / 2 + delay
    for bit, name in enumerate(cosim.CODE_BITS + ("v(dac_sign)",)):
        wave[name] = np.zeros_like(time)
        for change, code in zip(changes, codes):
            high = code < 0 if bit == len(cosim.CODE_BITS) else (abs(code) >> (5 - bit)) & 1
            if high:
                wave[name] += trapezoids(time, [change], [PERIOD], high=VDD)
    return wave, ref


def test_pulse_codes_read_magnitude_and_sign():
    codes = [5, -12, 0, 63, -63, 17, -1, 32]
    wave, ref = code_wave(codes)
    assert list(cosim.pulse_codes(wave, ref, VDD)) == codes


def test_pulse_codes_fail_on_a_level_at_mid_rail_or_a_missing_node():
    wave, ref = code_wave([5, -12, 0])
    garbled = dict(wave)
    garbled["v(dac2)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(MeasurementError, match="dac2"):
        cosim.pulse_codes(garbled, ref, VDD)
    del garbled["v(dac2)"]
    with pytest.raises(MeasurementError, match="dac2"):
        cosim.pulse_codes(garbled, ref, VDD)


def sense_wave(decisions, count=10, delay=25 * PS):
    """Sample and compare high for one cycle and low the next from a fall after ref 0, and sign
    taking each decision while compare is high."""
    ref = 2e-9 + PERIOD * np.arange(count)
    time = np.arange(0, ref[-1] + PERIOD / 2, 2 * PS)
    rises = ref[0] + PERIOD / 2 + delay + 2 * PERIOD * np.arange(count // 2)
    clock = trapezoids(time, rises, [PERIOD] * rises.size, high=VDD)
    sign = trapezoids(time, [rise + 100 * PS for rise, up in zip(rises, decisions) if up],
                      [PERIOD - 200 * PS] * sum(decisions), high=VDD)
    return {"time": time, cancel.SAMPLE: clock, cancel.COMPARE: clock, "v(sense_sign)": sign}, ref


def test_sense_decisions_of_the_held_cycles():
    wave, ref = sense_wave([True, False, False, True, True])
    indices, above = cancel.sense_decisions(wave, ref, VDD)
    # held across the even cycles
    assert list(indices) == [0, 2, 4, 6, 8]
    assert list(above) == [1, 0, 0, 1, 1]
    charges = np.array([1, 5, -2, 5, -3, 5, 4, 5, -1, 5]) * FC
    assert cancel.sense_agreement(indices, above, charges) == (4, 5, 0)
    assert cancel.sense_agreement(indices, 1 - above, charges) == (1, 5, 0)
    # a sign left at mid-rail is undecided and does not agree
    wave["v(sense_sign)"] = np.where(wave["time"] > ref[6], VDD / 2, wave["v(sense_sign)"])
    indices, above = cancel.sense_decisions(wave, ref, VDD)
    assert list(above) == [1, 0, 0, -1, -1]
    assert cancel.sense_agreement(indices, above, charges) == (3, 5, 2)
    with pytest.raises(MeasurementError):
        cancel.sense_agreement(indices, [1, 0, 2, 1, 0], charges)


def test_sense_decisions_fail_without_compare_or_a_held_cycle():
    wave, ref = sense_wave([True, False, False, True, True])
    low = dict(wave)
    low[cancel.COMPARE] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="compare"):
        cancel.sense_decisions(low, ref, VDD)
    high = dict(wave)
    high[cancel.SAMPLE] = np.full_like(wave["time"], VDD)
    with pytest.raises(MeasurementError, match="held"):
        cancel.sense_decisions(high, ref, VDD)
    del high["v(sense_sign)"]
    with pytest.raises(MeasurementError, match="sense_sign"):
        cancel.sense_decisions(high, ref, VDD)


# RESET EDGES OF THE WRAPPER

def test_reset_edges_picks_the_count_whose_last_preclocking_bit_matches():
    one = np.zeros(cancel.PRE_EDGES + 4, dtype=int)
    two = one.copy()
    one[cancel.PRE_EDGES - 1] = 1
    assert cancel.reset_edges({1: one, 2: two}, 1) == 1
    assert cancel.reset_edges({1: one, 2: two}, 0) == 2
    assert cancel.reset_edges({2: two, 1: one}, 1) == 1
    with pytest.raises(MeasurementError):
        cancel.reset_edges({1: two, 2: two}, 0)
    with pytest.raises(MeasurementError):
        cancel.reset_edges({1: one, 2: one}, 0)


# GAIN WHERE THE LMS BALANCES

def sensed_on(filter_values, sigma=365e-6):
    return sense_noise.SenseNoise(sigma, 225e-6, 287e-6, 26.0, filter_values, 0.1)


def ideal(lsb):
    steps = lsb * np.arange(64)
    return model_cancel.Transfer(steps, -steps, "ideal")


@pytest.fixture(scope="module")
def balances(tmp_path_factory):
    # An ideal DAC whose 16 codes at G = 240 put the pump's 9.3 fC a period, on the filter of
    # spice/lpf.sp and on one whose R1 is so small that nothing relaxes between charges.
    folder = tmp_path_factory.mktemp("lms")
    period_charge = 9.3 * FC
    lsb = period_charge / 16 * 256 / 240
    ring = 3.875e9
    runs = {}
    for name, r1, kvco in (("lpf", 3.65e3, 3e9), ("lpf open", 3.65e3, 0.0),
                           ("no relaxation", 1e-3, 0.0)):
        pump = model_cancel.PumpTable.linear(period_charge * ring)
        runs[name] = cancel.lms_words(folder / name.replace(" ", "_"), ideal(lsb),
                                      (pump, ring, kvco), sensed_on((28.6e-12, 2.86e-12, r1)), 240)
    return runs


def test_a_filter_that_does_not_relax_balances_at_the_cancelling_word(balances):
    for calibration in balances["no relaxation"].values():
        assert calibration.resolved
        assert abs(calibration.gain - 240) < 2


def test_the_loop_filter_balances_below_the_cancelling_word(balances):
    # The filter alone weights the DAC's charge about 0.91 of the pump's at these values, and
    # the ring's phase gained between the two pulses moves the next pump pulse.
    for name in ("lpf", "lpf open"):
        for calibration in balances[name].values():
            assert calibration.resolved
            assert 0.85 * 240 < calibration.gain < 0.96 * 240
    for parity in cancel.PARITIES:
        assert balances["lpf"][parity].gain != pytest.approx(balances["lpf open"][parity].gain,
                                                             abs=0.5)


def test_the_balanced_word_is_the_parity_farther_from_the_cancelling_word():
    near, far = model_cancel.Calibration(236.4, 236), model_cancel.Calibration(229.6, 230)
    assert cancel.balanced_word({"even": near, "odd": far}, 245) == ("odd", 230)
    assert cancel.balanced_word({"even": far, "odd": near}, 245) == ("even", 230)
    with pytest.raises(MeasurementError):
        cancel.balanced_word({}, 245)


def test_pump_table_of_the_search_and_the_cycles():
    near = [(-26e-12, -0.75e-15), (14e-12, 0.75e-15)]
    cycles = [(-149e-12, -5.1e-15), (120e-12, 4.5e-15), (-16e-12, -0.4e-15), (117e-12, 4.4e-15)]
    table = cancel.pump_table(near, cycles)
    assert list(table.errors * 1e12) == pytest.approx([-149, -26, -16, 14, 118.5])
    assert table.zero == pytest.approx(-16e-12 + 30e-12 * 0.4 / 1.15)
    for garbled in ([], [(-1e-11, 1e-15), (1e-11, -1e-15)], [(-1e-11, float("nan")), (1e-11, 1e-15)]):
        with pytest.raises(MeasurementError):
            cancel.pump_table(garbled, [])
