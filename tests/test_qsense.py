from pathlib import Path

import numpy as np
import pytest

import ngspice
import qsense
from measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEVEL = 0.35


def record(name="qsense_record.csv"):
    lines = (CASES / name).read_text().splitlines()
    names = lines[0].split(",")
    rows = [line.split(",") for line in lines[1:]]
    return {key: [row[index] for row in rows] for index, key in enumerate(names)}


def numeric(wave):
    return {key: np.array(values, dtype=float) for key, values in wave.items()}


# STIMULUS

def filter_by_steps(current, start, width, stop, rscale=1.0, cscale=1.0, step=1e-12):
    """vctrl of the filter under one current pulse, by explicit integration."""
    c1, c2, r1 = qsense.C1 * cscale, qsense.C2 * cscale, qsense.R1 * rscale
    time = np.arange(0.0, stop, step)
    vctrl, zero = 0.0, 0.0
    trace = np.empty(time.size)
    for index, now in enumerate(time):
        trace[index] = vctrl
        flow = (vctrl - zero) / r1
        source = current if start <= now < start + width else 0.0
        vctrl += (source - flow) * step / c2
        zero += flow * step / c1
    return time, trace


def test_one_step_current_gives_the_step_across_the_window():
    current = qsense.step_currents([100e-6])[0][0]
    hold = qsense.FIRST_HOLD
    time, trace = filter_by_steps(current, hold + qsense.STEP_START, qsense.STEP_WIDTH,
                                  hold + qsense.REF_PERIOD + 1e-12)
    step = np.interp(hold + qsense.REF_PERIOD, time, trace) - np.interp(hold, time, trace)
    assert step == pytest.approx(100e-6, rel=2e-3)
    assert 0.6e-6 < current < 0.75e-6


def test_share_pulse_leaves_vctrl_standing_still():
    currents, shares = qsense.step_currents([2e-3, 0.0])
    assert currents[0] > 0 > shares[0]
    assert currents[1] == pytest.approx(0.0, abs=1e-15)
    negative, _ = qsense.step_currents([-2e-3, 0.0])
    assert negative == pytest.approx(-currents)
    hold = qsense.FIRST_HOLD
    share = hold + qsense.REF_PERIOD + qsense.SHARE_START
    time = np.arange(0.0, hold + 2 * qsense.PERIOD, 1e-12)
    c1, c2, r1 = qsense.C1, qsense.C2, qsense.R1
    # explicit integration of the filter under both pulses
    vctrl = zero = 0.0
    trace = np.empty(time.size)
    for index, now in enumerate(time):
        trace[index] = vctrl
        start = hold + qsense.STEP_START
        source = (currents[0] if start <= now < start + qsense.STEP_WIDTH else
                  shares[0] if share <= now < share + qsense.STEP_WIDTH else 0.0)
        flow = (vctrl - zero) / r1
        vctrl += (source - flow) * 1e-12 / c2
        zero += flow * 1e-12 / c1
    after = time > share + qsense.STEP_WIDTH + 20e-12
    assert np.ptp(trace[after]) < 2e-3 * 2e-3
    scaled = qsense.step_currents([100e-6], rscale=1.2, cscale=1.2)[0]
    assert scaled[0] > qsense.step_currents([100e-6])[0][0]


def test_step_currents_refuse_empty_or_bad_input():
    with pytest.raises(MeasurementError):
        qsense.step_currents([])
    with pytest.raises(MeasurementError):
        qsense.step_currents([np.nan])
    with pytest.raises(MeasurementError):
        qsense.step_currents([1e-4], cscale=0.0)


def test_stimulus_holds_no_deck_text_but_sources_and_parameters():
    text = qsense.stimulus(0.7, [20e-6, -20e-6], 0.35)
    lines = text.splitlines()
    assert lines[0].startswith(".param vctrl_start=0.35 ")
    assert [line.split()[0] for line in lines[1:]] == ["Vsample", "Vcompare", "Istep"]
    sample, compare = (line.split(None, 3)[3] for line in lines[1:3])
    assert compare.startswith("PWL(0.000000000e+00 0 ")
    # from the first decision on, both carry one waveform
    assert sample.endswith(compare[compare.index("1.000000000e-08 0 "):])


def pwl_points(text):
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("lead", [30e-12, -30e-12])
def test_skewed_sample_moves_every_edge_of_sample_by_the_lead(lead):
    text = qsense.stimulus(0.7, [20e-6, -20e-6], 0.35, lead=lead)
    lines = text.splitlines()
    sample = pwl_points(lines[1].split(None, 3)[3])
    compare = pwl_points(lines[2].split(None, 3)[3])
    level = 0.35
    for rising in (True, False):
        sample_edges = qsense.measure.crossings(*sample, level, rising=rising)
        compare_edges = qsense.measure.crossings(*compare, level, rising=rising)
        # compare is low from the start, so it has no fall at the first hold
        sample_edges = sample_edges[-compare_edges.size:]
        assert sample_edges.size == compare_edges.size >= 1 + rising
        assert compare_edges - sample_edges == pytest.approx(np.full(sample_edges.size, lead),
                                                             abs=1e-15)
    plain = qsense.stimulus(0.7, [20e-6, -20e-6], 0.35).splitlines()
    assert lines[2] == plain[2] and lines[3] == plain[3]


def test_a_lead_that_merges_the_windows_fails():
    with pytest.raises(MeasurementError):
        qsense.stimulus(0.7, [20e-6], 0.35, lead=1.5e-9)


# WINDOWS

def test_record_gives_the_steps_decisions_and_latch_inputs():
    steps, decisions, latch = qsense.window_record(numeric(record()), LEVEL)
    assert steps == pytest.approx([30e-6, -10e-6], abs=1e-9)
    assert list(decisions) == [1, 0]
    assert latch == pytest.approx([0.12, -0.08])


def test_a_swapped_sign_is_caught_as_wrong_decisions():
    wave = numeric(record())
    assert list(qsense.wrong_decisions(*qsense.window_record(wave, LEVEL)[:2])) == []
    wave["v(sign)"] = 0.7 - wave["v(sign)"]
    steps, decisions, _ = qsense.window_record(wave, LEVEL)
    assert list(qsense.wrong_decisions(steps, decisions)) == [0, 1]


def test_sign_that_moves_while_compare_is_high_fails():
    wave = numeric(record())
    wave["v(sign)"] = np.where(wave["time"] > 13e-9, 0.0, wave["v(sign)"])
    with pytest.raises(MeasurementError, match="while compare is high"):
        qsense.window_record(wave, LEVEL)


def test_missing_or_garbled_record_fails():
    wave = numeric(record())
    del wave["v(xsense.x3)"]
    with pytest.raises(MeasurementError):
        qsense.window_record(wave, LEVEL)
    with pytest.raises(MeasurementError):
        qsense.window_record(record("qsense_record_garbled.csv"), LEVEL)
    with pytest.raises(MeasurementError):
        qsense.window_record({}, LEVEL)


def test_a_latch_that_never_fires_fails():
    wave = numeric(record())
    wave["v(xsense.clock)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="latch clock"):
        qsense.window_record(wave, LEVEL)


# OFFSET AND RESOLUTION

def test_offset_is_the_middle_of_the_bracket():
    value, half = qsense.offset([30e-6, -10e-6, 60e-6, -40e-6], [1, 0, 1, 0])
    assert value == pytest.approx(10e-6)
    assert half == pytest.approx(20e-6)
    value, half = qsense.offset([-10e-6, 30e-6, -40e-6, 4e-6], [0, 1, 0, 0])
    assert value == pytest.approx(17e-6)
    assert half == pytest.approx(13e-6)


def test_offset_takes_an_overlap_near_zero_as_its_bracket():
    value, half = qsense.offset([0.2e-6, 0.4e-6, 20e-6, -20e-6], [1, 0, 1, 0])
    assert value == pytest.approx(0.3e-6)
    assert half == pytest.approx(0.1e-6)


def test_offset_fails_unbracketed_or_garbled():
    with pytest.raises(MeasurementError):
        qsense.offset([30e-6, 10e-6], [1, 1])
    with pytest.raises(MeasurementError):
        qsense.offset([30e-6], [1, 0])
    with pytest.raises(MeasurementError):
        qsense.offset([30e-6, -10e-6], [1, 2])
    with pytest.raises(MeasurementError):
        qsense.offset([30e-6, np.nan], [1, 0])


def test_latch_slope_of_two_windows():
    assert qsense.latch_slope([4e-6, -4e-6], [0.2, 0.12]) == pytest.approx(1e4)
    assert qsense.latch_slope([-4e-6, 4e-6], [0.12, 0.2]) == pytest.approx(1e4)
    with pytest.raises(MeasurementError):
        qsense.latch_slope([4e-6, -4e-6], [0.12, 0.2])
    with pytest.raises(MeasurementError):
        qsense.latch_slope([4e-6, 4e-6], [0.2, 0.12])


def test_resolution_is_the_smallest_size_decided_right_from_there_up():
    targets = [20e-6, -20e-6, 50e-6, -50e-6, 100e-6, -100e-6]
    steps = np.array(targets)
    assert qsense.resolution(targets, steps, [1, 0, 1, 0, 1, 0]) == pytest.approx(20e-6)
    assert qsense.resolution(targets, steps, [1, 1, 1, 0, 1, 0]) == pytest.approx(50e-6)
    assert qsense.resolution(targets, steps, [1, 0, 0, 0, 1, 0]) == pytest.approx(100e-6)
    with pytest.raises(MeasurementError):
        qsense.resolution(targets, steps, [0, 1, 0, 1, 0, 1])


# KICK, POWER, NOISE AND LOAD

def test_kick_reads_the_window_and_the_whole_cycle():
    window, cycle = qsense.kick(numeric(record()), LEVEL, 1)
    assert window == pytest.approx(30e-6, abs=1e-9)
    assert cycle == pytest.approx(32e-6, abs=1e-9)
    with pytest.raises(MeasurementError):
        qsense.kick(numeric(record()), LEVEL, 2)


def test_power_of_a_steady_supply_current():
    wave = numeric(record())
    assert qsense.mean_power(wave, 0.7, 6e-9, 14e-9) == pytest.approx(7e-6)
    with pytest.raises(MeasurementError):
        qsense.mean_power(wave, 0.7, 6e-9, 30e-9)
    del wave["i(vsupply)"]
    with pytest.raises(MeasurementError):
        qsense.mean_power(wave, 0.7, 6e-9, 14e-9)


def test_ktc_noise_of_the_input_capacitor():
    assert qsense.ktc_noise(25.0, 50e-15) == pytest.approx(286.9e-6, rel=1e-3)
    assert qsense.ktc_noise(125.0, 60e-15) == pytest.approx(302.7e-6, rel=1e-3)
    with pytest.raises(MeasurementError):
        qsense.ktc_noise(25.0, 0.0)


def test_input_capacitance_is_read_from_the_netlist():
    text = (ROOT / "spice" / "qsense.sp").read_text()
    assert qsense.input_capacitance(text, 1.2) == pytest.approx(60e-15)
    with pytest.raises(MeasurementError):
        qsense.input_capacitance(text.replace("Cin ", "Cinput "), 1.0)
    with pytest.raises(MeasurementError):
        qsense.input_capacitance(text.replace("{50f*cscale}", "{50p*cscale}"), 1.0)


def test_the_check_writes_every_file_its_deck_includes(tmp_path, monkeypatch):
    written = []

    def stand_in(deck, folder, name, **options):
        written.extend(sorted(path.name for path in Path(folder).iterdir()))
        raise ngspice.SimulationError("stopped")

    monkeypatch.setattr(ngspice, "run", stand_in)
    corner = ngspice.HandCorner("tt", tmp_path, cells=qsense.CELLS)
    with pytest.raises(ngspice.SimulationError):
        qsense.Bench(corner).run("probe", [20e-6], 0.35)
    assert {"corner.sp", "cells.sp", qsense.STIMULUS} <= set(written)


def test_a_failed_step_is_repeated_once_at_the_finer_step(tmp_path, monkeypatch):
    steps = []

    def failing(deck, folder, name, **options):
        steps.append((Path(folder) / qsense.STIMULUS).read_text().split("max_step=")[1].split()[0])
        raise ngspice.SimulationError("qsense: doAnalyses: TRAN:  Timestep too small; time = 1e-07")

    monkeypatch.setattr(ngspice, "run", failing)
    bench = qsense.Bench(ngspice.HandCorner("tt", tmp_path, cells=qsense.CELLS))
    with pytest.raises(ngspice.SimulationError):
        bench.run("probe", [20e-6], 0.35)
    assert steps == ["1e-11", "5e-12"]
    assert bench.retries == ["probe at a 10 ps step"]
