from pathlib import Path

import numpy as np
import pytest

import loop
import ngspice
from measure import MeasurementError


def falling_bands(top=5.0e9, ratio=1.04, count=16):
    return top * ratio ** -np.arange(count)


# BAND CHOICE

@pytest.mark.parametrize("band", [0, 5, 15])
def test_nearest_band_is_the_one_at_the_target(band):
    centres = falling_bands()
    assert loop.nearest_band(centres, centres[band]) == band


def test_nearest_band_picks_the_nearer_of_two_in_both_directions():
    centres = falling_bands()
    low, high = centres[8], centres[7]
    assert loop.nearest_band(centres, low + 0.4 * (high - low)) == 8
    assert loop.nearest_band(centres, low + 0.6 * (high - low)) == 7


def test_nearest_band_clamps_outside_the_bank():
    centres = falling_bands()
    assert loop.nearest_band(centres, 9e9) == 0
    assert loop.nearest_band(centres, 1e9) == 15


def test_bands_out_of_order_fail():
    centres = falling_bands()
    centres[[4, 5]] = centres[[5, 4]]
    with pytest.raises(MeasurementError, match="fall"):
        loop.nearest_band(centres, centres[4])


@pytest.mark.parametrize("centres", [[], [4e9], [4e9, np.nan], [4e9, -3e9], "4e9 3.9e9"])
def test_garbled_band_frequencies_fail(centres):
    with pytest.raises(MeasurementError):
        loop.nearest_band(centres, 4e9)


def test_estimated_band_from_a_few_bands():
    centres = falling_bands()
    coarse = [0, 3, 6, 9, 12, 15]
    for band in range(16):
        assert loop.estimated_band(coarse, centres[coarse], centres[band]) == band
    low, high = centres[8], centres[7]
    assert loop.estimated_band(coarse, centres[coarse], low + 0.4 * (high - low)) == 8
    assert loop.estimated_band(coarse, centres[coarse], low + 0.6 * (high - low)) == 7


def test_estimated_band_clamps_outside_the_bank():
    centres = falling_bands()
    coarse = [0, 5, 10, 15]
    assert loop.estimated_band(coarse, centres[coarse], 9e9) == 0
    assert loop.estimated_band(coarse, centres[coarse], 1e9) == 15


@pytest.mark.parametrize("bands, frequencies", [
    ([0, 5], [4e9]),
    ([0], [4e9]),
    ([5, 0], [4e9, 3.6e9]),
    ([0, 5], [3.6e9, 4e9]),
    ([0, 5], [4e9, np.nan]),
])
def test_garbled_coarse_bands_fail(bands, frequencies):
    with pytest.raises(MeasurementError):
        loop.estimated_band(bands, frequencies, 3.8e9)


# CONTROL VOLTAGE

def test_tuning_voltage_of_a_straight_curve():
    voltages = np.linspace(0.25, 0.45, 5)
    frequencies = 3.8e9 + 2.0e9 * (voltages - 0.25)
    assert loop.tuning_voltage(voltages, frequencies, 3.95e9) == pytest.approx(0.325, abs=1e-6)


def test_tuning_voltage_interpolates_between_points():
    voltages = np.array([0.3, 0.4])
    frequencies = np.array([3.8e9, 4.2e9])
    assert loop.tuning_voltage(voltages, frequencies, 3.9e9) == pytest.approx(0.325)
    assert loop.tuning_voltage(voltages, frequencies, 4.1e9) == pytest.approx(0.375)


def test_target_outside_the_points_fails():
    voltages = np.linspace(0.25, 0.45, 5)
    frequencies = 3.8e9 + 2.0e9 * (voltages - 0.25)
    with pytest.raises(MeasurementError, match="outside"):
        loop.tuning_voltage(voltages, frequencies, 3.7e9)
    with pytest.raises(MeasurementError, match="outside"):
        loop.tuning_voltage(voltages, frequencies, 4.3e9)


def test_falling_curve_fails():
    voltages = np.linspace(0.25, 0.45, 5)
    with pytest.raises(MeasurementError, match="rise"):
        loop.tuning_voltage(voltages, 4.2e9 - 1e9 * voltages, 3.9e9)


@pytest.mark.parametrize("voltages, frequencies", [
    ([0.3], [3.9e9]),
    ([0.3, 0.4], [3.9e9]),
    ([0.3, np.nan], [3.8e9, 4.0e9]),
    ([0.4, 0.3], [3.8e9, 4.0e9]),
])
def test_garbled_tuning_points_fail(voltages, frequencies):
    with pytest.raises(MeasurementError):
        loop.tuning_voltage(voltages, frequencies, 3.9e9)


# CODES AND DECKS

def test_codes_of_the_spread_channel():
    line = loop.code_params(10, 15)
    assert line.startswith(".param ")
    values = dict(item.split("=") for item in line.split()[1:])
    assert values == {"icp3": "1", "icp2": "0", "icp1": "1", "icp0": "1",
                      "nsel2": "0", "nsel1": "0", "nsel0": "1",
                      "band3": "1", "band2": "0", "band1": "1", "band0": "0"}


def test_codes_take_another_pump_current_and_leave_the_band_out():
    values = dict(item.split("=") for item in loop.code_params(None, 18, icp=12).split()[1:])
    assert values == {"icp3": "1", "icp2": "1", "icp1": "0", "icp0": "0",
                      "nsel2": "1", "nsel1": "0", "nsel0": "0"}


@pytest.mark.parametrize("band, ratio, icp", [(16, 15, None), (3, 13, None), (3, 19, None), (3, 15, 16)])
def test_codes_out_of_range_fail(band, ratio, icp):
    with pytest.raises(ValueError):
        loop.code_params(band, ratio, icp)


def test_target_of_the_spread_channel():
    assert loop.target_hz() == pytest.approx(3.875e9)


@pytest.mark.parametrize("deck, includes", [
    (loop.LOOP_DECK, [loop.LOOP_SETTINGS, "modulator.sp"]),
    (loop.SEARCH_DECK, [loop.SEARCH_SEGMENTS])])
def test_decks_include_the_corner_the_cells_and_their_sources(deck, includes):
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("* ")
    for name in ["corner.sp", "cells.sp"] + includes:
        assert f".include {name}" in lines
    assert not any("$" in line for line in lines if line.startswith(".include"))
    assert any(line.startswith("xcore ") and line.endswith(" pll_core") for line in lines)


def test_start_error_is_fb_less_ref():
    leading = loop.Start(10, 0.36, [], fb_first=2.0e-9, ref_delay=1.5e-9, folder=None,
                         cpu_seconds=0.0)
    assert leading.error == pytest.approx(0.5e-9)
    lagging = leading._replace(fb_first=0.3e-9, ref_delay=0.8e-9)
    assert lagging.error == pytest.approx(-0.5e-9)


@pytest.mark.parametrize("shortest, longest", [(0.0, loop.RUN), (-1e-9, loop.RUN),
                                               (400e-9, 300e-9), (400e-9, loop.RUN * 1.01)])
def test_a_run_outside_its_length_is_refused(shortest, longest):
    start = loop.Start(10, 0.36, [], fb_first=2.0e-9, ref_delay=1.5e-9, folder=None,
                       cpu_seconds=0.0)
    with pytest.raises(loop.SimulationError):
        loop.closed_loop(None, start, shortest, longest=longest)


def test_decks_pause_only_when_the_bench_runs_them():
    for deck in (loop.LOOP_DECK, loop.SETTLE_DECK):
        lines = deck.read_text().splitlines()
        assert ".csparam paused=0" in lines
        control = lines[lines.index(".control"):lines.index(".endc")]
        assert control.index("if paused = 0") < control.index("  run")
    commands = loop.PAUSE_COMMANDS.read_text().format(time="3.3e-07", go="resume",
                                                      marker=loop.PAUSED).splitlines()
    assert commands[1:3] == ["stop when time > 3.3e-07", "resume"]
    assert commands[-1] == f"echo {loop.PAUSED}"
    assert any(line.startswith("write core.raw ") for line in commands)


# PAUSED RUN

PAUSE_CASE = Path(__file__).resolve().parent / "cases" / "loop_pause.sp"


def paused_case(folder, stops, decided, text=None):
    (folder / "loop_pause_run.sp").write_text(".csparam paused=1\n")
    deck = folder / "case.sp"
    deck.write_text(text or PAUSE_CASE.read_text())
    return loop.paused_run(deck, folder, "core", stops, decided)


def test_a_paused_run_ends_at_the_first_decided_check(tmp_path):
    reads = []

    def decided(wave):
        reads.append(float(wave["time"][-1]))
        return wave["time"][-1] > 15e-9

    wave, cpu = paused_case(tmp_path, [(5e-9, False), (10e-9, True), (20e-9, True),
                                       (30e-9, True)], decided)
    assert reads == [pytest.approx(10e-9, abs=20e-12), pytest.approx(20e-9, abs=20e-12)]
    assert wave["time"][-1] == pytest.approx(20e-9, abs=20e-12)
    high = wave["v(ref)"] > 0.35
    assert np.count_nonzero(high[1:] & ~high[:-1]) == 5
    assert cpu >= 0


def test_a_paused_run_goes_to_its_last_stop_and_matches_the_batch_run(tmp_path):
    wave, _ = paused_case(tmp_path, [(10e-9, True), (40e-9, True)], lambda wave: False)
    assert wave["time"][-1] == pytest.approx(40e-9, abs=1e-15)
    (tmp_path / "whole").mkdir()
    (tmp_path / "whole" / "loop_pause_run.sp").write_text(".csparam paused=0\n")
    whole = ngspice.run(tmp_path / "case.sp", tmp_path / "whole", "core")
    batch = whole.raw()
    paused = np.interp(batch["time"], wave["time"], wave["v(xcore.vctrl)"])
    assert np.max(np.abs(paused - batch["v(xcore.vctrl)"])) < 1e-6


def test_a_paused_run_that_fails_is_caught(tmp_path):
    text = PAUSE_CASE.read_text().replace("xcore ref fb core", "xcore ref fb missing_cell")
    with pytest.raises(loop.SimulationError):
        paused_case(tmp_path, [(10e-9, True)], lambda wave: True, text)
