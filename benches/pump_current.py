import argparse
import io
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

RATIOS = range(14, 19)
DIRECTIONS = ("up", "dn")
LIMIT = 0.05
DECK = Path(__file__).resolve().parent / "pump_current.sp"
RATIO_LIST = "pump_current_ratios.sp"


def codes(ratio):
    icp = ratio - 4
    if not 0 <= icp <= 15:
        raise ValueError(f"ratio {ratio} has no icp code")
    return [(icp >> bit) & 1 for bit in range(4)]


def sweep_file(ratio, direction):
    return f"pump_{ratio}_{direction}.txt"


def ratio_list(ratios=RATIOS):
    """The ratio file that pump_current.sp's control block loops over."""
    for ratio in ratios:
        codes(ratio)
    return "compose ratios values " + " ".join(str(int(ratio)) for ratio in ratios) + "\n"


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


def measure(corner, folder, ratios=RATIOS):
    """Runs the sweeps at one corner and returns {(ratio, direction): (vctrl, error)} and iu."""
    folder = Path(folder)
    hand = ngspice.HandCorner(corner, folder, cells=("bias", "cp", "cp_amp"))
    hand.write_includes(folder)
    (folder / RATIO_LIST).write_text(ratio_list(ratios))
    for ratio in ratios:
        for direction in DIRECTIONS:
            (folder / sweep_file(ratio, direction)).unlink(missing_ok=True)
    ngspice.run(DECK, folder, f"pump_{corner}")
    errors = {}
    units = []
    for ratio in ratios:
        for direction in DIRECTIONS:
            vctrl, pump, unit = read_sweep(folder / sweep_file(ratio, direction))
            errors[(ratio, direction)] = (vctrl, ratio_error(pump, unit, ratio, direction))
            units.append(unit)
    return errors, np.concatenate(units)


def mismatch_at(errors, ratio, voltage):
    """DN less UP current at one vctrl, relative to the mean of the two."""
    up_vctrl, up_error = errors[(ratio, "up")]
    dn_vctrl, dn_error = errors[(ratio, "dn")]
    up = 1 + np.interp(voltage, up_vctrl, up_error)
    dn = 1 + np.interp(voltage, dn_vctrl, dn_error)
    return (dn - up) / ((dn + up) / 2)


def report(corner, folder):
    errors, units = measure(corner, folder)
    vdd = ngspice.CORNERS[corner]["vdd"]
    print(f"{corner}: iu {units.min() * 1e6:.3f} to {units.max() * 1e6:.3f} uA")
    print("  N  dir  at vmid   min over window  max over window   UP/DN mismatch at vmid")
    for ratio in RATIOS:
        for direction in DIRECTIONS:
            vctrl, error = errors[(ratio, direction)]
            middle = np.interp(vdd / 2, vctrl, error)
            mismatch = f"{mismatch_at(errors, ratio, vdd / 2) * 100:+.2f} %" if direction == "dn" else ""
            print(f"  {ratio}  {direction}   {middle * 100:+6.2f} %  {error.min() * 100:+6.2f} %"
                  f"          {error.max() * 100:+6.2f} %          {mismatch}")
    key, value = worst({key: error for key, (vctrl, error) in errors.items()})
    verdict = "pass" if abs(value) <= LIMIT else "FAIL"
    print(f"  worst ratio error {value * 100:+.2f} % (N {key[0]}, {key[1]}), {verdict} against 5 %")
    return value


def main():
    parser = argparse.ArgumentParser(description="Pump current against N*Iu over the control window.")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), action="append")
    parser.add_argument("--folder", default=str(ngspice.ROOT / "build" / "pump_current"))
    arguments = parser.parse_args()
    worst_values = [report(corner, Path(arguments.folder) / corner)
                    for corner in arguments.corner or list(ngspice.CORNERS)]
    return 0 if max(abs(value) for value in worst_values) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
