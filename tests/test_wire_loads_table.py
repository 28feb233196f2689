import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import wire_loads  # noqa: E402
from wire_loads import TableError  # noqa: E402

RUNS = Path(__file__).resolve().parent / "cases" / "wire_runs"


@pytest.fixture
def tables():
    rows = wire_loads.read_limits(RUNS / "limits.toml")
    first, second = wire_loads.read_run(RUNS / "1x"), wire_loads.read_run(RUNS / "2x")
    return rows, first, second


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def test_margins_by_kind_of_bound():
    rows = {row["name"]: row for row in wire_loads.read_limits(RUNS / "limits.toml")}
    assert wire_loads.margin(rows["range_low"], 2.958) == (pytest.approx(0.542), 3.5)
    assert wire_loads.margin(rows["phase_margin"], 54.73) == (pytest.approx(9.73), 45)
    # two bounds: the nearer one counts, from either side
    assert wire_loads.margin(rows["spread"], 0.54) == (pytest.approx(0.01), 0.55)
    assert wire_loads.margin(rows["spread"], 0.46) == (pytest.approx(0.01), 0.45)
    assert wire_loads.margin(rows["spread"], 0.56)[0] == pytest.approx(-0.01)
    assert wire_loads.margin_text(rows["range_low"], 2.958) == "+0.542 GHz (+15.5 %)"
    assert wire_loads.margin_text(rows["count"], 0) == "+0"


def test_moved_by_more_than_a_quarter_in_both_directions():
    rows = {row["name"]: row for row in wire_loads.read_limits(RUNS / "limits.toml")}
    row = rows["phase_margin"]
    # margins of 10 and 7 degrees: a quarter of the first is 2.5, of the second 1.75
    assert wire_loads.moved(row, 55, 52) == (pytest.approx(-3), True)
    assert wire_loads.moved(row, 52, 55) == (pytest.approx(3), True)
    assert wire_loads.moved(row, 55, 53) == (pytest.approx(-2), False)
    assert wire_loads.moved(row, 53, 55) == (pytest.approx(2), False)  # exactly a quarter
    assert wire_loads.moved(rows["count"], 0, 0) == (0, False)


def test_table_marks_failures_and_movers(tables):
    rows, first, second = tables
    text, movers = wire_loads.margin_table(rows, first, second)
    assert line_of(text, "| range_low | tt |") == \
        "| range_low | tt | at most 3.5 GHz | 2.958 | 2.954 | +0.542 GHz (+15.5 %) | +0.546 GHz (+15.6 %) | +0.004 |"
    assert "**fails**" in line_of(text, "| range_low | ss_hot |")
    assert "**fails**" in line_of(text, "| phase_margin | ss_hot |")
    assert "**fails**" not in line_of(text, "| phase_margin | ff_cold |")
    # the spread at ff_cold moved from 0.0095 to 0.0495 inside its bounds
    assert "**more than a quarter**" in line_of(text, "| spread | ff_cold |")
    assert ("spread", "ff_cold") in movers and ("range_low", "ss_hot") in movers
    assert ("range_low", "tt") not in movers
    # a 2x run that gave no value keeps its row, with the reason
    assert "no value: 1 of 3 runs gave no value" in line_of(text, "| count | ss_hot |")
    assert "pending: logic flow not built yet" in line_of(text, "| flow_routing | tt |")
    assert line_of(text, "| static_phase_error (stretch) | tt |").count("ps") >= 2


def test_datasheet_block_is_replaced_once(tables):
    rows, first, second = tables
    page = "# Datasheet\n\n## Results\n\n" + wire_loads.RESULTS_START + "\n\n## Plots\n"
    once = wire_loads.fill_datasheet(page, rows, first, second)
    twice = wire_loads.fill_datasheet(once, rows, first, second)
    assert once == twice and once.endswith("\n\n## Plots\n")
    assert "| range_low | at most 3.5 GHz | 2.958 | 2.954 | 2.656 | 3.6 | 3.235 | 3.231 | schematic, osc |" in once
    assert "| flow_routing | at most 0 | not built | not built |  |  |  |  | routed logic, flow |" in once
    assert "at commit abc1234" in once
    with pytest.raises(TableError):
        wire_loads.fill_datasheet("# no marker\n", rows, first, second)


@pytest.mark.parametrize("damage", ["no report", "no values", "garbled value", "twice", "not ours", "no spec",
                                    "no commit"])
def test_damaged_run_fails(tmp_path, damage):
    run = tmp_path / "run"
    shutil.copytree(RUNS / "1x", run)
    values = run / "spec" / "values.csv"
    if damage == "no report":
        (run / "report.json").unlink()
    elif damage == "no values":
        values.unlink()
    elif damage == "garbled value":
        values.write_text(values.read_text().replace("2.958", "2.9.58"))
    elif damage == "twice":
        values.write_text(values.read_text() + "range_low,tt,2.958,GHz,schematic\n")
    elif damage == "not ours":
        (run / "report.json").write_text(json.dumps({"name": "other", "verdict": "PASS", "checks": {}}))
    elif damage == "no spec":
        (run / "report.json").write_text(json.dumps({"name": "bamspreadclock", "verdict": "PASS", "checks": {}}))
    else:
        (run / "commit").unlink()
    with pytest.raises(TableError):
        wire_loads.read_run(run)


def test_a_missing_value_with_a_passed_item_fails(tables):
    rows, first, second = tables
    del first["values"][("range_low", "tt")]
    with pytest.raises(TableError):
        wire_loads.margin_table(rows, first, second)


def test_runs_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(TableError):
        wire_loads.main([str(RUNS / "2x"), str(RUNS / "1x"), str(tmp_path / "a.md"), str(tmp_path / "b.md")])


def test_datasheet_table_takes_the_corners_it_is_given(tables):
    rows, first, second = tables
    table = wire_loads.results_table(rows, first, second, ("ff_cold", "tt"))
    assert table.splitlines()[0] == "| Row | Limit | ff_cold 1x | ff_cold 2x | tt 1x | tt 2x | From |"
    assert "| range_low | at most 3.5 GHz | 3.235 | 3.231 | 2.958 | 2.954 | schematic, osc |" in table
