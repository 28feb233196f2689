import argparse
import io
import sys
from pathlib import Path

import re

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from mismatch import SEEDS, SIGMA_ONE_FIN, mismatch_netlist  # noqa: E402
from pump import spread, worst_index  # noqa: E402

RATIOS = range(14, 19)
DIRECTIONS = ("up", "dn")
# The trim's ends of the calibration's reach, t = 0.55 and 1.8, and its middle, t = 1.
TRIMS = (4, 40, 104)
NOMINAL_TRIM = 40
TRIM_BASE = 40  # fins always on, so t = (TRIM_BASE + code) / TRIM_UNITS
TRIM_UNITS = 80
LIMIT = 0.05
DUMP_LIMIT = 0.02  # V, dump less vctrl while the amplifier sources or sinks the whole pump current
# cp.iu carries eight unit currents, which the pump's unit diode divides by eight.
DELIVERED_UNITS = 8
SUPPLY = (0.665, 0.735)  # V, the specification's 0.7 V +-5 %
SUPPLY_NOMINAL = 0.7  # V
SUPPLY_LIMIT = 0.02  # span of Iu over the supply, against Iu at SUPPLY_NOMINAL
SUPPLY_RATIO = 16
# Vds of the reference's follower and of its feed, at least, with Nsense HEADROOM_SIGMAS slow
FOLLOW_HEADROOM = 0.08  # V
FEED_HEADROOM = 0.15  # V
HEADROOM_SIGMAS = 3
HEADROOM_LINE = re.compile(r"^((?:follow|feed)(?:_low)?_vds) = (\S+)\s*$", re.MULTILINE)
HEADROOM_NAMES = {"follow_vds": "follow", "feed_vds": "feed", "follow_low_vds": "follow_low",
                  "feed_low_vds": "feed_low"}
DECK = Path(__file__).resolve().parent / "pump_current.sp"
RATIO_LIST = "pump_current_ratios.sp"
CELLS = ("bias", "cp", "cp_amp")
MISMATCH_CELLS = ("bias", "cp", "cp_amp")


def codes(ratio):
    icp = ratio - 4
    if not 0 <= icp <= 15:
        raise ValueError(f"ratio {ratio} has no icp code")
    return [(icp >> bit) & 1 for bit in range(4)]


def trim_ratio(code):
    """t of a trim code, the pump's unit over its value at t = 1."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 127):
        raise ValueError(f"trim code {code!r} is not 0 to 127")
    return (TRIM_BASE + int(code)) / TRIM_UNITS


def sweep_file(trim, ratio, direction):
    return f"pump_{trim}_{ratio}_{direction}.txt"


def dump_file(trim, ratio, direction):
    return f"pump_{trim}_{ratio}_{direction}_dump.txt"


def supply_file(direction):
    return f"pump_supply_{direction}.txt"


def ratio_list(ratios=RATIOS, trims=TRIMS):
    """The ratio and trim file that pump_current.sp's control block loops over."""
    for ratio in ratios:
        codes(ratio)
    for trim in trims:
        trim_ratio(trim)
    return ("compose ratios values " + " ".join(str(int(ratio)) for ratio in ratios) + "\n"
            + "compose trims values " + " ".join(str(int(trim)) for trim in trims) + "\n")


def read_sweep(path):
    """Reads one wrdata sweep: vctrl, current into the vctrl source, current into iu."""
    try:
        text = Path(path).read_text()
        table = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: unreadable sweep") from error
    if table.shape[0] < 2 or table.shape[1] != 4:
        raise ngspice.SimulationError(f"{path}: expected 4 columns and 2 or more rows")
    if not np.all(np.isfinite(table)):
        raise ngspice.SimulationError(f"{path}: non-finite values")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise ngspice.SimulationError(f"{path}: sweep columns disagree")
    return table[:, 0], table[:, 1], table[:, 3]


def read_dump(path):
    """Reads one wrdata sweep of v(dump): vctrl and dump."""
    try:
        text = Path(path).read_text()
        table = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: unreadable sweep") from error
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise ngspice.SimulationError(f"{path}: expected 2 columns and 2 or more rows")
    if not np.all(np.isfinite(table)):
        raise ngspice.SimulationError(f"{path}: non-finite values")
    return table[:, 0], table[:, 1]


def ratio_error(pump, unit, ratio, direction):
    """Relative error of the pump current against ratio times the delivered unit current.

    pump is the current into the vctrl source (positive while up sources it), unit the
    current into cp.iu.
    """
    pump = np.asarray(pump, dtype=float)
    unit = np.asarray(unit, dtype=float)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r}")
    if ratio <= 0 or pump.size == 0 or pump.shape != unit.shape:
        raise ValueError("ratio or current arrays unusable")
    if not (np.all(np.isfinite(pump)) and np.all(np.isfinite(unit))) or np.any(unit <= 0):
        raise ValueError("unit current missing, non-finite or not positive")
    sign = 1.0 if direction == "up" else -1.0
    return sign * pump / (ratio * unit) - 1.0


def read_headroom(log):
    """Vds of Nfollow and Nfeed from the lines of the deck's operating points, at the corner's
    vdd and (the names ending _low) at the bottom of SUPPLY."""
    found = {}
    for name, text in HEADROOM_LINE.findall(log):
        if name in found:
            raise ngspice.SimulationError(f"the log holds {name} twice")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise ngspice.SimulationError(f"unreadable {name} {text!r}") from error
    if set(found) != set(HEADROOM_NAMES):
        raise ngspice.SimulationError("the log lacks the headroom of the reference")
    if not all(np.isfinite(value) for value in found.values()):
        raise ngspice.SimulationError("non-finite headroom")
    return {HEADROOM_NAMES[name]: value for name, value in found.items()}


def slow_sense(text, sigmas=HEADROOM_SIGMAS):
    """The cells' text with Nsense of bias given a threshold sigmas of its sigma slow.

    A positive delvtrand lowers the threshold, so the slow draw is negative.
    """
    lines = text.splitlines()
    cell, hits = None, []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell == "bias" and words and words[0] == "Nsense":
            hits.append(index)
    if len(hits) != 1:
        raise ValueError(f"bias holds {len(hits)} Nsense devices, not one")
    line = lines[hits[0]]
    fins = re.search(r"\bnfin=(\d+)\b", line)
    if not fins or "delvtrand" in line.lower():
        raise ValueError("Nsense has no fin count or already a delvtrand")
    value = -sigmas * SIGMA_ONE_FIN / np.sqrt(int(fins.group(1)))
    lines[hits[0]] = f"{line} delvtrand={value:.6e}"
    return "\n".join(lines) + "\n"


def supply_span(supply, current, nominal=SUPPLY_NOMINAL):
    """Span of a current over a supply sweep, max less min, against its value at nominal.

    The sweep must rise, reach both ends of SUPPLY and hold one sign of current throughout.
    """
    supply = np.asarray(supply, dtype=float)
    current = np.asarray(current, dtype=float)
    if supply.ndim != 1 or supply.size < 2 or supply.shape != current.shape:
        raise ValueError("supply and current arrays unusable")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite supply or current")
    if np.any(np.diff(supply) <= 0):
        raise ValueError("the supply does not rise through the sweep")
    if supply[0] > SUPPLY[0] + 1e-9 or supply[-1] < SUPPLY[1] - 1e-9:
        raise ValueError(f"the sweep runs {supply[0]:.4f} to {supply[-1]:.4f} V, not "
                         f"{SUPPLY[0]} to {SUPPLY[1]} V")
    if not (np.all(current > 0) or np.all(current < 0)):
        raise ValueError("the current is zero or changes sign over the sweep")
    magnitude = np.abs(current)
    return float((magnitude.max() - magnitude.min()) / np.interp(nominal, supply, magnitude))


def worst(errors):
    """The entry of a mapping whose error has the largest magnitude, as (key, error)."""
    if not errors:
        raise ValueError("no errors to choose from")
    peaks = {}
    for key, value in errors.items():
        value = np.atleast_1d(np.asarray(value, dtype=float))
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise ValueError(f"{key}: missing or non-finite error")
        peaks[key] = value[np.argmax(np.abs(value))]
    key = max(peaks, key=lambda name: abs(peaks[name]))
    return key, float(peaks[key])


def measure(corner, folder, ratios=RATIOS, netlist=None, trims=TRIMS):
    """Runs the sweeps at one corner.

    netlist is the text of the cells in place of spice/, as the mismatch seeds give it. Returns
    {(trim, ratio, direction): (vctrl, error)}, {trim: Iu of every sweep at that trim},
    {(trim, ratio, direction): (vctrl, dump less vctrl)} and {direction: (supply, pump current,
    Iu)} of the supply sweep at SUPPLY_RATIO and NOMINAL_TRIM, and the Vds of the reference's
    follower and feed as read_headroom gives them. Iu is an eighth of what the bias delivers,
    so it carries the trim.
    """
    folder = Path(folder)
    hand = ngspice.HandCorner(corner, folder, cells=CELLS)
    hand.write_includes(folder, netlist=netlist)
    (folder / RATIO_LIST).write_text(ratio_list(ratios, trims))
    keys = [(trim, ratio, direction) for trim in trims for ratio in ratios
            for direction in DIRECTIONS]
    for key in keys:
        (folder / sweep_file(*key)).unlink(missing_ok=True)
        (folder / dump_file(*key)).unlink(missing_ok=True)
    for direction in DIRECTIONS:
        (folder / supply_file(direction)).unlink(missing_ok=True)
    result = ngspice.run(DECK, folder, f"pump_{corner}")
    headroom = read_headroom(result.log)
    errors, dump = {}, {}
    units = {trim: [] for trim in trims}
    for key in keys:
        trim, ratio, direction = key
        vctrl, pump, unit = read_sweep(folder / sweep_file(*key))
        unit = unit / DELIVERED_UNITS
        errors[key] = (vctrl, ratio_error(pump, unit, ratio, direction))
        units[trim].append(unit)
        dump_vctrl, voltage = read_dump(folder / dump_file(*key))
        if not np.array_equal(dump_vctrl, vctrl):
            raise ngspice.SimulationError(f"{dump_file(*key)}: vctrl differs from the current "
                                          "sweep")
        dump[key] = (vctrl, voltage - vctrl)
    supply = {}
    for direction in DIRECTIONS:
        voltage, pump, unit = read_sweep(folder / supply_file(direction))
        supply[direction] = (voltage, pump, unit / DELIVERED_UNITS)
    return errors, {trim: np.concatenate(values) for trim, values in units.items()}, dump, supply, headroom


def trim_transfer(units, nominal=NOMINAL_TRIM):
    """Iu of each trim over Iu at the nominal trim, less its t, relative to t."""
    if nominal not in units:
        raise ValueError(f"no sweep at the nominal trim {nominal}")
    reference = np.asarray(units[nominal], dtype=float)
    if reference.size == 0 or not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise ValueError("the nominal trim's unit current is missing or not positive")
    errors = {}
    for trim, values in units.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"trim {trim}: unit current missing or not positive")
        measured = float(np.mean(values) / np.mean(reference))
        errors[trim] = measured / (trim_ratio(trim) / trim_ratio(nominal)) - 1
    return errors


def mismatch_at(errors, trim, ratio, voltage):
    """DN less UP current at one vctrl, relative to the mean of the two."""
    up_vctrl, up_error = errors[(trim, ratio, "up")]
    dn_vctrl, dn_error = errors[(trim, ratio, "dn")]
    up = 1 + np.interp(voltage, up_vctrl, up_error)
    dn = 1 + np.interp(voltage, dn_vctrl, dn_error)
    return (dn - up) / ((dn + up) / 2)


def cell_text(cells=CELLS):
    """The cells of spice/ as one netlist, without inline comments.

    mismatch_netlist appends delvtrand to a device's last line, and a trailing $ comment there
    would swallow it.
    """
    lines = []
    for cell in cells:
        path = ngspice.ROOT / "spice" / f"{cell}.sp"
        try:
            text = path.read_text()
        except OSError as error:
            raise ngspice.SimulationError(f"no netlist {path}") from error
        lines += [re.sub(r"\s+[$;].*$", "", line) for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def at_vmid(errors, vdd):
    """Each sweep's error at vdd/2, interpolated."""
    return {key: float(np.interp(vdd / 2, vctrl, error)) for key, (vctrl, error) in errors.items()}


def gain_change(seed, nominal):
    """Relative change of the pump current against N * Iu of a seed from the nominal netlist."""
    if set(seed) != set(nominal):
        raise ValueError("the seed and the nominal run hold different sweeps")
    return {key: (1 + seed[key]) / (1 + nominal[key]) - 1 for key in nominal}


def supply_point(supply, vdd):
    """Pump current, the mean of the UP and DN magnitudes, and Iu at one supply of the sweep."""
    if set(supply) != set(DIRECTIONS):
        raise ValueError("the supply sweep lacks a direction")
    pumps, units = [], []
    for direction in DIRECTIONS:
        voltage, pump, unit = (np.asarray(values, dtype=float) for values in supply[direction])
        if not voltage[0] <= vdd <= voltage[-1]:
            raise ValueError(f"{vdd} V lies outside the {direction} sweep")
        pumps.append(abs(float(np.interp(vdd, voltage, pump))))
        units.append(float(np.interp(vdd, voltage, unit)))
    return sum(pumps) / 2, sum(units) / 2


def seed_spread(corner, folder, seeds=SEEDS):
    """Pump current at vmid of every seed of threshold mismatch on bias, cp and cp_amp, against
    the nominal netlist. Returns {(ratio, direction): changes of the ratio to N * Iu by seed},
    the UP/DN mismatch of each ratio by seed, and the changes of the pump current at
    SUPPLY_RATIO and of Iu themselves by seed, {"pump": ..., "unit": ...}."""
    folder = Path(folder)
    vdd = ngspice.CORNERS[corner]["vdd"]
    text = cell_text()
    trims = (NOMINAL_TRIM,)
    errors, _, _, supply, _ = measure(corner, folder / "nominal", netlist=text, trims=trims)
    nominal = {key[1:]: value for key, value in at_vmid(errors, vdd).items()}
    nominal_currents = supply_point(supply, vdd)
    changes = {key: [] for key in nominal}
    currents = {"pump": [], "unit": []}
    for seed in seeds:
        netlist, _ = mismatch_netlist(text, MISMATCH_CELLS, seed)
        errors, _, _, supply, _ = measure(corner, folder / f"seed_{seed:02d}", netlist=netlist,
                                          trims=trims)
        seed_errors = {key[1:]: value for key, value in at_vmid(errors, vdd).items()}
        for key, value in gain_change(seed_errors, nominal).items():
            changes[key].append(value)
        for name, value, reference in zip(("pump", "unit"), supply_point(supply, vdd),
                                          nominal_currents):
            currents[name].append(value / reference - 1)
    changes = {key: np.array(values) for key, values in changes.items()}
    mismatch = {ratio: (1 + changes[(ratio, "dn")]) / (1 + changes[(ratio, "up")]) - 1
                for ratio in sorted({ratio for ratio, _ in changes})}
    return changes, mismatch, {name: np.array(values) for name, values in currents.items()}


def seed_report(corner, folder):
    changes, mismatch, currents = seed_spread(corner, folder)
    print(f"{corner}: pump current at vmid under mismatch on {', '.join(MISMATCH_CELLS)}, sigma "
          f"{SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}")
    print("  N  dir  mean     sigma   worst seed")
    for (ratio, direction), values in sorted(changes.items()):
        mean, sigma = spread(values)
        worst_seed = worst_index(values)
        print(f"  {ratio}  {direction}  {mean * 100:+5.2f} %  {sigma * 100:5.2f} %  "
              f"{values[worst_seed] * 100:+6.2f} % (seed {SEEDS[worst_seed]})")
    for ratio, values in mismatch.items():
        mean, sigma = spread(values)
        print(f"  {ratio}  DN less UP  {mean * 100:+5.2f} %  {sigma * 100:5.2f} %")
    for name, label in (("pump", f"pump current at N {SUPPLY_RATIO}"), ("unit", "iu")):
        values = currents[name]
        mean, sigma = spread(values)
        print(f"  {label}, mean of UP and DN: {mean * 100:+5.2f} %, sigma {sigma * 100:5.2f} %, "
              f"{values.min() * 100:+6.2f} to {values.max() * 100:+6.2f} % (seeds "
              f"{SEEDS[int(np.argmin(values))]} and {SEEDS[int(np.argmax(values))]})")


def report(corner, folder):
    errors, units, dump, supply, headroom = measure(corner, folder)
    vdd = ngspice.CORNERS[corner]["vdd"]
    transfer = trim_transfer(units)
    for trim in TRIMS:
        print(f"{corner}, trim {trim} (t = {trim_ratio(trim):.4f}): iu {units[trim].min() * 1e6:.3f} "
              f"to {units[trim].max() * 1e6:.3f} uA, {transfer[trim] * 100:+.2f} % against t times "
              f"iu at trim {NOMINAL_TRIM}")
        print("  N  dir  at vmid   min over window  max over window   UP/DN mismatch at vmid")
        for ratio in RATIOS:
            for direction in DIRECTIONS:
                vctrl, error = errors[(trim, ratio, direction)]
                middle = np.interp(vdd / 2, vctrl, error)
                mismatch = (f"{mismatch_at(errors, trim, ratio, vdd / 2) * 100:+.2f} %"
                            if direction == "dn" else "")
                print(f"  {ratio}  {direction}   {middle * 100:+6.2f} %  {error.min() * 100:+6.2f} %"
                      f"          {error.max() * 100:+6.2f} %          {mismatch}")
    for trim in TRIMS:
        spans = {key: float(np.ptp(error)) for key, (vctrl, error) in errors.items() if key[0] == trim}
        widest = max(spans, key=spans.get)
        print(f"  trim {trim}: widest span of the ratio over the window {spans[widest] * 100:.2f} % "
              f"(N {widest[1]}, {widest[2]})")
    key, value = worst({key: error for key, (vctrl, error) in errors.items()})
    verdict = "pass" if abs(value) <= LIMIT else "FAIL"
    print(f"  worst ratio error {value * 100:+.2f} % (trim {key[0]}, N {key[1]}, {key[2]}), "
          f"{verdict} against 5 %")
    dump_key, offset = worst({key: difference for key, (vctrl, difference) in dump.items()})
    dump_verdict = "pass" if abs(offset) <= DUMP_LIMIT else "FAIL"
    print(f"  worst dump less vctrl {offset * 1e3:+.2f} mV (trim {dump_key[0]}, N {dump_key[1]}, "
          f"{dump_key[2]}), {dump_verdict} against {DUMP_LIMIT * 1e3:.0f} mV")
    spans = []
    for direction in DIRECTIONS:
        voltage, pump, unit = supply[direction]
        unit_span, pump_span = supply_span(voltage, unit), supply_span(voltage, pump)
        spans.append(unit_span)
        print(f"  supply {voltage[0]:.3f} to {voltage[-1]:.3f} V, N {SUPPLY_RATIO} {direction}: iu "
              f"{np.interp(voltage[0], voltage, unit) * 1e6:.3f}, "
              f"{np.interp(SUPPLY_NOMINAL, voltage, unit) * 1e6:.3f}, "
              f"{np.interp(voltage[-1], voltage, unit) * 1e6:.3f} uA at the ends and "
              f"{SUPPLY_NOMINAL} V, span {unit_span * 100:.2f} %; pump current span "
              f"{pump_span * 100:.2f} %")
    supply_verdict = "pass" if max(spans) <= SUPPLY_LIMIT else "FAIL"
    print(f"  worst span of iu over the supply {max(spans) * 100:.2f} %, {supply_verdict} against "
          f"{SUPPLY_LIMIT * 100:.0f} %")

    # HEADROOM
    slow = measure(corner, Path(folder) / "slow_sense", netlist=slow_sense(cell_text()),
                   trims=(NOMINAL_TRIM,))
    slow_span = max(supply_span(voltage, unit) for voltage, _, unit in slow[3].values())
    roomy = True
    for label, room in (("nominal", headroom), (f"Nsense {HEADROOM_SIGMAS} sigma slow", slow[4])):
        fits = room["follow"] >= FOLLOW_HEADROOM and room["feed"] >= FEED_HEADROOM
        roomy = roomy and fits
        print(f"  headroom, {label}: Nfollow {room['follow'] * 1e3:.1f} mV, Nfeed "
              f"{room['feed'] * 1e3:.1f} mV, {'pass' if fits else 'FAIL'} against "
              f"{FOLLOW_HEADROOM * 1e3:.0f} and {FEED_HEADROOM * 1e3:.0f} mV; at {SUPPLY[0]} V "
              f"{room['follow_low'] * 1e3:.1f} and {room['feed_low'] * 1e3:.1f} mV")
    print(f"  span of iu over the supply with Nsense {HEADROOM_SIGMAS} sigma slow "
          f"{slow_span * 100:.2f} %")
    return (abs(value) <= LIMIT and abs(offset) <= DUMP_LIMIT and max(spans) <= SUPPLY_LIMIT
            and roomy)


def main():
    parser = argparse.ArgumentParser(description="Pump current against N*Iu over the control window, "
                                     "and Iu over the supply.")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), action="append")
    parser.add_argument("--folder", default=str(ngspice.ROOT / "build" / "pump_current"))
    parser.add_argument("--seeds", action="store_true",
                        help="also the spread of the pump current over the mismatch seeds")
    arguments = parser.parse_args()
    # The run folders' includes name the header by its path, which ngspice reads from inside them.
    folder = Path(arguments.folder).resolve()
    passed = []
    for corner in arguments.corner or list(ngspice.CORNERS):
        passed.append(report(corner, folder / corner))
        if arguments.seeds:
            seed_report(corner, folder / corner / "seeds")
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
