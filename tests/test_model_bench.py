import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402
from model.fits import Fit, FitError  # noqa: E402


def test_single_pole_of_a_known_node():
    frequency = np.geomspace(1e3, 1e9, 19)
    tau = 8e-6
    impedance = 2e6 / (1 + 2j * math.pi * frequency * tau)
    assert pll_model.single_pole(frequency, impedance) == pytest.approx(tau, rel=1e-6)
    assert pll_model.single_pole(frequency, impedance * 3) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(pll_model.BenchError):
        pll_model.single_pole(frequency, np.full(frequency.size, 2e6))


def test_printed_scalar_is_read_once_or_fails():
    log = "Doing analysis\ni(viu) = 2.488536e-06\nv(vmid) = 3.499536e-01\n"
    assert pll_model.printed(log, "i(viu)") == pytest.approx(2.488536e-06)
    assert pll_model.printed(log, "v(vmid)") == pytest.approx(0.3499536)
    with pytest.raises(pll_model.BenchError):
        pll_model.printed(log, "v(out)")
    with pytest.raises(pll_model.BenchError):
        pll_model.printed(log + log, "i(viu)")


def test_vctrl_of_a_band_inside_its_window_or_none():
    fit = Fit.synthetic(fastest_hz=5.0e9, step=0.06, span=0.13)
    hz = fit.frequency(3, 0.41)
    assert pll_model.solve_vctrl(fit, 3, hz) == pytest.approx(0.41, abs=1e-4)
    assert pll_model.solve_vctrl(fit, 3, fit.frequency(3, 0.2) * 0.99) is None


def test_bias_cycle_of_a_three_stage_ring():
    period = 250e-12
    time = np.arange(0, 3e-9, 1e-12)

    def node(lag):
        return 0.35 + 0.35 * np.sin(2 * math.pi * (time / period - lag))
    wave = {"v(xvco.n1)": node(0.0), "v(xvco.n2)": node(2 / 3), "v(xvco.n3)": node(1 / 3)}
    cycle = pll_model.bias_cycle(time, wave, 0.5e-9, 2.9e-9)
    assert cycle["period"] == pytest.approx(period, rel=1e-4)
    assert cycle["lags"]["n2"] == pytest.approx(2 / 3, abs=1e-3)
    assert cycle["levels"]["n1"][0] == pytest.approx(0.35, abs=2e-3)
    quarter = pll_model.BIAS_POINTS // 4
    assert cycle["levels"]["n1"][quarter] > 0.6
    swapped = dict(wave, **{"v(xvco.n2)": node(1 / 3), "v(xvco.n3)": node(2 / 3)})
    with pytest.raises(pll_model.BenchError):
        pll_model.bias_cycle(time, swapped, 0.5e-9, 2.9e-9)


def test_midway_scaling_puts_the_target_between_two_centres():
    fit = Fit.synthetic(fastest_hz=5.0e9, step=0.06, span=0.13)
    target = 3.8625e9
    scaled = pll_model.midway(fit, target)
    centres = sorted(scaled.frequency(band, scaled.vmid) for band in range(16))
    upper = min(c for c in centres if c >= target)
    lower = max(c for c in centres if c < target)
    assert (upper + lower) / 2 == pytest.approx(target, rel=1e-9)


def test_steps_hold_each_value_until_the_next_start():
    pairs = pll_model.stepped([0.2, 0.2, 0.5], [0.0, 1e-9, 2e-9], edge=40e-12)
    assert pairs == [(0.0, 0.2), (2e-9 - 40e-12, 0.2), (2e-9, 0.5)]
    assert pll_model.pwl(pairs).startswith("PWL(0 0.2 1.96e-09 0.2")


def test_segments_settle_longer_after_a_step_of_vctrl_down():
    points = [(0, 0.35), (1, 0.35), (1, 0.5), (1, 0.2), (2, 0.2)]
    fast = 5e9
    segments, windows, stop = pll_model.segments_from(points, [fast] * len(points))
    assert segments[0][0] == 0.0
    starts = [segment[0] for segment in segments[1:]]
    opened = [window[0] for window in windows]
    settle = [opened[k] - start for k, start in enumerate([pll_model.START] + starts)]
    expected = [pll_model.SETTLE, pll_model.SETTLE, pll_model.SETTLE, pll_model.SETTLE_DOWN,
                pll_model.SETTLE]
    assert settle == pytest.approx(expected, abs=1e-15)
    assert pll_model.SETTLE_DOWN > 2 * pll_model.SETTLE
    for (start, end), following in zip(windows, starts + [stop]):
        assert end == pytest.approx(following - pll_model.EDGE - pll_model.QUIET, abs=1e-15)
        assert end - start == pytest.approx(pll_model.WINDOW_PERIODS / fast)


def test_segments_of_a_slow_ring_follow_its_periods():
    points = [(15, 0.35), (15, 0.5), (15, 0.2)]
    slow = 1.6e9
    segments, windows, _ = pll_model.segments_from(points, [slow] * len(points))
    starts = [pll_model.START] + [segment[0] for segment in segments[1:]]
    settle = [window[0] - start for window, start in zip(windows, starts)]
    assert settle == pytest.approx([pll_model.SETTLE_PERIODS / slow, pll_model.SETTLE_PERIODS / slow,
                                    pll_model.SETTLE_DOWN_PERIODS / slow], abs=1e-15)
    assert settle[0] > pll_model.SETTLE and settle[2] > pll_model.SETTLE_DOWN
    assert [end - start for start, end in windows] == pytest.approx(
        [pll_model.WINDOW_PERIODS / slow] * 3)
    # no expected frequency means the slowest ring the bench is laid out for
    _, default, _ = pll_model.segments_from(points)
    assert default[0][1] - default[0][0] == pytest.approx(
        pll_model.WINDOW_PERIODS / pll_model.SLOWEST_HZ)
    with pytest.raises(pll_model.BenchError):
        pll_model.segments_from(points, [slow] * 2)
    with pytest.raises(pll_model.BenchError):
        pll_model.segments_from(points, [slow, 0.0, slow])


def test_segments_take_their_own_start():
    points = [(5, 0.31), (5, 0.36)]
    _, default, _ = pll_model.segments_from(points, [3e9] * 2)
    segments, windows, _ = pll_model.segments_from(points, [3e9] * 2, start=1.2e-9)
    assert segments[0][0] == 0.0
    assert windows[0][0] == pytest.approx(1.2e-9 + pll_model.SETTLE, abs=1e-15)
    shift = pll_model.START - 1.2e-9
    assert [start for start, _ in windows] == pytest.approx(
        [start - shift for start, _ in default], abs=1e-15)


def test_fine_points_only_step_vctrl_up_and_visit_every_point_once():
    grid = np.linspace(0.2, 0.5, 5)
    picked = [3, 4, 6, 7]
    order = pll_model.fine_points(picked, grid, 2)
    assert sorted(order) == sorted((band, k) for band in picked for k in (0, 1, 3, 4))
    assert order[:4] == [(3, 0), (4, 0), (6, 0), (7, 0)]
    assert order[4:8] == [(7, 1), (6, 1), (4, 1), (3, 1)]
    voltages = [grid[k] for _, k in order]
    assert all(later >= earlier for earlier, later in zip(voltages, voltages[1:]))
    # the middle voltage is the first pass's own
    assert all(k != 2 for _, k in order)
    segments, windows, _ = pll_model.segments_from([(band, grid[k]) for band, k in order],
                                                   [3e9] * len(order))
    opened = [window[0] - start for window, start in
              zip(windows, [pll_model.START] + [segment[0] for segment in segments[1:]])]
    assert max(opened) == pytest.approx(pll_model.SETTLE, abs=1e-15)


def ring_waveforms(frequency, stop, step=4e-12):
    time = np.arange(0.0, stop, step)
    phase = frequency * time
    return time, [0.35 + 0.35 * np.sin(2 * math.pi * (phase - lag)) for lag in (0, 0, 2 / 3, 1 / 3)]


@pytest.mark.parametrize("frequency", [1.6e9, 2.1e9, 7.5e9])
def test_windows_of_the_slowest_and_fastest_rings_hold_their_periods(frequency):
    points = [(band, 0.35) for band in range(16)]
    # the first pass is laid out from the slowest band, here the ring itself
    segments, windows, stop = pll_model.segments_from(points, [frequency] * len(points))
    time, waves = ring_waveforms(frequency, stop)
    measured = pll_model.blocks.window_frequencies(time, waves, 0.35, windows)
    assert measured == pytest.approx([frequency] * len(points), rel=1e-4)
    # the windows of the fixed 0.8 ns segments held too few periods at 2.1 GHz
    short = [(start, start + 0.75e-9) for start, _ in windows]
    if frequency < 2.2e9:
        with pytest.raises(pll_model.MeasurementError):
            pll_model.blocks.window_frequencies(time, waves, 0.35, short)


def test_expected_frequency_is_a_lower_bound_below_vmid():
    assert pll_model.expected_hz(4e9, 0.6, 0.5, 0.35) == pytest.approx(4e9)
    low = pll_model.expected_hz(4e9, 0.6, 0.2, 0.35)
    assert low == pytest.approx(4e9 * (1 - pll_model.LOW_SIDE_MARGIN * 0.6 * 0.15))
    assert low < 4e9 * (1 - 0.6 * 0.15)
    assert pll_model.expected_hz(4e9, 10.0, 0.2, 0.35) == pytest.approx(2e9)
    with pytest.raises(pll_model.BenchError):
        pll_model.expected_hz(0.0, 0.6, 0.2, 0.35)


def start(lock_time, cal_fail=False):
    return {"lock_time_s": lock_time, "cal_fail": cal_fail, "state": "locked", "band": 8}


def test_lock_time_is_the_slowest_start_in_either_order():
    slow, fast = start(9.1e-6), start(7.3e-6)
    for order in ((slow, fast), (fast, slow)):
        value, reason = pll_model.lock_time_of(dict(zip(("a", "b"), order)))
        assert value == pytest.approx(9.1e-6)
        assert reason is None


def test_lock_time_is_withheld_when_a_start_fails_and_garbled_starts_raise():
    value, reason = pll_model.lock_time_of({"integer 14": start(None, cal_fail=True),
                                            "integer 15": start(7e-6)})
    assert value is None and "integer 14" in reason
    value, reason = pll_model.lock_time_of({"integer 15": start(7e-6, cal_fail=True)})
    assert value is None
    for garbled in ({}, {"x": {"band": 3}}, {"x": start(-1e-6)}, {"x": start(float("nan"))}):
        with pytest.raises(pll_model.BenchError):
            pll_model.lock_time_of(garbled)


def switch(on_off_slips=0, ramp_slips=0, **faults):
    on_off = {"locked": True, "slips": on_off_slips, "lost_lock": False, "new_searches": False}
    ramp = {"locked": True, "slips": ramp_slips, "lost_lock": faults.get("lost_lock", False),
            "new_searches": faults.get("new_searches", False),
            "legs": [{"arrived": True}, {"arrived": faults.get("arrived", True)}]}
    return {"spread_on_off": on_off, "integer_spread": ramp}


def test_mode_switch_slips_add_over_runs_and_legs():
    value, reason = pll_model.switch_slips_of({"15": switch(1, 2), "14": switch(0, 3)})
    assert (value, reason) == (6, None)
    assert pll_model.switch_slips_of({"15": switch(), "14": switch()}) == (0, None)


def test_mode_switch_is_withheld_when_a_switch_is_not_made_as_defined():
    for fault in ({"new_searches": True}, {"lost_lock": True}, {"arrived": False}):
        value, reason = pll_model.switch_slips_of({"15": switch(), "14": switch(**fault)})
        assert value is None and reason.startswith("14")
    unlocked = switch()
    unlocked["integer_spread"] = {"locked": False, "slips": None}
    value, reason = pll_model.switch_slips_of({"15": unlocked})
    assert value is None and "never locked" in reason


def test_spread_on_and_off_may_run_with_one_pair_only():
    without = switch(0, 4)
    without["spread_on_off"] = None
    for order in ((("15", switch(1, 2)), ("14", without)), (("14", without), ("15", switch(1, 2)))):
        assert pll_model.switch_slips_of(dict(order)) == (7, None)
    with pytest.raises(pll_model.BenchError):
        pll_model.switch_slips_of({"15": without, "14": dict(without)})
    dropped = switch()
    del dropped["spread_on_off"]
    with pytest.raises(pll_model.BenchError):
        pll_model.switch_slips_of({"15": switch(), "14": dropped})


def test_mode_switch_with_missing_parts_raises():
    no_ramp = switch()
    no_ramp["integer_spread"]["legs"] = []
    bad_count = switch()
    bad_count["spread_on_off"]["slips"] = None
    for garbled in ({}, {"15": {}}, {"15": {"spread_on_off": {"locked": True}}}, {"15": no_ramp},
                    {"15": bad_count}):
        with pytest.raises(pll_model.BenchError):
            pll_model.switch_slips_of(garbled)


def test_top_devices_are_the_largest_in_either_order():
    values = {"n.xvco.nhead3": 2e-12, "r.xvco.rpgate": 5e-12, "n.xvco.nn3": 1e-12}
    for order in (list(values.items()), list(reversed(values.items()))):
        ranked = pll_model.top_devices(dict(order), count=2)
        assert ranked == [("r.xvco.rpgate", 5e-12), ("n.xvco.nhead3", 2e-12)]
    with pytest.raises(pll_model.BenchError):
        pll_model.top_devices({"n.xvco.nn3": float("nan")})


def shared_tests(transfer_sign=1.0, impedance=2e5):
    points = pll_model.BIAS_POINTS
    sign = transfer_sign * np.where(np.arange(points) < points // 2, 1.0, -1.0)
    current = np.tile(sign[:, None] * 1e-3, (1, 4)).astype(complex)
    tests = {}
    for test, _, _ in pll_model.SHARED_NODES:
        tests[test] = {"current": current, **{f"node_{other}": np.full((points, 4), impedance + 0j)
                                              for other, _, _ in pll_model.SHARED_NODES}}
    return tests, sign


def test_a_device_seen_at_the_tuning_node_drives_the_stages_together():
    tests, sign = shared_tests()
    points = pll_model.BIAS_POINTS
    # 2e-6 V at a 2e5 ohm node is 1e-11 A into it, which gives 1e-14 A at n1.
    total = np.full((points, 4), 1e-14)
    at_node = {"bias": None, "ground": None, "tune": (np.full(4, 2e-6), np.zeros(4))}
    found, test = pll_model.shared_sign(total, at_node, tests)
    assert test == "tune"
    assert np.array_equal(found, sign)
    flipped, _ = pll_model.shared_sign(total, at_node, shared_tests(transfer_sign=-1.0)[0])
    assert np.array_equal(flipped, -sign)
    # Ten times less at the node explains a tenth of its current: a device of one stage.
    weak = {"tune": (np.full(4, 2e-7), np.zeros(4))}
    assert pll_model.shared_sign(total, weak, tests) == (None, None)
    assert pll_model.shared_sign(total, {}, tests) == (None, None)


def test_shared_sign_fails_on_garbled_input():
    tests, _ = shared_tests()
    points = pll_model.BIAS_POINTS
    total = np.full((points, 4), 1e-14)
    at_node = {"tune": (np.full(4, 2e-6), np.zeros(4))}
    with pytest.raises(pll_model.BenchError):
        pll_model.shared_sign(np.full(points, 1e-14), at_node, tests)
    with pytest.raises(pll_model.BenchError):
        pll_model.shared_sign(total, at_node, {"bias": tests["bias"]})
    dead = {test: dict(value, node_tune=np.zeros((points, 4))) for test, value in tests.items()}
    with pytest.raises(pll_model.BenchError):
        pll_model.shared_sign(total, at_node, dead)


def test_midway_beyond_the_bank_uses_its_end_bands():
    fit = Fit.synthetic(fastest_hz=5.0e9, step=0.06, span=0.13)
    centres = [fit.frequency(band, fit.vmid) for band in range(16)]
    for target, pair in ((centres[15] * 0.99, (14, 15)), (centres[0] * 1.01, (0, 1))):
        scaled = pll_model.midway(fit, target)
        low, high = (scaled.frequency(band, scaled.vmid) for band in pair)
        assert (low + high) / 2 == pytest.approx(target, rel=1e-9)


def test_vctrl_on_a_curve_whose_cubic_dips_at_the_flat_end():
    # ff_cold_rhigh bands 1 and 5: nearly flat from 0.2 to 0.28 V, so the cubic dips up to
    # 0.226 V at band 1 and 0.202 V at band 5
    vctrl = np.array([0.2, 0.28375, 0.3675, 0.45125, 0.535])
    fast = np.array([4.1973, 4.2365, 4.4793, 4.8476, 5.3058]) * 1e9
    slow = np.array([3.2691, 3.3348, 3.513, 3.7504, 4.0061]) * 1e9
    band_hz = np.array([fast * 1.06 ** (1 - band) if band < 5 else slow * 1.06 ** (5 - band)
                        for band in range(16)])
    fit = Fit(corner="ff_cold_rhigh", vdd=0.735, vctrl=vctrl, band_hz=band_hz, i_unit=2e-6,
              r1=7.56e3, c1=19.9e-12, c2=1.99e-12, reset_width=31e-12)
    assert fit.falling_below(5) is not None and fit.falling_below(5) < 0.21
    assert fit.falling_below(0) > 0.22
    v = pll_model.solve_vctrl(fit, 5, 3.5e9)
    assert v == pytest.approx(0.36, abs=0.01) and fit.kvco(5, v) > 0
    assert fit.frequency(5, v) == pytest.approx(3.5e9, rel=1e-6)
    # a frequency inside the dip crosses twice, one below the window's first point not at all
    dip = min(fit.frequency(0, u) for u in np.linspace(0.2, 0.25, 101))
    inside = (dip + fit.frequency(0, 0.2)) / 2
    assert pll_model.solve_vctrl(fit, 0, inside) is None
    assert pll_model.solve_vctrl(fit, 0, dip * 0.999) is None


def test_a_cubic_that_misses_its_points_is_refused():
    vctrl = np.linspace(0.2, 0.5, 5)
    row = np.array([3.0, 3.3, 3.0, 3.3, 3.0]) * 1e9
    with pytest.raises(FitError):
        Fit(corner="made-up", vdd=0.7, vctrl=vctrl, band_hz=np.tile(row, (16, 1)), i_unit=2e-6,
            r1=7e3, c1=20e-12, c2=2e-12, reset_width=30e-12)


class Captured(Exception):
    pass


def test_kick_pass_visits_channels_with_rising_vctrl_and_kicks_the_last(monkeypatch):
    plan = {"a": {"band": 7, "frequency": 3.5e9, "vctrl": 0.36},
            "b": {"band": 5, "frequency": 4.0e9, "vctrl": 0.33},
            "kicked": {"band": 5, "frequency": 3.875e9, "vctrl": 0.31},
            "c": {"band": 3, "frequency": 4.5e9, "vctrl": 0.35}}
    seen = {}

    def capture(corner, folder, ledger, part, segments, stop, step, kicks=(), netlist=None):
        seen.update(segments=segments, kicks=kicks, stop=stop)
        raise Captured

    monkeypatch.setattr(pll_model, "ring_deck", capture)
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(Captured):
        pll_model.kick_pass(corner, Path("unused"), pll_model.Ledger(), plan, list(plan), "kicked")
    segments = seen["segments"]
    assert [segment[1:] for segment in segments] == [(5, 0.33), (3, 0.35), (7, 0.36), (5, 0.31)]
    # the kicks follow the kicked channel's own window, with no segment of their own
    period = 1 / 3.875e9
    last_window_end = segments[-1][0] + pll_model.settling(0.36, 0.31, 3.875e9) + 3.5 * period
    assert seen["kicks"][0] == pytest.approx(last_window_end + pll_model.KICK_SPACING * period)
    assert len(seen["kicks"]) == pll_model.KICKS


def test_kick_pass_steps_into_a_kicked_channel_it_did_not_visit(monkeypatch):
    plan = {"a": {"band": 7, "frequency": 3.5e9, "vctrl": 0.36},
            "kicked": {"band": 5, "frequency": 3.875e9, "vctrl": 0.31}}
    seen = {}

    def capture(corner, folder, ledger, part, segments, stop, step, kicks=(), netlist=None):
        seen.update(segments=segments, kicks=kicks)
        raise Captured

    monkeypatch.setattr(pll_model, "ring_deck", capture)
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(Captured):
        pll_model.kick_pass(corner, Path("unused"), pll_model.Ledger(), plan, ["a"], "kicked")
    segments = seen["segments"]
    assert [segment[1:] for segment in segments] == [(7, 0.36), (5, 0.31)]
    first_slot = segments[-1][0] + max(pll_model.ISF_SETTLE, pll_model.SETTLE_DOWN)
    assert seen["kicks"][0] == pytest.approx(first_slot + pll_model.KICK_SPACING / 3.875e9)


# RING WITH HOLD LOW AND ITS DRIFT

def test_windows_take_their_own_count_of_periods():
    points = [(8, 0.325), (8, 0.35), (3, 0.35)]
    _, windows, _ = pll_model.segments_from(points, [4e9] * 3, periods=[3, 6, 3])
    assert [end - start for start, end in windows] == pytest.approx([0.75e-9, 1.5e-9, 0.75e-9])
    with pytest.raises(pll_model.BenchError):
        pll_model.segments_from(points, [4e9] * 3, periods=[3, 6])


def test_settled_passes_divide_each_point_by_its_own_share():
    drift = (3.8e9, 0.002, 100e-9)
    first = {"vmid_hz": np.array([4.0e9, 3.9e9]), "vmid_time": np.array([0.0, 100e-9]),
             "relative_gain": 1.1}
    fine = {"grid": np.array([0.2, 0.35, 0.5]), "curves": {1: np.array([3.8e9, 3.9e9, 4.0e9])},
            "times": {1: np.array([1e-6, 100e-9, 0.0])}}
    settled_first, settled_fine = pll_model.settled_passes(first, fine, drift)
    assert settled_first["vmid_hz"] == pytest.approx([4.0e9 / 0.998,
                                                      3.9e9 / (1 - 0.002 * math.exp(-1))])
    assert settled_first["relative_gain"] == 1.1
    assert settled_fine["curves"][1] == pytest.approx(
        [3.8e9 / (1 - 0.002 * math.exp(-10)), 3.9e9 / (1 - 0.002 * math.exp(-1)), 4.0e9 / 0.998])
    assert first["vmid_hz"][0] == 4.0e9 and fine["curves"][1][2] == 4.0e9
    unchanged, _ = pll_model.settled_passes(first, fine, (3.8e9, 0.0, None))
    assert np.all(unchanged["vmid_hz"] == first["vmid_hz"])


def test_drift_share_of_a_known_drift_and_of_a_settled_ring():
    times = np.array([0.0, 100e-9, 1e-6])
    share = pll_model.drift_share((3.8e9, 0.002, 100e-9), times)
    assert share == pytest.approx([0.998, 1 - 0.002 * math.exp(-1), 1 - 0.002 * math.exp(-10)])
    assert np.all(pll_model.drift_share((3.8e9, 0.0, None), times) == 1.0)


# PUMP GAIN AT FRACTIONAL POINTS

def test_fractional_points_are_the_spread_and_switch_ends():
    from model import channels
    kinds = {point.name: pll_model.fractional(point) for point in channels.points()}
    assert not kinds["integer 15"] and not kinds["switch 15 to 15.9 integer end"]
    assert kinds["spread 3.875 GHz top"] and kinds["switch 15 to 15.9 spread bottom"]


def test_loop_at_a_fractional_point_takes_the_gain_over_the_visited_errors():
    from model import channels
    errors = np.array([-600, -300, -100, 0, 100, 300, 600]) * 1e-12
    fit = Fit.synthetic()
    ideal = np.array([fit.ideal_charge(e, 11, fit.vmid) for e in errors])
    # the table is twice as steep beyond 100 ps either side
    bent = np.where(np.abs(errors) > 100e-12, ideal + np.sign(errors) * (np.abs(ideal) - abs(
        fit.ideal_charge(100e-12, 11, fit.vmid))), ideal)
    import dataclasses
    fit = dataclasses.replace(fit, charge_error=errors, charge=bent)
    points = {point.name: point for point in channels.points()}
    spread, integer = points["spread 3.875 GHz top"], points["integer 15"]
    band, v = 8, fit.vmid
    slope = pll_model.loop_at(fit, band, v, spread).gain
    assert pll_model.loop_at(fit, band, v, spread, (-50e-12, 50e-12)).gain == pytest.approx(
        slope, rel=0.02)
    wide = pll_model.loop_at(fit, band, v, spread, (-300e-12, 300e-12)).gain
    assert wide == pytest.approx(slope * 5 / 3, rel=0.02)
    assert pll_model.loop_at(fit, band, v, integer, (-300e-12, 300e-12)).gain == slope
    with pytest.raises(FitError):
        pll_model.loop_at(fit, band, v, spread, (300e-12, -300e-12))
    with pytest.raises(FitError):
        pll_model.loop_at(fit, band, v, spread, (-700e-12, 300e-12))


# STABILITY STOP

def synthetic_plan(fit):
    from model.fits import BANDS
    return pll_model.plan_points(np.array([fit.frequency(band, fit.vmid) for band in range(BANDS)]))


def test_a_healthy_loop_has_margin_at_every_point_and_no_unstable_point():
    fit = Fit.synthetic()
    rows = pll_model.margins_of_loop(fit, synthetic_plan(fit))
    assert len(rows) == 52
    assert min(row[2] for row in rows) > 45
    assert pll_model.unstable_points(rows) == []


def test_a_filter_without_its_zero_leaves_no_positive_margin():
    import dataclasses
    fit = Fit.synthetic()
    plan = synthetic_plan(fit)
    name, crossover, pm = pll_model.margins_of_loop(fit, plan)[0]
    entry = plan[name]
    v = pll_model.solve_vctrl(fit, entry["band"], entry["point"].frequency)
    loop = pll_model.loop_at(fit, entry["band"], v, entry["point"])
    assert (crossover, pm) == loop.phase_margin()
    # C1 in femtofarads, with the detector's delay that every measured fit has
    broken = dataclasses.replace(fit, c1=fit.c1 / 1000, up_delay=20e-12, dn_delay=20e-12,
                                 divider_delay=130e-12)
    rows = pll_model.margins_of_loop(broken, plan)
    unstable = pll_model.unstable_points(rows)
    assert len(unstable) == len(rows) == 52
    assert all(-2 < row[2] < 0 for row in unstable)
    # half of R1 still leaves the loop stable
    assert pll_model.unstable_points(pll_model.margins_of_loop(
        dataclasses.replace(fit, r1=fit.r1 / 2), plan)) == []


def test_unstable_points_are_the_least_margin_first_in_either_order():
    rows = [("integer 14", 3.1e6, -0.2), ("integer 18", 3.4e6, -0.6),
            ("spread 3.875 GHz top", 5e6, 54.0)]
    for order in (rows, rows[::-1]):
        assert pll_model.unstable_points(order) == [rows[1], rows[0]]
    assert pll_model.unstable_points([("integer 14", 3e6, 0.0)]) == [("integer 14", 3e6, 0.0)]


@pytest.mark.parametrize("rows", [[], [("integer 14", 3e6, float("nan"))], [("integer 14", 3e6)],
                                  [("integer 14", None, -1.0)]])
def test_unstable_points_refuse_garbled_rows(rows):
    with pytest.raises(pll_model.BenchError):
        pll_model.unstable_points(rows)


def test_the_stop_prints_the_least_margin_as_the_figure(capsys):
    pll_model.stop_unstable([("integer 18", 3.4e6, -0.6), ("integer 14", 3.1e6, -0.2)], 52)
    captured = capsys.readouterr()
    assert captured.out == "phase_margin_deg = -0.6\n"
    assert "2 of 52 points" in captured.err


def fake_fit_decks(monkeypatch, calls):
    fit = Fit.synthetic()
    vmid_hz = np.array([fit.frequency(band, fit.vmid) for band in range(16)])
    grid = np.linspace(0.2, 0.5, pll_model.FINE_POINTS)
    curves = {band: np.array([fit.frequency(band, v) for v in grid]) for band in range(16)}
    monkeypatch.setattr(pll_model, "first_pass", lambda *args: calls.append("first") or {
        "vmid_hz": vmid_hz, "vmid_time": np.zeros(16), "relative_gain": 1.0, "tau_hold": 1e-10,
        "divider_delay": 1.3e-10})
    monkeypatch.setattr(pll_model, "fine_pass", lambda *args: calls.append("fine") or {
        "grid": grid, "curves": curves, "times": {band: np.zeros(grid.size) for band in curves}})
    monkeypatch.setattr(pll_model, "drift_pass", lambda *args: calls.append("drift") or (
        3.875e9, 0.0, None))
    monkeypatch.setattr(pll_model, "pump_dc", lambda *args: calls.append("pump dc") or {
        "i_unit": 2.5e-6})
    monkeypatch.setattr(pll_model, "pump_transient", lambda *args: calls.append("pump") or {
        "reset_width": 4e-11, "up_delay": 2e-11, "dn_delay": 2e-11, "r1": 1.0, "c1": 1.0,
        "c2": 1.0})
    monkeypatch.setattr(pll_model, "assemble_fit", lambda *args: calls.append("fit") or fit)
    return type("Corner", (), {"vdd": 0.7})()


def test_a_stop_before_the_drift_leaves_the_drift_unrun(monkeypatch):
    calls = []
    corner = fake_fit_decks(monkeypatch, calls)
    seen = []
    assert pll_model.block_fit(corner, Path("unused"), pll_model.Ledger(), "test",
                               stop=lambda fit, plan: seen.append(len(plan)) or True) is None
    assert calls == ["first", "fine", "pump dc", "pump", "fit"]
    assert seen == [52]
    calls.clear()
    fitted = pll_model.block_fit(corner, Path("unused"), pll_model.Ledger(), "test",
                                 stop=lambda fit, plan: False)
    assert calls == ["first", "fine", "pump dc", "pump", "fit", "drift", "fit"]
    assert len(fitted) == 4
    calls.clear()
    pll_model.block_fit(corner, Path("unused"), pll_model.Ledger(), "test")
    assert calls == ["first", "fine", "pump dc", "pump", "drift", "fit"]


def test_a_cold_start_is_described_step_by_step():
    text = pll_model.describe_start({
        "band": 5, "search_start_s": 0.62e-6, "calibration_start_s": 3.51e-6, "trim": 29,
        "calibration": {"difference": 109}, "release_s": 10.9e-6, "settle_time_s": 11.06e-6,
        "lock_asserted_s": 15.27e-6, "cal_fail": False, "slips": 0, "cpu_s": 1.1})
    assert text.startswith("band 5, search from 0.620 us, calibration from 3.510 us, trim 29 "
                           "(D 109), release 10.900 us, settled 11.060 us, lock 15.270 us")
    assert "calibration from none" in pll_model.describe_start({"band": 5})
