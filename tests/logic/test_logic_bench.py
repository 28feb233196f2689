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
