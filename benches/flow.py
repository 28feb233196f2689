import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("asap7") / "sscg_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCK_PERIODS_PS = {"clk_ref": 4000.0, "clk_fb": 1500.0}
FINAL_COUNTS = {
    "max slew violation count": "slew",
    "max fanout violation count": "fanout",
    "max cap violation count": "capacitance",
    "setup violation count": "setup",
    "hold violation count": "hold",
}
DRC_MARKER = re.compile(r"^\s*violation type:", re.IGNORECASE)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")
SECTION = re.compile(r"^corner (\S+) (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \(rise edge\)\s*$")
CROSSING = re.compile(r"^crossing (\S+) (\S+) (\d+)$")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")
STARTPOINT = re.compile(r"^Startpoint: (\S+)")
SENSE_PORT = "sense_sign"


class FlowError(RuntimeError):
    pass


# REPORTS

def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path.name}")
    return path.read_text(errors="replace")


def routing_violations(report, log):
    """DRC markers of the router's final report, which must agree with its last count."""
    markers = sum(1 for line in report.splitlines() if DRC_MARKER.match(line))
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log holds no violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {markers}")
    return markers


def antenna_violations(log):
    """Net and pin violations of the last antenna check in the route log."""
    found = ANTENNA_COUNT.findall(log)
    nets = [int(count) for count, kind in found if kind == "net"]
    pins = [int(count) for count, kind in found if kind == "pin"]
    if not nets or not pins:
        raise FlowError("the route log holds no antenna check")
    return nets[-1] + pins[-1]


def final_counts(report):
    """Each violation count of the corner report, which must appear exactly once."""
    counts = {}
    for line in report.splitlines():
        line = line.strip()
        for label, name in FINAL_COUNTS.items():
            if line.startswith(label + " "):
                value = line[len(label):].strip()
                if not value.isdigit():
                    raise FlowError(f"unreadable count in the corner report: {line!r}")
                if name in counts:
                    raise FlowError(f"the corner report gives {label} twice")
                counts[name] = int(value)
    missing = [label for label, name in FINAL_COUNTS.items() if name not in counts]
    if missing:
        raise FlowError(f"the corner report has no {', '.join(missing)}")
    return counts


def corner_slacks(report):
    """Worst slack in ns of each corner and check, from the per-corner final report.

    The clock edges in the paths must sit at the constrained periods, which holds
    the report to picoseconds.
    """
    sections, current, periods = {}, None, set()
    for line in report.splitlines():
        if match := SECTION.match(line.strip()):
            current = (match.group(1), match.group(2))
            if current in sections:
                raise FlowError(f"the corner report repeats {' '.join(current)}")
            sections[current] = []
        elif match := SLACK.match(line):
            if current is None:
                raise FlowError("a slack stands before any corner in the corner report")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack {slack} is marked {match.group(2)}")
            sections[current].append(slack)
        elif match := EDGE.match(line):
            clock, time = match.group(3), float(match.group(2))
            period = CLOCK_PERIODS_PS.get(clock)
            if period is None:
                raise FlowError(f"the corner report times an unknown clock {clock}")
            if abs(time / period - round(time / period)) > 1e-6:
                raise FlowError(f"clock {clock} has an edge at {time}, off its {period} ps period")
            if time > 0:
                periods.add(clock)
        elif "No paths found" in line and current is not None:
            raise FlowError(f"no path was timed at {' '.join(current)}")
    if periods != set(CLOCK_PERIODS_PS):
        raise FlowError("the corner report shows no capture edge of " +
                        ", ".join(sorted(set(CLOCK_PERIODS_PS) - periods)))
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            found = sections.get((corner, check))
            if not found:
                raise FlowError(f"the corner report has no {check} slack at the {corner} corner")
            slacks[corner, check] = min(found) / 1000.0
    return slacks


def untimed_crossings(report):
    """Paths between the two clocks that no crossing constraint covers, by corner."""
    counts = {}
    for line in report.splitlines():
        if match := CROSSING.match(line.strip()):
            key = (match.group(1), match.group(2))
            if key in counts:
                raise FlowError(f"the corner report repeats crossing {' '.join(key)}")
            counts[key] = int(match.group(3))
    missing = [corner for corner in CORNERS for way in ("to_fb", "to_ref") if (corner, way) not in counts]
    if missing:
        raise FlowError(f"the corner report lacks crossing counts at {', '.join(sorted(set(missing)))}")
    return sum(counts.values())


def sense_sign_slacks(report):
    """Slack in ns of the path from the sense_sign port, by corner and check.

    Each section must time exactly one path, and it must start at the port.
    """
    sections, current = {}, None
    for line in report.splitlines():
        if match := SECTION.match(line.strip()):
            current = (match.group(1), match.group(2))
            if current in sections:
                raise FlowError(f"the sense_sign report repeats {' '.join(current)}")
            sections[current] = {"starts": [], "slacks": []}
        elif current is None and line.strip():
            raise FlowError(f"the sense_sign report has a line before any corner: {line!r}")
        elif match := STARTPOINT.match(line.strip()):
            sections[current]["starts"].append(match.group(1))
        elif match := SLACK.match(line):
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack {slack} is marked {match.group(2)}")
            sections[current]["slacks"].append(slack)
        elif "No paths found" in line:
            raise FlowError(f"no sense_sign path was timed at {' '.join(current)}")
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            found = sections.get((corner, check))
            if found is None:
                raise FlowError(f"the sense_sign report has no {check} at the {corner} corner")
            if found["starts"] != [SENSE_PORT] or len(found["slacks"]) != 1:
                raise FlowError(f"the sense_sign report's {corner} {check} section times "
                                f"{found['starts']} with {len(found['slacks'])} slacks")
            slacks[corner, check] = found["slacks"][0] / 1000.0
    return slacks


def design_area(log):
    for line in reversed(log.splitlines()):
        if match := AREA.match(line.strip()):
            return float(match.group(1)), float(match.group(2))
    raise FlowError("the final log gives no design area")


def collect(folder):
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    route_log = read(logs / "5_2_route.log")
    corners = read(reports / "6_corners.rpt")
    counts = final_counts(corners)
    figures = {
        "routing": routing_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna": antenna_violations(route_log),
        "crossing": untimed_crossings(corners),
        **counts,
    }
    slacks = corner_slacks(corners)
    sense = sense_sign_slacks(read(reports / "6_sense_sign.rpt"))
    area, utilization = design_area(read(logs / "6_report.log"))
    return figures, slacks, sense, area, utilization


# FLOW

def run_flow(folder, cores):
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("XDG_RUNTIME_DIR", str(folder / "runtime"))
    Path(environment["XDG_RUNTIME_DIR"]).mkdir(parents=True, exist_ok=True)
    flow_home = environment.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    # The final report is the last target, since nothing reads the merged GDS.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={cores}", str(Path("logs") / STAGE / "6_report.log")]
    with open(folder / "flow.log", "w") as log:
        process = subprocess.run(command, cwd=folder, env=environment, stdout=log,
                                 stderr=subprocess.STDOUT)
    if process.returncode != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow stopped:\n" + "\n".join(tail))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = int(os.environ.get("FLOW_CORES", "2"))
    try:
        run_flow(folder, cores)
        figures, slacks, sense, area, utilization = collect(folder)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, count in figures.items():
        if count:
            print(f"{name} violations: {count}", file=sys.stderr)
    print("sense_sign into its flop: " + ", ".join(
        f"{check} {corner} {sense[corner, check]:.4f} ns" for corner in CORNERS for check in CHECKS),
        file=sys.stderr)
    print(f"violations = {sum(figures.values())}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilization_pct = {utilization:.1f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
