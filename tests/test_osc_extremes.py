import json
import math
import re
from pathlib import Path

import pytest

import mismatch
import ngspice
import osc_extremes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "osc_extremes"
CASE = "ss_0.665V_-40C_rc1.2"
LIMITS = {"range_low": 3.5, "range_high": 4.5, "band_overlap": 20.0}


def result(name, fmin, fmax, overlap):
    values = osc_extremes.extremes()[name]
    return {"corner": name, **values, "fmin_ghz": fmin, "fmin_from": "seed 3", "fmax_ghz": fmax,
            "fmax_from": "nominal", "overlap_pct": overlap, "overlap_pair": 0, "cpu_s": 120.0}


# CORNERS

def test_sixteen_distinct_extremes_that_hold_the_four_outer_signoff_corners():
    corners = osc_extremes.extremes()
    assert len(corners) == 16
    assert len({tuple(values.values()) for values in corners.values()}) == 16
    assert corners["ss_0.665V_-40C_rc1.2"] == {"process": "ss", "vdd": 0.665, "temp": -40,
                                               "rscale": 1.2, "cscale": 1.2}
    for name in ("ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh"):
        assert ngspice.CORNERS[name] in corners.values()
    assert ngspice.CORNERS["tt"] not in corners.values()


@pytest.mark.parametrize("name", ngspice.CORNER_NAMES)
def test_a_written_corner_header_holds_the_committed_corner(name):
    values = ngspice.CORNERS[name]
    lines = ngspice.corner_header(values).splitlines()
    assert lines[0] == f".include $PDK_ROOT/asap7/models/ngspice/7nm_{values['process'].upper()}.pm"
    words = dict(item.split("=") for item in lines[1].split()[1:])
    assert {key: float(value) for key, value in words.items()} == {
        "vdd": values["vdd"], "rscale": values["rscale"], "cscale": values["cscale"],
        "temperature": values["temp"]}
    assert lines[2] == f".include {ngspice.TEMPERATURE}"


def test_corner_header_known_answer():
    values = osc_extremes.extremes()[CASE]
    assert ngspice.corner_header(values).splitlines() == [
        ".include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm",
        ".param vdd=0.665 rscale=1.2 cscale=1.2 temperature=-40",
        f".include {ngspice.TEMPERATURE}"]


@pytest.mark.parametrize("temp, current", [(-40, 1 / (1e3 * (1 + 0.01 * (-40 - 27)))),
                                           (125, 1 / (1e3 * (1 + 0.01 * (125 - 27))))])
def test_a_written_header_sets_the_temperature(tmp_path, temp, current):
    # 1 V on 1 kOhm with tc1 = 0.01 a degree from 27 C
    values = {"process": "ss", "vdd": 1.0 - 1e-9, "temp": temp, "rscale": 1.0, "cscale": 1.0}
    (tmp_path / "corner.sp").write_text(ngspice.corner_header(values))
    result = ngspice.run(CASES.parent / "corner_temperature.sp", tmp_path, "corner_temperature")
    match = re.search(r"i\(vsupply\)\s*=\s*(\S+)", result.log)
    assert match and -float(match.group(1)) == pytest.approx(current, rel=1e-3)


@pytest.mark.parametrize("change", [{"process": "tt_hot"}, {"vdd": math.nan}, {"vdd": 7.0},
                                    {"temp": "cold"}, {"rscale": 0.0}, {"wload": 1e-15}])
def test_a_garbled_corner_fails(change):
    values = {**osc_extremes.extremes()[CASE], **change}
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner_header(values)


def test_a_corner_without_a_scale_fails():
    values = dict(osc_extremes.extremes()[CASE])
    del values["cscale"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.HandCorner(CASE, "/nonexistent", values=values)


def test_hand_corner_from_values_serves_the_bench(tmp_path):
    values = osc_extremes.extremes()[CASE]
    corner = ngspice.HandCorner(CASE, tmp_path, cells=osc_extremes.CELLS, values=values)
    assert (corner.name, corner.process, corner.vdd, corner.temp, corner.rscale, corner.cscale) == (
        CASE, "ss", 0.665, -40, 1.2, 1.2)
    assert corner.header.read_text() == (ngspice.corner_header(values)
                                         + f".include {ROOT / 'spice' / 'wire_1x.sp'}\n")
    _, draws = mismatch.mismatch_netlist(corner.netlist.read_text(), ("bias", "vco"), seed=1)
    assert len(draws) == 114


def test_hand_corner_of_a_committed_name_is_unchanged(tmp_path):
    corner = ngspice.HandCorner("ff_cold_rhigh", tmp_path)
    assert corner.header.read_text().splitlines()[0] == f".include {ngspice.CORNER_FOLDER / 'ff_cold_rhigh.sp'}"
    assert (corner.process, corner.rscale) == ("ff", 1.2)
    with pytest.raises(ngspice.SimulationError):
        ngspice.HandCorner("ss_cold", tmp_path)


# RESULTS

def test_result_known_answer():
    read = osc_extremes.read_result(CASES / f"{CASE}.json", CASE)
    assert (read["fmin_ghz"], read["fmax_ghz"], read["overlap_pct"]) == (1.2345, 4.626, 250.0)
    assert (read["fmin_from"], read["fmax_from"], read["overlap_pair"]) == ("seed 3", "seed 2", 0)


@pytest.mark.parametrize("case", ["garbled.json", "truncated.json", "unnamed_source.json", "missing.json"])
def test_a_garbled_or_missing_result_fails(case):
    with pytest.raises(osc_extremes.ExtremesError):
        osc_extremes.read_result(CASES / case, CASE)


def test_a_result_of_another_corner_fails():
    with pytest.raises(osc_extremes.ExtremesError):
        osc_extremes.read_result(CASES / f"{CASE}.json", "ff_0.735V_-40C_rc1.2")


def test_a_result_whose_values_differ_from_its_name_fails(tmp_path):
    text = json.loads((CASES / f"{CASE}.json").read_text())
    text["rscale"] = 0.8
    (tmp_path / "result.json").write_text(json.dumps(text))
    with pytest.raises(osc_extremes.ExtremesError):
        osc_extremes.read_result(tmp_path / "result.json", CASE)


def test_a_missing_corner_fails_the_table(tmp_path):
    for name in list(osc_extremes.extremes())[:-1]:
        (tmp_path / name).mkdir()
        (tmp_path / name / osc_extremes.RESULT).write_text(json.dumps(result(name, 2.0, 5.0, 100.0)))
    with pytest.raises(osc_extremes.ExtremesError, match="ff_0.735V_"):
        osc_extremes.collect(tmp_path)


def test_a_corner_that_failed_is_a_row_that_misses(tmp_path):
    names = list(osc_extremes.extremes())
    for name in names[:-1]:
        (tmp_path / name).mkdir()
        (tmp_path / name / osc_extremes.RESULT).write_text(json.dumps(result(name, 2.0, 5.0, 100.0)))
    (tmp_path / names[-1]).mkdir()
    (tmp_path / names[-1] / osc_extremes.FAILURE).write_text("0 rising crossings\n")
    results, failures = osc_extremes.collect(tmp_path)
    assert len(results) == 15 and failures == [(names[-1], "0 rising crossings")]
    lines = osc_extremes.table(results, LIMITS, failures).splitlines()
    assert lines[17] == f"| {names[-1]} | no figures (0 rising crossings) | | | | | | | no, no figures |"
    (tmp_path / names[-1] / osc_extremes.FAILURE).write_text("\n")
    with pytest.raises(osc_extremes.ExtremesError):
        osc_extremes.collect(tmp_path)


# VERDICTS AND WORST CORNERS

def test_limits_are_the_specification_rows():
    assert osc_extremes.read_limits() == LIMITS


def test_a_limits_file_without_a_row_fails(tmp_path):
    text = osc_extremes.LIMITS.read_text().replace('name = "range_high"', 'name = "range_top"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(osc_extremes.ExtremesError):
        osc_extremes.read_limits(tmp_path / "limits.toml")


def test_holds_at_and_beyond_each_bound():
    assert osc_extremes.holds(result(CASE, 3.5, 4.5, 20.0), LIMITS) == {
        "range_low": True, "range_high": True, "band_overlap": True}
    assert osc_extremes.holds(result(CASE, 3.51, 4.49, 19.9), LIMITS) == {
        "range_low": False, "range_high": False, "band_overlap": False}


def test_worst_corners_in_both_orders():
    names = list(osc_extremes.extremes())[:2]
    first = result(names[0], 2.9, 4.7, 150.0)
    second = result(names[1], 2.1, 5.3, 90.0)
    for results in ([first, second], [second, first]):
        assert osc_extremes.worst(results) == {"range_low": names[0], "range_high": names[0],
                                               "band_overlap": names[1]}


def test_no_results_fail():
    with pytest.raises(osc_extremes.ExtremesError):
        osc_extremes.worst([])


def test_table_known_answer():
    names = list(osc_extremes.extremes())[:2]
    text = osc_extremes.table([result(names[0], 2.9, 4.4, 150.0), result(names[1], 2.1, 5.3, 90.0)], LIMITS)
    lines = text.splitlines()
    assert lines[2] == (f"| {names[0]} | 2.900 | seed 3 | 4.400 | nominal | 150.0 | 0, 1 | 120 | "
                        "no, range_high |")
    assert lines[3].endswith("| 90.0 | 0, 1 | 120 | yes |")
    assert "| range_high | at least 4.5 GHz | 4.4 | " + names[0] + " |" in lines
    assert "| band_overlap | at least 20 % | 90 | " + names[1] + " |" in lines


def test_a_relative_folder_gives_the_decks_absolute_includes(tmp_path, monkeypatch):
    seen = []

    def stop(deck, folder, name, **options):
        seen.append((Path(folder) / "corner.sp").read_text().split()[1])
        raise ngspice.SimulationError("stopped")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(ngspice, "run", stop)
    with pytest.raises(ngspice.SimulationError):
        osc_extremes.measure(CASE, "relative")
    assert Path(seen[0]).is_absolute() and Path(seen[0]).is_file()
