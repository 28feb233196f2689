import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402
from wire_loads import TableError, read_run  # noqa: E402

RUN = Path(__file__).resolve().parent / "cases" / "results_run"
PAGE = f"# Page\n\nbefore\n\n{results.START}\nold table\n{results.END}\n\nafter\n"


def rows_and_run():
    rows, corners = results.read_rows(RUN / "limits.toml")
    return rows, corners, read_run(RUN)


def test_values_land_in_their_corner_columns():
    rows, corners, run = rows_and_run()
    lines = results.table(rows, corners, run).splitlines()
    assert lines[0] == "| Row | Limit | tt | ss_hot | From |"
    assert lines[2] == "| range_low | at most 3.5 GHz | 2.249 | 2.338 | schematic, osc |"
    assert lines[3] == "| power | at most 12 mW | 2.4 |  | schematic, cycles |"
    assert lines[4] == "| static_phase_error (stretch) | at most 30 ps | 25.9 | 31.24 | schematic, pump |"


def test_row_with_no_value_at_a_corner_says_so():
    rows, corners, run = rows_and_run()
    line = results.table(rows, corners, run).splitlines()[5]
    assert line == "| spread | 0.45 to 0.55 % | 0.5002 | no value | model, model |"


def test_row_on_the_pending_list_says_pending():
    rows, corners, run = rows_and_run()
    spread = next(row for row in rows if row["name"] == "spread")
    run["items"]["spread"] = {"status": "fail", "text": "1 of 1 runs gave no value",
                              "pending": "phase-domain spread not run yet"}
    assert results.table([spread], corners, run).splitlines()[2] == (
        "| spread | 0.45 to 0.55 % | 0.5002 | pending | model, model |")


def test_fill_keeps_the_page_and_names_the_run():
    rows, corners, run = rows_and_run()
    page = results.fill(PAGE, rows, corners, run)
    assert page.startswith("# Page\n\nbefore\n\n") and page.endswith("\n\nafter\n")
    assert "old table" not in page and "at commit def5678 (verdict FAIL)" in page
    assert results.fill(page, rows, corners, run) == page


@pytest.mark.parametrize("page", ["no markers\n", PAGE + results.START + "\n",
                                  f"{results.END}\n{results.START}\n"])
def test_page_without_one_pair_of_markers_fails(page):
    rows, corners, run = rows_and_run()
    with pytest.raises(TableError):
        results.fill(page, rows, corners, run)


def test_run_with_a_missing_file_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(TableError):
        read_run(tmp_path / "run")


def test_garbled_value_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.338", "fast"))
    with pytest.raises(TableError):
        read_run(tmp_path / "run")


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((RUN / "limits.toml").read_text().replace('[[corner]]\nname = "tt"\n', "")
                      .replace('[[corner]]\nname = "ss_hot"\n', ""))
    with pytest.raises(TableError):
        results.read_rows(limits)


def test_locked_limits_give_five_corners():
    _, corners = results.read_rows()
    assert corners == ["tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh"]
