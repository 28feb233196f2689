from pathlib import Path

import pytest

import divider_wires
from measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "divider_log_tt.txt").read_text()


def test_known_log():
    run = divider_wires.read_log(LOG, "tt")
    assert run["fastest"] == pytest.approx(6.485e9)
    assert run["best"] == pytest.approx(10.376e9)
    assert run["first_wrong"] == pytest.approx(11.673e9)
    assert run["margin"] == 60


def test_miscount_at_the_ring_frequency_is_a_miss():
    lines = LOG.splitlines()
    text = "\n".join([lines[0], lines[1].replace("0 miscounted", "3 miscounted"), *lines[2:-1],
                      "divider: the divider miscounts at the ring's own fastest frequency"])
    run = divider_wires.read_log(text, "tt")
    assert run["best"] is None and run["margin"] is None
    row = divider_wires.table({(w, c): run for w in divider_wires.WIRES for c in divider_wires.CORNERS},
                              {w: "abc1234" for w in divider_wires.WIRES})
    assert row.count("**miss**") == len(divider_wires.WIRES) * len(divider_wires.CORNERS) == 15


def test_margin_under_the_limit_is_marked():
    clean = divider_wires.read_log(LOG, "tt")
    low = dict(clean, margin=0.0, best=clean["fastest"], first_wrong=7.782e9)
    runs = {(w, c): clean for w in divider_wires.WIRES for c in divider_wires.CORNERS}
    runs[("3x", "ss_hot")] = low
    text = divider_wires.table(runs, {w: "abc1234" for w in divider_wires.WIRES})
    marked = [line for line in text.splitlines() if "**miss**" in line]
    assert len(marked) == 1 and "| 3x (0.45 fF) | ss_hot |" in marked[0] and "| -20 **miss** |" in marked[0]
    assert "| 1x (0.15 fF) | tt | 6.485 | 10.376 | 11.673 | 60 | +40 | abc1234 |" in text


@pytest.mark.parametrize("change", ["no margin", "wrong corner", "other margin", "no sweep", "two margins"])
def test_garbled_log_fails(change):
    lines = LOG.splitlines()
    text = {"no margin": "\n".join(lines[:-1]),
            "wrong corner": LOG.replace("tt: ring", "ss_hot: ring"),
            "other margin": LOG.replace("margin_pct = 60", "margin_pct = 120"),
            "no sweep": "\n".join([lines[0], lines[-1]]),
            "two margins": LOG + "margin_pct = 60\n"}[change]
    with pytest.raises(MeasurementError):
        divider_wires.read_log(text, "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider_wires.main(tmp_path, tmp_path / "out.md")


def write_runs(folder, wires):
    for wire in wires:
        (folder / f"divider.{wire}.commit").write_text("abc1234\n")
        for corner in divider_wires.CORNERS:
            log = folder / f"divider.{wire}" / "spec" / "divider" / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(LOG.replace("tt: ring", f"{corner}: ring"))


def test_a_wire_load_that_did_not_run_is_named(tmp_path):
    write_runs(tmp_path, ["1x", "2x"])
    divider_wires.main(tmp_path, tmp_path / "out.md")
    text = (tmp_path / "out.md").read_text()
    assert "The 3x wire load was not run for this table." in text
    rows = [line for line in text.splitlines() if line.startswith("| 1x") or line.startswith("| 2x")]
    assert len(rows) == 10 and "| 3x" not in text


def test_a_wire_load_with_a_missing_corner_fails(tmp_path):
    write_runs(tmp_path, ["1x", "2x"])
    (tmp_path / "divider.2x" / "spec" / "divider" / "ff_cold_rhigh" / "command.log").unlink()
    with pytest.raises(MeasurementError):
        divider_wires.main(tmp_path, tmp_path / "out.md")


def test_a_run_folder_without_its_commit_fails(tmp_path):
    write_runs(tmp_path, ["1x"])
    (tmp_path / "divider.2x").mkdir()
    with pytest.raises(MeasurementError):
        divider_wires.main(tmp_path, tmp_path / "out.md")


def test_known_log_with_fine_steps():
    text = (CASES / "divider_log_fine_ss_hot_rlow.txt").read_text()
    run = divider_wires.read_log(text, "ss_hot_rlow")
    assert run["fastest"] == pytest.approx(7.930e9)
    assert run["best"] == pytest.approx(11.498e9)
    assert run["first_wrong"] == pytest.approx(11.895e9)
    assert run["top"] == pytest.approx(12.688e9)
    assert run["margin"] == 45
    with pytest.raises(MeasurementError):
        divider_wires.read_log(text.replace("margin_pct = 45", "margin_pct = 40"), "ss_hot_rlow")
