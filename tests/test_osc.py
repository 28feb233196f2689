import re
from pathlib import Path

import numpy as np
import pytest

import ngspice
import osc


def uneven_time(stop, mean_step, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, int(stop / mean_step) + 1) * mean_step
    return np.concatenate(([0.0], np.cumsum(steps)))


def band_table(low, step_ratio, spans):
    """Bands falling from low by a fixed ratio, each spanning its own share over the window."""
    low = low * step_ratio ** -np.arange(len(spans))
    return low, low * (1 + np.asarray(spans))


# FREQUENCY

def test_sine_sampled_unevenly_gives_its_frequency():
    time = uneven_time(3e-9, 2e-12, seed=1)
    voltage = 0.35 + 0.3 * np.sin(2 * np.pi * 4.2e9 * time + 0.4)
    assert osc.frequency(time, voltage, 0.35, start=0.5e-9) == pytest.approx(4.2e9, rel=1e-3)


def test_square_with_short_duty_gives_its_frequency_not_twice_it():
    time = uneven_time(4e-9, 2e-12, seed=2)
    phase = (time * 3.6e9) % 1.0
    voltage = np.where(phase < 0.3, 0.7, 0.0)
    assert osc.frequency(time, voltage, 0.35) == pytest.approx(3.6e9, rel=1e-3)


def test_crossings_are_interpolated_on_rising_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    voltage = np.array([0.0, 1.0, 0.0, 0.5, 1.5, 0.0])
    assert osc.crossings(time, voltage, 0.75) == pytest.approx([0.75, 3.25])


def test_too_few_cycles_fail():
    time = np.linspace(0, 1e-9, 500)
    voltage = np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, voltage, 0.0)


def test_drifting_ring_fails():
    time = uneven_time(3e-9, 2e-12, seed=3)
    chirp = 4e9 * time + 0.1e9 / 3e-9 * time ** 2
    voltage = np.sin(2 * np.pi * chirp)
    with pytest.raises(osc.MeasurementError, match="drifts"):
        osc.frequency(time, voltage, 0.0)


@pytest.mark.parametrize("time, voltage", [
    (np.array([0.0, 1.0, np.nan, 3.0]), np.zeros(4)),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4)),
    (np.arange(4.0), np.zeros(3)),
    (np.arange(4.0), ["high", "low", "high", "low"]),
    (np.zeros((2, 2)), np.zeros((2, 2))),
    (np.array([]), np.array([])),
])
def test_garbled_waveform_fails(time, voltage):
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, voltage, 0.35)


# CLOCK AT THE SPINE

def clock(time, frequency, low, high, edge=0.08):
    """A clock from low to high with edges of the given share of its period."""
    phase = (time * frequency) % 1.0
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 0.5) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def test_full_swing_clock_gives_its_frequency():
    time = uneven_time(4e-9, 2e-12, seed=11)
    spine = clock(time, 3.6e9, 0.0, 0.735)
    assert osc.clock_frequency(time, spine, 0.735, 0.5e-9, 3.5e-9) == pytest.approx(3.6e9, rel=1e-3)
    assert osc.clock_frequency(time, spine, 0.735, 0.5e-9, 3.5e-9) != pytest.approx(7.2e9, rel=0.1)


def test_dead_buffer_behind_a_ring_output_that_crosses_vdd_half_fails():
    # band 6 at 0.2 V at ff, 0.735 V, 125 C, R and C high on the former tap: the ring's output
    # swung from 0.215 V to vdd, and the spine from 0.499 V to vdd, never below vdd/2
    time = uneven_time(4e-9, 2e-12, seed=12)
    ring = clock(time, 2.72e9, 0.215, 0.736, edge=0.3)
    assert osc.frequency(time, ring, 0.735 / 2, 0.5e-9, 3.5e-9) == pytest.approx(2.72e9, rel=1e-3)
    for spine in (clock(time, 2.72e9, 0.499, 0.742), np.full(time.size, 0.735)):
        with pytest.raises(osc.MeasurementError, match="no full-swing clock"):
            osc.clock_frequency(time, spine, 0.735, 0.5e-9, 3.5e-9)


@pytest.mark.parametrize("low, high", [(0.2, 0.735), (0.0, 0.6), (0.499, 0.742)])
def test_clock_short_of_either_rail_fails(low, high):
    time = uneven_time(4e-9, 2e-12, seed=13)
    with pytest.raises(osc.MeasurementError, match="no full-swing clock"):
        osc.clock_frequency(time, clock(time, 3.6e9, low, high), 0.735, 0.5e-9, 3.5e-9)


def test_clock_that_stops_inside_its_window_fails():
    time = uneven_time(4e-9, 2e-12, seed=14)
    spine = np.where(time < 2.6e-9, clock(time, 3.6e9, 0.0, 0.7), 0.7)
    assert osc.clock_frequency(time, spine, 0.7, 0.5e-9, 2.5e-9) == pytest.approx(3.6e9, rel=1e-3)
    with pytest.raises(osc.MeasurementError, match="stops or skips"):
        osc.clock_frequency(time, spine, 0.7, 0.5e-9, 3.5e-9)
    late = np.where(time > 1.4e-9, clock(time, 3.6e9, 0.0, 0.7), 0.0)
    assert osc.clock_frequency(time, late, 0.7, 1.5e-9, 3.5e-9) == pytest.approx(3.6e9, rel=1e-3)
    with pytest.raises(osc.MeasurementError, match="stops or skips"):
        osc.clock_frequency(time, late, 0.7, 0.5e-9, 3.5e-9)


def test_clock_that_skips_a_cycle_fails():
    time = uneven_time(4e-9, 2e-12, seed=15)
    spine = clock(time, 3.6e9, 0.0, 0.7)
    cycle = np.floor(time * 3.6e9)
    spine = np.where(cycle == 6, 0.0, spine)
    with pytest.raises(osc.MeasurementError, match="drifts|stops or skips"):
        osc.clock_frequency(time, spine, 0.7, 0.5e-9, 3.5e-9)


def test_ring_times_a_clock_that_follows_it():
    # the spine's edges wander by a few ps, as at an 11 ps step, on a settled ring of 0.33 to 0.7 V
    time = uneven_time(4e-9, 2e-12, seed=16)
    wander = 4e-12 * np.sin(2 * np.pi * time / 6e-9)
    spine = clock(time + wander, 1.8e9, 0.0, 0.7)
    ring = clock(time + 0.1e-9, 1.8e9, 0.33, 0.7, edge=0.3)
    with pytest.raises(osc.MeasurementError, match="drifts"):
        osc.clock_frequency(time, spine, 0.7, 0.4e-9, 3.9e-9)
    assert osc.clock_frequency(time, spine, 0.7, 0.4e-9, 3.9e-9, ring) == pytest.approx(1.8e9, rel=1e-4)
    # a drifting ring fails under a clock that is steady
    chirp = clock(time + 0.03 * time ** 2 / 4e-9, 1.8e9, 0.33, 0.7, edge=0.3)
    with pytest.raises(osc.MeasurementError, match="drifts"):
        osc.clock_frequency(time, clock(time, 1.8e9, 0.0, 0.7), 0.7, 0.4e-9, 3.9e-9, chirp)


def test_clock_at_half_the_ring_frequency_fails():
    time = uneven_time(6e-9, 2e-12, seed=17)
    ring = clock(time, 3.0e9, 0.33, 0.7, edge=0.3)
    assert osc.clock_frequency(time, clock(time, 3.0e9, 0.0, 0.7), 0.7, 0.5e-9, 5.5e-9, ring) == pytest.approx(
        3.0e9, rel=1e-3)
    with pytest.raises(osc.MeasurementError, match="rising edges"):
        osc.clock_frequency(time, clock(time, 1.5e9, 0.0, 0.7), 0.7, 0.5e-9, 5.5e-9, ring)
    with pytest.raises(osc.MeasurementError):
        osc.clock_frequency(time, clock(time, 3.0e9, 0.0, 0.7), 0.7, 0.5e-9, 5.5e-9, ring[:-1])


@pytest.mark.parametrize("time, voltage", [
    (np.array([0.0, 1.0, np.nan, 3.0]), np.zeros(4)),
    (np.arange(4.0), np.zeros(3)),
    (np.arange(4.0), ["high", "low", "high", "low"]),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4)),
])
def test_garbled_clock_fails(time, voltage):
    with pytest.raises(osc.MeasurementError):
        osc.clock_frequency(time, voltage, 0.7)


def test_clock_window_outside_the_record_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(osc.MeasurementError):
        osc.clock_frequency(time, clock(time, 4e9, 0.0, 0.7), 0.7, 2e-9, 3e-9)


# POWER

def test_mean_power_of_a_known_current():
    time = uneven_time(4e-9, 2e-12, seed=5)
    current = -1.0e-3 * (1 + 0.5 * np.sin(2 * np.pi * 4e9 * time))
    assert osc.mean_power(time, current, 0.7, 0.5e-9, 3.5e-9) == pytest.approx(0.7e-3, rel=2e-3)


def test_mean_power_is_read_inside_its_window_and_keeps_its_sign():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    assert osc.mean_power(time, current, 0.7, 0.1e-9, 1.9e-9) == pytest.approx(0.7e-3)
    assert osc.mean_power(time, current, 0.7, 2.1e-9, 3.9e-9) == pytest.approx(2.1e-3)
    assert osc.mean_power(time, -current, 0.7, 2.1e-9, 3.9e-9) == pytest.approx(-2.1e-3)


@pytest.mark.parametrize("time, current", [
    (np.linspace(0, 1e-9, 10), np.zeros(9)),
    (np.linspace(0, 1e-9, 10), np.full(10, np.nan)),
    (np.linspace(1e-9, 0, 10), np.zeros(10)),
])
def test_garbled_supply_current_fails(time, current):
    with pytest.raises(osc.MeasurementError):
        osc.mean_power(time, current, 0.7, 0.0, 1e-9)


def test_window_outside_the_record_fails():
    with pytest.raises(osc.MeasurementError):
        osc.mean_power(np.linspace(0, 1e-9, 10), np.zeros(10), 0.7, 2e-9, 3e-9)


# BAND OVERLAP

def test_overlap_known_answer():
    low = np.array([5.0, 4.8, 4.7])
    high = np.array([5.4, 5.1, 4.9])
    # steps (0.2 + 0.3) / 2 and (0.1 + 0.2) / 2; shared 5.1 - 5.0 and 4.9 - 4.8
    assert osc.band_overlaps(low, high) == pytest.approx([40.0, 100.0 * 0.1 / 0.15])


@pytest.mark.parametrize("worst", [0, 14])
def test_worst_pair_is_found_first_or_last(worst):
    spans = np.full(16, 0.05)
    spans[worst + 1] = 0.035
    low, high = band_table(4.6e9, 1.025, spans)
    overlaps = osc.band_overlaps(low, high)
    others = np.delete(overlaps, worst)
    assert np.all(others > overlaps[worst] + 10)
    assert osc.worst_pair(overlaps) == (worst, pytest.approx(overlaps[worst]))


def test_worst_pair_of_unequal_values_in_both_orders():
    values = np.array([31.0, 55.0, 47.0, 29.5, 60.0])
    assert osc.worst_pair(values) == (3, 29.5)
    assert osc.worst_pair(values[::-1]) == (1, 29.5)


def test_gap_between_bands_reads_negative():
    low, high = band_table(4.6e9, 1.06, np.full(16, 0.04))
    assert np.all(osc.band_overlaps(low, high) < 0)


def test_swapped_pair_raises():
    low, high = band_table(4.6e9, 1.025, np.full(16, 0.05))
    low[[6, 7]], high[[6, 7]] = low[[7, 6]], high[[7, 6]]
    with pytest.raises(osc.BandOrderError, match="band 7"):
        osc.band_overlaps(low, high)


def test_band_that_falls_with_vctrl_fails():
    low, high = band_table(4.6e9, 1.025, np.full(16, 0.05))
    low[3], high[3] = high[3], low[3]
    with pytest.raises(osc.MeasurementError):
        osc.band_overlaps(low, high)


@pytest.mark.parametrize("low, high", [
    (np.array([5.0, np.nan]), np.array([5.2, 5.0])),
    (np.array([5.0, 4.9, 4.8]), np.array([5.2, 5.1])),
    (np.array([5.0]), np.array([5.2])),
    (np.array([5.0, -4.9]), np.array([5.2, 5.1])),
    ("5.0 4.9", "5.2 5.1"),
])
def test_garbled_table_fails(low, high):
    with pytest.raises(osc.MeasurementError):
        osc.band_overlaps(low, high)


def test_no_pairs_fail():
    with pytest.raises(osc.MeasurementError):
        osc.worst_pair([])


# RANGE ENDS UNDER MISMATCH

def test_worst_ends_pick_the_fastest_bottom_and_the_slowest_top():
    assert osc.worst_ends((3.0e9, 5.0e9), {1: (3.2e9, 5.1e9), 2: (2.9e9, 4.8e9)}) == (
        3.2e9, "seed 1", 4.8e9, "seed 2")


def test_worst_ends_in_the_other_order():
    assert osc.worst_ends((3.0e9, 5.0e9), {1: (2.9e9, 4.8e9), 2: (3.2e9, 5.1e9)}) == (
        3.2e9, "seed 2", 4.8e9, "seed 1")


def test_worst_ends_keep_the_nominal_where_no_seed_is_worse():
    assert osc.worst_ends((3.3e9, 4.7e9), {1: (3.2e9, 4.8e9)}) == (3.3e9, "nominal", 4.7e9, "nominal")


@pytest.mark.parametrize("nominal, seeds", [
    ((3.0e9, 5.0e9), {}),
    ((3.0e9,), {1: (3.2e9, 5.1e9)}),
    ((3.0e9, 5.0e9), {1: (3.2e9, np.nan)}),
    ((3.0e9, 5.0e9), {1: (0.0, 5.1e9)}),
    ((3.0e9, 5.0e9), {1: ("fast", "slow")}),
])
def test_worst_ends_of_garbled_runs_fail(nominal, seeds):
    with pytest.raises(osc.MeasurementError):
        osc.worst_ends(nominal, seeds)


# DECK

def test_runs_are_the_table_up_one_band_and_down_the_next():
    runs = osc.points(0.7)
    assert runs[:6] == [(0, 0.2), (0, pytest.approx(0.5)), (1, pytest.approx(0.5)), (1, 0.2), (2, 0.2),
                        (2, pytest.approx(0.5))]
    assert sorted((band, round(v, 9)) for band, v in runs) == [
        (band, v) for band in range(osc.BANDS) for v in (0.2, 0.5)]


def pwl(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = np.array(line[line.index("PWL(") + 4:line.index(")")].split(), dtype=float)
    return values[0::2], values[1::2]


def test_windows_follow_each_step_after_the_settling_time():
    starts, ends = osc.windows([(0, 0.2), (0, 0.5), (1, 0.2), (2, 0.2), (2, 0.5)])
    assert starts[0] == pytest.approx(osc.START)
    assert ends - starts == pytest.approx([osc.window(band) for band, _ in [(0, 0.2), (0, 0.5), (1, 0.2), (2, 0.2), (2, 0.5)]])
    assert starts[1:] - ends[:-1] == pytest.approx([osc.SETTLE, osc.SETTLE_DOWN, osc.SETTLE, osc.SETTLE])
    assert osc.SETTLE_DOWN > osc.SETTLE


def test_slower_bands_get_longer_windows():
    starts, ends = osc.windows([(3, 0.2), (4, 0.2), (8, 0.2), (15, 0.5), (0, 0.5)])
    lengths = [length for _, length in osc.WINDOWS]
    assert ends - starts == pytest.approx([lengths[0], lengths[1], lengths[2], lengths[2], lengths[0]])
    assert starts[1:] - ends[:-1] == pytest.approx([osc.SETTLE] * 4)
    assert lengths == sorted(lengths) and lengths[0] < lengths[-1]


def test_segments_hold_each_run_for_its_window():
    runs = [(5, 0.2), (10, 0.5), (10, 0.2)]
    text = osc.segments(0.7, runs)
    starts, ends = osc.windows(runs)
    middles = (starts + ends) / 2
    for bit in range(4):
        time, value = pwl(text, f"Vband{bit}")
        assert np.interp(middles, time, value) == pytest.approx([0.7 * (band >> bit & 1) for band, _ in runs])
        # no step inside a window
        assert not np.any((time > starts[:, None]) & (time < ends[:, None]))
    time, value = pwl(text, "Vctrl")
    assert np.interp(middles, time, value) == pytest.approx([0.2, 0.5, 0.2])
    assert f".param step={osc.STEP:.3g} stop={ends[-1]:.6g}" in text


def test_segments_take_another_start_and_control_source():
    runs = [(3, 0.3), (4, 0.4)]
    text = osc.segments(0.7, runs, start=5e-9, control="Vforce xcore.vctrl 0")
    starts, ends = osc.windows(runs, 5e-9)
    assert starts[0] == pytest.approx(5e-9)
    time, value = pwl(text, "Vforce")
    assert np.interp((starts + ends) / 2, time, value) == pytest.approx([0.3, 0.4])
    assert f"stop={ends[-1]:.6g}" in text


def test_deck_feeds_the_ring_from_the_bias_block_and_loads_it():
    text = osc.DECK.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".include corner.sp" in lines and ".include cells.sp" in lines
    assert f".include {osc.SEGMENTS}" in lines
    assert "Xbias pd vss vdd vss vdd vss vss vss iu iamp ical vbias vmid vdd vss bias" in lines
    assert "Xvco vctrl band3 band2 band1 band0 vbias hold out vdd vss vco" in lines
    assert "Xdiv out vss vss vdd vss divider_pd divided vdd vss div" in lines
    assert "Xbuffer out spine vdd vss clkbuf" in lines
    assert "Cspine spine vss {20f*cscale}" in lines
    assert "Vpd pd 0 0" in lines and "Vhold hold 0 {vdd}" in lines
    netlist = lines[:lines.index(".control")]
    assert not any(line.split()[0].upper().startswith("I") for line in netlist if line.strip() and line[0] != "*")
    assert "  save v(spine) v(xvco.n3) i(vdd)" in lines and "  save all" in lines and "write osc.raw" in lines
    assert lines.index(".csparam capture=0") < lines.index(f".include {osc.SEGMENTS}")


def test_frequency_is_read_inside_its_window_only():
    time = uneven_time(4e-9, 2e-12, seed=4)
    voltage = np.where(time < 2e-9, np.sin(2 * np.pi * 4.0e9 * time), np.sin(2 * np.pi * 5.0e9 * time))
    assert osc.frequency(time, voltage, 0.0, 0.1e-9, 1.9e-9) == pytest.approx(4.0e9, rel=1e-3)
    assert osc.frequency(time, voltage, 0.0, 2.1e-9, 3.9e-9) == pytest.approx(5.0e9, rel=1e-3)


# BENCH LAYOUT

def test_table_points_run_each_end_of_the_window_down_the_bands():
    bottom, top = osc.table_points(0.7, range(15, 12, -1))
    assert bottom == [(15, 0.2), (14, 0.2), (13, 0.2)]
    assert top == [(15, pytest.approx(0.5)), (14, pytest.approx(0.5)), (13, pytest.approx(0.5))]
    every = [point for bands in osc.TABLE_GROUPS for runs in osc.table_points(0.7, bands) for point in runs]
    every += [(band, edge) for band, edge in ((15, 0.2), (15, 0.5))]
    assert sorted((band, round(v, 9)) for band, v in every) == [
        (band, v) for band in range(osc.BANDS) for v in (0.2, 0.5)]
    first = [point for group in osc.FIRST_GROUPS for point in group]
    assert first == [(0, "top"), (15, "bottom"), (15, "top")] and set(osc.END_RATIOS) == set(first[1:])
    assert all(slow > fast for slow, fast in osc.END_RATIOS.values()) and osc.FIRST_PERIODS[0] > osc.FIRST_PERIODS[1]


def test_layout_known_answer():
    runs = [(15, 0.2), (14, 0.2), (14, 0.5)]
    plan = osc.layout(runs, [700e-12, 450e-12, 300e-12], [480e-12, 420e-12, 250e-12], 1.2)
    lengths = 1.2 * osc.WINDOW_PERIODS * np.array([700e-12, 450e-12, 300e-12])
    assert plan.starts[0] == pytest.approx(osc.START_PERIODS * 700e-12)
    assert plan.ends - plan.starts == pytest.approx(lengths)
    assert plan.starts[1:] - plan.ends[:-1] == pytest.approx([osc.BAND_SETTLE, osc.SETTLE])
    assert plan.step == pytest.approx(250e-12 / osc.STEPS_PER_CYCLE)


def test_layout_of_a_fast_ring_starts_no_sooner_than_the_shortest_start():
    plan = osc.layout([(0, 0.5)], [150e-12], [120e-12], 1.2)
    assert plan.starts[0] == pytest.approx(osc.SHORTEST_START)
    bottom = osc.layout([(3, 0.2)], [200e-12], [200e-12], 1.2)
    assert bottom.starts[0] == pytest.approx(osc.SHORTEST_START_BOTTOM) and osc.SHORTEST_START_BOTTOM > osc.SHORTEST_START
    first = osc.layout([(0, 0.5)], [150e-12], [120e-12], 1.2, shortest=osc.FIRST_START)
    assert first.starts[0] == pytest.approx(osc.FIRST_START) and osc.FIRST_START > osc.SHORTEST_START
    slow = osc.layout([(15, 0.2)], [700e-12], [700e-12], 1.2)
    assert slow.starts[0] == pytest.approx(osc.START_PERIODS * 700e-12) and slow.starts[0] > osc.SHORTEST_START_BOTTOM
    short = osc.layout([(15, 0.2)], [500e-12], [500e-12], 1.2)
    assert short.starts[0] == pytest.approx(osc.SHORTEST_START_BOTTOM)
    assert plan.step == pytest.approx(120e-12 / osc.STEPS_PER_CYCLE)


def test_layout_gives_a_step_of_vctrl_down_the_long_settling_and_stretches():
    runs = [(3, 0.5), (3, 0.2), (4, 0.2)]
    plan = osc.layout(runs, [200e-12] * 3, [200e-12] * 3, 1.2)
    assert plan.starts[1:] - plan.ends[:-1] == pytest.approx([osc.SETTLE_DOWN, osc.BAND_SETTLE])
    up = osc.layout([(3, 0.2), (3, 0.5), (4, 0.5)], [200e-12] * 3, [200e-12] * 3, 1.2)
    assert up.starts[1:] - up.ends[:-1] == pytest.approx([osc.SETTLE, osc.TOP_SETTLE])
    assert osc.TOP_SETTLE != osc.BAND_SETTLE
    stretched = osc.layout(runs, [200e-12] * 3, [200e-12] * 3, 1.2, stretch=1.5)
    assert stretched.ends - stretched.starts == pytest.approx(1.5 * (plan.ends - plan.starts))
    assert stretched.starts[0] == pytest.approx(1.5 * plan.starts[0])
    assert stretched.step == plan.step


@pytest.mark.parametrize("slow, fast", [
    ([500e-12, 400e-12], [400e-12]),
    ([500e-12, 400e-12], [400e-12, 450e-12]),
    ([500e-12, 400e-12], [0.0, 300e-12]),
    ([500e-12, np.nan], [400e-12, 300e-12]),
    (["slow", "slower"], [400e-12, 300e-12]),
])
def test_layout_of_garbled_periods_fails(slow, fast):
    with pytest.raises(osc.MeasurementError):
        osc.layout([(15, 0.2), (15, 0.5)], slow, fast, 1.2)


def test_bench_segments_hold_each_run_in_its_window_with_step_guess_and_saves():
    runs = [(15, 0.2), (14, 0.2), (14, 0.5)]
    plan = osc.layout(runs, [500e-12, 450e-12, 300e-12], [480e-12, 420e-12, 250e-12], 1.2)
    text = osc.bench_segments(0.7, runs, plan, {"xvco.n2": 0.7, "out": 0.0}, save_all=True)
    middles = (plan.starts + plan.ends) / 2
    for bit in range(4):
        time, value = pwl(text, f"Vband{bit}")
        assert np.interp(middles, time, value) == pytest.approx([0.7 * (band >> bit & 1) for band, _ in runs])
        assert not np.any((time > plan.starts[:, None] + 1e-15) & (time < plan.ends[:, None] - 1e-15))
    time, value = pwl(text, "Vctrl")
    assert np.interp(middles, time, value) == pytest.approx([0.2, 0.2, 0.5])
    lines = text.splitlines()
    assert f".param step={plan.step:.4g} stop={plan.ends[-1]:.6g}" in lines
    assert ".nodeset v(xvco.n2)=0.7 v(out)=0" in lines and ".csparam capture=1" in lines
    bare = osc.bench_segments(0.7, runs, plan).splitlines()
    assert not any(line.startswith((".nodeset", ".csparam")) or "vbot_start" in line for line in bare)
    held = osc.bench_segments(0.7, runs, plan, virtual_ground=0.3125).splitlines()
    assert ".param vbot_start=0.3125" in held


def test_mean_level_known_answer():
    time = uneven_time(2e-9, 5e-12, seed=7)
    voltage = 0.3 + 0.05 * np.sin(2 * np.pi * 5e9 * time) + np.where(time < 1e-9, 0.0, 0.04)
    assert osc.mean_level(time, voltage, 0.0, 0.8e-9) == pytest.approx(0.3, abs=1e-3)
    assert osc.mean_level(time, voltage, 1.2e-9, 2.0e-9) == pytest.approx(0.34, abs=1e-3)


@pytest.mark.parametrize("time, voltage", [([0.0, 1e-9, 0.5e-9], [0.3, 0.3, 0.3]), ([0.0, 1e-9], [0.3]),
                                           ([0.0, 1e-9], [0.3, "x"]), ([0.0, 1e-9], [0.3, np.nan])])
def test_garbled_level_fails(time, voltage):
    with pytest.raises(osc.MeasurementError):
        osc.mean_level(time, voltage, 0.0, 1e-9)


def test_level_outside_the_record_fails():
    with pytest.raises(osc.MeasurementError):
        osc.mean_level([0.0, 1e-9, 2e-9], [0.3, 0.3, 0.3], 3e-9, 4e-9)


def test_operating_point_keeps_the_nodes_and_leaves_device_internals_out():
    raw = {"time": np.array([0.0, 1e-12]), "v(out)": np.array([0.0, 0.1]),
           "v(xvco.n1)": np.array([0.0, 0.2]), "v(xvco.n2)": np.array([0.7, 0.6]),
           "v(n.xvco.nn1#di)": np.array([0.3, 0.3]), "i(vdd)": np.array([-1e-4, -1e-4])}
    assert osc.operating_point(raw) == {"out": 0.0, "xvco.n1": 0.0, "xvco.n2": 0.7}


def test_band_guess_sets_the_bits_and_capacitor_nodes_of_its_band():
    point = {"band0": 0.7, "band1": 0.7, "band2": 0.7, "band3": 0.7, "xvco.n1": 0.0, "xvco.n2": 0.7,
             "xvco.n3": 0.33, "out": 0.0, **{f"xvco.bandb{bit}": 0.0 for bit in range(4)},
             **{f"xvco.cap{stage}_{bit}": 0.5 for stage in "123" for bit in range(4)}}
    guess = osc.band_guess(point, 5, 0.7)
    assert [guess[f"band{bit}"] for bit in range(4)] == [0.7, 0.0, 0.7, 0.0]
    assert [guess[f"xvco.bandb{bit}"] for bit in range(4)] == [0.0, 0.7, 0.0, 0.7]
    assert [guess[f"xvco.cap1_{bit}"] for bit in range(4)] == [0.7, 0.0, 0.7, 0.0]
    assert [guess[f"xvco.cap2_{bit}"] for bit in range(4)] == [0.33, 0.0, 0.33, 0.0]
    assert [guess[f"xvco.cap3_{bit}"] for bit in range(4)] == [0.0, 0.0, 0.0, 0.0]
    assert guess["out"] == 0.0 and point["band1"] == 0.7  # the saved point is left as it was
    assert osc.band_guess(point, 10, 0.7)["band1"] == 0.7 and osc.band_guess(point, 10, 0.7)["band0"] == 0.0


def test_operating_point_of_a_run_that_saved_only_the_output_fails():
    with pytest.raises(osc.MeasurementError):
        osc.operating_point({"time": np.array([0.0]), "v(out)": np.array([0.0]), "i(vdd)": np.array([0.0])})


def test_table_periods_known_answer():
    runs = [(15, 0.2), (0, 0.2), (5, 0.2), (0, 0.5), (15, 0.5), (10, 0.5)]
    expected = osc.table_periods(600e-12, 400e-12, 150e-12, runs, 0.7)
    # band 0 at the bottom takes band 15's bottom to top ratio: 150 ps * 1.5
    assert expected == pytest.approx([600e-12, 225e-12, 225e-12 + 375e-12 / 3, 150e-12, 400e-12,
                                      150e-12 + 250e-12 * 2 / 3])


def test_table_periods_tell_the_bottom_of_the_window_from_its_top():
    bottom = osc.table_periods(600e-12, 400e-12, 150e-12, [(8, 0.2)], 0.7)
    top = osc.table_periods(600e-12, 400e-12, 150e-12, [(8, 0.5)], 0.7)
    assert bottom[0] / top[0] > 1.45


# BENCH RUNS, ON A STAND-IN FOR NGSPICE

class FakeNgspice:
    """Writes a log and a raw file of a ring at a fixed frequency for every run of the osc deck;
    operating points fail for the first `failures` runs, and the clock at the spine rests at vdd
    from `dead` on."""

    def __init__(self, frequency, failures=0, error="Error: Transient op failed, timestep too small", dead=None):
        self.frequency = frequency
        self.failures = failures
        self.error = error
        self.dead = dead
        self.segments = []

    def __call__(self, deck, folder, name, **options):
        text = (folder / osc.SEGMENTS).read_text()
        self.segments.append(text)
        if len(self.segments) <= self.failures:
            (folder / "osc.log").write_text(self.error + "\n")
            raise ngspice.SimulationError(f"{name}: ngspice exit 1, see {folder / name}.log")
        step, stop = (float(value) for value in re.search(r"step=(\S+) stop=(\S+)", text).groups())
        time = np.arange(0.0, stop + step, step)
        spine = clock(time, self.frequency, 0.0, 0.7)
        if self.dead is not None:
            spine = np.where(time < self.dead, spine, 0.7)
        raw = {"time": time, "v(spine)": spine, "v(xvco.n3)": clock(time, self.frequency, 0.33, 0.7, edge=0.3),
               "v(out)": 0.35 + 0.3 * np.sin(2 * np.pi * self.frequency * time),
               "i(vdd)": np.full(time.size, -1e-3), "v(xvco.n1)": np.zeros(time.size),
               "v(xvco.vbot)": np.where(time < 1e-9, 0.0, 0.33)}
        return FakeResult(raw)


class FakeResult:
    cpu_seconds = 0.0

    def __init__(self, raw):
        self._raw = raw

    def raw(self):
        return self._raw


def fake_corner(tmp_path):
    class Corner:
        vdd = 0.7
        folder = tmp_path

        def write_includes(self, folder, netlist=None):
            Path(folder).mkdir(parents=True, exist_ok=True)
    return Corner()


def test_a_ring_at_its_expected_period_is_measured_once(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9)
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                           save_all=True)
    assert run.frequencies == pytest.approx([2.0e9], rel=1e-3)
    assert run.powers == pytest.approx([0.7e-3])
    assert len(fake.segments) == 1 and run.notes == []
    assert run.operating_point == {"out": pytest.approx(0.35), "spine": 0.0, "xvco.n1": 0.0, "xvco.n3": 0.33,
                                   "xvco.vbot": 0.0}
    # the window starts after the fake's vbot has risen to 0.33 V
    assert run.virtual_grounds == pytest.approx([0.33])


def test_the_held_virtual_ground_goes_to_every_attempt(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9, failures=1)
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                           guesses=(None, {"xvco.n2": 0.7}), virtual_ground=0.341)
    assert len(fake.segments) == 2 and all(".param vbot_start=0.341" in text for text in fake.segments)
    assert run.virtual_grounds.size == 0


def test_a_saved_run_without_the_virtual_ground_fails(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9)
    monkeypatch.setattr(ngspice, "run", fake)
    original = fake.__call__

    def without_vbot(deck, folder, name, **options):
        result = original(deck, folder, name, **options)
        del result._raw["v(xvco.vbot)"]
        return result
    monkeypatch.setattr(ngspice, "run", without_vbot)
    with pytest.raises(osc.MeasurementError, match="vbot"):
        osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                         save_all=True)


def test_a_band_whose_buffer_is_dead_fails_the_run(tmp_path, monkeypatch):
    runs = [(15, 0.2), (14, 0.2), (13, 0.2)]
    periods = [500e-12, 470e-12, 440e-12]
    plan = osc.layout(runs, periods, periods, 1.2)
    # the first window reads, and the spine stops between the first and the second
    fake = FakeNgspice(2.0e9, dead=(plan.ends[0] + plan.starts[1]) / 2)
    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(osc.MeasurementError, match="no full-swing clock|rising edges"):
        osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", runs, periods, periods, 1.2)
    assert len(fake.segments) == osc.ATTEMPTS
    alive = FakeNgspice(2.0e9)
    monkeypatch.setattr(ngspice, "run", alive)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "alive", runs, periods, periods, 1.2)
    assert run.frequencies == pytest.approx([2.0e9] * 3, rel=1e-3)


def test_a_ring_too_slow_for_its_window_is_run_again_with_longer_windows(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9 / 1.6)
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2)
    assert run.frequencies == pytest.approx([1.25e9], rel=1e-3)
    assert len(fake.segments) == 2 and "stretched" in run.notes[0]


def test_a_ring_too_fast_for_its_step_is_run_again_at_its_own_step(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9 * 1.5)
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2)
    assert run.frequencies == pytest.approx([3.0e9], rel=1e-3)
    steps = [float(re.search(r"step=(\S+)", text).group(1)) for text in fake.segments]
    first = min(500e-12 / osc.STEPS_PER_CYCLE, osc.MAX_STEP)
    assert 1 / (3e9 * first) < osc.LEAST_STEPS_PER_CYCLE
    assert steps[0] == pytest.approx(first, rel=1e-3) and 1 / (3e9 * steps[1]) >= osc.STEPS_PER_CYCLE - 0.5
    assert "steps a cycle" in run.notes[0]


def test_a_ring_far_slower_than_expected_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", FakeNgspice(2.0e9 / 3))
    with pytest.raises(osc.MeasurementError, match="fewer than"):
        osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2)


def test_a_ring_three_times_faster_is_measured_at_its_own_step(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9 * 3)
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2)
    assert run.frequencies == pytest.approx([6.0e9], rel=1e-3) and len(fake.segments) == 2


def test_a_failed_operating_point_starts_again_from_the_next_guess(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9, failures=1)
    monkeypatch.setattr(ngspice, "run", fake)
    guesses = ({"xvco.n2": 0.6}, {"xvco.n2": 0.7, "xvco.n3": 0.0})
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                           guesses=guesses)
    assert run.frequencies == pytest.approx([2.0e9], rel=1e-3)
    assert ".nodeset v(xvco.n2)=0.6" in fake.segments[0]
    assert ".nodeset v(xvco.n2)=0.7 v(xvco.n3)=0" in fake.segments[1]
    assert "guess of 2 nodes after of 1 nodes" in run.notes[0]


def test_a_seed_whose_every_guess_fails_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", FakeNgspice(2.0e9, failures=3))
    with pytest.raises(ngspice.SimulationError, match="no operating point"):
        osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                         guesses=(None, {"xvco.n2": 0.7}))


def test_a_run_stopped_by_its_step_starts_again_from_the_next_guess(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9, failures=1, error='doAnalyses: TRAN:  Timestep too small; time = 4.02055e-09, '
                                                'timestep = 1.88625e-23: trouble with node "xbias.pdb"')
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                           guesses=({"xvco.n2": 0.6}, None))
    assert len(fake.segments) == 2 and ".nodeset" not in fake.segments[1]
    assert run.frequencies == pytest.approx([2.0e9], rel=1e-3)


def test_a_failure_other_than_the_start_is_not_tried_again(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9, failures=1, error="Error: unknown subckt: xvco vctrl band3 vco")
    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(ngspice.SimulationError, match="exit 1"):
        osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                         guesses=(None, {"xvco.n2": 0.7}))
    assert len(fake.segments) == 1


def test_the_step_is_capped_for_a_slow_ring():
    plan = osc.layout([(15, 0.2)], [800e-12], [750e-12], 1.2)
    assert plan.step == pytest.approx(osc.MAX_STEP)
    assert osc.layout([(15, 0.2)], [500e-12], [450e-12], 1.2).step == pytest.approx(450e-12 / osc.STEPS_PER_CYCLE)


def test_a_run_stopped_on_its_step_from_every_start_is_made_again_at_half_the_step(tmp_path, monkeypatch):
    fake = FakeNgspice(2.0e9, failures=2, error="doAnalyses: TRAN:  Timestep too small; time = 2.56e-09")
    monkeypatch.setattr(ngspice, "run", fake)
    run = osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                           guesses=({"xvco.n2": 0.6}, None))
    steps = [float(re.search(r"step=(\S+)", text).group(1)) for text in fake.segments]
    assert len(steps) == 3 and steps[2] == pytest.approx(steps[0] / 2, rel=1e-3)
    assert run.frequencies == pytest.approx([2.0e9], rel=1e-3) and "halved" in run.notes[0]


def test_a_run_stopped_on_its_step_at_half_the_step_too_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", FakeNgspice(2.0e9, failures=4, error="TRAN:  Timestep too small; time = 2e-9"))
    with pytest.raises(ngspice.SimulationError, match="no operating point"):
        osc.measure_runs(fake_corner(tmp_path), tmp_path / "run", [(15, 0.2)], [500e-12], [500e-12], 1.2,
                         guesses=({"xvco.n2": 0.6}, None))
