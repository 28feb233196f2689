import re
from pathlib import Path

import numpy as np
import pytest

import ngspice
import mismatch
import pump
from measure import MeasurementError
from signals import trapezoids

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7
PERIOD = 4e-9


def uneven_time(stop, mean_step, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, int(stop / mean_step) + 1) * mean_step
    return np.concatenate(([0.0], np.cumsum(steps)))


# RING

def test_square_wave_gives_its_frequency():
    time = uneven_time(3e-9, 2 * PS, seed=1)
    voltage = np.where((time * 4.1e9) % 1.0 < 0.5, VDD, 0.0)
    edges = pump.measure.crossings(time, voltage, VDD / 2)
    assert pump.segment_frequency(edges, 0.5e-9, 2.5e-9) == pytest.approx(4.1e9, rel=2e-3)


def test_too_few_edges_fail():
    edges = np.array([1.0, 1.25]) * 1e-9
    with pytest.raises(MeasurementError, match="fewer than"):
        pump.segment_frequency(edges, 0.0, 2e-9)


def test_drifting_ring_fails():
    periods = 250 * PS * (1 + 0.02 * np.arange(8))
    edges = np.cumsum(periods)
    with pytest.raises(MeasurementError, match="drifts"):
        pump.segment_frequency(edges, 0.0, edges[-1])


def test_segments_settle_longer_after_vctrl_falls():
    points = [(8, 0.2), (8, 0.5), (8, 0.3), (7, 0.3)]
    windows = [1e-9, 2e-9, 1e-9, 1e-9]
    starts, ends = pump.ring_segments(points, windows)
    assert starts[0] == pytest.approx(pump.RING_START)
    assert ends - starts == pytest.approx(windows)
    settle = starts[1:] - ends[:-1]
    assert settle == pytest.approx([pump.RING_SETTLE, pump.RING_SETTLE_DOWN, pump.RING_SETTLE])
    assert pump.RING_SETTLE_DOWN > 2 * pump.RING_SETTLE


def test_segments_need_a_window_for_every_point():
    with pytest.raises(ValueError):
        pump.ring_segments([(8, 0.2), (8, 0.3)], [1e-9])
    with pytest.raises(ValueError):
        pump.ring_segments([], [])


def test_ring_stimulus_steps_after_each_window():
    points = [(9, 0.35), (6, 0.25)]
    text, starts, ends = pump.ring_stimulus(VDD, points, [1.2e-9, 1.2e-9])
    vctrl = next(line for line in text.splitlines() if line.startswith("Vctrl"))
    band0 = next(line for line in text.splitlines() if line.startswith("Vband0"))
    band1 = next(line for line in text.splitlines() if line.startswith("Vband1"))
    times, values = pwl_points(vctrl)
    assert np.interp([ends[0] - 1e-12, starts[1]], times, values) == pytest.approx([0.35, 0.25])
    times, values = pwl_points(band0)
    assert np.interp([ends[0] - 1e-12, starts[1]], times, values) == pytest.approx([VDD, 0.0])
    times, values = pwl_points(band1)
    assert np.interp([ends[0] - 1e-12, starts[1]], times, values) == pytest.approx([0.0, VDD])
    assert f"stop={ends[-1]:.9g}" in text


def band_centres():
    return dict(enumerate(4.8e9 * 0.965 ** np.arange(16)))


def test_nearest_neighbour_keeps_the_band_nearest_the_goal():
    centres = band_centres()
    assert pump.nearest_neighbour(centres, 8, centres[8] * 1.001) == 8
    assert pump.nearest_neighbour(centres, 8, centres[8] * 0.999) == 8


def test_nearest_neighbour_moves_either_way():
    centres = band_centres()
    # two thirds of the way from band 8 to band 7, then to band 9
    assert pump.nearest_neighbour(centres, 8, centres[8] + 0.67 * (centres[7] - centres[8])) == 7
    assert pump.nearest_neighbour(centres, 8, centres[8] + 0.67 * (centres[9] - centres[8])) == 9


def test_nearest_neighbour_at_the_ends_and_with_one_side_missing():
    centres = band_centres()
    assert pump.nearest_neighbour(centres, 0, 2 * centres[0]) == 0
    assert pump.nearest_neighbour(centres, 15, centres[15] / 2) == 15
    del centres[7]
    assert pump.nearest_neighbour(centres, 8, centres[8] * 1.2) == 8


def test_nearest_neighbour_fails_without_the_band_or_on_a_bad_value():
    centres = band_centres()
    with pytest.raises(MeasurementError):
        pump.nearest_neighbour({7: centres[7], 9: centres[9]}, 8, 4e9)
    centres[9] = np.nan
    with pytest.raises(MeasurementError):
        pump.nearest_neighbour(centres, 8, 4e9)
    centres[9] = -1.0
    with pytest.raises(MeasurementError):
        pump.nearest_neighbour(centres, 8, 4e9)


def test_lock_voltage_interpolates_in_any_order():
    voltages = np.array([0.2, 0.3, 0.4, 0.5])
    frequencies = 4e9 + 1e9 * (voltages - 0.35)
    assert pump.lock_voltage(voltages, frequencies, 4.02e9) == pytest.approx(0.37)
    assert pump.lock_voltage(voltages[::-1], frequencies[::-1], 4.02e9) == pytest.approx(0.37)


def test_lock_voltage_on_a_parabola_through_three_points():
    voltages = np.array([0.2, 0.3675, 0.535])
    frequencies = 4.17e9 + 5.3e9 * (voltages - 0.3675) - 1.2e9 * (voltages - 0.3675) ** 2
    # root of 1.2 x^2 - 5.3 x - 0.17 = 0 (GHz, V), where a straight line would read 0.3366 V
    exact = 0.3675 + (5.3 - np.sqrt(5.3 ** 2 + 4 * 1.2 * 0.17)) / (2 * 1.2)
    assert pump.lock_voltage(voltages, frequencies, 4e9) == pytest.approx(exact, abs=1e-9)
    assert abs(exact - 0.3366) > 8e-4
    five = np.linspace(0.2, 0.535, 5)
    curve = 4.17e9 + 5.3e9 * (five - 0.3675) - 1.2e9 * (five - 0.3675) ** 2
    assert pump.lock_voltage(five, curve, 4e9) == pytest.approx(exact, abs=1e-9)


def test_lock_voltage_fails_outside_or_falling():
    voltages = np.array([0.2, 0.3, 0.4])
    with pytest.raises(MeasurementError, match="outside"):
        pump.lock_voltage(voltages, [3.8e9, 3.9e9, 3.95e9], 4e9)
    with pytest.raises(MeasurementError, match="rise"):
        pump.lock_voltage(voltages, [4.1e9, 4.0e9, 3.9e9], 4e9)


def test_curve_gain_is_the_slope_of_a_parabola_at_vctrl():
    voltages = np.array([0.2, 0.275, 0.35, 0.425, 0.5])
    frequencies = 4e9 + 2.5e9 * (voltages - 0.35) - 3e9 * (voltages - 0.35) ** 2
    # slope 2.5 GHz/V less 2 * 3 GHz/V^2 * 0.03 V at 0.38 V
    assert pump.curve_gain(voltages, frequencies, 0.38) == pytest.approx(2.32e9, rel=1e-9)
    assert pump.curve_gain(voltages[::-1], frequencies[::-1], 0.38) == pytest.approx(2.32e9)
    assert pump.curve_gain(voltages, frequencies, 0.2) == pytest.approx(3.4e9)
    assert pump.curve_gain(voltages, -frequencies, 0.38) == pytest.approx(-2.32e9)


def test_curve_gain_reads_the_points_nearest_vctrl():
    # a kink above 0.35 V that the points below vctrl do not see
    voltages = np.array([0.2, 0.275, 0.35, 0.425, 0.5])
    frequencies = 4e9 + 1e9 * (voltages - 0.35) + 4e9 * np.maximum(voltages - 0.35, 0) ** 1.5
    assert pump.curve_gain(voltages, frequencies, 0.24) == pytest.approx(1e9, rel=1e-6)


def test_curve_gain_fails_outside_or_on_garbled_points():
    voltages = np.array([0.2, 0.275, 0.35])
    with pytest.raises(MeasurementError, match="outside"):
        pump.curve_gain(voltages, [3.8e9, 3.9e9, 4e9], 0.4)
    with pytest.raises(MeasurementError):
        pump.curve_gain(voltages[:2], [3.8e9, 3.9e9], 0.25)
    with pytest.raises(MeasurementError):
        pump.curve_gain([0.2, 0.2, 0.35], [3.8e9, 3.9e9, 4e9], 0.25)
    with pytest.raises(MeasurementError):
        pump.curve_gain(voltages, [3.8e9, np.nan, 4e9], 0.25)


def linear_periods(first=0.2148e-9, step=0.0251e-9):
    return 1 / (first + step * np.arange(16))


def test_estimated_band_from_three_bands_on_a_line_in_period():
    frequencies = linear_periods()
    bands = [0, 7, 15]
    for band in range(16):
        assert pump.estimated_band(bands, frequencies[bands], frequencies[band]) == band
    # 40 % of a band in period past band 1 stays there, 60 % goes on to band 2
    assert pump.estimated_band(bands, frequencies[bands], 1 / (0.2148e-9 + 1.4 * 0.0251e-9)) == 1
    assert pump.estimated_band(bands, frequencies[bands], 1 / (0.2148e-9 + 1.6 * 0.0251e-9)) == 2


def test_estimated_band_clips_to_the_bank():
    frequencies = linear_periods()[[0, 7, 15]]
    assert pump.estimated_band([0, 7, 15], frequencies, 2 * frequencies[0]) == 0
    assert pump.estimated_band([0, 7, 15], frequencies, frequencies[-1] / 2) == 15


def test_estimated_band_fails_on_bands_out_of_order_or_garbled():
    frequencies = linear_periods()[[0, 7, 15]]
    with pytest.raises(MeasurementError, match="fall"):
        pump.estimated_band([0, 7, 15], frequencies[::-1], 4e9)
    with pytest.raises(MeasurementError, match="fall"):
        pump.estimated_band([15, 7, 0], frequencies, 4e9)
    with pytest.raises(MeasurementError):
        pump.estimated_band([0, 7], frequencies, 4e9)
    with pytest.raises(MeasurementError):
        pump.estimated_band([0, 7, 15], [4e9, np.nan, 2e9], 4e9)


def test_tuning_points_never_step_vctrl_down():
    voltages = np.linspace(0.2, 0.5, 5)
    points = pump.tuning_points(8, voltages, {0: 6e9, 7: 4.2e9, 15: 2e9})
    assert points == [(8, 0.2), (8, 0.275), (8, 0.35), (9, 0.35), (8, 0.425), (8, 0.5)]
    starts, ends = pump.ring_segments(points, [1.2e-9] * len(points))
    assert starts[1:] - ends[:-1] == pytest.approx([pump.RING_SETTLE] * (len(points) - 1))
    points = pump.tuning_points(0, voltages, {15: 2e9})
    assert [band for band, _ in points] == [0, 0, 0, 1, 0, 0]
    points = pump.tuning_points(4, voltages, {})
    assert points[3:5] == [(3, 0.35), (5, 0.35)]


# CHARGE AND OFFSET

def test_charge_of_a_rectangle_and_its_window():
    time = np.array([0, 10, 10.001, 35, 35.001, 100]) * PS
    current = np.array([0, 0, 40e-6, 40e-6, 0, 0])
    assert pump.charge(time, current, 0, 100 * PS) == pytest.approx(1e-15, rel=1e-3)
    assert pump.charge(time, current, 20 * PS, 30 * PS) == pytest.approx(0.4e-15, rel=1e-6)
    with pytest.raises(MeasurementError):
        pump.charge(time, current, 0, 200 * PS)


def test_cycle_record_reads_offsets_and_charges():
    time = np.arange(0, 3 * PERIOD, 0.5 * PS)
    rises = 1e-9 + PERIOD * np.arange(2)
    offsets = np.array([-30, 20]) * PS
    ref = trapezoids(time, rises, [PERIOD / 2] * 2)
    fb = trapezoids(time, rises + offsets, [PERIOD / 2] * 2)
    # a pump pulse as long as the error, of 40 uA with the sign of fb less ref
    current = np.zeros_like(time)
    for rise, offset in zip(rises, offsets):
        inside = (time >= min(rise, rise + offset)) & (time < max(rise, rise + offset))
        current[inside] = 40e-6 * np.sign(offset)
    pins, charges = pump.cycle_record(time, ref, fb, current, VDD / 2, rises)
    assert pins == pytest.approx(offsets, abs=0.01 * PS)
    assert charges == pytest.approx(40e-6 * offsets, rel=0.02)


def test_cycle_record_fails_on_a_missing_edge():
    time = np.arange(0, 2 * PERIOD, 1 * PS)
    ref = trapezoids(time, [1e-9], [PERIOD / 2])
    fb = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="0 fb edges"):
        pump.cycle_record(time, ref, fb, np.zeros_like(time), VDD / 2, [1e-9])


def test_zero_offset_of_a_line_in_both_orders():
    offsets = np.array([-20, 0, 20]) * PS
    charges = 41e-6 * (offsets + 5.5 * PS)
    assert pump.zero_offset(offsets, charges) == pytest.approx(-5.5 * PS)
    assert pump.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(-5.5 * PS)


def test_zero_offset_of_a_falling_line_keeps_its_place():
    offsets = np.array([-20, 0, 20]) * PS
    charges = -41e-6 * (offsets - 7 * PS)
    assert pump.zero_offset(offsets, charges) == pytest.approx(7 * PS)


def test_zero_offset_needs_a_sign_change_once():
    offsets = np.array([-20, 0, 20]) * PS
    with pytest.raises(pump.NotBracketed):
        pump.zero_offset(offsets, 41e-6 * (offsets + 30 * PS))
    with pytest.raises(MeasurementError, match="more than once"):
        pump.zero_offset(offsets, [-1e-15, 1e-15, -1e-15])
    with pytest.raises(MeasurementError):
        pump.zero_offset(offsets[:1], [1e-15])


def test_extrapolated_zero_of_a_line():
    offsets = np.array([-15, 15]) * PS
    assert pump.extrapolated_zero(offsets, 40e-6 * (offsets - 25 * PS)) == pytest.approx(25 * PS)
    with pytest.raises(MeasurementError):
        pump.extrapolated_zero(offsets, [1e-15, 1e-15])


# RIPPLE AND SPUR

def test_ripple_of_a_sine_with_drift_and_harmonics():
    time = uneven_time(8e-9, 2 * PS, seed=4)
    time = np.append(time[time < 8e-9], 8e-9)
    frequency = 1 / PERIOD
    voltage = (0.35 + 2e3 * time + 3e-6 * np.sin(2 * np.pi * frequency * time + 0.7)
               + 5e-6 * np.cos(2 * np.pi * 3 * frequency * time))
    amplitude = pump.ripple_amplitude(time, voltage, 0.0, 2 * PERIOD, frequency)
    assert amplitude == pytest.approx(3e-6, rel=1e-3)


def test_ripple_of_a_pulse_train_is_its_fundamental():
    time = np.arange(0, 8e-9 + PS / 2, PS / 2)
    width = 0.5e-9
    voltage = 1e-3 * (((time - 0.3e-9) % PERIOD) < width)
    expected = 2e-3 / np.pi * np.sin(np.pi * width / PERIOD)
    amplitude = pump.ripple_amplitude(time, voltage, 0.0, 2 * PERIOD, 1 / PERIOD, harmonics=60)
    assert amplitude == pytest.approx(expected, rel=0.01)


def test_ripple_needs_whole_periods_inside_the_record():
    time = np.linspace(0, 8e-9, 4001)
    voltage = np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(MeasurementError, match="whole"):
        pump.ripple_amplitude(time, voltage, 0.0, 1.5 * PERIOD, 1 / PERIOD)
    with pytest.raises(MeasurementError, match="outside"):
        pump.ripple_amplitude(time, voltage, 0.0, 3 * PERIOD, 1 / PERIOD)


def test_spur_is_narrow_band_fm():
    assert pump.spur_dbc(1e9, 1e-3, 250e6) == pytest.approx(20 * np.log10(1e6 / 5e8))
    assert pump.spur_dbc(-1e9, 1e-3, 250e6) == pytest.approx(pump.spur_dbc(1e9, 1e-3, 250e6))
    assert pump.spur_dbc(2e9, 1e-3, 250e6) - pump.spur_dbc(1e9, 1e-3, 250e6) == pytest.approx(
        20 * np.log10(2))
    with pytest.raises(MeasurementError):
        pump.spur_dbc(1e9, 0.0, 250e6)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(np.nan, 1e-3, 250e6)


# MISMATCH

def test_mismatch_on_every_device_of_the_named_cells_only():
    text = (CASES / "pump_cells.sp").read_text()
    changed, draws = mismatch.mismatch_netlist(text, ("pfd", "cp", "cp_amp"), seed=7)
    assert [row[1] for row in draws] == ["Nup", "Ndn", "Nsource", "Nsink"]
    assert [row[2] for row in draws] == [1, 4, 16, 64]
    assert "delvtrand" not in re.search(r"^Ntune.*$", changed, re.M).group(0)
    # the continued device gets its value on its last line
    assert re.search(r"^\+ nfin=16 .*delvtrand=\S+$", changed, re.M)
    assert changed.count("delvtrand=") == 4


def test_mismatch_draws_scale_with_one_over_root_fins():
    text = (CASES / "pump_cells.sp").read_text()
    _, draws = mismatch.mismatch_netlist(text, ("pfd", "cp", "cp_amp"), seed=3, sigma=0.02)
    normal = np.random.default_rng(3).standard_normal(4)
    values = np.array([row[3] for row in draws])
    fins = np.array([row[2] for row in draws])
    assert values == pytest.approx(0.02 * normal / np.sqrt(fins))


def test_mismatch_seeds_are_fixed_and_differ():
    text = (CASES / "pump_cells.sp").read_text()
    first, _ = mismatch.mismatch_netlist(text, ("pfd",), seed=1)
    again, _ = mismatch.mismatch_netlist(text, ("pfd",), seed=1)
    other, _ = mismatch.mismatch_netlist(text, ("pfd",), seed=2)
    assert first == again and first != other


def test_mismatch_fails_on_a_missing_cell_or_fin_count():
    text = (CASES / "pump_cells.sp").read_text()
    with pytest.raises(MeasurementError, match="no subcircuit"):
        mismatch.mismatch_netlist(text, ("pfd", "bias"), seed=1)
    with pytest.raises(MeasurementError, match="fin count"):
        mismatch.mismatch_netlist(text.replace("nfin=4", "nfins=4"), ("pfd",), seed=1)
    with pytest.raises(MeasurementError, match="already"):
        mismatch.mismatch_netlist(text.replace("nfin=4", "nfin=4 delvtrand=0.01"), ("pfd",), seed=1)


# STIMULUS

def test_trim_params_bit_six_first():
    assert pump.trim_params(40) == "trim6=0 trim5=1 trim4=0 trim3=1 trim2=0 trim1=0 trim0=0"
    assert pump.trim_params(104) == "trim6=1 trim5=1 trim4=0 trim3=1 trim2=0 trim1=0 trim0=0"
    assert pump.trim_params(4) == "trim6=0 trim5=0 trim4=0 trim3=0 trim2=1 trim1=0 trim0=0"
    for bad in (-1, 128, 40.0):
        with pytest.raises(ValueError):
            pump.trim_params(bad)


def test_pump_runs_carry_their_trim_and_grid():
    offsets = [0.0, 0.0]
    nominal, _ = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, True)
    assert f".param {pump.trim_params(pump.NOMINAL_TRIM)}" in nominal.splitlines()
    end, _ = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, True, trim=104,
                                fine=pump.TRIM_FINE_STEP)
    assert f".param {pump.trim_params(104)}" in end.splitlines()
    # the coarser grid of the trim's ends holds fewer points
    assert len(end) < len(nominal)
    deck = pump.DECK.read_text()
    for bit in range(7):
        assert f"Vtrim{bit} trim{bit} 0 {{trim{bit}*vdd}}" in deck.splitlines()


def test_codes_of_integer_mode():
    assert pump.code_params(16, 12) == "icp3=1 icp2=1 icp1=0 icp0=0 nsel2=0 nsel1=1 nsel0=0"
    assert pump.code_params(18, 14) == "icp3=1 icp2=1 icp1=1 icp0=0 nsel2=1 nsel1=0 nsel0=0"
    with pytest.raises(ValueError):
        pump.code_params(19, 14)


def pwl_points(text):
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_clock_rises_where_asked_and_grid_points_keep_its_shape():
    rises = np.array([1e-9, 5e-9])
    grid = np.concatenate([np.arange(rise - 15 * PS, rise + 140 * PS, 3 * PS) for rise in rises])
    grid = grid[np.min(np.abs(grid[:, None] - np.array([1e-9, 1.02e-9, 5e-9, 5.02e-9])), axis=1)
                > PS]
    for points in ((), grid):
        times, values = pwl_points(pump.clock(rises, 8e-9, VDD, grid=points))
        assert np.all(np.diff(times) > 0)
        sample = np.linspace(0, 8e-9, 8001)
        wave = np.interp(sample, times, values)
        edges = pump.measure.crossings(sample, wave, VDD / 2)
        assert edges == pytest.approx(rises + pump.EDGE / 2, abs=0.5 * PS)
    assert len(pwl_points(pump.clock(rises, 8e-9, VDD, grid=grid))[0]) == 10 + grid.size


def test_clock_refuses_a_grid_point_on_a_corner():
    with pytest.raises(ValueError):
        pump.clock([1e-9], 4e-9, VDD, grid=[1e-9 + 0.1 * PS])


def test_steps_hold_each_value_up_to_its_boundary():
    times, values = pwl_points(pump.steps([0.1, 0.2, 0.3], [2e-9, 3e-9, 4e-9]))
    level = np.interp([1.9e-9, 2.5e-9, 3.9e-9], times, values)
    assert level == pytest.approx([0.1, 0.2, 0.3])


# DECK

def test_pump_deck_charges_with_the_sign_of_fb_less_ref(tmp_path):
    corner = ngspice.HandCorner("tt", tmp_path)
    bench = pump.Bench(corner)
    pins, charges, _, _ = pump.pump_cycles(bench, "short", np.array([-30, 30]) * PS, 8, 0.35,
                                           16, 12)
    assert pins == pytest.approx(np.array([-30, 30]) * PS, abs=0.5 * PS)
    # 16 units of about 2.5 uA for about 30 ps, less the static offset of a few ps
    assert -1.6e-15 < charges[0] < -0.6e-15
    assert 0.6e-15 < charges[1] < 1.8e-15


def test_worst_index_in_both_orders():
    assert pump.worst_index([-17.3, 12.1]) == 0
    assert pump.worst_index([12.1, -17.3]) == 1
    assert pump.worst_index([21.0, -3.0, 20.9]) == 0
    assert pump.worst_index([3.0, -20.9, 21.0]) == 2


def test_worst_index_fails_on_missing_or_garbled_input():
    with pytest.raises(MeasurementError):
        pump.worst_index([])
    with pytest.raises(MeasurementError):
        pump.worst_index([1.0, np.nan])
    with pytest.raises(MeasurementError):
        pump.worst_index(["a", 1.0])


def test_spread_known_answer():
    # mean 2.5 and sample sigma sqrt(5/3); the population sigma would read 1.118
    mean, sigma = pump.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))
    mean, sigma = pump.spread(np.array([-6.0, -10.0, -8.0]) * PS)
    assert mean == pytest.approx(-8 * PS)
    assert 3 * sigma == pytest.approx(6 * PS)


def test_spread_of_the_same_values_in_any_order():
    values = [-18.1, -8.6, 13.8, -0.8, 2.1]
    assert pump.spread(values) == pytest.approx(pump.spread(values[::-1]))


def test_spread_fails_on_missing_or_garbled_input():
    with pytest.raises(MeasurementError):
        pump.spread([])
    with pytest.raises(MeasurementError):
        pump.spread([4.0])
    with pytest.raises(MeasurementError):
        pump.spread([1.0, np.inf])


def test_worse_spur_in_both_orders():
    assert pump.worse_spur(-96.8, -90.2) == pytest.approx(-90.2)
    assert pump.worse_spur(-90.2, -96.8) == pytest.approx(-90.2)
    with pytest.raises(MeasurementError):
        pump.worse_spur(-96.8, np.nan)


def test_edge_grid_is_fine_on_read_cycles_and_spans_both_edges():
    rises = np.array([1e-9, 5e-9, 9e-9])
    fb = rises + np.array([-22.21, 7.79, -47.3]) * PS
    grid = pump.edge_grid(rises, fb, [False, True, True], 12e-9, VDD)
    for ref, other, step in zip(rises, fb, (pump.SETTLE_STEP, pump.FINE_STEP, pump.FINE_STEP)):
        near = grid[(grid > ref - 400 * PS) & (grid < ref + 400 * PS)]
        assert near.min() == pytest.approx(min(ref, other) - pump.FINE_BEFORE, abs=step)
        assert near.max() == pytest.approx(max(ref, other) + pump.EDGE + pump.FINE_AFTER, abs=step)
        span = max(ref, other) - min(ref, other) + pump.FINE_BEFORE + pump.EDGE + pump.FINE_AFTER
        assert near.size == pytest.approx(span / step, abs=5)
    with pytest.raises(ValueError):
        pump.edge_grid(rises, fb[:2], [True] * 3, 12e-9, VDD)


def test_both_clocks_of_a_pump_run_share_one_grid():
    offsets = np.array([-22.21, -22.21, 7.79, 7.79]) * PS
    text, rises = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, False,
                                     read=[False, True, False, True])
    lines = text.splitlines()
    ref_times, _ = pwl_points(next(line for line in lines if line.startswith("Vref")))
    fb_times, fb_values = pwl_points(next(line for line in lines if line.startswith("Vfb")))
    own = np.concatenate([rises + offsets, rises + offsets + pump.EDGE,
                          rises + offsets + PERIOD / 2, rises + offsets + PERIOD / 2 + pump.EDGE])
    extra = [time for time in fb_times if np.min(np.abs(ref_times - time)) > 1e-16]
    assert extra == pytest.approx(np.sort(own), abs=1e-16)
    sample = np.linspace(0, fb_times[-1], 40001)
    edges = pump.measure.crossings(sample, np.interp(sample, fb_times, fb_values), VDD / 2)
    assert edges == pytest.approx(rises + offsets + pump.EDGE / 2, abs=0.5 * PS)


def test_pump_runs_damp_trap_and_ring_runs_do_not():
    offsets = np.array([0.0, 0.0]) * PS
    still, _ = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, False)
    running, _ = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, True)
    ring, _, _ = pump.ring_stimulus(VDD, [(8, 0.35)], [1e-9])
    assert f".param xmu={pump.PUMP_XMU}" in still.splitlines() and ".param mode=2" in still
    assert f".param xmu={pump.PUMP_XMU}" in running.splitlines() and ".param mode=1" in running
    assert "xmu" not in ring and ".param mode=0" in ring
    assert 0 < pump.PUMP_XMU < 0.5
    # the deck holds plain trap unless the stimulus sets xmu
    deck = pump.DECK.read_text().splitlines()
    assert ".options xmu={xmu}" in deck
    assert any(line.startswith(".param ") and " xmu=0.5" in line for line in deck)



def test_the_sense_clocks_of_a_spur_run_follow_the_first_falling_edge():
    offsets = np.array([0.0, 0.0, 0.0]) * PS
    running, rises = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, True)
    still, _ = pump.pump_stimulus(VDD, offsets, 8, 0.35, 16, 12, False)
    start = rises[0] + PERIOD / 2 + pump.SENSE_DELAY
    assert f".param sense_start={start:.9g}" in running.splitlines()
    assert "sense_start" not in still
    deck = pump.DECK.read_text()
    assert "Xqdac 0 0 0 0 0 0 0 ref hold iu vctrl vdd 0 qdac" in deck.splitlines()
    assert "{sense_start}" in deck and "{2*period}" in deck


# OPERATING POINT

class FakeRun:
    """Stands for ngspice.run: fails the first calls with the given errors, then succeeds."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.stimuli = []

    def __call__(self, deck, folder, name, **options):
        self.stimuli.append((Path(folder) / pump.STIMULUS).read_text())
        if self.errors:
            # ngspice exits 1 after a failed operating point, which only its log tells
            (Path(folder) / f"{name}.log").write_text(self.errors.pop(0))
            raise ngspice.SimulationError(f"{name}: ngspice exit 1")
        return ngspice.Result("", 1.5, Path(folder), name)


def fake_bench(tmp_path, monkeypatch, errors):
    run = FakeRun(errors)
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(ngspice.Result, "raw", lambda self: {"time": np.zeros(2)})
    return pump.Bench(ngspice.HandCorner("tt", tmp_path)), run


def test_a_failed_operating_point_is_retried_from_the_next_start(tmp_path, monkeypatch):
    failures = ["pump: Warning: source stepping failed",
                "pump: Error: Transient op failed, timestep too small"]
    bench, run = fake_bench(tmp_path, monkeypatch, failures)
    bench.run("seed_09_0", "STIMULUS\n", starts=pump.STARTS)
    assert len(run.stimuli) == 3
    assert run.stimuli[0] == f"STIMULUS\n.include {pump.SOURCE_STEPPING}\n"
    assert pump.SOURCE_STEPPING.read_text() == ".options gminsteps=0\n"
    assert run.stimuli[1] == "STIMULUS\n"
    assert run.stimuli[2] == "STIMULUS\n" + pump.STARTS[2] + "\n"
    assert bench.restarts == ["seed_09_0 from start 2", "seed_09_0 from start 3"]
    assert bench.cpu == pytest.approx(1.5, abs=0.5)


def test_other_failures_and_the_last_start_are_not_retried(tmp_path, monkeypatch):
    bench, run = fake_bench(tmp_path, monkeypatch, ["pump: doAnalyses: TRAN: Timestep too small; "
                                                     "time = 1.05e-09"])
    with pytest.raises(ngspice.SimulationError):
        bench.run("seed_01_0", "STIMULUS\n", starts=pump.STARTS)
    assert len(run.stimuli) == 1
    failures = ["pump: The operating point could not be simulated successfully."] * 4
    bench, run = fake_bench(tmp_path, monkeypatch, failures)
    with pytest.raises(ngspice.SimulationError):
        bench.run("seed_02_0", "STIMULUS\n", starts=pump.STARTS)
    assert len(run.stimuli) == len(pump.STARTS) == 4


def test_mismatch_goes_ahead_of_a_trailing_comment():
    text = ".subckt pfd a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4 $ a comment\n.ends pfd\n"
    changed, _ = mismatch.mismatch_netlist(text, ("pfd",), seed=1)
    line = changed.splitlines()[1]
    assert re.search(r"nfin=4 delvtrand=\S+ \$ a comment$", line)


# OPERATING POINT AS A GUESS

def test_operating_point_reads_every_node_and_branch():
    table = pump.operating_point((CASES / "pump_operating_point.log").read_text())
    assert len(table) == 15
    assert table["xbias.vbp"] == pytest.approx(0.409146)
    assert table["up"] == pytest.approx(3.63786e-07)
    assert table["vdd#branch"] == pytest.approx(-0.00121828)


def test_operating_point_fails_on_a_garbled_or_missing_table():
    with pytest.raises(MeasurementError, match="finite"):
        pump.operating_point((CASES / "pump_operating_point_garbled.log").read_text())
    with pytest.raises(MeasurementError, match="no operating point"):
        pump.operating_point("Circuit: * pump\nNo. of Data Rows : 16\n")
    text = (CASES / "pump_operating_point.log").read_text()
    with pytest.raises(MeasurementError):
        pump.operating_point(text.replace("0.343714", "0.34x3714"))
    with pytest.raises(MeasurementError):
        pump.operating_point(text.replace("iu                                    0.343714",
                                          "iu 0.343714 V"))


def test_nodeset_leaves_out_branches_held_nodes_and_a_running_ring():
    table = pump.operating_point((CASES / "pump_operating_point.log").read_text())
    line = pump.nodeset(table)
    assert line.startswith(".nodeset ")
    assert "v(xbias.vbp)=0.409146" in line and "v(dump)=0.334712" in line
    assert "v(xvco.tune_n)=0.346212" in line
    assert "#" not in line and "v(vctrl)" not in line and "v(vzero)" not in line
    assert "v(ring)=0.734998" in line
    running = pump.nodeset(table, running=True)
    assert "xvco" not in running and "v(dump)=0.334712" in running
    assert "v(ring)=0 " in running + " " and running.count("v(ring)") == 1
    with pytest.raises(MeasurementError):
        pump.nodeset({"vctrl": 0.33, "vdd#branch": -1e-3})


def test_the_guess_comes_from_the_nearest_nudge_with_an_operating_point(tmp_path, monkeypatch):
    log = (CASES / "pump_operating_point.log").read_text()
    failures = ["pump: Error: Transient op failed, timestep too small"] * len(pump.STARTS)
    run = FakeRun(failures)
    succeed = run.__call__

    def with_log(deck, folder, name, **options):
        result = succeed(deck, folder, name, **options)
        return ngspice.Result(log, result.cpu_seconds, result.folder, result.name)

    monkeypatch.setattr(ngspice, "run", with_log)
    monkeypatch.setattr(ngspice.Result, "raw", lambda self: {"time": np.zeros(2)})
    bench = pump.Bench(ngspice.HandCorner("tt", tmp_path))
    assert pump.find_guess(bench, 8, 0.35, 16, 12) == pytest.approx(pump.GUESS_NUDGES[1])
    assert bench.guess["xbias.vbp"] == pytest.approx(0.409146)
    assert "vctrl_start=0.351" in run.stimuli[-1]
    assert all("vctrl_start=0.35 " in stimulus for stimulus in run.stimuli[:-1])
    assert bench.restarts[-1].endswith("failed")


def test_a_guess_with_the_detector_out_of_reset_is_refused(tmp_path, monkeypatch):
    log = (CASES / "pump_operating_point.log").read_text()
    high = log.replace("up                                 3.63786e-07",
                       "up                                    0.656941")
    logs = [high, log]
    run = FakeRun([])

    def with_log(deck, folder, name, **options):
        result = run(deck, folder, name, **options)
        return ngspice.Result(logs.pop(0), result.cpu_seconds, result.folder, result.name)

    monkeypatch.setattr(ngspice, "run", with_log)
    monkeypatch.setattr(ngspice.Result, "raw", lambda self: {"time": np.zeros(2)})
    bench = pump.Bench(ngspice.HandCorner("tt", tmp_path))
    assert pump.find_guess(bench, 8, 0.35, 16, 12) == pytest.approx(pump.GUESS_NUDGES[1])
    assert bench.guess["up"] < 1e-6
    assert bench.restarts == ["operating_point_+0mV with the detector out of reset"]


def test_no_guess_anywhere_fails(tmp_path, monkeypatch):
    failures = ["pump: Error: Transient op failed, timestep too small"] * (
        len(pump.STARTS) * len(pump.GUESS_NUDGES))
    bench, run = fake_bench(tmp_path, monkeypatch, failures)
    with pytest.raises(MeasurementError, match="no operating point"):
        pump.find_guess(bench, 8, 0.35, 16, 12)
    assert len(run.stimuli) == len(failures)


def test_a_guess_goes_ahead_of_the_starts(tmp_path, monkeypatch):
    bench, run = fake_bench(tmp_path, monkeypatch, ["pump: Error: Transient op failed"])
    bench.run("seed_03_0", "STIMULUS\n", starts=pump.STARTS, guess=".nodeset v(dump)=0.3")
    assert run.stimuli == ["STIMULUS\n.nodeset v(dump)=0.3\n",
                           "STIMULUS\n" + pump.STARTS[0] + "\n"]


def still_clocks(offsets):
    time = np.linspace(0, pump.FIRST_EDGE + len(offsets) * PERIOD, 40001)
    rises = pump.FIRST_EDGE + PERIOD * np.arange(len(offsets)) + pump.EDGE / 2
    return {"time": time, "v(ref)": trapezoids(time, rises, [PERIOD / 2] * len(offsets)),
            "v(fb)": trapezoids(time, rises + np.asarray(offsets), [PERIOD / 2] * len(offsets)),
            "i(vsense)": np.zeros_like(time)}


def test_a_step_failure_between_edges_is_repeated_at_the_finer_quiet_step(tmp_path, monkeypatch):
    failure = ('pump: doAnalyses: TRAN:  Timestep too small; time = 1.33465e-08, '
               'timestep = 1.25e-22: trouble with node "xbias.pdb"')
    bench, run = fake_bench(tmp_path, monkeypatch, [failure])
    offsets = [0.0, 10 * PS]
    monkeypatch.setattr(ngspice.Result, "raw", lambda self: still_clocks(offsets))
    pins, _, _, _ = pump.pump_cycles(bench, "seed_09_0", offsets, 8, 0.35, 16, 12)
    assert pins == pytest.approx(offsets, abs=0.1 * PS)
    assert len(run.stimuli) == 2
    assert "max_step=2e-10" in run.stimuli[0] and "max_step=2e-11" in run.stimuli[1]
    assert bench.restarts == ["seed_09_0 at a 200 ps quiet step"]


def test_a_step_failure_of_a_running_run_is_repeated_at_the_finer_running_step(tmp_path,
                                                                               monkeypatch):
    failure = ('pump: doAnalyses: TRAN:  Timestep too small; time = 4.477e-09, '
               'timestep = 1e-23: trouble with node "xbias.pdb"')
    bench, run = fake_bench(tmp_path, monkeypatch, [failure])
    offsets = [0.0, 10 * PS]
    monkeypatch.setattr(ngspice.Result, "raw", lambda self: still_clocks(offsets))
    pump.pump_cycles(bench, "spur_trim_104", offsets, 8, 0.35, 16, 12, running=True, trim=104)
    assert len(run.stimuli) == 2
    assert "max_step=8e-12" in run.stimuli[0] and "max_step=5e-12" in run.stimuli[1]
    assert bench.restarts == ["spur_trim_104 at a 8 ps running step"]
    bench, run = fake_bench(tmp_path, monkeypatch, [failure, failure])
    with pytest.raises(ngspice.SimulationError):
        pump.pump_cycles(bench, "spur_trim_104", offsets, 8, 0.35, 16, 12, running=True)
    assert len(run.stimuli) == 2


def test_an_operating_point_or_a_second_step_failure_is_not_repeated(tmp_path, monkeypatch):
    failure = 'pump: doAnalyses: TRAN:  Timestep too small; time = 1.33465e-08, timestep = 1.25e-22'
    bench, run = fake_bench(tmp_path, monkeypatch, [failure, failure])
    with pytest.raises(ngspice.SimulationError):
        pump.pump_cycles(bench, "seed_09_0", [0.0, 0.0], 8, 0.35, 16, 12)
    assert len(run.stimuli) == 2
    failures = ["pump: Timestep too small; initial timepoint: trouble with node xbias.pdb"]
    bench, run = fake_bench(tmp_path, monkeypatch, failures * len(pump.STARTS))
    with pytest.raises(ngspice.SimulationError):
        pump.pump_cycles(bench, "seed_09_0", [0.0, 0.0], 8, 0.35, 16, 12)
    assert len(run.stimuli) == len(pump.STARTS)
