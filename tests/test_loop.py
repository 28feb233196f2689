from pathlib import Path

import numpy as np
import pytest

import loop
import ngspice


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


def test_codes_take_the_trim_msb_first():
    values = dict(item.split("=") for item in loop.code_params(None, 15, trim=37).split()[1:])
    # 37 is 0100101
    assert [values[f"trim{bit}"] for bit in range(6, -1, -1)] == list("0100101")
    deck = loop.LOOP_DECK.read_text()
    # the deck's own default is code 40
    assert ".param trim6=0 trim5=1 trim4=0 trim3=1 trim2=0 trim1=0 trim0=0" in deck
    assert " trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 nsel2" in deck


@pytest.mark.parametrize("band, ratio, icp", [(16, 15, None), (3, 13, None), (3, 19, None), (3, 15, 16)])
def test_codes_out_of_range_fail(band, ratio, icp):
    with pytest.raises(ValueError):
        loop.code_params(band, ratio, icp)
    for trim in (-1, 128, 40.0, True):
        with pytest.raises(ValueError):
            loop.code_params(3, 15, trim=trim)


def test_target_of_the_spread_channel():
    assert loop.target_hz() == pytest.approx(3.875e9)


@pytest.mark.parametrize("deck, includes", [(loop.LOOP_DECK, [loop.LOOP_SETTINGS, "cancel_logic.sp"])])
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
                                                      marker=loop.PAUSED,
                                                      vectors=loop.VECTORS).splitlines()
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
