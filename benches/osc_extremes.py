import argparse
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import osc  # noqa: E402

PROCESSES = ("ss", "ff")
SUPPLIES = (0.665, 0.735)  # V
TEMPERATURES = (-40, 125)  # C
SCALES = (0.8, 1.2)  # rscale and cscale together
CELLS = ("vco", "bias", "clkbuf", "div")  # the osc bench's cells in the configuration
FOLDER = ngspice.ROOT / "build" / "osc_extremes"
RESULT = "result.json"
FAILURE = "failure.txt"
LOG = "osc.log"
TABLE = "table.md"
LIMITS = ngspice.ROOT / "signoff" / "bamspreadclock.limits.toml"
# row of the limits, figure, its unit, and whether a higher figure is worse
ROWS = (("range_low", "fmin_ghz", "GHz", True), ("range_high", "fmax_ghz", "GHz", False),
        ("band_overlap", "overlap_pct", "%", False))
SOURCE = re.compile(r"nominal|seed \d+")


class ExtremesError(RuntimeError):
    pass


# CORNERS

def corner_name(values):
    return (f"{values['process']}_{values['vdd']:.3f}V_{values['temp']:+.0f}C_"
            f"rc{values['rscale']:.1f}")


def extremes():
    """The sixteen corners by name, process, supply, temperature and scale."""
    corners = {}
    for process, vdd, temp, scale in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, SCALES):
        values = {"process": process, "vdd": vdd, "temp": temp, "rscale": scale, "cscale": scale}
        corners[corner_name(values)] = values
    return corners


# ONE CORNER

def measure(name, folder):
    """The osc bench's three figures at one of the sixteen corners, written to folder."""
    corners = extremes()
    if name not in corners:
        raise ExtremesError(f"unknown corner {name!r}")
    # the decks include the corner's files by the folder's path from their own run folders
    folder = Path(folder).resolve()
    corner = ngspice.HandCorner(name, folder, cells=CELLS, values=corners[name])
    ends = osc.bench(corner)
    pair, least = osc.worst_pair(osc.band_overlaps(ends.low, ends.high))
    result = {"corner": name, **corners[name],
              "fmin_ghz": ends.fmin / 1e9, "fmin_from": ends.fmin_from,
              "fmax_ghz": ends.fmax / 1e9, "fmax_from": ends.fmax_from,
              "overlap_pct": least, "overlap_pair": pair, "cpu_s": ends.cpu}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return result


def read_result(path, name):
    """One corner's result; fails on a missing, garbled or foreign file."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ExtremesError(f"{path}: {error}") from error
    if not isinstance(result, dict) or result.get("corner") != name:
        raise ExtremesError(f"{path}: not the result of {name}")
    if {key: result.get(key) for key in extremes()[name]} != extremes()[name]:
        raise ExtremesError(f"{path}: corner values differ from those of {name}")
    numbers = ("fmin_ghz", "fmax_ghz", "overlap_pct", "cpu_s")
    for key in numbers:
        value = result.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtremesError(f"{path}: {key} is not a number")
    if result["fmin_ghz"] <= 0 or result["fmax_ghz"] <= result["fmin_ghz"] or result["cpu_s"] <= 0:
        raise ExtremesError(f"{path}: range ends or CPU out of order")
    for key in ("fmin_from", "fmax_from"):
        if not isinstance(result.get(key), str) or not SOURCE.fullmatch(result[key]):
            raise ExtremesError(f"{path}: {key} names neither the nominal nor a seed")
    pair = result.get("overlap_pair")
    if isinstance(pair, bool) or not isinstance(pair, int) or not 0 <= pair < osc.BANDS - 1:
        raise ExtremesError(f"{path}: overlap_pair is not a band pair")
    return result


# TABLE

def read_limits(path=LIMITS):
    """Bound of each row, as (key, value) with key min or max."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    limits = {}
    for row, figure, unit, high_is_worse in ROWS:
        key = "max" if high_is_worse else "min"
        if row not in rows or key not in rows[row] or rows[row].get("figure") != f"osc.{figure}":
            raise ExtremesError(f"{path}: no {key} of {row} on osc.{figure}")
        limits[row] = float(rows[row][key])
    return limits


def holds(result, limits):
    """Each row's verdict at one corner."""
    verdict = {}
    for row, figure, _, high_is_worse in ROWS:
        value = result[figure]
        verdict[row] = value <= limits[row] if high_is_worse else value >= limits[row]
    return verdict


def worst(results):
    """The corner with the worst figure of each row."""
    if not results:
        raise ExtremesError("no results")
    choice = {}
    for row, figure, _, high_is_worse in ROWS:
        pick = max if high_is_worse else min
        choice[row] = pick(results, key=lambda result: result[figure])["corner"]
    return choice


def table(results, limits, failures=()):
    """The table of every corner and the worst of each row, in Markdown; failures are (corner,
    reason) pairs of corners that gave no figures, each a miss of every row."""
    rows = ["| Corner | range_low (GHz) | from | range_high (GHz) | from | band_overlap (%) | "
            "bands | CPU (s) | holds |", "|---|---|---|---|---|---|---|---|---|"]
    order = list(extremes())
    entries = sorted([(result["corner"], result) for result in results] + list(failures),
                     key=lambda entry: order.index(entry[0]))
    for name, result in entries:
        if isinstance(result, str):
            rows.append(f"| {name} | no figures ({result}) | | | | | | | no, no figures |")
            continue
        verdict = holds(result, limits)
        misses = [row for row in verdict if not verdict[row]]
        rows.append(f"| {name} | {result['fmin_ghz']:.3f} | {result['fmin_from']} | "
                    f"{result['fmax_ghz']:.3f} | {result['fmax_from']} | {result['overlap_pct']:.1f} | "
                    f"{result['overlap_pair']}, {result['overlap_pair'] + 1} | {result['cpu_s']:.0f} | "
                    f"{'yes' if not misses else 'no, ' + ', '.join(misses)} |")
    lines = []
    if results:
        choice = worst(results)
        by_name = {result["corner"]: result for result in results}
        lines = ["", "| Row | Limit | Worst | Corner |", "|---|---|---|---|"]
        for row, figure, unit, high_is_worse in ROWS:
            bound = ("at most " if high_is_worse else "at least ") + f"{limits[row]:g} {unit}"
            lines.append(f"| {row} | {bound} | {by_name[choice[row]][figure]:.4g} | {choice[row]} |")
    return "\n".join(rows + lines) + "\n"


# ALL SIXTEEN

def run_all(folder, jobs):
    """Every corner in its own process and folder, jobs at a time, each one's print-out in its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(name):
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / RESULT).unlink(missing_ok=True)
        with open(folder / name / LOG, "w") as log:
            process = subprocess.run([sys.executable, __file__, "corner", name, "--folder", str(folder / name)],
                                     stdout=log, stderr=subprocess.STDOUT)
        print(f"osc_extremes {name}: exit {process.returncode}", file=sys.stderr, flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, extremes()))


def collect(folder):
    """Every corner's result, and the reason of each corner that failed; a corner with neither
    fails."""
    folder = Path(folder)
    results, failures, missing = [], [], []
    for name in extremes():
        failure = folder / name / FAILURE
        if not (folder / name / RESULT).is_file() and failure.is_file():
            reason = failure.read_text().strip()
            if not reason:
                missing.append(f"{failure} is empty")
            failures.append((name, reason))
            continue
        try:
            results.append(read_result(folder / name / RESULT, name))
        except ExtremesError as error:
            missing.append(str(error))
    if missing:
        raise ExtremesError("; ".join(missing))
    return results, failures


def main():
    parser = argparse.ArgumentParser(description="The osc bench at the sixteen process, supply, "
                                                 "temperature and scale extremes, outside signoff.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("corner")
    one.add_argument("name", choices=list(extremes()))
    one.add_argument("--folder", required=True)
    every = commands.add_parser("all")
    every.add_argument("--jobs", type=int, default=3)
    every.add_argument("--folder", default=str(FOLDER))
    again = commands.add_parser("table", help="the table of the corners already run in folder")
    again.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args()

    if arguments.command == "corner":
        failure = Path(arguments.folder) / FAILURE
        failure.unlink(missing_ok=True)
        try:
            result = measure(arguments.name, arguments.folder)
        except (ngspice.SimulationError, osc.MeasurementError, ExtremesError) as error:
            failure.write_text(f"{error}\n")
            print(f"osc_extremes {arguments.name}: {error}", file=sys.stderr)
            return 1
        print(f"osc_extremes {arguments.name}: fmin {result['fmin_ghz']:.4f} GHz, fmax "
              f"{result['fmax_ghz']:.4f} GHz, overlap {result['overlap_pct']:.1f} %, "
              f"{result['cpu_s']:.0f} s CPU", file=sys.stderr)
        return 0

    folder = Path(arguments.folder)
    (folder / TABLE).unlink(missing_ok=True)
    if arguments.command == "all":
        if arguments.jobs < 1:
            parser.error("--jobs must be at least 1")
        run_all(folder, arguments.jobs)
    try:
        limits = read_limits()
        results, failures = collect(folder)
    except ExtremesError as error:
        print(f"osc_extremes: {error}", file=sys.stderr)
        return 1
    text = table(results, limits, failures)
    (folder / TABLE).write_text(text)
    print(text)
    return 0 if not failures and all(all(holds(result, limits).values()) for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
