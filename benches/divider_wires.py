import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from divider import highest_correct  # noqa: E402
from measure import MeasurementError  # noqa: E402

WIRES = ("1x", "2x", "3x")
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh")
LOADS = {"1x": 0.15, "2x": 0.30, "3x": 0.45}
LIMIT_PCT = 20.0

FASTEST = re.compile(r"^(\S+): ring fastest (\d+\.\d+) GHz \(band 0, vctrl at vdd\)")
SEGMENT = re.compile(r"^\s+(\d+\.\d+) GHz: (\d+) divisions, (\d+) miscounted, ratios \[[\d, ]*\], "
                     r"(all|not all) nsel and mod seen$")
MARGIN = re.compile(r"^margin_pct = (\S+)$")
AT_FASTEST = "the divider miscounts at the ring's own fastest frequency"


def read_log(text, corner):
    """Ring's fastest frequency, the sweep's segments and the printed margin of one log.

    A run whose divider miscounts at the ring's own frequency prints no margin and gives None."""
    fastest, segments, margin = None, [], None
    for line in text.splitlines():
        if match := FASTEST.match(line):
            if match.group(1) != corner or fastest is not None:
                raise MeasurementError(f"ring line for {match.group(1)} in the log of {corner}")
            fastest = float(match.group(2)) * 1e9
        elif match := SEGMENT.match(line):
            segments.append((float(match.group(1)) * 1e9, int(match.group(3)), match.group(4) == "all"))
        elif match := MARGIN.match(line):
            if margin is not None:
                raise MeasurementError("two margins in one log")
            margin = float(match.group(1))
    if fastest is None or not segments:
        raise MeasurementError(f"the log of {corner} has no ring line or no sweep")
    best = highest_correct(*zip(*segments))
    if margin is None:
        if best is not None or AT_FASTEST not in text:
            raise MeasurementError(f"the log of {corner} ends with no margin")
    else:
        if best is None:
            raise MeasurementError(f"the log of {corner} prints a margin but no segment counted right")
        if abs(100.0 * (best / fastest - 1.0) - margin) > 1.0:
            raise MeasurementError(f"the log of {corner} prints {margin} %, its sweep gives another")
    failing = [frequency for frequency, errors, covered in sorted(segments) if errors or not covered]
    return {"fastest": fastest, "best": best, "first_wrong": failing[0] if failing else None,
            "top": max(frequency for frequency, _, _ in segments), "margin": margin}


def table(runs, commits):
    """Markdown of every wire load that ran, at every corner; runs[(wire, corner)] is what
    read_log gave."""
    lines = ["| Wire load | Corner | Ring fastest (GHz) | Highest correct count (GHz) | First miscount (GHz) "
             "| Margin (%) | Over the 20 % limit (points) | Run |", "|---|---|---|---|---|---|---|---|"]
    for wire in [wire for wire in WIRES if wire in commits]:
        for corner in CORNERS:
            run = runs[(wire, corner)]
            best = "none" if run["best"] is None else f"{run['best'] / 1e9:.3f}"
            wrong = f"none up to {run['top'] / 1e9:.3f}" if run["first_wrong"] is None else \
                f"{run['first_wrong'] / 1e9:.3f}"
            if run["margin"] is None:
                margin, spare = "below 0, miscounts at the ring's own frequency", "**miss**"
            else:
                bound = "at least " if run["first_wrong"] is None else ""
                margin = f"{bound}{run['margin']:.0f}"
                spare = f"{run['margin'] - LIMIT_PCT:+.0f}" + ("" if run["margin"] >= LIMIT_PCT else " **miss**")
            lines.append(f"| {wire} ({LOADS[wire]:.2f} fF) | {corner} | {run['fastest'] / 1e9:.3f} | {best} | "
                         f"{wrong} | {margin} | {spare} | {commits[wire]} |")
    return "\n".join(lines) + "\n"


def main(folder, output):
    """The table from the runs in folder. A wire load with neither a commit file nor a run folder
    did not run and is named as such; one with either must hold both and every corner's log."""
    folder = Path(folder)
    runs, commits = {}, {}
    for wire in WIRES:
        commit_file = folder / f"divider.{wire}.commit"
        if not commit_file.is_file() and not (folder / f"divider.{wire}").exists():
            continue
        if not commit_file.is_file():
            raise MeasurementError(f"missing {commit_file}")
        commits[wire] = commit_file.read_text().strip()
        for corner in CORNERS:
            log = folder / f"divider.{wire}" / "spec" / "divider" / corner / "command.log"
            if not log.is_file():
                raise MeasurementError(f"missing {log}")
            runs[(wire, corner)] = read_log(log.read_text(), corner)
    if not commits:
        raise MeasurementError(f"no divider run in {folder}")
    skipped = [wire for wire in WIRES if wire not in commits]
    ran = ", ".join(f"{wire} ({LOADS[wire]:.2f} fF)" for wire in commits)
    not_run = f" The {' and '.join(skipped)} wire load{'s were' if len(skipped) > 1 else ' was'} not run for " \
        "this table." if skipped else ""
    text = ("# Divider against wire load\n\n"
            "Generated by `benches/divider_wires.py` from the logs in `build/runs/divider.WIRE`, which "
            "`make divider-wires` writes; do not edit.\n"
            "Each log is `signoff sim signoff/bamspreadclock.toml divider -D wire=WIRE` on the schematic, run at "
            "every corner by the make target or at one corner with `--corner`, at the wire loads "
            f"{ran}.{not_run} The Run column gives the commit each ran on. "
            "The bench steps its source from the ring's own fastest frequency (band 0, vctrl at vdd) in "
            "steps of 20 % up to twice it, then in steps of 5 % between the last step counted right and the "
            "first that was not, so a margin is known to 5 points, and a sweep with no miscount gives a "
            "lower bound. The specification asks 20 %.\n\n" + table(runs, commits))
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: divider_wires.py RUNS_FOLDER OUTPUT.md")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except MeasurementError as error:
        sys.exit(f"divider_wires: {error}")
