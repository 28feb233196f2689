import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from model import rtl  # noqa: E402
from model.fits import Fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLANTED = ROOT / "tests" / "logic" / "planted_x.sv"
PLANTED_RESET = ROOT / "tests" / "logic" / "planted_reset.sv"


# RESET TEST

def test_reset_bench_finds_no_unknown_or_wrong_bit(tmp_path):
    assert logic.run_reset(tmp_path) == {"unknown": [], "wrong": []}
    log = (tmp_path / "reset.log").read_text()
    assert "reset_wrong = 0" in log


def test_reset_bench_sees_the_planted_x(tmp_path):
    assert logic.run_reset(tmp_path, top="sscg_ctrl_planted", extra=[PLANTED]) == \
        {"unknown": ["mod"], "wrong": []}


def test_reset_bench_sees_the_planted_reset_value(tmp_path):
    assert logic.run_reset(tmp_path, top="sscg_ctrl_planted_reset", extra=[PLANTED_RESET]) == \
        {"unknown": [], "wrong": ["lol"]}


def test_parse_reset_known_answer():
    text = (CASES / "reset_bench_planted.txt").read_text()
    assert logic.parse_reset(text) == {"unknown": ["mod", "band[2]"], "wrong": ["lol", "icp[0]"]}


@pytest.mark.parametrize("text", [
    "",
    "unknown mod at 2000\n",
    "reset_unknowns = 0\n",
    "reset_wrong = 0\n",
    "reset_unknowns = 0\nreset_unknowns = 0\nreset_wrong = 0\n",
    "unknown mod at 2000\nreset_unknowns = 0\nreset_wrong = 0\n",
    "wrong lol at 2000\nreset_unknowns = 0\nreset_wrong = 0\n",
    "wrong lol at 2000\nreset_unknowns = 1\nreset_wrong = 0\n",
    "unknown mod at 2000\nunknown mod at 3000\nreset_unknowns = 2\nreset_wrong = 0\n",
    "unknown mod\nreset_unknowns = 1\nreset_wrong = 0\n",
    "wrong lol\nreset_unknowns = 0\nreset_wrong = 1\n",
    "reset_unknowns = x\nreset_wrong = 0\n",
])
def test_parse_reset_rejects_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# COCOTB RESULTS

def test_results_known_answer():
    outcome = rtl.read_results(CASES / "cocotb_results.xml")
    assert outcome == {"cold_start_nint_15": True, "range_miss_slow": False,
                       "no_fb_from_reset": False, "refused_nint_13": False}


def test_results_missing_garbled_or_empty_fail(tmp_path):
    with pytest.raises(rtl.HarnessError):
        rtl.read_results(tmp_path / "none.xml")
    with pytest.raises(rtl.HarnessError):
        rtl.read_results(CASES / "cocotb_results_garbled.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(rtl.HarnessError):
        rtl.read_results(empty)


# HARNESS PIECES

def test_fraction_code_and_control_word():
    assert rtl.fraction_code(0.5) == 1 << 19
    assert rtl.fraction_code(0) == 0
    for bad in (1.0, -0.1, "0.5", True, None):
        with pytest.raises(ValueError):
            rtl.fraction_code(bad)
    assert rtl.control_word() == rtl.ENABLE
    assert rtl.control_word(True, True, True, True) == 0b1111
    assert rtl.control_word(False, spread=True) == rtl.SPREAD


def test_span_counts_from_first_to_last_change():
    assert rtl._span([5, 5, 6, 7, 7, 8, 8]) == 4
    assert rtl._span([8, 8, 7, 7, 6, 6]) == 3
    assert rtl._span([3, 3, 3]) == 0


def test_cold_start_divides_by_the_channel(tmp_path):
    # A wrong nsel or a dropped mod bit moves the locked ring by 3 to 6 %.
    fit = Fit.from_json(CASES / "fit_tt.json")
    result = rtl.cold_start(fit, tmp_path, 15, frac=0.5)
    assert not result["cal_fail"] and result["lock_asserted_s"] is not None
    assert result["ring_hz"] == pytest.approx(15.5 * fit.f_ref, rel=5e-3)
    assert result["slips"] == 0
    assert 0 < result["settle_time_s"] <= result["lock_time_s"] < 20e-6
    assert np.isfinite(result["cpu_s"])


# CANCEL SETTLING

def approach(start, value, tau, noise=0.0, length=20e-6, step=8e-9, seed=1):
    times = np.arange(0, length, step)
    gains = value + (start - value) * np.exp(-times / tau)
    return times, gains + np.random.default_rng(seed).normal(0, noise, times.size)


def test_gain_settling_known_answer():
    # From 300 to 230 with a 1 us time constant, 5 % of 230 is reached at ln(70 / 11.5) us.
    times, gains = approach(300, 230, 1e-6)
    value, settled = rtl.gain_settling(times, gains, 0.0, 4e-6, 0.05)
    assert value == pytest.approx(230, abs=0.01)
    assert settled == pytest.approx(1e-6 * np.log(70 / 11.5), abs=10e-9)
    # From below, and a start later than the first sample
    times, gains = approach(150, 230, 2e-6)
    value, settled = rtl.gain_settling(times, gains, 1e-6, 4e-6, 0.05, value=230)
    assert settled == pytest.approx(2e-6 * np.log(80 / 11.5) - 1e-6, abs=10e-9)


def test_gain_settling_holds_to_the_end_or_gives_none():
    times, gains = approach(256, 256, 1e-6)
    assert rtl.gain_settling(times, gains, 0.0, 4e-6, 0.05) == (256.0, 0.0)
    # A gain still 10 % off in the hold window has not settled against the given value.
    times, gains = approach(400, 253, 8e-6)
    assert rtl.gain_settling(times, gains, 0.0, 4e-6, 0.05, value=230)[1] is None
    # One excursion near the end moves the settling time to it.
    times, gains = approach(230, 230, 1e-6)
    gains[np.searchsorted(times, 12e-6)] = 250
    assert rtl.gain_settling(times, gains, 0.0, 4e-6, 0.05)[1] == pytest.approx(12e-6 + 8e-9)
    gains[np.searchsorted(times, 18e-6)] = 210
    assert rtl.gain_settling(times, gains, 0.0, 4e-6, 0.05)[1] is None


@pytest.mark.parametrize("times, gains", [
    ([], []),
    ([0.0, 1e-6], [256.0]),
    ([0.0, 1e-6, 1e-6], [256.0, 256.0, 256.0]),
    ([0.0, 1e-6, float("nan")], [256.0, 256.0, 256.0]),
    (np.arange(0, 5e-6, 1e-8), np.full(500, 256.0)),
])
def test_gain_settling_rejects_garbled_or_short_input(times, gains):
    with pytest.raises(rtl.HarnessError):
        rtl.gain_settling(times, gains, 0.0, 4e-6, 0.05)


def test_read_figures_known_answer_and_garbled(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"cancel_settle_us": 6.4, "cancel_settle_reset_us": 1.7, '
                    '"cancel_settle_low_us": 4.0, "cancel_settle_high_us": 6.4, '
                    '"cancel_gain": 0.9}')
    assert logic.read_figures(path)["cancel_settle_us"] == 6.4
    path.write_text('{"cancel_settle_reset_us": 1.7, "cancel_settle_low_us": null, '
                    '"cancel_settle_high_us": 6.4, "cancel_gain": 0.9}')
    figures = logic.read_figures(path)
    assert figures["cancel_settle_us"] is None and figures["cancel_settle_low_us"] is None
    for text in ("", "{", '{"cancel_settle_us": 1.0}',
                 '{"cancel_settle_reset_us": -1, "cancel_settle_low_us": 1, '
                 '"cancel_settle_high_us": 1, "cancel_gain": 0.9}',
                 '{"cancel_settle_reset_us": "1", "cancel_settle_low_us": 1, '
                 '"cancel_settle_high_us": 1, "cancel_gain": 0.9}'):
        path.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.read_figures(path)
    with pytest.raises(logic.BenchError):
        logic.read_figures(tmp_path / "none.json")
    # A settling check that stopped early, as under a planted fault, leaves every figure out.
    assert logic.read_figures(tmp_path / "none.json", settled=False) == \
        dict.fromkeys(logic.SETTLE_FIGURES)


def test_shaping_errors_known_answer():
    class Bench:
        on_ref = []

    watch = rtl.CancelWatch(Bench())
    # A code of 10 sunk (-10) for s~ = 0.5 at gain 1.25 (10 LSB) is exact; -9 at s~ = -0.5 is
    # one LSB over, and a code of the wrong sign is 20 LSBs off.
    watch.sums = [512, -512, 512, 0]
    watch.gains_used = [320, 320, 320, 320]
    watch.codes = [0, -10, 9, 10]
    assert watch.shaping_errors() == pytest.approx([0.0, 1.0, -20.0])


# GAIN TRIM

def test_trim_arithmetic_known_answers():
    # 65280 / (72 * 15) = 60.4, so code 20; the placeholder gives t = 0.85 at D N = 960.
    assert rtl.trim_arithmetic(600, 672, 15, 65280) == (20, False, 72)
    assert rtl.trim_arithmetic(0, 64, 15, 65280) == (28, False, 64)
    # Half rounds up: 81 / 2 = 40.5 gives 41, code 1, where rounding to even would give 0.
    assert rtl.trim_arithmetic(0, 2, 1, 81) == (1, False, 2)
    assert rtl.trim_arithmetic(0, 2, 1, 80) == (0, False, 2)
    # Clamps at both ends, and a count that falls or stands still takes the top code.
    assert rtl.trim_arithmetic(600, 800, 18, 65280) == (0, True, 200)
    assert rtl.trim_arithmetic(600, 610, 14, 65280) == (127, True, 10)
    assert rtl.trim_arithmetic(640, 600, 15, 65280) == (127, True, -40)
    assert rtl.trim_arithmetic(640, 640, 15, 65280) == (127, True, 0)
    for bad in ((-1, 600, 15, 65280), (600, 640.0, 15, 65280), (600, 640, True, 65280)):
        with pytest.raises(ValueError):
            rtl.trim_arithmetic(*bad)


def test_rtl_trim_matches_the_arithmetic(tmp_path):
    generator = np.random.default_rng(7)
    cases = [(600, 672, 15, "integer"), (640, 600, 15, "spread"), (640, 640, 16, "fixed"),
             (100, 4095, 18, "pair"), (4095, 0, 14, 0), (600, 601, 17, 1), (600, 610, 14, 2)]
    for _ in range(200):
        low = int(generator.integers(400, 900))
        cases.append((low, low + int(generator.integers(-20, 250)), int(generator.integers(14, 19)),
                      int(generator.integers(0, 4))))
    results, constants = rtl.trim_codes(cases, tmp_path)
    # The model bench's constants: a count of 50 to 110 at nint 14 to 18 stays inside the trim's
    # reach.
    for constant in constants.values():
        assert 0 < constant < 1 << 17
        assert not rtl.trim_arithmetic(0, 110, 18, constant)[1]
        assert not rtl.trim_arithmetic(0, 50, 14, constant)[1]
    for case, (code, limit, difference) in zip(cases, results):
        kind = rtl.KINDS[case[3]] if isinstance(case[3], int) else case[3]
        expected = rtl.trim_arithmetic(*case[:3], constants[kind])
        assert (code, limit) == expected[:2], case
        assert difference == min(max(expected[2], -512), 511), case
    assert rtl.trim_code(600, 672, 15, "integer", tmp_path) == rtl.trim_arithmetic(
        600, 672, 15, constants["integer"])


def test_trim_bench_rejects_bad_cases_and_garbled_output(tmp_path):
    for bad in ([], [(600, 4096, 15, 0)], [(600, 640, 15, 4)], [(600, 640, 32, "integer")]):
        with pytest.raises((rtl.HarnessError, ValueError)):
            rtl.trim_codes(bad, tmp_path)
    good = "constants 1 2 3 4\ntrim 20 0 72 19\n"
    assert rtl.parse_trim(good, 1) == ([(20, False, 72)], dict(zip(rtl.KINDS, (1, 2, 3, 4))))
    for text in ("", "trim 20 0 72 19\n", good + good, good + "trim 20 0 72 19\n",
                 "constants 1 2 3 4\ntrim 20 0 x 19\n", "constants 1 2 3 4\ntrim 128 0 72 19\n",
                 "constants 1 2 3\ntrim 20 0 72 19\n", "constants 1 2 3 4\ntrim 20 2 72 19\n"):
        with pytest.raises(rtl.HarnessError):
            rtl.parse_trim(text, 1)


def test_trim_register_and_kind_helpers():
    assert rtl.trim_word(100) == 0xE4 and rtl.trim_word(5, force=False) == 5
    for bad in (-1, 128, 2.0, True):
        with pytest.raises(ValueError):
            rtl.trim_word(bad)
    assert rtl.read_trim(0x28) == (40, False, 0)
    assert rtl.read_trim((72 << 16) | 0x80 | 100) == (100, True, 72)
    assert rtl.read_trim((0x3D8 << 16) | 127) == (127, False, -40)
    assert rtl.channel_kind() == "integer"
    assert rtl.channel_kind(1 << 19) == "fixed"
    assert rtl.channel_kind(1 << 19, spread=True) == "spread"
    assert rtl.channel_kind(1 << 19, spread=True, fractional=False, pair=True) == "pair"


def calibration_run(low=600, high=672, model_low=None, model_high=None, trim=20, limit=False,
                    difference=72, kind="integer"):
    return {"done": True, "no_edge": False, "nint": 15, "kind": kind, "trim": trim,
            "limit": limit, "difference": difference,
            "low": {"rtl": low, "model": low if model_low is None else model_low},
            "high": {"rtl": high, "model": high if model_high is None else model_high}}


def test_check_calibration_known_answers():
    constants = dict.fromkeys(rtl.KINDS, 65280)
    assert rtl.check_calibration(calibration_run(), constants) == []
    # A count one off in the RTL, a code off by one and a swapped pair of counts are caught.
    assert len(rtl.check_calibration(calibration_run(model_high=673), constants)) == 2
    assert len(rtl.check_calibration(calibration_run(trim=21), constants)) == 1
    swapped = calibration_run(low=672, high=600, trim=127, limit=True, difference=-72)
    assert rtl.check_calibration(swapped, constants) == []
    assert len(rtl.check_calibration(dict(swapped, trim=20, limit=False, difference=72),
                                     constants)) == 1
    assert rtl.check_calibration(calibration_run(), dict(constants, integer=70000)) != []
    assert rtl.check_calibration(dict(calibration_run(), no_edge=True), constants) != []
    assert rtl.check_calibration(dict(calibration_run(), low={"rtl": 600}), constants) != []
