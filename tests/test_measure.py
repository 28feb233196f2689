import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import ngspice  # noqa: E402

VDD = 0.7
THRESHOLD = VDD / 2
REF_PERIOD = 4e-9
VCO_PERIOD = 1 / 3.875e9
CLOCK_TO_Q = 15e-12
RESET_DELAY = 40e-12
PS = 1e-12
EXACT = 1e-21  # s


# SYNTHETIC PFD

def pfd(ref, fb, clock_to_q=CLOCK_TO_Q):
    """Pulses of an ideal PFD for one ref and one fb edge a cycle."""
    up_rise = np.asarray(ref) + clock_to_q
    dn_rise = np.asarray(fb) + clock_to_q
    fall = np.maximum(up_rise, dn_rise) + RESET_DELAY
    return np.column_stack((up_rise, fall)), np.column_stack((dn_rise, fall + 2 * PS))


def cycles(errors, start=2e-9):
    ref = start + REF_PERIOD * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


# SAMPLED WAVEFORMS

def ramps():
    with open(ROOT / "tests" / "cases" / "measure_pfd_ramps.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def waveform(rows, signal, time, initial=0.0):
    corner_times = [time[0]]
    corner_values = [initial]
    level = initial
    for row in sorted((row for row in rows if row["signal"] == signal),
                      key=lambda row: float(row["start_ps"])):
        start = float(row["start_ps"]) * PS
        target = VDD if row["edge"] == "rise" else 0.0
        corner_times += [start, start + float(row["ramp_ps"]) * PS]
        corner_values += [level, target]
        level = target
    corner_times.append(time[-1])
    corner_values.append(level)
    return np.interp(time, corner_times, corner_values)


def uniform_grid():
    return np.arange(17101) * PS


def irregular_grid():
    steps = np.random.default_rng(7).uniform(0.3, 1.7, 20000) * PS
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < 17099 * PS], 17100 * PS)


def case_run(time, initial=None, extra=()):
    rows = ramps() + list(extra)
    initial = initial or {}
    run = {"time": time}
    for signal in ("ref", "fb", "up", "dn"):
        run[f"v(xcore.xpfd.{signal})"] = waveform(rows, signal, time, initial.get(signal, 0.0))
    return run


CASE_NAMES = {"ref": "v(xcore.xpfd.ref)", "fb": "v(xcore.xpfd.fb)",
              "up": "v(xcore.xpfd.up)", "dn": "v(xcore.xpfd.dn)"}
CASE_T = np.array([1008, 5020, 9008, 13208]) * PS
CASE_ERROR = np.array([48, -30, 598, -302]) * PS
CASE_SLIPS = np.array([9308, 13106]) * PS
CASE_REF = np.array([1008, 5020, 9008, 9308, 13208, 17008]) * PS
CASE_FB = np.array([1056, 4990, 9606, 12906, 13106]) * PS
CASE_UP = np.array([[1027, 1119], [5037, 5076], [9027, 9669], [13227, 13269], [17027, 17100]]) * PS
CASE_DN = np.array([[1077, 1117], [5005, 5080], [9627, 9667], [12927, 13267]]) * PS


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: * measure case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + table.tobytes())


# MODULATOR DITHER

def modulator(word, count, bits=20):
    full = 1 << bits
    first = second = 0
    output = []
    for _ in range(count):
        bit = 1 if second >= 0 else 0
        output.append(bit)
        first += word - bit * full
        second += first - bit * full
    return np.array(output)


def dither(count):
    # The loop holds the mean phase error at its offset, so the record's own mean is removed.
    phase = np.cumsum(modulator(1 << 19, count) - 0.5) * VCO_PERIOD
    return phase - phase.mean()


STEP = 0.5e-9
DECAY = 40e-9
OFFSET = 10e-12
COUNT = 150
FIRST_EDGE = 1e-9
RUN_END = 600e-9


def step_record():
    cycle = np.arange(COUNT)
    t = FIRST_EDGE + REF_PERIOD * cycle
    error = STEP * np.exp(-cycle * REF_PERIOD / DECAY) + OFFSET + dither(COUNT)
    return t, error


def explicit_means(values, window, lead):
    return {k: sum(values[k - lead:k - lead + window]) / window
            for k in range(lead, len(values) - window + lead + 1)}


def step_mean(k, window, lead):
    ratio = math.exp(-REF_PERIOD / DECAY)
    return STEP / window * ratio ** (k - lead) * (1 - ratio ** window) / (1 - ratio)


def expected_settle(window, tolerance, lead=None):
    lead = window // 2 if lead is None else lead
    inside = {k: abs(step_mean(k, window, lead) + OFFSET + mean) <= tolerance
              for k, mean in explicit_means(dither(COUNT), window, lead).items()}
    settled = None
    for k in sorted(inside, reverse=True):
        if not inside[k]:
            break
        settled = k
    assert settled is not None
    return settled


# CROSSINGS

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * PS
    voltage = np.array([0.0, 0.2, 0.6, 0.5, 0.1])
    assert measure.crossings(time, voltage, THRESHOLD) == pytest.approx([13.75 * PS], abs=EXACT)
    assert measure.crossings(time, voltage, THRESHOLD, rising=False) == pytest.approx(
        [33.75 * PS], abs=EXACT)


def test_crossings_sample_on_level():
    time = np.arange(9) * PS
    through = np.array([0.0, 0.1, THRESHOLD, 0.6, 0.7, 0.6, THRESHOLD, 0.1, 0.0])
    assert measure.crossings(time, through, THRESHOLD) == pytest.approx([2 * PS], abs=EXACT)
    assert measure.crossings(time, through, THRESHOLD, rising=False) == pytest.approx([6 * PS],
                                                                                      abs=EXACT)

    touch = np.array([0.0, 0.2, THRESHOLD, 0.2, 0.0, 0.5, THRESHOLD, 0.5, 0.7])
    assert measure.crossings(time, touch, THRESHOLD) == pytest.approx([4.7 * PS], abs=EXACT)
    assert measure.crossings(time, touch, THRESHOLD, rising=False).size == 0

    flat_up = np.array([0.0, THRESHOLD, THRESHOLD, THRESHOLD, 0.7, 0.7, 0.7, 0.7, 0.7])
    flat_down = VDD - flat_up
    assert measure.crossings(time, flat_up, THRESHOLD) == pytest.approx([PS], abs=EXACT)
    assert measure.crossings(time, flat_down, THRESHOLD, rising=False) == pytest.approx([PS],
                                                                                        abs=EXACT)


def test_high_intervals_open_ends():
    time = np.arange(6) * PS
    starts_high = np.array([0.7, 0.7, 0.0, 0.0, 0.7, 0.0])
    ends_high = np.array([0.0, 0.7, 0.0, 0.0, 0.0, 0.7])
    assert measure.high_intervals(time, starts_high, THRESHOLD) == pytest.approx(
        np.array([[0.0, 1.5], [3.5, 4.5]]) * PS, abs=EXACT)
    assert measure.high_intervals(time, ends_high, THRESHOLD) == pytest.approx(
        np.array([[0.5, 1.5], [4.5, 5.0]]) * PS, abs=EXACT)
    assert measure.high_intervals(time, np.zeros(6), THRESHOLD).shape == (0, 2)


# PHASE ERROR

def test_alternating_error_sign():
    errors = np.where(np.arange(40) % 2, -30 * PS, 30 * PS)
    ref, fb = cycles(errors)
    up, dn = pfd(ref, fb)

    t, error = measure.phase_errors(ref, fb, up, dn)
    assert t == pytest.approx(ref, abs=EXACT)
    assert error == pytest.approx(errors, abs=EXACT)
    assert np.all(error[1::2] < 0) and np.all(np.abs(error) < 100 * PS)
    assert measure.slips(ref, fb, up, dn).count == 0

    swapped_t, swapped_error = measure.phase_errors(fb, ref, dn, up)
    assert swapped_error == pytest.approx(-errors, abs=EXACT)
    assert swapped_t == pytest.approx(fb, abs=EXACT)


def test_pair_uses_setting_edges():
    errors = np.full(10, 20 * PS)
    errors[3] = 500 * PS
    errors[6] = -500 * PS
    ref, fb = cycles(errors)
    up, dn = pfd(ref, fb)
    late_ref = np.sort(np.append(ref, ref[3] + 200 * PS))
    late_fb = np.sort(np.append(fb, fb[6] + 200 * PS))

    t, error = measure.phase_errors(late_ref, late_fb, up, dn)
    assert t == pytest.approx(ref, abs=EXACT)
    assert error == pytest.approx(errors, abs=EXACT)


def test_zero_clock_to_q_pairs_and_does_not_slip():
    errors = np.where(np.arange(12) % 3, 25 * PS, -40 * PS)
    ref, fb = cycles(errors)
    up, dn = pfd(ref, fb, clock_to_q=0.0)

    t, error = measure.phase_errors(ref, fb, up, dn)
    assert error == pytest.approx(errors, abs=EXACT)
    assert measure.slips(ref, fb, up, dn).count == 0


def test_reset_without_edge_fails():
    ref, fb = cycles(np.full(4, 20 * PS))
    up, dn = pfd(ref, fb)
    with pytest.raises(measure.MeasurementError, match="no ref edge"):
        measure.phase_errors(ref[1:], fb, up, dn)
    with pytest.raises(measure.MeasurementError, match="no fb edge"):
        measure.phase_errors(ref, fb[1:], up, dn)


def test_pulse_over_two_others_fails():
    wide = np.array([[0.0, 1e-9]])
    narrow = np.array([[0.1e-9, 0.2e-9], [0.5e-9, 0.6e-9]])
    edges = np.array([-1e-9])
    with pytest.raises(measure.MeasurementError, match="up pulse"):
        measure.phase_errors(edges, edges, wide, narrow)
    with pytest.raises(measure.MeasurementError, match="dn pulse"):
        measure.phase_errors(edges, edges, narrow, wide)


# SLIPS

def test_one_extra_ref_edge_is_one_slip():
    errors = np.full(10, 20 * PS)
    errors[3] = 500 * PS
    ref, fb = cycles(errors)
    up, dn = pfd(ref, fb)
    extra = ref[3] + 200 * PS

    count, times = measure.slips(np.sort(np.append(ref, extra)), fb, up, dn)
    assert count == 1
    assert times == pytest.approx([extra], abs=EXACT)


def test_one_extra_fb_edge_is_one_slip():
    errors = np.full(10, 20 * PS)
    errors[6] = -500 * PS
    ref, fb = cycles(errors)
    up, dn = pfd(ref, fb)
    extra = fb[6] + 200 * PS

    count, times = measure.slips(ref, np.sort(np.append(fb, extra)), up, dn)
    assert count == 1
    assert times == pytest.approx([extra], abs=EXACT)


def test_slips_in_both_inputs_in_order():
    errors = np.full(10, 20 * PS)
    errors[3] = -500 * PS
    errors[6] = 500 * PS
    ref, fb = cycles(errors)
    up, dn = pfd(ref, fb)
    fb_extra = fb[3] + 100 * PS
    ref_extra = ref[6] + 300 * PS

    result = measure.slips(np.sort(np.append(ref, ref_extra)), np.sort(np.append(fb, fb_extra)),
                           up, dn)
    assert result.count == 2
    assert result.times == pytest.approx([fb_extra, ref_extra], abs=EXACT)


def test_slip_window_excludes_pulse_ends():
    ref, fb = cycles(np.array([300 * PS]))
    up, dn = pfd(ref, fb)
    rise, fall = up[0]
    for extra, expected in ((rise, 0), (rise + PS, 1), (fall - PS, 1), (fall, 0)):
        assert measure.slips(np.append(ref, extra), fb, up, dn).count == expected


# SAMPLED WAVEFORMS END TO END

@pytest.mark.parametrize("grid", [uniform_grid, irregular_grid])
def test_waveforms_end_to_end(grid):
    run = case_run(grid())

    edges = measure.loop_edges(run, THRESHOLD, **CASE_NAMES)
    assert edges.ref == pytest.approx(CASE_REF, abs=EXACT)
    assert edges.fb == pytest.approx(CASE_FB, abs=EXACT)
    assert edges.up == pytest.approx(CASE_UP, abs=EXACT)
    assert edges.dn == pytest.approx(CASE_DN, abs=EXACT)
    assert edges.run_end == pytest.approx(17100 * PS, abs=EXACT)

    result = measure.measure_loop(run, THRESHOLD, **CASE_NAMES)
    assert result.t == pytest.approx(CASE_T, abs=EXACT)
    assert result.error == pytest.approx(CASE_ERROR, abs=EXACT)
    assert result.slips == 2
    assert result.slip_times == pytest.approx(CASE_SLIPS, abs=EXACT)
    assert result.run_end == pytest.approx(17100 * PS, abs=EXACT)


def test_waveforms_through_raw_file(tmp_path):
    run = case_run(uniform_grid())
    write_raw(tmp_path / "case.raw", run)

    result = measure.measure_loop(ngspice.read_raw(tmp_path / "case.raw"), THRESHOLD, **CASE_NAMES)
    assert result.error == pytest.approx(CASE_ERROR, abs=EXACT)
    assert result.slips == 2


def test_pulses_high_at_start():
    run = case_run(uniform_grid())
    falls = [{"signal": "up", "start_ps": "40", "ramp_ps": "10", "edge": "fall"},
             {"signal": "dn", "start_ps": "42", "ramp_ps": "10", "edge": "fall"}]
    opened = case_run(uniform_grid(), initial={"up": VDD, "dn": VDD}, extra=falls)
    assert measure.high_intervals(opened["time"], opened[CASE_NAMES["up"]], THRESHOLD)[0] == \
        pytest.approx([0.0, 45 * PS], abs=EXACT)
    with pytest.raises(measure.MeasurementError, match="no ref edge"):
        measure.measure_loop(opened, THRESHOLD, **CASE_NAMES)

    dropped = measure.measure_loop(opened, THRESHOLD, drop_start_pulses=True, **CASE_NAMES)
    plain = measure.measure_loop(run, THRESHOLD, **CASE_NAMES)
    assert dropped.error == pytest.approx(plain.error, abs=EXACT)
    assert dropped.slips == plain.slips


# CENTRED MEAN

def test_centred_mean_alignment():
    count = 200
    linear, cycles_linear = measure.centred_mean(np.arange(count, dtype=float))
    assert list(cycles_linear) == list(range(32, count - 31))
    assert linear == pytest.approx(cycles_linear - 0.5, abs=1e-9)

    for window in (64, 32):
        square, index = measure.centred_mean(np.arange(count, dtype=float) ** 2, window)
        assert square == pytest.approx(index ** 2 - index + (window ** 2 / 2 + 1) / 6, abs=1e-6)
        assert index[0] == window // 2 and index[-1] == count - window // 2


def test_centred_mean_short_record():
    means, index = measure.centred_mean(np.ones(63))
    assert means.size == 0 and index.size == 0
    means, index = measure.centred_mean(np.ones(64))
    assert list(index) == [32] and means == pytest.approx([1.0])


# SETTLING

def test_dither_is_the_quantization():
    bits = modulator(1 << 19, COUNT)
    assert bits.mean() == pytest.approx(0.5, abs=0.01)
    assert np.std(dither(COUNT)) == pytest.approx(93 * PS, abs=3 * PS)
    steady = list(explicit_means(dither(COUNT), 64, 32).values())[8:]
    assert np.ptp(steady) < EXACT


def test_step_settles_at_known_cycle():
    t, error = step_record()

    # closed form with the steady dither mean
    ratio = math.exp(-REF_PERIOD / DECAY)
    dither_mean = explicit_means(dither(COUNT), 64, 32)[COUNT - 32]
    steps = math.log((25 * PS - OFFSET - dither_mean) / step_mean(32, 64, 32)) / math.log(ratio)
    assert 0.1 < steps % 1 < 0.9
    closed = 32 + math.ceil(steps)
    assert closed == expected_settle(64, 25 * PS) == 49

    result = measure.settle(t, error, RUN_END)
    assert result.index == 49
    assert result.time == pytest.approx(FIRST_EDGE + 49 * REF_PERIOD, abs=EXACT)

    for window, tolerance, lead in ((32, 25 * PS, None), (128, 25 * PS, None),
                                    (64, 12.5 * PS, None), (64, 50 * PS, None),
                                    (64, 25 * PS, 0), (64, 25 * PS, 31)):
        assert expected_settle(window, tolerance, lead) != 49


@pytest.mark.parametrize("window, tolerance", [(32, 25 * PS), (128, 25 * PS), (64, 12.5 * PS),
                                               (64, 50 * PS)])
def test_step_settles_with_other_window_and_tolerance(window, tolerance):
    t, error = step_record()
    result = measure.settle(t, error, RUN_END, tolerance=tolerance, window=window)
    assert result.index == expected_settle(window, tolerance)


def test_step_through_pfd_edges():
    t, error = step_record()
    fb = t + error
    up, dn = pfd(t, fb)

    measured_t, measured_error = measure.phase_errors(t, fb, up, dn)
    assert measure.slips(t, fb, up, dn).count == 0
    assert measure.settle(measured_t, measured_error, RUN_END).index == 49

    swapped_t, swapped_error = measure.phase_errors(fb, t, dn, up)
    assert swapped_error == pytest.approx(-error, abs=EXACT)
    swapped = measure.settle(swapped_t, swapped_error, RUN_END)
    assert swapped.time == pytest.approx(t[49] + error[49], abs=EXACT)


def test_short_tail_is_not_settled():
    t, error = step_record()
    with pytest.raises(measure.NotSettled, match="short of"):
        measure.settle(t[:90], error[:90], t[89] + 3e-9)
    assert measure.settle(t[:101], error[:101], t[100] + 3e-9).index == 49
    with pytest.raises(measure.NotSettled, match="short of"):
        measure.settle(t, error, RUN_END, tail=404e-9)


def test_never_settles():
    t, error = step_record()
    with pytest.raises(measure.NotSettled, match="never settles"):
        measure.settle(t, error + 20 * PS, RUN_END)
    late = error.copy()
    late[-10:] += 300 * PS
    with pytest.raises(measure.NotSettled, match="never settles"):
        measure.settle(t, late, RUN_END)
    with pytest.raises(measure.NotSettled):
        measure.settle(t[:63], error[:63], RUN_END)


@pytest.mark.parametrize("first, second", [(1, 1), (1, -1), (-1, 1), (-1, -1)])
def test_settle_takes_the_last_entry(first, second):
    count = 250
    error = np.zeros(count)
    error[0:10] = first * 300 * PS
    error[100:110] = second * 300 * PS
    t = REF_PERIOD * np.arange(count)
    result = measure.settle(t, error, 1e-6)
    assert result.index == 137
    assert result.time == pytest.approx(137 * REF_PERIOD, abs=EXACT)


def test_error_classes():
    assert issubclass(measure.MeasurementError, ValueError)
    assert issubclass(measure.NotSettled, measure.MeasurementError)


# BAD INPUT

TIME = np.array([0.0, 1.0, 2.0, 3.0]) * PS
VOLTAGE = np.array([0.0, 0.7, 0.7, 0.0])
REF, FB = cycles(np.full(4, 20 * PS))
UP, DN = pfd(REF, FB)
STEP_T, STEP_ERROR = step_record()


def without(name):
    run = case_run(uniform_grid())
    del run[CASE_NAMES[name]]
    return run


def altered(name, change):
    run = case_run(uniform_grid())
    run[CASE_NAMES[name]] = change(run[CASE_NAMES[name]])
    return run


def with_nan(values, index=100):
    values = np.array(values, dtype=float)
    values[index] = np.nan
    return values


BAD = {
    "empty arrays": lambda: measure.crossings([], [], THRESHOLD),
    "one sample": lambda: measure.crossings([0.0], [0.0], THRESHOLD),
    "repeated time": lambda: measure.crossings([0.0, 1e-12, 1e-12, 2e-12], VOLTAGE, THRESHOLD),
    "decreasing time": lambda: measure.crossings(TIME[::-1], VOLTAGE, THRESHOLD),
    "nan time": lambda: measure.crossings([0.0, np.nan, 2e-12, 3e-12], VOLTAGE, THRESHOLD),
    "nan voltage": lambda: measure.crossings(TIME, [0.0, np.nan, 0.7, 0.0], THRESHOLD),
    "infinite voltage": lambda: measure.crossings(TIME, [0.0, np.inf, 0.7, 0.0], THRESHOLD),
    "mismatched lengths": lambda: measure.crossings(TIME, VOLTAGE[:3], THRESHOLD),
    "two-dimensional": lambda: measure.crossings(TIME.reshape(2, 2), VOLTAGE.reshape(2, 2),
                                                 THRESHOLD),
    "text": lambda: measure.crossings(["a", "b"], [0.0, 0.7], THRESHOLD),
    "nan level": lambda: measure.crossings(TIME, VOLTAGE, np.nan),
    "empty pulse waveform": lambda: measure.high_intervals([], [], THRESHOLD),
    "nan pulse waveform": lambda: measure.high_intervals(TIME, [0.0, np.nan, 0.7, 0.0], THRESHOLD),
    "unsorted edges": lambda: measure.phase_errors(REF[::-1], FB, UP, DN),
    "nan edge": lambda: measure.phase_errors(np.append(REF, np.nan), FB, UP, DN),
    "reversed pulse": lambda: measure.phase_errors(REF, FB, UP[:, ::-1], DN),
    "overlapping pulses": lambda: measure.slips(REF, FB, [[0.0, 2e-9], [1e-9, 3e-9]], DN),
    "three columns": lambda: measure.slips(REF, FB, np.ones((3, 3)), DN),
    "window zero": lambda: measure.centred_mean(STEP_ERROR, 0),
    "window fraction": lambda: measure.centred_mean(STEP_ERROR, 64.5),
    "window text": lambda: measure.centred_mean(STEP_ERROR, "64"),
    "window bool": lambda: measure.centred_mean(STEP_ERROR, True),
    "nan error": lambda: measure.centred_mean(np.append(STEP_ERROR, np.nan)),
    "settle empty": lambda: measure.settle([], [], RUN_END),
    "settle mismatched": lambda: measure.settle(STEP_T, STEP_ERROR[:-1], RUN_END),
    "settle repeated t": lambda: measure.settle(np.append(STEP_T[1:], STEP_T[-1]), STEP_ERROR,
                                                RUN_END),
    "settle nan error": lambda: measure.settle(STEP_T, with_nan(STEP_ERROR), RUN_END),
    "settle early end": lambda: measure.settle(STEP_T, STEP_ERROR, STEP_T[-1] - 1e-9),
    "settle nan end": lambda: measure.settle(STEP_T, STEP_ERROR, np.nan),
    "settle zero tolerance": lambda: measure.settle(STEP_T, STEP_ERROR, RUN_END, tolerance=0.0),
    "settle negative tail": lambda: measure.settle(STEP_T, STEP_ERROR, RUN_END, tail=-1e-9),
    "run not a mapping": lambda: measure.measure_loop([1.0, 2.0], THRESHOLD, **CASE_NAMES),
    "run missing dn": lambda: measure.measure_loop(without("dn"), THRESHOLD, **CASE_NAMES),
    "run missing ref": lambda: measure.measure_loop(without("ref"), THRESHOLD, **CASE_NAMES),
    "run default names": lambda: measure.measure_loop(case_run(uniform_grid()), THRESHOLD),
    "run short vector": lambda: measure.measure_loop(altered("fb", lambda v: v[:-1]), THRESHOLD,
                                                     **CASE_NAMES),
    "run nan": lambda: measure.measure_loop(altered("up", with_nan), THRESHOLD, **CASE_NAMES),
    "run flat ref": lambda: measure.measure_loop(altered("ref", np.zeros_like), THRESHOLD,
                                                 **CASE_NAMES),
    "run no reset": lambda: measure.measure_loop(altered("dn", np.zeros_like), THRESHOLD,
                                                 **CASE_NAMES),
    "run nan threshold": lambda: measure.measure_loop(case_run(uniform_grid()), np.nan,
                                                      **CASE_NAMES),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_fails(case):
    with pytest.raises(measure.MeasurementError):
        BAD[case]()
