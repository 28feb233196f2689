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


def test_lock_voltage_fails_outside_or_falling():
    voltages = np.array([0.2, 0.3, 0.4])
    with pytest.raises(MeasurementError, match="outside"):
        pump.lock_voltage(voltages, [3.8e9, 3.9e9, 3.95e9], 4e9)
    with pytest.raises(MeasurementError, match="rise"):
        pump.lock_voltage(voltages, [4.1e9, 4.0e9, 3.9e9], 4e9)


def test_gain_is_the_slope_with_its_sign():
    assert pump.gain([0.3, 0.35], [3.975e9, 4.025e9]) == pytest.approx(1e9)
    assert pump.gain([0.35, 0.3], [3.975e9, 4.025e9]) == pytest.approx(-1e9)
    with pytest.raises(MeasurementError):
        pump.gain([0.3, 0.3], [4e9, 4.1e9])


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

def test_codes_of_integer_mode():
    assert pump.code_params(16, 12) == "icp3=1 icp2=1 icp1=0 icp0=0 nsel2=0 nsel1=1 nsel0=0"
    assert pump.code_params(18, 14) == "icp3=1 icp2=1 icp1=1 icp0=0 nsel2=1 nsel1=0 nsel0=0"
    with pytest.raises(ValueError):
        pump.code_params(19, 14)


def pwl_points(text):
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_clock_rises_where_asked_and_fine_points_keep_its_shape():
    rises = np.array([1e-9, 5e-9])
    for fine in (None, 6 * PS):
        times, values = pwl_points(pump.clock(rises, 8e-9, VDD, fine=fine))
        assert np.all(np.diff(times) > 0)
        sample = np.linspace(0, 8e-9, 8001)
        wave = np.interp(sample, times, values)
        edges = pump.measure.crossings(sample, wave, VDD / 2)
        assert edges == pytest.approx(rises + pump.EDGE / 2, abs=0.5 * PS)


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


def test_clock_keeps_fine_points_on_read_cycles_only():
    rises = np.array([1e-9, 5e-9, 9e-9])
    times, _ = pwl_points(pump.clock(rises, 12e-9, VDD, fine=6 * PS, read=[False, True, False]))
    near = [np.sum(np.abs(times - rise) < pump.FINE_AFTER + 2 * pump.EDGE) for rise in rises]
    settle = (pump.FINE_BEFORE + pump.SETTLE_AFTER) / pump.SETTLE_STEP
    fine = (pump.FINE_BEFORE + pump.FINE_AFTER) / (6 * PS)
    assert near[0] == near[2] == pytest.approx(settle, abs=3)
    assert near[1] == pytest.approx(fine, abs=3)
    assert near[1] > 3 * near[0]
    with pytest.raises(ValueError):
        pump.clock(rises, 12e-9, VDD, fine=6 * PS, read=[True])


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
    assert run.stimuli[2] == "STIMULUS\n" + pump.STARTS[2] + "\n"
    assert run.stimuli[0] == "STIMULUS\n"
    assert run.stimuli[1] == "STIMULUS\n" + pump.STARTS[1] + "\n"
    assert bench.restarts == ["seed_09_0 from start 2", "seed_09_0 from start 3"]
    assert bench.cpu == pytest.approx(1.5, abs=0.5)


def test_other_failures_and_the_last_start_are_not_retried(tmp_path, monkeypatch):
    bench, run = fake_bench(tmp_path, monkeypatch, ["pump: doAnalyses: TRAN: Timestep too small; "
                                                     "time = 1.05e-09"])
    with pytest.raises(ngspice.SimulationError):
        bench.run("seed_01_0", "STIMULUS\n", starts=pump.STARTS)
    assert len(run.stimuli) == 1
    failures = ["pump: The operating point could not be simulated successfully."] * 3
    bench, run = fake_bench(tmp_path, monkeypatch, failures)
    with pytest.raises(ngspice.SimulationError):
        bench.run("seed_02_0", "STIMULUS\n", starts=pump.STARTS)
    assert len(run.stimuli) == 3


def test_mismatch_goes_ahead_of_a_trailing_comment():
    text = ".subckt pfd a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4 $ a comment\n.ends pfd\n"
    changed, _ = mismatch.mismatch_netlist(text, ("pfd",), seed=1)
    line = changed.splitlines()[1]
    assert re.search(r"nfin=4 delvtrand=\S+ \$ a comment$", line)
