import numpy as np
import pytest

import level_source
from measure import MeasurementError

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
v_low = 2.754460e-01
v_mid = 3.503900e-01
v_high = 4.253370e-01
delta_v = 7.494550e-02
vmid_bias = 3.499530e-01
v_low_vzero = 2.754460e-01
v_mid_vzero = 3.503900e-01
v_high_vzero = 4.253370e-01
delta_v_trim_low = 7.494550e-02
delta_v_trim_high = 7.494550e-02
i_hold = 1.232530e-04
i_released = 8.522420e-08
entry = 2.000000e-08
window = 6.000000e-07
"""


# SIMULATION AT TT

def test_levels_and_settling_at_tt(tmp_path):
    figures, times, leakage, _ = level_source.measure("tt", tmp_path)
    assert 0.2 < figures["v_low"] < figures["v_mid"] < figures["v_high"] < 0.5
    assert figures["v_mid"] == pytest.approx(figures["vmid_bias"], abs=3e-3)
    assert 0.06 < figures["delta_v"] < 0.09
    # ical carries no trim
    for name in ("delta_v_trim_low", "delta_v_trim_high"):
        assert figures[name] == pytest.approx(figures["delta_v"], rel=1e-3)
    assert set(times) == {"entry", "low", "high", "mid"}
    assert all(0 < value < level_source.CAL_SETTLE for value in times.values())
    assert figures["i_hold"] > 20e-6 and 0 < figures["i_released"] < 1e-6
    voltage, into_ctrl, into_zero = leakage
    assert voltage[0] == pytest.approx(0.2) and voltage[-1] == pytest.approx(0.5)
    # released, nothing near the pump's current
    assert np.max(np.abs(into_ctrl + into_zero)) < 10e-9


# FIGURES

def test_figures_are_read_once_each():
    figures = level_source.read_figures(LOG)
    assert figures["delta_v"] == pytest.approx(0.0749455)
    assert figures["window"] == pytest.approx(600e-9)
    assert set(figures) == set(level_source.FIGURES)


@pytest.mark.parametrize("change", [
    ("delta_v = 7.494550e-02\n", ""),
    ("i_hold = 1.232530e-04", "i_hold = 1.2325x0e-04"),
    ("entry = 2.000000e-08", "entry = nan"),
    ("v_low = 2.754460e-01", "v_low = 4.754460e-01"),
    ("window = 6.000000e-07\n", "window = 6.000000e-07\nwindow = 6.000000e-07\n"),
])
def test_a_missing_or_garbled_figure_fails(change):
    assert change[0] in LOG
    with pytest.raises(MeasurementError):
        level_source.read_figures(LOG.replace(*change))


def test_steps_file_is_read_and_a_garbled_one_fails(tmp_path):
    rows = np.column_stack([np.linspace(0, 1e-9, 5)] + [np.full(5, value) for value in
                                                        (0.3, 0.31, 0.7, 0.0, 0.0)])
    path = tmp_path / "steps.txt"
    np.savetxt(path, rows)
    time, vctrl, vzero = level_source.read_steps(path)
    assert time[-1] == pytest.approx(1e-9) and vctrl[0] == 0.3 and vzero[0] == 0.31
    np.savetxt(path, rows[:, :3])
    with pytest.raises(MeasurementError):
        level_source.read_steps(path)
    np.savetxt(path, rows[::-1])
    with pytest.raises(MeasurementError):
        level_source.read_steps(path)
    with pytest.raises(MeasurementError):
        level_source.read_steps(tmp_path / "absent.txt")


# LEAKAGE

def test_leakage_sweep_is_read_and_a_garbled_one_fails(tmp_path):
    rows = np.array([[0.2, 0.2, 1e-10, 0.2, -3e-10], [0.3, 0.3, 2e-10, 0.3, 1e-10]])
    path = tmp_path / "leakage.txt"
    np.savetxt(path, rows[:, [0, 2, 4]])
    voltage, into_ctrl, into_zero = level_source.read_leakage(path)
    assert voltage.tolist() == [0.2, 0.3] and into_zero[0] == -3e-10
    np.savetxt(path, rows)
    with pytest.raises(MeasurementError):
        level_source.read_leakage(path)
    np.savetxt(path, rows[::-1][:, [0, 2, 4]])
    with pytest.raises(MeasurementError):
        level_source.read_leakage(path)


def test_worst_leakage_in_either_order_and_inside_the_limits():
    voltage = np.array([0.2, 0.3, 0.4, 0.5])
    current = np.array([-5e-9, 1e-10, -2e-10, 4e-9])
    assert level_source.worst_leakage(voltage, current, 0.2, 0.5) == (-5e-9, 0.2)
    assert level_source.worst_leakage(voltage, -current, 0.2, 0.5) == (5e-9, 0.2)
    assert level_source.worst_leakage(voltage, current, 0.25, 0.45) == (-2e-10, 0.4)
    with pytest.raises(MeasurementError):
        level_source.worst_leakage(voltage, current, 0.31, 0.39)


# SETTLING

def exponential(time, start, level, step, tau):
    return np.where(time < start, level + step, level + step * np.exp(-(time - start) / tau))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    trace = exponential(time, 100e-9, 0.3, -0.075, 50e-9)
    settled = level_source.settle_time(time, [trace], [0.3], 0.00075, 100e-9, 1e-6)
    assert settled == pytest.approx(50e-9 * np.log(100), rel=1e-3)
    # twice the time constant takes twice as long
    slow = exponential(time, 100e-9, 0.3, -0.075, 100e-9)
    assert level_source.settle_time(time, [slow], [0.3], 0.00075, 100e-9, 1e-6) == pytest.approx(
        2 * settled, rel=1e-3)


def test_settle_time_takes_the_slower_trace_in_either_order():
    time = np.linspace(0, 1e-6, 100001)
    fast = exponential(time, 0.0, 0.35, 0.15, 30e-9)
    slow = exponential(time, 0.0, 0.30, -0.15, 60e-9)
    expected = 60e-9 * np.log(200)
    for traces, levels in (([fast, slow], [0.35, 0.30]), ([slow, fast], [0.30, 0.35])):
        assert level_source.settle_time(time, traces, levels, 0.00075, 0.0, 1e-6) == pytest.approx(
            expected, rel=1e-3)


def test_settle_time_catches_a_late_excursion_and_its_sign():
    time = np.linspace(0, 1e-6, 10001)
    trace = np.full(time.size, 0.3)
    trace[(time > 400e-9) & (time < 410e-9)] += 0.002
    assert level_source.settle_time(time, [trace], [0.3], 0.00075, 0.0, 1e-6) == pytest.approx(
        410e-9, abs=2e-10)
    trace = np.full(time.size, 0.3)
    trace[(time > 400e-9) & (time < 410e-9)] -= 0.002
    assert level_source.settle_time(time, [trace], [0.3], 0.00075, 0.0, 1e-6) == pytest.approx(
        410e-9, abs=2e-10)


def test_settle_time_fails_unsettled_or_on_bad_input():
    time = np.linspace(0, 1e-6, 1001)
    drifting = 0.3 + 0.002 * time / 1e-6
    with pytest.raises(MeasurementError):
        level_source.settle_time(time, [drifting], [0.3], 0.00075, 0.0, 1e-6)
    flat = np.full(time.size, 0.3)
    for arguments in (([flat], [0.3], 0.0, 0.0, 1e-6), ([flat], [0.3], 0.00075, 1e-6, 0.0),
                      ([flat], [0.3, 0.3], 0.00075, 0.0, 1e-6), ([flat[:-1]], [0.3], 0.00075, 0.0, 1e-6),
                      ([flat], [np.nan], 0.00075, 0.0, 1e-6)):
        with pytest.raises(MeasurementError):
            level_source.settle_time(time, *arguments)


def test_settling_reads_each_window_at_its_own_level():
    figures = level_source.read_figures(LOG)
    time = np.linspace(0, 2.42e-6, 242001)
    vctrl = np.full(time.size, figures["v_mid"])
    for index, name in enumerate(level_source.STEP_LEVELS):
        start = figures["entry"] + index * figures["window"]
        previous = figures[f"v_{level_source.STEP_LEVELS[index - 1]}"] if index else 0.2
        here = time >= start
        vctrl[here] = exponential(time[here], start, figures[f"v_{name}"],
                                  previous - figures[f"v_{name}"], (index + 1) * 20e-9)
    times = level_source.settling(figures, time, vctrl, vctrl.copy())
    for index, key in enumerate(("entry", "low", "high", "mid")):
        name = level_source.STEP_LEVELS[index]
        previous = figures[f"v_{level_source.STEP_LEVELS[index - 1]}"] if index else 0.2
        step = abs(previous - figures[f"v_{name}"])
        expected = (index + 1) * 20e-9 * np.log(step / (0.01 * figures["delta_v"]))
        assert times[key] == pytest.approx(expected, rel=2e-3), key
