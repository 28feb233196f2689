import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402
from model import calibration, channels, seeds  # noqa: E402
from model.fits import Fit  # noqa: E402
from model.loop import SampledLoop  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh")
ROWS = (6e6, 10e6)  # Hz, bandwidth_calibrated_low and bandwidth_calibrated_high
TARGET = 8e6  # Hz
TABLE_POINTS = 400  # log-spaced loop scales of a corner's table
VISITED = re.compile(r"fractional points at the pump gain over (\S+) to (\S+) ps")
POINT_ROW = re.compile(r"^  (\S.*?)\s+(\d+)  (\d\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+"
                       r"(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)$", re.MULTILINE)


class BudgetError(RuntimeError):
    pass


# RUNS

def read_log(text):
    """The errors the spread run visited (s) and the bench's own table of loop points (name to
    band and vctrl) from a model bench log."""
    found = VISITED.findall(text)
    if len(found) != 1:
        raise BudgetError(f"the log holds {len(found)} lines of visited errors, not one")
    try:
        visited = tuple(float(value) * 1e-12 for value in found[0])
    except ValueError as error:
        raise BudgetError(f"unreadable visited errors {found[0]}") from error
    if not visited[0] < 0 < visited[1]:
        raise BudgetError(f"visited errors {visited} do not span zero")
    points = {}
    for match in POINT_ROW.finditer(text):
        name = match.group(1).strip()
        if name in points:
            raise BudgetError(f"the log lists {name} twice")
        points[name] = (int(match.group(2)), float(match.group(3)))
    expected = {point.name for point in channels.points()}
    if set(points) != expected:
        raise BudgetError(f"the log's loop points differ from the channels: "
                          f"{sorted(set(points) ^ expected)[:4]}")
    return visited, points


def read_run(folder):
    folder = Path(folder)
    for name in ("fit.json", "mismatch.json", "command.log"):
        if not (folder / name).is_file():
            raise BudgetError(f"{folder / name} is missing")
    fit = Fit.from_json(folder / "fit.json")
    runs = json.loads((folder / "mismatch.json").read_text())
    visited, points = read_log((folder / "command.log").read_text())
    return fit, runs, visited, points


# RINGS

@dataclasses.dataclass(frozen=True)
class Ring:
    """The fit's ring, or a seed's: every band runs offset times faster at the mismatch run's
    vctrl and has gain times the nominal slope at every vctrl."""

    fit: Fit
    at: float = None  # V, the mismatch run's vctrl
    offset: float = 1.0
    gain: float = 1.0

    def frequency(self, band, v):
        nominal = self.fit.frequency(band, v)
        if self.at is None:
            return nominal
        there = self.fit.frequency(band, self.at)
        return self.offset * there + self.gain * (nominal - there)

    def kvco(self, band, v):
        return self.gain * self.fit.kvco(band, v)

    def lock(self, band, hz):
        """vctrl at which band runs at hz, or None outside the window."""
        if self.at is None:
            return pll_model.solve_vctrl(self.fit, band, hz)
        there = self.fit.frequency(band, self.at)
        return pll_model.solve_vctrl(self.fit, band, there + (hz - self.offset * there) / self.gain)

    def band_for(self, target):
        """The band that the search picks, from the bands as the bench measured them at
        vdd / 2."""
        middle = int(np.argmin(np.abs(self.fit.vctrl - self.fit.vdd / 2)))
        measured = self.fit.band_hz[:, middle]
        if self.at is not None:
            there = np.array([self.fit.frequency(band, self.at) for band in range(measured.size)])
            measured = self.offset * there + self.gain * (measured - there)
        return channels.pick_band(measured, target)


def seed_rings(fit, runs):
    nominal = runs["nominal"]
    return {int(seed): Ring(fit, runs["vctrl"], runs["ring_hz"][seed] / nominal["ring_hz"],
                            runs["ring_gain"][seed] / nominal["ring_gain"])
            for seed in runs["ring_gain"]}


def seed_currents(runs):
    """Pump ratio by code and unit ratio of every seed."""
    pump = seeds.pump_ratios({int(code): value for code, value in runs["nominal"]["pump"].items()},
                             {int(seed): {int(code): value for code, value in row.items()}
                              for seed, row in runs["pump"].items()})
    code = str(runs["codes"][0])
    unit = {int(seed): row[code] / runs["nominal"]["unit"][code]
            for seed, row in runs["unit"].items()}
    return pump, unit


# A CORNER'S LOOPS

class Family:
    """Every loop of a corner differs only in the scale gain kvco / f_out, so its bandwidth and
    margin are tabulated once against the scale."""

    def __init__(self, fit, low, high, points=TABLE_POINTS):
        delay = fit.divider_delay + (fit.up_delay + fit.dn_delay) / 2
        self.base = SampledLoop(gain=1.0, kvco=1.0, f_out=1.0, r1=fit.r1, c1=fit.c1, c2=fit.c2,
                                delay=delay, f_ref=fit.f_ref)
        self.scales = np.geomspace(low, high, points)
        loops = [dataclasses.replace(self.base, gain=float(x)) for x in self.scales]
        self.widths = np.log([loop.bandwidth() for loop in loops])
        self.margins = np.array([loop.phase_margin()[1] for loop in loops])
        if np.any(np.diff(self.widths) <= 0):
            raise BudgetError("the bandwidth does not rise with the loop's scale")

    def _at(self, scale):
        if not self.scales[0] <= scale <= self.scales[-1]:
            raise BudgetError(f"scale {scale:.4g} is outside the corner's table")
        return math.log(scale)

    def bandwidth(self, scale):
        return math.exp(np.interp(self._at(scale), np.log(self.scales), self.widths))

    def margin(self, scale):
        return float(np.interp(self._at(scale), np.log(self.scales), self.margins))

    def scale_for(self, bandwidth):
        return math.exp(np.interp(math.log(bandwidth), self.widths, np.log(self.scales)))

    def exact(self, scale):
        loop = dataclasses.replace(self.base, gain=scale)
        return loop.phase_margin()[1], loop.bandwidth()


def cases(fit, runs, visited, step, tracking=True):
    """One row a loop point and netlist (seed None for the nominal): the ring's band and lock,
    the fb periods of the windows at vmid - dV, vmid and vmid + dV, and the loop's scale before
    the trim. Where tracking, a seed's dV follows its unit current, and mirror is the share of
    the seed's pump current that its count does not see."""
    pump, unit = seed_currents(runs)
    rings = {None: Ring(fit)} | seed_rings(fit, runs)
    rows = []
    for seed, ring in rings.items():
        level = step * (unit[seed] if seed is not None and tracking else 1.0)
        for point in channels.points():
            band = ring.band_for(point.target)
            v = ring.lock(band, point.frequency)
            if v is None:
                rows.append({"seed": seed, "point": point, "band": band, "vctrl": None})
                continue
            loop = pll_model.loop_at(fit, band, v, point, visited)
            gain = loop.gain * (1.0 if seed is None else pump[seed][point.icp])
            kvco = ring.kvco(band, v)
            ratio = point.target / fit.f_ref
            levels = [ring.frequency(band, fit.vmid + sign * level) for sign in (-1, 0, 1)]
            periods = [calibration.cycles(f, ratio) for f in levels]
            rows.append({
                "seed": seed, "point": point, "band": band, "vctrl": v, "level": level,
                "scale": gain * kvco / point.frequency,
                "bend": kvco / ((levels[2] - levels[0]) / (2 * level)),
                "pump_share": gain / (point.nint * fit.i_unit),
                "mirror": 1.0 if seed is None else pump[seed][point.icp] * step / level,
                "periods": periods, "exact": periods[2] - periods[0],
                "lock_periods": calibration.WINDOW * point.frequency / point.target,
                "span": calibration.difference_span(levels[0], levels[2], ratio)})
    return rows


# TRIM SCHEMES
# contract: two counts and one constant a kind. ramp: a pair's integer end and spread ends take
# constants of their own, the code changing at the ramp. three: a count at vmid as well, and
# the trim divided by the local gain at lock that the three counts give against their secant.

def group(point, scheme):
    if point.kind == "pair" and "ramp" in scheme:
        return "pair spread" if pll_model.fractional(point) else "pair integer"
    return point.kind


def estimated_bend(low, middle, high, lock):
    """Local gain at lock over the secant, from a quadratic through three counts."""
    d = high - low
    if d <= 0:
        return 1.0
    return 1 + 4 * (high + low - 2 * middle) * (lock - middle) / d ** 2


def codes_of(row, constant, scheme):
    """Every code the windows' phases can give this loop, with its clamp flag and D."""
    periods = row["periods"]
    choices = [sorted({math.floor(round(x, 9)), math.ceil(round(x, 9))}) for x in periods]
    lock = row["lock_periods"]
    if row["point"].kind == "pair":
        lock = calibration.WINDOW
    found = set()
    for low in choices[0]:
        for middle in (choices[1] if "three" in scheme else choices[1][:1]):
            for high in choices[2]:
                if "three" in scheme:
                    bend = estimated_bend(low, middle, high, lock)
                    scaled = int(round(constant / bend))
                else:
                    scaled = constant
                found.add(calibration.trim_code(low, high, row["point"].nint, scaled))
    return found


def ideal(row, family, bandwidth=TARGET, scheme="contract"):
    """The constant that would put this loop exactly at bandwidth with its exact counts."""
    share = family.scale_for(bandwidth) / row["scale"]
    constant = calibration.ideal_constant(share, row["exact"], row["point"].nint)
    if "three" in scheme:
        periods = row["periods"]
        lock = calibration.WINDOW if row["point"].kind == "pair" else row["lock_periods"]
        constant *= estimated_bend(*periods, lock)
    return constant


def choose_constants(corner_rows, families, centre_at, scheme):
    """K of each group: the geometric middle of the ideal constants of its points at every
    corner, nominal and seeds, for a bandwidth of centre_at. A fixed fraction takes the
    spread's."""
    values = {}
    for corner, rows in corner_rows.items():
        for row in rows:
            if row["vctrl"] is not None:
                values.setdefault(group(row["point"], scheme), []).append(
                    ideal(row, families[corner], centre_at, scheme))
    constants = {name: int(round(calibration.centre(found))) for name, found in values.items()}
    constants["fraction"] = constants["spread"]
    return constants


def balance(corner_rows, families, scheme, rows=ROWS):
    """K of each group that leaves its least and most bandwidth, over every corner, seed and
    window phase, equally far from the rows in ratio: the lowest K at which the least bandwidth
    over the low row reaches the high row over the most. A fixed fraction takes the spread's."""
    start = choose_constants(corner_rows, families, math.sqrt(rows[0] * rows[1]), scheme)
    members = {}
    for corner, chosen in corner_rows.items():
        for row in chosen:
            if row["vctrl"] is not None:
                members.setdefault(group(row["point"], scheme), []).append((row, families[corner]))

    def lean(name, constant):
        trims = [trimmed(row, family, {name: constant}, scheme) for row, family in members[name]]
        least = min(item["least"] for item in trims)
        most = max(item["most"] for item in trims)
        return math.log(least / rows[0]) - math.log(rows[1] / most)

    def worst(name, constant):
        trims = [trimmed(row, family, {name: constant}, scheme) for row, family in members[name]]
        return min(math.log(min(item["least"] for item in trims) / rows[0]),
                   math.log(rows[1] / max(item["most"] for item in trims)))

    constants = {}
    for name in members:
        low, high = int(start[name] * 0.7), int(start[name] * 1.3)
        if not (lean(name, low) < 0 < lean(name, high)):
            raise BudgetError(f"no constant of {name} from {low} to {high} balances the rows")
        while high - low > 1:
            middle = (low + high) // 2
            if lean(name, middle) < 0:
                low = middle
            else:
                high = middle
        # The bandwidths move in whole codes, so the last constant below the flip can leave
        # the larger margin.
        constants[name] = max((high, low), key=lambda constant: worst(name, constant))
    constants["fraction"] = constants["spread"]
    return constants


def trimmed(row, family, constants, scheme):
    """Least and most bandwidth, least margin, codes and clamps over the windows' phases."""
    constant = constants[group(row["point"], scheme)]
    figures = []
    for code, limit, _ in codes_of(row, constant, scheme):
        scale = row["scale"] * calibration.trim_ratio(code)
        figures.append((family.bandwidth(scale), family.margin(scale), code, limit, scale))
    least = min(figures)
    most = max(figures)
    return {"least": least[0], "most": most[0], "margin": min(item[1] for item in figures),
            "codes": [item[2] for item in figures], "limit": any(item[3] for item in figures),
            "scales": (least[4], most[4])}


# REPORT

def summary(rows, family, constants, scheme):
    out = {}
    for label, chosen in (("nominal", [row for row in rows if row["seed"] is None]),
                          ("seeds", [row for row in rows if row["seed"] is not None])):
        solved = [row for row in chosen if row["vctrl"] is not None]
        after = [trimmed(row, family, constants, scheme) for row in solved]
        least = min(range(len(solved)), key=lambda i: after[i]["least"])
        most = max(range(len(solved)), key=lambda i: after[i]["most"])
        worst = min(range(len(solved)), key=lambda i: after[i]["margin"])
        before = [(family.bandwidth(row["scale"]), family.margin(row["scale"])) for row in solved]
        out[label] = {
            "unsolved": [(row["seed"], row["point"].name) for row in chosen
                         if row["vctrl"] is None],
            "before": (min(item[0] for item in before), max(item[0] for item in before),
                       min(item[1] for item in before)),
            "after": (after[least]["least"], after[most]["most"], after[worst]["margin"]),
            "at": [(solved[i]["point"].name, solved[i]["seed"]) for i in (least, most, worst)],
            "exact": [family.exact(after[least]["scales"][0])[1],
                      family.exact(after[most]["scales"][1])[1],
                      min(family.exact(scale)[0] for scale in after[worst]["scales"])],
            "least_count": min(row["span"][0] for row in solved),
            "limit": sum(item["limit"] for item in after),
            "codes": (min(min(item["codes"]) for item in after),
                      max(max(item["codes"]) for item in after))}
    return out


def spread(values):
    return [min(values), max(values)]


def terms(rows, family, constants, bandwidth=TARGET):
    """Each budget term's least and most factor on the loop gain at one corner: the local gain at
    lock over the counted secant at every point, a pair's ends about their middle, the single
    channels' trimmed gain against the constant with their bend taken out (the pump's gain
    against N Iu and the loop's shape at the corner), the pump's mirrors and the seed's ring on
    the bend over the seeds, one count, and the code's rounding."""
    nominal = [row for row in rows if row["seed"] is None and row["vctrl"] is not None]
    seeded = [row for row in rows if row["seed"] is not None and row["vctrl"] is not None]
    corner, pairs = [], []
    for row in nominal:
        if row["point"].kind != "pair":
            corner.append(constants[row["point"].kind] / ideal(row, family, bandwidth)
                          / row["bend"])
    for nint in channels.SWITCH_INTEGERS:
        ends = [row for row in nominal if row["point"].kind == "pair" and row["point"].nint == nint]
        values = [ideal(row, family, bandwidth) for row in ends]
        middle = calibration.centre(values)
        pairs += [middle / value for value in values]
    by_name = {row["point"].name: row for row in nominal}
    seed_bends = [row["bend"] / by_name[row["point"].name]["bend"] for row in seeded]
    counts = [1 / row["span"][0] for row in nominal + seeded]
    steps = []
    for row in nominal + seeded:
        constant = constants[row["point"].kind]
        for _, _, d in codes_of(row, constant, "contract"):
            exact = constant / (d * row["point"].nint)
            steps.append(math.floor(exact + 0.5) / exact)
    return {"bend": spread([row["bend"] for row in nominal]), "pair": spread(pairs),
            "corner": spread(corner), "mirrors": spread([row["mirror"] for row in seeded]),
            "seed_bend": spread(seed_bends), "count": [1 - max(counts), 1 + max(counts)],
            "step": spread(steps),
            "pump": spread([row["pump_share"] for row in nominal])}


def sensitivity(family, bandwidth=TARGET, share=0.05):
    """d ln(bandwidth) / d ln(loop gain) about bandwidth."""
    scale = family.scale_for(bandwidth)
    return (math.log(family.bandwidth(scale * (1 + share)) / family.bandwidth(scale * (1 - share)))
            / math.log((1 + share) / (1 - share)))


def variant_rows(rows, families, constants, scheme):
    """Per corner the nominal's and the seeds' summaries."""
    return {corner: summary(chosen, families[corner], constants, scheme)
            for corner, chosen in rows.items()}


def group_extremes(rows, families, constants, scheme):
    """Least and most bandwidth of each group at each corner, seeds and phases included."""
    found = {}
    for corner, chosen in rows.items():
        for row in chosen:
            if row["vctrl"] is None:
                continue
            trims = trimmed(row, families[corner], constants, scheme)
            low, high = found.setdefault(group(row["point"], scheme), {}).setdefault(
                corner, [math.inf, 0.0])
            found[group(row["point"], scheme)][corner] = [min(low, trims["least"]),
                                                          max(high, trims["most"])]
    return found


def printed_figures(text):
    """The bench's own phase margin and bandwidths before the trim."""
    figures = {}
    for name in ("phase_margin_deg", "bandwidth_min_mhz", "bandwidth_max_mhz"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BudgetError(f"the log prints {name} {len(found)} times, not once")
        figures[name] = float(found[0])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/runs", type=Path,
                        help="folder holding model.CORNER/spec/model/CORNER")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--json", type=Path, help="JSON file that takes every figure")
    options = parser.parse_args(argv)

    folders = {corner: options.runs / f"model.{corner}/spec/model/{corner}"
               for corner in options.corners}
    runs = {corner: read_run(folder) for corner, folder in folders.items()}
    bench = {corner: printed_figures((folder / "command.log").read_text())
             for corner, folder in folders.items()}
    scale = calibration.LEVEL_SCALE
    rows, families, untracked, levels = {}, {}, {}, {}
    for corner, (fit, mismatch, visited, logged) in runs.items():
        step = calibration.level_step(fit.i_unit, fit.r1, scale)
        levels[corner] = (step, fit.vmid - step, fit.vmid + step)
        if not (fit.window[0] <= fit.vmid - step and fit.vmid + step <= fit.window[1]):
            raise BudgetError(f"{corner}: vmid +- dV ({fit.vmid - step:.3f} to "
                              f"{fit.vmid + step:.3f} V) leaves the control window")
        rows[corner] = cases(fit, mismatch, visited, step)
        untracked[corner] = cases(fit, mismatch, visited, step, tracking=False)
        for row in rows[corner]:
            if row["seed"] is None:
                band, v = logged[row["point"].name]
                if band != row["band"] or abs(v - row["vctrl"]) > 6e-5:
                    raise BudgetError(f"{corner} {row['point'].name}: band {row['band']} at "
                                      f"{row['vctrl']:.4f} V, the bench had band {band} at {v} V")
        scales = [row["scale"] for row in rows[corner] + untracked[corner]
                  if row["vctrl"] is not None]
        families[corner] = Family(fit, min(scales) / 4, max(scales) * 4)

    # THE CONTRACT'S TRIM
    middle = math.sqrt(ROWS[0] * ROWS[1])
    constants = balance(rows, families, "contract")
    target = constants["integer"] / calibration.STEPS
    report = variant_rows(rows, families, constants, "contract")
    print(f"dV = {scale:.3f} Iu R1, windows of {calibration.WINDOW} cycles, every phase of the "
          "windows")
    print(f"G_target {target:.1f}; " + ", ".join(
        f"K_{name} {value} (F {value / constants['integer']:.4f})"
        for name, value in constants.items())
        + ("; the same as model/calibration.py" if constants == calibration.CONSTANTS
           else f"; model/calibration.py holds {calibration.CONSTANTS}"))
    print("\n| Corner | dV (mV) | levels (V) | least D | before, bench (MHz, deg) | before, "
          "nominal | before, seeds | after, nominal | after, seeds | PM before, nominal and "
          "seeds | PM after | codes | clamped |")
    print("|" + "---|" * 13)
    for corner, summaries in report.items():
        nominal, seeded = summaries["nominal"], summaries["seeds"]
        step, low, high = levels[corner]
        printed = bench[corner]
        print(f"| {corner} | {step * 1e3:.1f} | {low:.3f} to {high:.3f} "
              f"| {min(nominal['least_count'], seeded['least_count'])} "
              f"| {printed['bandwidth_min_mhz']:.2f} to {printed['bandwidth_max_mhz']:.2f}, "
              f"{printed['phase_margin_deg']:.2f} "
              f"| {nominal['before'][0] / 1e6:.2f} to {nominal['before'][1] / 1e6:.2f} "
              f"| {seeded['before'][0] / 1e6:.2f} to {seeded['before'][1] / 1e6:.2f} "
              f"| {nominal['exact'][0] / 1e6:.2f} to {nominal['exact'][1] / 1e6:.2f} "
              f"| {seeded['exact'][0] / 1e6:.2f} to {seeded['exact'][1] / 1e6:.2f} "
              f"| {nominal['before'][2]:.2f}, {seeded['before'][2]:.2f} "
              f"| {nominal['exact'][2]:.2f}, {seeded['exact'][2]:.2f} "
              f"| {min(nominal['codes'][0], seeded['codes'][0])} to "
              f"{max(nominal['codes'][1], seeded['codes'][1])} "
              f"| {nominal['limit'] + seeded['limit']} |")
        for label in ("nominal", "seeds"):
            (least, least_seed), (most, most_seed), (worst, worst_seed) = summaries[label]["at"]
            print(f"  {corner} {label}: least at {least} (seed {least_seed}), most at {most} "
                  f"(seed {most_seed}), least margin at {worst} (seed {worst_seed}); unsolved "
                  f"{summaries[label]['unsolved']}", file=sys.stderr)

    extremes = group_extremes(rows, families, constants, "contract")
    print("\n| Kind | " + " | ".join(runs) + " |")
    print("|" + "---|" * (len(runs) + 1))
    for name, by_corner in extremes.items():
        print(f"| {name} | " + " | ".join(f"{low / 1e6:.2f} to {high / 1e6:.2f}"
                                          for low, high in by_corner.values()) + " |")

    budget = {corner: terms(rows[corner], families[corner], constants, middle) for corner in runs}
    print("\n| Term (factor on loop gain) | " + " | ".join(runs) + " |")
    print("|" + "---|" * (len(runs) + 1))
    for name in budget["tt"]:
        print(f"| {name} | " + " | ".join(f"{budget[corner][name][0]:.3f} to "
                                          f"{budget[corner][name][1]:.3f}" for corner in runs)
              + " |")
    print("| d ln B / d ln G | " + " | ".join(f"{sensitivity(families[corner], middle):.3f}"
                                               for corner in runs) + " |")
    # The loop's shape: Iu R1 Kvco over f_out that the corner's filter and delays need for the
    # middle bandwidth, against its middle over the corners.
    shapes = {corner: families[corner].scale_for(middle) * levels[corner][0]
              / runs[corner][0].i_unit for corner in runs}
    centre_shape = calibration.centre(list(shapes.values()))
    print("| loop shape | " + " | ".join(f"{shapes[corner] / centre_shape:.3f}" for corner in runs)
          + " |")
    print("| reset width (ps) | " + " | ".join(f"{runs[corner][0].reset_width * 1e12:.1f}"
                                               for corner in runs) + " |")
    margins = {corner: (float(np.max(families[corner].margins)),
                        math.exp(families[corner].widths[int(np.argmax(families[corner].margins))]))
               for corner in runs}
    print("| filter's best margin (deg, at MHz) | " + " | ".join(
        f"{value:.2f} at {width / 1e6:.2f}" for value, width in margins.values()) + " |")

    # OTHER SCHEMES
    variants = [("ramp", None, rows), ("three", None, rows), ("three and ramp", None, rows),
                ("contract", TARGET, rows), ("contract", None, untracked)]
    labels = ["a pair's second code at the ramp", "a third count at vmid",
              "third count and second code", "centred at 8 MHz", "dV not following a seed's Iu"]
    print("\n| Variant | constants | least to most, nominal (MHz) | least to most, seeds "
          "| least PM (deg) |")
    print("|---|---|---|---|---|")
    result = {"scale": scale, "constants": constants, "corners": report, "kinds": extremes,
              "terms": budget, "variants": {}}
    for label, (scheme, centre_at, chosen) in zip(labels, variants):
        picked = (balance(chosen, families, scheme) if centre_at is None
                  else choose_constants(chosen, families, centre_at, scheme))
        found = variant_rows(chosen, families, picked, scheme)
        figures = {key: (min(found[c][key]["exact"][0] for c in found),
                         max(found[c][key]["exact"][1] for c in found),
                         min(found[c][key]["exact"][2] for c in found))
                   for key in ("nominal", "seeds")}
        print(f"| {label} | " + ", ".join(f"{name} {value}" for name, value in picked.items()
                                          if name != "fraction")
              + f" | {figures['nominal'][0] / 1e6:.2f} to {figures['nominal'][1] / 1e6:.2f} "
              f"| {figures['seeds'][0] / 1e6:.2f} to {figures['seeds'][1] / 1e6:.2f} "
              f"| {min(figures['nominal'][2], figures['seeds'][2]):.2f} |")
        result["variants"][label] = {"constants": picked, "corners": found}
    if options.json:
        options.json.write_text(json.dumps(result, indent=1, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
