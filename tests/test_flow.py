import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# SLACK BY CORNER

def test_worst_slack_of_each_corner_in_ns():
    slacks = flow.corner_slacks(text("corners.rpt"))

    # The worst path stands last in one section and first in the next.
    assert slacks["slow", "setup"] == pytest.approx(-0.0125)
    assert slacks["slow", "hold"] == pytest.approx(-0.003)
    assert slacks["fast", "setup"] == pytest.approx(0.25)
    assert slacks["fast", "hold"] == pytest.approx(0.018)


def test_a_report_in_ns_fails():
    with pytest.raises(flow.FlowError, match="off its"):
        flow.corner_slacks(text("corners_in_ns.rpt"))


def test_negative_slack_marked_met_fails():
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.corner_slacks(text("corners_mismarked.rpt"))


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.corner_slacks(text("corners_missing.rpt"))


def test_corner_with_no_paths_fails():
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.corner_slacks(text("corners_no_paths.rpt"))


def test_report_without_clock_edges_fails():
    stripped = "\n".join(line for line in text("corners.rpt").splitlines()
                         if "rise edge" not in line)
    with pytest.raises(flow.FlowError, match="no capture edge"):
        flow.corner_slacks(stripped)


# SENSE SIGN

def test_sense_sign_slacks_of_each_corner_in_ns():
    slacks = flow.sense_sign_slacks(text("sense_sign.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(0.68741)
    assert slacks["slow", "hold"] == pytest.approx(3.19975)
    assert set(slacks) == {(corner, check) for corner in flow.CORNERS for check in flow.CHECKS}


@pytest.mark.parametrize("change, message", [
    (("corner fast hold", "corner fast setup"), "repeats"),
    (("Startpoint: sense_sign", "Startpoint: cancel.sign_taken"), "times"),
    (("687.41   slack (MET)", "-687.41   slack (MET)"), "marked MET"),
    (("corner slow hold", "corner slow hold\nNo paths found."), "no sense_sign path"),
])
def test_garbled_sense_sign_report_fails(change, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.sense_sign_slacks(text("sense_sign.rpt").replace(*change, 1))


def test_sense_sign_report_missing_a_section_or_path_fails():
    lines = text("sense_sign.rpt").split("corner fast hold")[0]
    with pytest.raises(flow.FlowError, match="no hold at the fast corner"):
        flow.sense_sign_slacks(lines)
    with pytest.raises(flow.FlowError, match="times"):
        flow.sense_sign_slacks(text("sense_sign.rpt").replace("687.41   slack (MET)", "", 1))
    with pytest.raises(flow.FlowError, match="before any corner"):
        flow.sense_sign_slacks("Startpoint: sense_sign\n" + text("sense_sign.rpt"))


# CROSSINGS

def test_crossings_all_covered():
    assert flow.untimed_crossings(text("corners.rpt")) == 0


def test_untimed_crossing_counts():
    assert flow.untimed_crossings(text("corners_untimed.rpt")) == 1


def test_missing_crossing_counts_fail():
    with pytest.raises(flow.FlowError, match="lacks crossing counts"):
        flow.untimed_crossings(text("corners_no_crossings.rpt"))


# VIOLATIONS

def test_routing_markers_agree_with_the_last_count():
    assert flow.routing_violations(text("route_drc.rpt"), text("route.log")) == 2


def test_routing_count_that_disagrees_fails():
    log = text("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(flow.FlowError, match="counted 0"):
        flow.routing_violations(text("route_drc.rpt"), log)


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.routing_violations("", "")


def test_antennas_of_the_last_check():
    assert flow.antenna_violations(text("route.log")) == 2


def test_missing_antenna_check_fails():
    log = "\n".join(line for line in text("route.log").splitlines() if "pin violations" not in line)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(log)


def test_final_counts():
    counts = flow.final_counts(text("corners.rpt"))
    assert counts == {"slew": 1, "fanout": 0, "capacitance": 2, "setup": 108, "hold": 0}


def test_missing_final_count_fails():
    report = text("corners.rpt").replace("hold violation count 0", "")
    with pytest.raises(flow.FlowError, match="no hold violation count"):
        flow.final_counts(report)


def test_garbled_final_count_fails():
    report = text("corners.rpt").replace("setup violation count 108", "setup violation count many")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.final_counts(report)


def test_repeated_final_count_fails():
    report = text("corners.rpt") + "\nmax cap violation count 0\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.final_counts(report)


def test_design_area():
    assert flow.design_area(text("report.log")) == (863.0, 56.0)


# WHOLE RUN FOLDER

def run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "sense_sign.rpt", reports / "6_sense_sign.rpt")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    return reports, logs


def test_collect_adds_every_violation(tmp_path):
    run_folder(tmp_path)
    figures, slacks, sense, area, utilization = flow.collect(tmp_path)
    assert sum(figures.values()) == 2 + 2 + 0 + 1 + 0 + 2 + 108 + 0
    assert slacks["fast", "hold"] == pytest.approx(0.018)
    assert sense["fast", "setup"] == pytest.approx(0.66638)


@pytest.mark.parametrize("missing", ["6_corners.rpt", "5_route_drc.rpt", "6_sense_sign.rpt"])
def test_collect_fails_on_a_missing_report(tmp_path, missing):
    reports, _ = run_folder(tmp_path)
    (reports / missing).unlink()
    with pytest.raises(flow.FlowError, match=missing.replace(".", r"\.")):
        flow.collect(tmp_path)


def test_collect_fails_on_a_missing_route_log(tmp_path):
    _, logs = run_folder(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(flow.FlowError, match="5_2_route"):
        flow.collect(tmp_path)
