import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from model import rtl  # noqa: E402

RESET_BENCH = ROOT / "tests" / "logic" / "reset_bench.sv"
CASES_MODULE = "logic_cases"
LINE = re.compile(r"^(unknown|wrong) (\S+) at (\d+)$")
COUNT = re.compile(r"^reset_(unknowns|wrong) = (\d+)$")
RESET_CHECK = "reset_values"
FIGURES = "figures.json"
SETTLE_FIGURES = ("cancel_settle_us", "cancel_settle_reset_us", "cancel_settle_low_us",
                  "cancel_settle_high_us", "cancel_gain")
SETTLE_CHECK = "cancel_settling"


class BenchError(RuntimeError):
    pass


# RESET TEST

def parse_reset(text):
    """Names of the output bits that the reset bench found unknown and found at a wrong value
    in reset, as {"unknown": [...], "wrong": [...]}.

    Fails unless the output holds exactly one count of each kind, equal to the bits it names.
    """
    names = {"unknown": [], "wrong": []}
    counts = {"unknowns": [], "wrong": []}
    for line in text.splitlines():
        line = line.strip()
        if match := LINE.match(line):
            names[match.group(1)].append(match.group(2))
        elif match := COUNT.match(line):
            counts[match.group(1)].append(int(match.group(2)))
        elif line.startswith(("unknown", "wrong", "reset_unknowns", "reset_wrong")):
            raise BenchError(f"unreadable line from the reset bench: {line!r}")
    for kind, count in (("unknown", "unknowns"), ("wrong", "wrong")):
        if len(counts[count]) != 1:
            raise BenchError(f"the reset bench printed {len(counts[count])} counts of {kind} "
                             "bits, not one")
        listed = names[kind]
        if counts[count][0] != len(listed) or len(set(listed)) != len(listed):
            raise BenchError(f"the reset bench counted {counts[count][0]} {kind} bits and "
                             f"named {listed}")
    return names


def run_reset(folder, top="sscg_ctrl", extra=()):
    """Compiles and runs the reset bench on top and returns the names of its unknown bits and
    of its bits at a wrong value in reset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset.cmd").write_text("+timescale+1ns/1ps\n")
    sources = [str(RESET_BENCH), *[str(path) for path in extra], *[str(path) for path in rtl.SOURCES]]
    command = ["iverilog", "-g2012", "-Wall", "-c", "reset.cmd", f"-DDUT={top}", "-s", "reset_bench",
               "-o", "reset.vvp", *sources]
    build = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    message = (build.stdout + build.stderr).strip()
    if build.returncode != 0 or message:
        raise BenchError(f"iverilog failed or warned on the reset bench: {message}")
    run = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset bench exited with {run.returncode}: {run.stderr.strip()}")
    return parse_reset(run.stdout)


# CASES AROUND THE MODEL

def run_cases(folder):
    """Runs every check of the logic bench and returns {check: passed}."""
    import logic_cases

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / FIGURES
    if figures.exists():
        figures.unlink()
    outcome = rtl.run_tests(folder, CASES_MODULE, environment={logic_cases.FIGURES: str(figures)})
    missing = [name for name in logic_cases.CHECKS if name not in outcome]
    unknown = [name for name in outcome if name not in logic_cases.CHECKS]
    if missing or unknown:
        raise BenchError(f"checks missing from the results: {missing}, not listed: {unknown}")
    return outcome


def read_figures(path, settled=True):
    """The cancel settling figures that the cases wrote, {name: value or None}.

    A settling check that failed before its figures leaves no file, and every figure is None.
    A missing file after a passed check, an unreadable file, or one without every figure fails.
    """
    path = Path(path)
    if not path.is_file() and not settled:
        return dict.fromkeys(SETTLE_FIGURES)
    if not path.is_file():
        raise BenchError(f"the cases wrote no {path.name}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not readable: {error}") from error
    missing = [name for name in SETTLE_FIGURES[1:] if name not in figures]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    for name, value in figures.items():
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)
                                      and value >= 0):
            raise BenchError(f"{name} = {value!r} in {path}")
    return {name: figures.get(name) for name in SETTLE_FIGURES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        reset = run_reset(folder / "reset")
        outcome = run_cases(folder / "cases")
        figures = read_figures(folder / "cases" / FIGURES, outcome[SETTLE_CHECK])
    except (BenchError, rtl.HarnessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in reset["unknown"]:
        print(f"unknown after reset: {name}", file=sys.stderr)
    for name in reset["wrong"]:
        print(f"wrong value in reset: {name}", file=sys.stderr)
    outcome = {RESET_CHECK: not reset["wrong"], **outcome}
    failed = [name for name, passed in outcome.items() if not passed]
    for name in failed:
        print(f"failed check: {name}", file=sys.stderr)
    cpu = float((folder / "cases" / "cpu_seconds").read_text())
    print(f"checks = {len(outcome)}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {len(reset['unknown'])}")
    print(f"reset_wrong = {len(reset['wrong'])}")
    # A gain that never settled leaves its figure out, so the row fails.
    for name, value in figures.items():
        if value is None:
            print(f"no figure {name}: the gain did not settle or the check stopped before it",
                  file=sys.stderr)
        else:
            print(f"{name} = {value:.3f}")
    print(f"cases_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
