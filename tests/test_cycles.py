from pathlib import Path

import numpy as np
import pytest

import cycles
from measure import MeasurementError
from signals import trapezoids

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7
PERIOD = 4e-9
RING_PERIOD = PERIOD / 18
PUMP = 45e-6


def core_run(errors, ring_ratio=18, first_fb=3.6e-9, supply=-1.2e-3):
    """Waveforms of an ideal loop: ring, divider, detector and pump, one cycle an error."""
    errors = np.asarray(errors)
    stop = first_fb + len(errors) * PERIOD
    time = np.arange(0, stop, 0.5 * PS)
    ring_period = PERIOD / ring_ratio
    ring_rises = first_fb - 30 * PS - ring_period * (ring_ratio - np.arange(
        int(stop / ring_period) + 2 * ring_ratio))
    ring_rises = ring_rises[ring_rises > 20 * PS]
    ring = trapezoids(time, ring_rises, [ring_period / 2] * ring_rises.size)
    fb_rises = first_fb + PERIOD * np.arange(len(errors))
    fb = trapezoids(time, fb_rises, [PERIOD / 2] * fb_rises.size)
    ref_rises = fb_rises - errors
    ref = trapezoids(time, ref_rises, [PERIOD / 2] * ref_rises.size)
    up_rises = ref_rises + 20 * PS
    dn_rises = fb_rises + 20 * PS
    falls = np.maximum(up_rises, dn_rises) + 40 * PS
    up = trapezoids(time, up_rises, falls - up_rises)
    dn = trapezoids(time, dn_rises, falls - dn_rises)
    current = PUMP * (up - dn) / VDD
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(xcore.ring)": ring,
            "v(xcore.xpfd.up_buffer)": up, "v(xcore.xpfd.dn_buffer)": dn,
            "filter": current, "i(vdd)": np.full_like(time, supply)}, ref_rises[0] - 10 * PS


# DIVISIONS

def test_divisions_of_eighteen_ring_cycles():
    ring = 1e-9 + RING_PERIOD * np.arange(200)
    fb = ring[5::18] + 30 * PS
    counts = cycles.division_counts(ring, fb)
    assert np.all(counts == 18)
    assert cycles.count_errors(counts, 18) == 0
    assert cycles.count_errors(counts, 9) == counts.size


def test_a_short_and_a_doubled_division_are_both_counted():
    ring = 1e-9 + RING_PERIOD * np.arange(200)
    picks = np.array([5, 23, 40, 58, 94, 112])
    counts = cycles.division_counts(ring, ring[picks] + 30 * PS)
    assert list(counts) == [18, 17, 18, 36, 18]
    assert cycles.count_errors(counts, 18) == 2


def test_an_fb_edge_on_a_ring_edge_counts_whole_divisions():
    # A divider delay of one ring period puts fb within a picosecond of a ring edge, on
    # either side of it from one division to the next.
    ring = 1e-9 + RING_PERIOD * np.arange(200)
    fb = ring[5::18][:8] + np.array([-0.3, 0.4, 0.0, 0.5, -0.2, 0.7, 0.1, -0.4]) * PS
    assert list(cycles.division_counts(ring, fb)) == [18] * 7


def test_a_division_off_a_whole_number_counts_wrong():
    ring = 1e-9 + RING_PERIOD * np.arange(200)
    fb = ring[[5, 23, 41, 59]] + np.array([0, 0, 0.5, 0]) * RING_PERIOD
    counts = cycles.division_counts(ring, fb)
    assert counts[0] == 18 and counts[1] == pytest.approx(18.5) and counts[2] == pytest.approx(17.5)
    assert cycles.count_errors(counts, 18) == 2


def test_divisions_fail_outside_the_ring_record():
    ring = 1e-9 + RING_PERIOD * np.arange(40)
    with pytest.raises(MeasurementError):
        cycles.division_counts(ring, [0.5e-9, 2e-9])
    with pytest.raises(MeasurementError):
        cycles.division_counts(ring, [2e-9])
    with pytest.raises(MeasurementError):
        cycles.count_errors([], 18)


# SIGNS

def test_correction_with_the_right_sign_has_no_error():
    errors = np.array([100, 60, 20, -40, -100]) * PS
    assert cycles.sign_errors(errors, 4.5e-6 * errors, 0.0) == 0


def test_a_wrong_sign_is_found_in_either_position():
    errors = np.array([100, -100]) * PS
    assert cycles.sign_errors(errors, [-1e-15, -1e-15], 0.0) == 1
    assert cycles.sign_errors(errors[::-1], [-1e-15, -1e-15], 0.0) == 1
    assert cycles.sign_errors(errors, [-1e-15, 1e-15], 0.0) == 2


def test_signs_are_judged_against_e0_outside_the_dead_band():
    zero = -11 * PS
    errors = np.array([-5, 10, -30]) * PS
    # -5 ps lies 6 ps above e0: not judged; +10 ps lies 21 ps above: needs a positive charge
    assert cycles.sign_errors(errors, [-1e-15, 1e-15, -1e-15], zero) == 0
    assert cycles.sign_errors(errors, [-1e-15, -1e-15, -1e-15], zero) == 1
    assert cycles.sign_errors(errors, [-1e-15, 1e-15, 0.0], zero) == 1


def test_signs_fail_on_garbled_input():
    with pytest.raises(MeasurementError):
        cycles.sign_errors([1e-10], [1e-15, 2e-15], 0.0)
    with pytest.raises(MeasurementError):
        cycles.sign_errors([1e-10], [1e-15], np.nan)


# POWER AND CHARGE

def test_power_of_a_constant_supply_current():
    time = np.linspace(0, 40e-9, 1001)
    assert cycles.mean_power(time, np.full_like(time, -1.25e-3), 0.7, 0, 40e-9) == pytest.approx(
        0.875e-3)
    assert cycles.mean_power(time, np.full_like(time, 1.25e-3), 0.7, 0, 40e-9) < 0


def test_highest_in_both_orders():
    assert cycles.highest([0.88e-3, 0.90e-3]) == pytest.approx(0.90e-3)
    assert cycles.highest([0.90e-3, 0.88e-3]) == pytest.approx(0.90e-3)
    with pytest.raises(MeasurementError):
        cycles.highest([])


# START

def test_start_vctrl_moves_a_slow_ring_up_and_a_fast_one_down():
    # 13.5 MHz slow on 2.7 GHz/V is 5 mV
    assert cycles.start_vctrl(0.372, 4.4865e9, 4.5e9, 2.7e9) == pytest.approx(0.377)
    assert cycles.start_vctrl(0.372, 4.5135e9, 4.5e9, 2.7e9) == pytest.approx(0.367)
    assert cycles.start_vctrl(0.372, 4.5e9, 4.5e9, 2.7e9) == pytest.approx(0.372)


def test_start_vctrl_fails_on_a_falling_slope_or_garbled_input():
    with pytest.raises(MeasurementError):
        cycles.start_vctrl(0.372, 4.49e9, 4.5e9, -2.7e9)
    with pytest.raises(MeasurementError):
        cycles.start_vctrl(0.372, np.nan, 4.5e9, 2.7e9)
    with pytest.raises(MeasurementError):
        cycles.start_vctrl(0.372, 4.49e9, 4.5e9, 0.0)


def test_filter_capacitors_from_the_netlist():
    text = (CASES / "pump_cells.sp").read_text()
    assert cycles.filter_capacitors(text) == ["c1", "c2", "cw_vctrl"]
    with pytest.raises(MeasurementError):
        cycles.filter_capacitors(text.replace(".subckt lpf", ".subckt other"))


# A WHOLE RUN

def test_ideal_loop_gives_its_errors_charges_and_counts():
    errors = np.array([100, 90, 80, 65, 50, 35, 20, 10, 0, -5]) * PS
    wave, ref_delay = core_run(errors)
    measured, charges, counts, power = cycles.measure_run(wave, VDD, ref_delay)
    assert measured == pytest.approx(errors, abs=0.05 * PS)
    assert charges == pytest.approx(PUMP * errors, abs=0.02e-15)
    assert np.all(counts == 18) and counts.size >= 9
    assert power == pytest.approx(0.84e-3, rel=1e-6)
    assert cycles.sign_errors(measured, charges, 0.0) == 0
    assert cycles.sign_errors(measured, -charges, 0.0) == 7


def test_a_leading_fb_reads_negative():
    errors = np.full(10, -100 * PS)
    wave, ref_delay = core_run(errors)
    measured, charges, _, _ = cycles.measure_run(wave, VDD, ref_delay)
    assert np.all(measured == pytest.approx(-100 * PS, abs=0.05 * PS))
    assert np.all(charges < 0)


def test_a_ring_at_the_wrong_ratio_is_counted():
    wave, ref_delay = core_run(np.zeros(10), ring_ratio=17)
    _, _, counts, _ = cycles.measure_run(wave, VDD, ref_delay)
    assert np.all(counts == 17)
    assert cycles.count_errors(counts, 18) == counts.size


def test_a_run_without_its_probes_fails():
    wave, ref_delay = core_run(np.zeros(10))
    del wave["filter"]
    with pytest.raises(MeasurementError, match="filter"):
        cycles.measure_run(wave, VDD, ref_delay)


# POWER BY BLOCK

def with_sensors(wave, shares):
    """The wave with a supply sensor for each block, drawing the given shares of the core."""
    for block, share in zip(cycles.BLOCKS, shares):
        wave[cycles.SUPPLY_SENSOR.format(block)] = -share * wave["i(vdd)"]
    return wave


SHARES = [0.01, 0.04, 0.03, 0.03, 0.77, 0.05, 0.04, 0.01, 0.01, 0.01]


def test_block_powers_share_the_whole_core():
    wave, ref_delay = core_run(np.zeros(10))
    powers, whole = cycles.block_powers(with_sensors(wave, SHARES), VDD, ref_delay)
    assert whole == pytest.approx(0.84e-3, rel=1e-6)
    assert list(powers) == list(cycles.BLOCKS)
    assert [powers[block] for block in cycles.BLOCKS] == pytest.approx(
        [share * 0.84e-3 for share in SHARES], rel=1e-6)
    assert powers["vco"] > 0


def test_block_powers_fail_when_a_block_is_missing_or_left_out():
    wave, ref_delay = core_run(np.zeros(10))
    wave = with_sensors(wave, SHARES)
    short = dict(wave)
    del short[cycles.SUPPLY_SENSOR.format("div")]
    with pytest.raises(MeasurementError, match="vsupply_div"):
        cycles.block_powers(short, VDD, ref_delay)
    # a block drawing 5 % of the core outside every sensor
    wave[cycles.SUPPLY_SENSOR.format("div")] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="blocks draw"):
        cycles.block_powers(wave, VDD, ref_delay)


def test_block_powers_with_a_sensor_the_wrong_way_round_fail():
    wave, ref_delay = core_run(np.zeros(10))
    wave = with_sensors(wave, SHARES)
    name = cycles.SUPPLY_SENSOR.format("vco")
    wave[name] = -wave[name]
    with pytest.raises(MeasurementError, match="blocks draw"):
        cycles.block_powers(wave, VDD, ref_delay)


def test_filter_current_sums_every_capacitor_and_needs_each():
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time, "i(@c.xcore.xlpf.c1[i])": np.full(11, 1e-6),
            "i(@c.xcore.xlpf.c2[i])": np.full(11, 2e-7)}
    summed = cycles.with_filter_current(dict(wave), ["c1", "c2"])
    assert summed["filter"] == pytest.approx(np.full(11, 1.2e-6))
    with pytest.raises(MeasurementError, match="cw_zero"):
        cycles.with_filter_current(dict(wave), ["c1", "c2", "cw_zero"])


def test_the_deck_saves_every_capacitor_of_the_filter_and_every_sensor():
    lpf = (Path(cycles.ngspice.ROOT) / "spice" / "lpf.sp").read_text()
    saves = " ".join(line for line in cycles.DECK.read_text().splitlines()
                     if line.startswith(".save")).split()
    for name in cycles.filter_capacitors(lpf):
        assert f"@c.xcore.xlpf.{name}[i]" in saves
    core = (Path(cycles.ngspice.ROOT) / "spice" / "pll_core.sp").read_text()
    for block in cycles.BLOCKS:
        assert cycles.SUPPLY_SENSOR.format(block) in saves
        assert f"Vsupply_{block} vdd vdd_{block} 0" in core.splitlines()
    instances = [line.split() for line in core.splitlines() if line[:1].lower() == "x"]
    assert len(instances) == len(cycles.BLOCKS) + 1  # the filter has no supply
    assert not any("vdd" in words for words in instances)


def test_only_a_pump_wrong_in_every_judged_cycle_counts_as_reversed():
    errors = np.array([100, 80, 60, 40, 25, 20, 18, 17, 16, 16]) * 1e-12
    pushed = -np.abs(errors) * 1e3
    assert cycles.reversed_pump(errors, pushed, 0.0)
    assert not cycles.reversed_pump(errors, -pushed, 0.0)
    one_wrong = -pushed
    one_wrong[3] = -one_wrong[3]
    assert not cycles.reversed_pump(errors, one_wrong, 0.0)
    assert not cycles.reversed_pump(errors[::-1], one_wrong[::-1], 0.0)


def test_a_run_mostly_inside_the_dead_band_is_not_called_reversed():
    errors = np.array([30, 20, 10, 5, 2, 1, 0, 0, 0, 0]) * 1e-12
    assert not cycles.reversed_pump(errors, -np.ones(10), 0.0)


@pytest.mark.parametrize("charges", [np.ones(3), np.array([])])
def test_a_garbled_run_fails_the_reversed_pump_check(charges):
    with pytest.raises(MeasurementError):
        cycles.reversed_pump(np.ones(10) * 1e-10, charges, 0.0)
