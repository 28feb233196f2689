import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import calibration, channels  # noqa: E402
from model.fits import Fit  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh")
ROWS = (6e6, 10e6)  # Hz, bandwidth_calibrated_low and bandwidth_calibrated_high
KINDS = ("integer", "fraction", "spread", "pair")


class BudgetError(RuntimeError):
    pass


# RUNS

def read_run(folder):
    """The fit and the calibration record of one model bench run."""
    folder = Path(folder)
    for name in ("fit.json", "calibration.json"):
        if not (folder / name).is_file():
            raise BudgetError(f"{folder / name} is missing")
    fit = Fit.from_json(folder / "fit.json")
    try:
        record = json.loads((folder / "calibration.json").read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{folder / 'calibration.json'} is not JSON: {error}") from error
    for key in ("levels", "nominal", "seeds", "rows"):
        if key not in record:
            raise BudgetError(f"{folder / 'calibration.json'} has no {key}")
    return fit, record


def trim_ratios(record):
    """For each netlist (None for the nominal) the pump's current at a code over its current at
    code 40, from the nominal's table, the netlist's legs and its correction at its end codes.
    Beyond a seed's end codes its correction holds at its last value."""
    nominal = record["nominal"]
    table = {int(code): value for code, value in nominal["table"].items()}

    def ratio_of(legs, correction=None):
        if correction:
            points = sorted((int(key), value) for key, value in correction.items())
            correction = {0: points[0][1], calibration.TOP: points[-1][1], **dict(points)}

        def ratio(code):
            return calibration.pump_at({0: 1.0}, table, legs, nominal["legs"], 0, code, correction)
        return ratio
    ratios = {None: ratio_of(nominal["legs"])}
    for seed, data in record["seeds"].items():
        if seed != "nominal":
            ratios[int(seed)] = ratio_of(data["pump"]["legs"], data["pump"].get("correction"))
    return ratios


def corner_rows(record):
    """The solved rows of a corner, each with its netlist's trim ratio."""
    ratios = trim_ratios(record)
    rows = []
    for row in record["rows"]:
        if row["vctrl"] is None:
            raise BudgetError(f"{row['name']} of seed {row['seed']} is not solved")
        if row["kind"] not in KINDS:
            raise BudgetError(f"{row['name']} has the unknown kind {row['kind']!r}")
        rows.append(dict(row, ratio=ratios[row["seed"]]))
    if not any(row["seed"] is None for row in rows):
        raise BudgetError("the record holds no row of the nominal netlist")
    return rows


def family_of(fit, rows):
    scales = [row["before"] for row in rows]
    delay = fit.divider_delay + (fit.up_delay + fit.dn_delay) / 2
    return calibration.LoopFamily(fit.r1, fit.c1, fit.c2, delay, fit.f_ref, min(scales) / 4,
                                  max(scales) * 4)


# TRIM

def trimmed(row, family, constant):
    """Least and most bandwidth and least margin over the row's count pairs at constant, with
    their codes and clamps."""
    found = []
    for low, high in row["pairs"]:
        code, limit, _ = calibration.trim_code(low, high, row["nint"], constant)
        scale = row["before"] * row["ratio"](code)
        found.append((family.bandwidth(scale), family.margin(scale), code, limit))
    return {"least": min(item[0] for item in found), "most": max(item[0] for item in found),
            "margin": min(item[1] for item in found), "codes": [item[2] for item in found],
            "limit": any(item[3] for item in found)}


def spread_of(members, constant):
    trims = [trimmed(row, family, constant) for row, family in members]
    return min(item["least"] for item in trims), max(item["most"] for item in trims)


def balance(members, rows=ROWS, start=100_000, window=0.02, step=20):
    """The K that leaves the least bandwidth over rows[0] and rows[1] over the most equally
    far in ratio, over every (row, family) pair of members. The bandwidths move in whole codes,
    so the constants within window of the flip, step apart, are tried and the one of the largest
    worse margin is taken, the lowest of equals."""
    def lean(constant):
        least, most = spread_of(members, constant)
        return math.log(least / rows[0]) - math.log(rows[1] / most)

    def worst(constant):
        least, most = spread_of(members, constant)
        return min(math.log(least / rows[0]), math.log(rows[1] / most))

    low, high = int(start * 0.5), int(start * 2)
    if not lean(low) < 0 < lean(high):
        raise BudgetError(f"no constant from {low} to {high} balances the rows")
    while high - low > 1:
        middle = (low + high) // 2
        if lean(middle) < 0:
            low = middle
        else:
            high = middle
    trials = range(int(low * (1 - window)), int(low * (1 + window)) + 1, step)
    return max(trials, key=lambda constant: (worst(constant), -constant))


def constants_of(rows_by_corner, families):
    members = {kind: [] for kind in KINDS}
    for corner, rows in rows_by_corner.items():
        for row in rows:
            members[row["kind"]].append((row, families[corner]))
    return {kind: balance(found) for kind, found in members.items() if found}


# REPORT

def summary(rows, family, constants):
    """Before and after, least and most bandwidth and least margin, of the nominal netlist and
    of the seeds."""
    found = {}
    for label, chosen in (("nominal", [row for row in rows if row["seed"] is None]),
                          ("seeds", [row for row in rows if row["seed"] is not None])):
        if not chosen:
            continue
        before = [(family.bandwidth(row["before"]), family.margin(row["before"])) for row in chosen]
        after = [trimmed(row, family, constants[row["kind"]]) for row in chosen]
        found[label] = {
            "before": (min(b for b, _ in before), max(b for b, _ in before),
                       min(m for _, m in before)),
            "after": (min(item["least"] for item in after), max(item["most"] for item in after),
                      min(item["margin"] for item in after)),
            "codes": (min(min(item["codes"]) for item in after),
                      max(max(item["codes"]) for item in after)),
            "clamped": sum(item["limit"] for item in after),
            "least_d": min(high - low for row in chosen for low, high in row["pairs"])}
    return found


def spread(values):
    return [min(values), max(values)]


def ideal(row, family, bandwidth):
    """The constant that puts a row at bandwidth with its exact count, on its netlist's trim
    ratio read between whole codes."""
    codes = np.arange(calibration.TOP + 1)
    ratios = np.array([row["ratio"](int(code)) for code in codes])
    needed = family.scale_for(bandwidth) / row["before"]
    if not ratios[0] <= needed <= ratios[-1]:
        raise BudgetError(f"{row['name']}: a trim ratio of {needed:.3f} is out of reach")
    code = float(np.interp(needed, ratios, codes))
    return (calibration.BASE + code) * row["exact"] * row["nint"]


def terms(rows, family, constants, bandwidth):
    """Each budget term's least and most factor on the loop gain at one corner."""
    nominal = [row for row in rows if row["seed"] is None]
    seeded = [row for row in rows if row["seed"] is not None]
    by_name = {row["name"]: row for row in nominal}
    found = {"bend": spread([row["kvco"] / row["secant"] for row in nominal])}
    pairs = []
    for nint in channels.SWITCH_INTEGERS:
        ends = [row for row in nominal if row["kind"] == "pair" and row["nint"] == nint]
        values = [ideal(row, family, bandwidth) for row in ends]
        if values:
            middle = calibration.centre(values)
            pairs += [middle / value for value in values]
    if pairs:
        found["pair"] = spread(pairs)
    found["corner"] = spread([constants[row["kind"]] / ideal(row, family, bandwidth)
                              / (row["kvco"] / row["secant"]) for row in nominal
                              if row["kind"] != "pair"])
    mirrors, rings = [], []
    for row in seeded:
        # Against the nominal at the same point and code 40: the pump's current over dV, which
        # the count takes for the ring's, and the ring's local gain over its counted secant.
        home = by_name[row["name"]]
        local = row["kvco"] / home["kvco"]
        secant = row["secant"] / home["secant"]
        pump = row["before"] / home["before"] / local
        level = row["exact"] / home["exact"] / secant
        rings.append(local / secant)
        mirrors.append(pump / level)
    found["mirrors"] = spread(mirrors)
    found["seed ring"] = spread(rings)
    counts = [1 / min(high - low for low, high in row["pairs"]) for row in rows]
    found["count"] = [1 - max(counts), 1 + max(counts)]
    steps = []
    for row in rows:
        constant = constants[row["kind"]]
        for low, high in row["pairs"]:
            exact = constant / ((high - low) * row["nint"])
            steps.append(math.floor(exact + 0.5) / exact)
    found["step"] = spread(steps)
    return found


def sensitivity(family, bandwidth, share=0.05):
    """d ln(bandwidth) / d ln(loop gain) about bandwidth."""
    scale = family.scale_for(bandwidth)
    return (math.log(family.bandwidth(scale * (1 + share)) / family.bandwidth(scale * (1 - share)))
            / math.log((1 + share) / (1 - share)))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/runs", type=Path,
                        help="folder holding model.CORNER/spec/model/CORNER")
    parser.add_argument("--prefix", default="model",
                        help="the start of each corner's folder name")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--json", type=Path, help="JSON file that takes every figure")
    options = parser.parse_args(argv)

    runs = {corner: read_run(options.runs / f"{options.prefix}.{corner}/spec/model/{corner}")
            for corner in options.corners}
    rows = {corner: corner_rows(record) for corner, (_, record) in runs.items()}
    families = {corner: family_of(fit, rows[corner]) for corner, (fit, _) in runs.items()}
    constants = constants_of(rows, families)
    middle = math.sqrt(ROWS[0] * ROWS[1])
    print(f"windows of {calibration.WINDOW} cycles, every phase of the windows; " + ", ".join(
        f"K_{kind} {value}" for kind, value in constants.items())
        + "; the runs' own gain_trim held " + ", ".join(
            f"K_{kind} {value}" for kind, value in runs[options.corners[0]][1]["constants"].items()))

    print("\n| Corner | dV (mV) | least D | before, nominal (MHz, deg) | before, seeds | after, "
          "nominal | after, seeds | codes | clamped |")
    print("|" + "---|" * 9)
    result = {"constants": constants, "corners": {}, "terms": {}}
    for corner, (fit, record) in runs.items():
        found = summary(rows[corner], families[corner], constants)
        result["corners"][corner] = found
        nominal, seeded = found["nominal"], found["seeds"]

        def text(values):
            return f"{values[0] / 1e6:.2f} to {values[1] / 1e6:.2f}, {values[2]:.2f}"
        print(f"| {corner} | {record['levels']['delta_v'] * 1e3:.2f} "
              f"| {min(nominal['least_d'], seeded['least_d'])} | {text(nominal['before'])} "
              f"| {text(seeded['before'])} | {text(nominal['after'])} | {text(seeded['after'])} "
              f"| {min(nominal['codes'][0], seeded['codes'][0])} to "
              f"{max(nominal['codes'][1], seeded['codes'][1])} "
              f"| {nominal['clamped'] + seeded['clamped']} |")

    print("\n| Kind | " + " | ".join(runs) + " |")
    print("|" + "---|" * (len(runs) + 1))
    for kind in constants:
        cells = []
        for corner in runs:
            members = [(row, families[corner]) for row in rows[corner] if row["kind"] == kind]
            least, most = spread_of(members, constants[kind])
            cells.append(f"{least / 1e6:.2f} to {most / 1e6:.2f}")
        print(f"| {kind} | " + " | ".join(cells) + " |")

    budget = {corner: terms(rows[corner], families[corner], constants, middle) for corner in runs}
    result["terms"] = budget
    print("\n| Term (factor on loop gain) | " + " | ".join(runs) + " |")
    print("|" + "---|" * (len(runs) + 1))
    for name in budget[options.corners[0]]:
        print(f"| {name} | " + " | ".join(f"{budget[corner][name][0]:.3f} to "
                                          f"{budget[corner][name][1]:.3f}" for corner in runs)
              + " |")
    print("| d ln B / d ln G | " + " | ".join(f"{sensitivity(families[corner], middle):.3f}"
                                               for corner in runs) + " |")
    if options.json:
        options.json.write_text(json.dumps(result, indent=1, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
