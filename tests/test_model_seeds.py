import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import blocks, calibration, channels  # noqa: E402
from model.fits import Fit  # noqa: E402

CODES = (10, 11)
LEGS = {"unit": 9.8e-6, **{f"trim{bit}": 0.245e-6 * 2 ** bit for bit in range(7)}}


def point(name="spread 3.875 GHz top"):
    return next(item for item in channels.points() if item.name == name)


def code_log(table=(), legs=LEGS, whole=True):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 25.000000"]
    if whole:
        lines.append("ical 1.9992E-05")
        for code, current in ((10, 40e-6), (11, 44e-6)):
            lines += [f"pump code {code} trim 40 up {current * 1.003:.6e} unit 2.0e-05",
                      f"pump code {code} trim 40 dn {-current * 0.997:.6e} unit 2.0e-05"]
    for trim in table:
        current = 44e-6 * (40 + trim) / 80
        lines += [f"table trim {trim} up {current:.6e} unit 2.0e-05",
                  f"table trim {trim} dn {-current:.6e} unit 2.0e-05"]
    if whole:
        lines += [f"leg {name} {value:.6e}" for name, value in legs.items()]
    return "\n".join(lines) + "\n"


# PUMP AT ITS CODES AND TRIMS

def test_the_pump_log_gives_each_code_the_table_the_legs_and_ical():
    found = pll_model.read_pump_codes(code_log(pll_model.NOMINAL_TABLE), CODES,
                                      pll_model.NOMINAL_TABLE)
    assert found["pump"] == pytest.approx({10: 40e-6, 11: 44e-6})
    assert found["unit"] == pytest.approx({10: 2.5e-6, 11: 2.5e-6})
    assert found["table"][40] == pytest.approx(44e-6)
    assert found["table"][127] == pytest.approx(44e-6 * 167 / 80)
    assert found["legs"] == pytest.approx(LEGS)
    assert found["ical"] == pytest.approx(19.992e-6)
    trim = pll_model.measured_trim(found["table"])
    assert trim[40] == 1.0 and trim[120] == pytest.approx(2.0)
    assert trim[3] == pytest.approx(43 / 80)
    assert pll_model.read_pump_codes(code_log(), CODES)["table"] is None
    ends = pll_model.read_pump_codes(code_log((12, 60), whole=False), CODES, (12, 60), whole=False)
    assert ends == {"table": pytest.approx({12: 44e-6 * 52 / 80, 60: 44e-6 * 100 / 80})}


@pytest.mark.parametrize("log", [
    code_log().replace("pump code 11 trim 40 dn", "pump code 11 trim 40 up"),
    code_log().replace("pump code 10 trim 40 up 4.012000e-05 unit 2.0e-05\n", ""),
    code_log().replace("dn -4.", "dn 4."),
    code_log().replace("ical 1.9992E-05\n", ""),
    code_log() + "ical 2e-05\n",
    code_log().replace("leg trim6", "leg trim7"),
    code_log().replace("leg unit 9.800000e-06", "leg unit nan"),
    code_log((0, 8)),
    code_log().replace("up 4.4132", "up 4.4l32"),
    "",
])
def test_a_missing_or_garbled_pump_line_fails(log):
    with pytest.raises(pll_model.BenchError):
        pll_model.read_pump_codes(log, CODES)


def test_a_table_asked_for_must_be_printed_whole_and_alone():
    log = code_log((0, 8, 16)).replace("table trim 8 dn", "table trim 9 dn")
    with pytest.raises(pll_model.BenchError):
        pll_model.read_pump_codes(log, CODES, (0, 8, 16))
    with pytest.raises(pll_model.BenchError):
        pll_model.read_pump_codes(code_log(), CODES, (0, 8))
    with pytest.raises(pll_model.BenchError):
        pll_model.read_pump_codes(code_log((0, 8)), CODES, (0, 8), whole=False)


def test_meters_go_between_iu_and_every_leg_of_the_bias_block():
    text = (ROOT / "spice" / "bias.sp").read_text()
    metered = blocks.metered_bias(text, pll_model.TRIM_LEGS)
    for leg in pll_model.TRIM_LEGS:
        assert f"\nVmeter_{leg} {leg}_meter iu 0\n" in metered
        assert f"N{leg}_switch {leg}_meter " in metered
    assert metered.count("\n") == text.count("\n") + len(pll_model.TRIM_LEGS)
    with pytest.raises(MeasurementError):
        blocks.metered_bias(text.replace("Ntrim6_switch iu", "Ntrim6_switch out"),
                            pll_model.TRIM_LEGS)
    with pytest.raises(MeasurementError):
        blocks.metered_bias(text.replace(".subckt bias", ".subckt bias_old"), pll_model.TRIM_LEGS)
    with pytest.raises(MeasurementError):
        blocks.metered_bias(text, pll_model.TRIM_LEGS + ("trim7",))


# LEVELS, COUNTS AND CODES

def test_a_seed_level_follows_its_calibration_current():
    levels = {"low": 0.275, "mid": 0.35, "high": 0.425, "delta_v": 0.075}
    assert pll_model.seed_levels(levels, 2.1e-5, 2.0e-5) == pytest.approx(
        (0.35 - 0.07875, 0.35, 0.35 + 0.07875))


def synthetic_rows(fit, names=("integer 15", "spread 3.875 GHz top")):
    first = {"vmid_hz": np.array([fit.frequency(band, fit.vmid) for band in range(16)])}
    plan = pll_model.plan_points(first["vmid_hz"])
    plan = {name: plan[name] for name in names}
    ring = calibration.SeedRing(fit)
    rows = pll_model.netlist_points(fit, plan, first, ring, (fit.vmid - 0.07, fit.vmid,
                                                               fit.vmid + 0.07), own_bands=False)
    return plan, rows


def test_every_row_counts_its_own_band_at_the_levels():
    fit = Fit.synthetic()
    plan, rows = synthetic_rows(fit)
    for row in rows:
        band, ratio = row["band"], row["point"].target / 250e6
        low = calibration.cycles(fit.frequency(band, fit.vmid - 0.07), ratio)
        high = calibration.cycles(fit.frequency(band, fit.vmid + 0.07), ratio)
        assert row["pairs"][0] == (math.floor(low), math.floor(high))
        assert row["exact"] == pytest.approx(high - low)
        assert row["d"][0] == row["pairs"][0][1] - row["pairs"][0][0]
        assert row["band"] == plan[row["name"]]["band"]
    cases = pll_model.trim_cases(rows)
    assert cases[0][2:] == (15, "integer")
    assert all(case[3] == "spread" for case in cases[len(rows[0]["pairs"]):])


def test_codes_go_to_their_rows_and_a_wrong_d_fails():
    fit = Fit.synthetic()
    _, rows = synthetic_rows(fit)
    results = [(20 + index, False, d) for index, d in enumerate(d for row in rows
                                                                 for d in row["d"])]
    pll_model.apply_codes(rows, results)
    assert rows[0]["codes"] == [20 + index for index in range(len(rows[0]["d"]))]
    bad = list(results)
    bad[0] = (20, False, bad[0][2] + 1)
    with pytest.raises(pll_model.BenchError):
        pll_model.apply_codes(rows, bad)
    with pytest.raises(pll_model.BenchError):
        pll_model.apply_codes(rows, results + [(1, False, 1)])


def pump_record(scale=1.0, legs=LEGS):
    table = {trim: 44e-6 * (40 + trim) / 80 for trim in list(range(0, 121, 8)) + [127]}
    return {"pump": {code: scale * 4e-6 * (code + 4) for code in range(10, 15)},
            "table": table, "legs": legs, "ical": 2e-5}


def test_the_trimmed_scale_of_a_known_pump():
    fit = Fit.synthetic()
    _, rows = synthetic_rows(fit)
    for row in rows:
        row["codes"] = [40, 80]
    nominal = pump_record()
    pll_model.scale_rows(rows, nominal, nominal, 11)
    for row in rows:
        assert row["before"] == pytest.approx(row["loop"].scale)
        assert row["after"] == pytest.approx([row["loop"].scale, 1.5 * row["loop"].scale])
    # a seed of pump 10 % high at every code
    pll_model.scale_rows(rows, pump_record(1.1), nominal, 11)
    assert rows[0]["before"] == pytest.approx(1.1 * rows[0]["loop"].scale)


# JUDGING

def row_of(name, before, after, seed=None):
    return {"name": name, "seed": seed, "vctrl": 0.35, "before": before, "after": after}


class Family:
    """A made-up family: bandwidth in MHz equal to the scale, margin falling with it."""

    def bandwidth(self, scale):
        return scale * 1e6

    def margin(self, scale):
        return 60.0 - scale

    def exact(self, scale):
        return 60.0 - scale, scale * 1e6


def test_the_extremes_are_picked_in_either_order():
    rows = [row_of("a", 9.0, [7.0, 7.5]), row_of("b", 11.0, [8.0, 9.5], seed=3),
            row_of("c", 6.0, [6.5, 7.2], seed=5)]
    for order in (rows, rows[::-1]):
        found = pll_model.extremes(order, Family())
        assert found["least"][0] == 6.5e6 and found["least"][1]["name"] == "c"
        assert found["most"][0] == 9.5e6 and found["most"][1]["name"] == "b"
        assert found["margin"][0] == pytest.approx(50.5)
        before = pll_model.extremes(order, Family(), after=False)
        assert (before["least"][0], before["most"][0]) == (6e6, 11e6)
    figures = pll_model.judged_figures(pll_model.extremes(rows, Family()))
    assert figures == pytest.approx({"phase_margin_deg": 50.5, "bandwidth_min_mhz": 6.5,
                                     "bandwidth_max_mhz": 9.5})
    with pytest.raises(pll_model.BenchError):
        pll_model.extremes([dict(rows[0], vctrl=None)], Family())


def test_the_calibrated_rows_limits_come_from_the_locked_file(tmp_path):
    assert pll_model.calibrated_limits() == (6e6, 10e6)
    bad = tmp_path / "limits.toml"
    bad.write_text('[[spec]]\nname = "bandwidth_calibrated_low"\nmin = 6\n')
    with pytest.raises(pll_model.BenchError):
        pll_model.calibrated_limits(bad)


# LEVEL SOURCE

VCAL_LOG = """v_low = 2.750000e-01
v_mid = 3.500000e-01
v_high = 4.250000e-01
delta_v = 7.500000e-02
vmid_bias = 3.500000e-01
v_low_vzero = 2.750000e-01
v_mid_vzero = 3.500000e-01
v_high_vzero = 4.250000e-01
delta_v_trim_low = 7.500000e-02
delta_v_trim_high = 7.500000e-02
i_hold = 1.2e-04
i_released = 8.5e-08
entry = 2.000000e-08
window = 6.000000e-07
"""


def single_pole_steps(taus, entry=20e-9, window=600e-9, start=0.2):
    """vctrl and vzero of the deck's four windows, each a single pole to its level."""
    time = np.arange(0, entry + 4 * window, 0.5e-9)
    levels = (0.35, 0.275, 0.425, 0.35)
    trace = np.full(time.size, start)
    value = start
    for index, (level, tau) in enumerate(zip(levels, taus)):
        begin = entry + index * window
        inside = (time >= begin) & (time < begin + window)
        trace[inside] = level + (value - level) * np.exp(-(time[inside] - begin) / tau)
        value = trace[inside][-1]
    zeros = np.zeros(time.size)
    return np.column_stack((time, trace, trace, zeros, zeros, zeros))


def test_the_level_source_gives_the_slowest_step_as_tau_cal(tmp_path, monkeypatch):
    for taus, expected in (((25e-9, 30e-9, 20e-9, 24e-9), 30e-9),
                           ((25e-9, 20e-9, 24e-9, 33e-9), 33e-9)):
        def run(corner, folder, name, files, outputs=(), netlist=None):
            assert name == "vcal" and files == {}
            folder.mkdir(parents=True, exist_ok=True)
            np.savetxt(folder / "vcal_steps.txt", single_pole_steps(taus))
            return type("Result", (), {"log": VCAL_LOG})()
        monkeypatch.setattr(pll_model, "simulate", run)
        found = pll_model.level_source_run(None, tmp_path, pll_model.Ledger())
        # the 0.5 ns grid and the last sample outside the band read up to a sample long
        assert found["tau"] == pytest.approx(expected, rel=0.03)
        assert (found["low"], found["mid"], found["high"]) == (0.275, 0.35, 0.425)
        assert found["delta_v"] == 0.075


def test_the_bench_stops_early_only_where_the_nominal_misses(capsys):
    rows = [row_of("a", 9.0, [7.0, 7.5]), row_of("b", 11.0, [8.0, 9.5])]
    found = pll_model.extremes(rows, Family())
    assert not pll_model.stopped_early(found, (6e6, 10e6))
    assert capsys.readouterr().out == ""
    for limits in ((7.2e6, 10e6), (6e6, 9.4e6)):
        assert pll_model.stopped_early(found, limits)
        captured = capsys.readouterr()
        assert captured.out.splitlines() == ["phase_margin_deg = 50.5", "bandwidth_min_mhz = 7",
                                             "bandwidth_max_mhz = 9.5"]
        assert "the bench stops before the seeds" in captured.err


# THE LOOP BENCH'S TRIM

def test_the_loop_takes_the_code_of_the_transistor_ring_counts(tmp_path, monkeypatch):
    from model import rtl
    fit = Fit.synthetic()
    plan = pll_model.plan_points(np.array([fit.frequency(band, fit.vmid) for band in range(16)]))
    log = "level mid 3.503e-01\nlevel low 2.754e-01\nlevel high 4.253e-01\n"
    monkeypatch.setattr(pll_model, "simulate",
                        lambda *args, **kwargs: type("Result", (), {"log": log})())
    asked = {}

    def pump(*args, table=(), whole=True, **kwargs):
        asked.update(table=table, whole=whole)
        return {"table": {trim: 44e-6 * (40 + trim) / 80 * (1.02 if trim != 40 else 1.0)
                          for trim in table}}
    monkeypatch.setattr(pll_model, "pump_trims", pump)
    # 3.9 and 4.3 GHz at the search ratio 15.46 count 645 and 711 over 640 cycles; the pump
    # deck then runs the loop's code beside code 40
    monkeypatch.setattr(pll_model, "level_ring", lambda corner, folder, ledger, band, levels, hz: (
        list(levels), [3.9e9, 4.1e9, 4.3e9]))
    code, trimmed = pll_model.transistor_trim(None, tmp_path, pll_model.Ledger(), fit, plan)
    ratio = 3.875e9 * 0.9975 / 250e6
    low, high = math.floor(3.9e9 * 640 / (ratio * 250e6)), math.floor(4.3e9 * 640 / (ratio * 250e6))
    assert (low, high) == (645, 711)
    _, constants = rtl.trim_codes([(low, high, 15, "spread")], tmp_path / "check")
    assert code == rtl.trim_arithmetic(low, high, 15, constants["spread"])[0]
    assert asked == {"table": (40, code), "whole": False}
    assert trimmed.i_unit == pytest.approx(fit.i_unit * 1.02 * (40 + code) / 80)
    assert trimmed.trim_scale(trimmed.trim_fit) == 1.0
    monkeypatch.setattr(pll_model, "simulate", lambda *args, **kwargs: type(
        "Result", (), {"log": log.replace("level low 2.754e-01\n", "")})())
    with pytest.raises(pll_model.BenchError):
        pll_model.transistor_trim(None, tmp_path, pll_model.Ledger(), fit, plan)


def test_the_levels_deck_holds_the_level_source_bench_circuit():
    levels = (ROOT / "benches" / "model_levels.sp").read_text().splitlines()
    bench = (ROOT / "benches" / "vcal.sp").read_text().splitlines()
    for name in ("Xbias ", "Nunit_load ", "Runit_load ", "Namp_load ", "Xlpf "):
        assert [line for line in levels if line.startswith(name)] == [
            line for line in bench if line.startswith(name)]


def test_a_pump_deck_without_an_operating_point_runs_again_once(tmp_path, monkeypatch):
    calls = []
    corner = type("Corner", (), {"netlist": ROOT / "spice" / "bias.sp"})()

    def run(corner_, folder, name, files, outputs=(), netlist=None):
        calls.append(files["model_pump_codes_list.sp"].splitlines()[-1])
        folder.mkdir(parents=True, exist_ok=True)
        if len(calls) == 1:
            (folder / "model_pump_codes.log").write_text(
                "Error: The operating point could not be simulated successfully.\n")
            raise pll_model.ngspice.SimulationError("no operating point")
        return type("Result", (), {"log": code_log()})()
    monkeypatch.setattr(pll_model, "simulate", run)
    found = pll_model.pump_trims(corner, tmp_path, pll_model.Ledger(), CODES)
    assert calls == ["let op_retry = 0", "let op_retry = 1"]
    assert found["ical"] == pytest.approx(19.992e-6)
    calls.clear()

    def failing(corner_, folder, name, files, outputs=(), netlist=None):
        calls.append(1)
        (folder / "model_pump_codes.log").write_text("Error: singular matrix\n")
        raise pll_model.ngspice.SimulationError("failed")
    monkeypatch.setattr(pll_model, "simulate", failing)
    with pytest.raises(pll_model.ngspice.SimulationError):
        pll_model.pump_trims(corner, tmp_path, pll_model.Ledger(), CODES)
    assert calls == [1]
