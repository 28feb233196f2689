import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from measure import MeasurementError  # noqa: E402

DECK = Path(__file__).resolve().parent / "vcal.sp"
STEPS = "vcal_steps.txt"
LEAKAGE = "vcal_leakage.txt"
CELLS = ("bias", "vcal", "lpf")
FIGURES = ("v_low", "v_mid", "v_high", "delta_v", "vmid_bias", "v_low_vzero", "v_mid_vzero",
           "v_high_vzero", "delta_v_trim_low", "delta_v_trim_high", "i_hold", "i_released",
           "entry", "window")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
TOLERANCE = 0.01  # of dV
# The hold entry, then cal_low, cal_high and both low, one window each, and the level that
# each settles to
STEP_LEVELS = ("mid", "low", "high", "mid")
CAL_SETTLE = 512e-9  # s, 128 reference cycles


def read_figures(log):
    """The deck's printed figures, each exactly once and finite."""
    found = {}
    for name, text in FIGURE_LINE.findall(log):
        if name not in FIGURES:
            continue
        if name in found:
            raise MeasurementError(f"the log holds {name} twice")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise MeasurementError(f"unreadable {name} {text!r}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError("the log lacks " + ", ".join(missing))
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasurementError("a figure is not finite")
    if not found["v_low"] < found["v_mid"] < found["v_high"]:
        raise MeasurementError("the levels do not rise from cal_low to cal_high")
    return found


def read_steps(path):
    """time, vctrl and vzero of the deck's transient."""
    try:
        text = Path(path).read_text()
        table = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable transient") from error
    if table.shape[0] < 2 or table.shape[1] != 6:
        raise MeasurementError(f"{path}: expected 6 columns and 2 or more rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: non-finite values or a time that does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def read_leakage(path):
    """Filter voltage and the currents that the released outputs draw from vctrl and vzero."""
    try:
        text = Path(path).read_text()
        table = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable sweep") from error
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise MeasurementError(f"{path}: expected 3 columns and 2 or more rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: non-finite values or a voltage that does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def worst_leakage(voltage, current, low, high):
    """The current of largest magnitude from low to high, with its voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if voltage.shape != current.shape or not np.any(inside):
        raise MeasurementError("no sweep point between the limits")
    index = np.flatnonzero(inside)[np.argmax(np.abs(current[inside]))]
    return float(current[index]), float(voltage[index])


def settle_time(time, traces, levels, tolerance, start, stop):
    """Time from start until every trace stays within tolerance of its level up to stop.

    The last sample outside the band counts, so a trace that leaves the band again after first
    reaching it is caught. A trace still outside the band at stop has not settled.
    """
    time = np.asarray(time, dtype=float)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop and tolerance > 0):
        raise MeasurementError("the window or the tolerance is unusable")
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two samples in the window")
    if len(traces) != len(levels) or not traces:
        raise MeasurementError("one level is needed for each trace")
    last = start
    for trace, level in zip(traces, levels):
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)) or not np.isfinite(level):
            raise MeasurementError("a trace is missing or not finite")
        outside = inside & (np.abs(trace - level) > tolerance)
        if outside[inside][-1]:
            raise MeasurementError(f"a trace is still outside the band at {stop:.4g} s")
        if np.any(outside):
            last = max(last, float(time[outside][-1]))
    return last - start


def settling(figures, time, vctrl, vzero):
    """Time to 1 % of dV on both filter nodes for each window of the deck."""
    tolerance = TOLERANCE * figures["delta_v"]
    times = {}
    for index, name in enumerate(STEP_LEVELS):
        start = figures["entry"] + index * figures["window"]
        levels = (figures[f"v_{name}"], figures[f"v_{name}_vzero"])
        key = "entry" if index == 0 else ("low", "high", "mid")[index - 1]
        times[key] = settle_time(time, (vctrl, vzero), levels, tolerance, start,
                                 start + figures["window"])
    return times


def measure(corner, folder):
    """Figures and settling times of the deck at one corner."""
    folder = Path(folder)
    hand = ngspice.HandCorner(corner, folder, cells=CELLS)
    hand.write_includes(folder)
    for name in (STEPS, LEAKAGE):
        (folder / name).unlink(missing_ok=True)
    result = ngspice.run(DECK, folder, f"vcal_{corner}")
    figures = read_figures(result.log)
    time, vctrl, vzero = read_steps(folder / STEPS)
    return (figures, settling(figures, time, vctrl, vzero), read_leakage(folder / LEAKAGE),
            result.cpu_seconds)


def main():
    parser = argparse.ArgumentParser(description="Levels and settling of the calibration's "
                                     "level source, with the bias block and the loop filter.")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), action="append")
    parser.add_argument("--folder", default=str(ngspice.ROOT / "build" / "level_source"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    settled = True
    for corner in arguments.corner or list(ngspice.CORNERS):
        figures, times, leakage, cpu = measure(corner, folder / corner)
        window_edge = 0.2
        vdd = ngspice.CORNERS[corner]["vdd"]
        margin = min(figures["v_low"] - window_edge, vdd - window_edge - figures["v_high"])
        print(f"{corner}: levels {figures['v_low']:.4f}, {figures['v_mid']:.4f}, "
              f"{figures['v_high']:.4f} V (vmid of the bias {figures['vmid_bias']:.4f} V), dV "
              f"{figures['delta_v'] * 1e3:.2f} mV, {figures['delta_v_trim_low'] * 1e3:.2f} and "
              f"{figures['delta_v_trim_high'] * 1e3:.2f} mV at trims 4 and 104, "
              f"{margin * 1e3:.1f} mV inside the control window")
        print(f"  time to 1 % of dV: entry from 0.2 V {times['entry'] * 1e9:.1f} ns, to vmid - dV "
              f"{times['low'] * 1e9:.1f} ns, to vmid + dV {times['high'] * 1e9:.1f} ns, back to vmid "
              f"{times['mid'] * 1e9:.1f} ns, against {CAL_SETTLE * 1e9:.0f} ns")
        print(f"  supply current in hold {figures['i_hold'] * 1e6:.2f} uA, released "
              f"{figures['i_released'] * 1e9:.2f} nA")
        voltage, into_vcal = leakage[0], leakage[1] + leakage[2]
        for label, low, high in (("over the control window", window_edge, vdd - window_edge),
                                 ("within 0.1 V of vmid", vdd / 2 - 0.1, vdd / 2 + 0.1)):
            current, at = worst_leakage(voltage, into_vcal, low, high)
            print(f"  released, drawn from vctrl and vzero together {label}: at most "
                  f"{current * 1e12:+.1f} pA (at {at:.3f} V)")
        print(f"  {cpu:.1f} s CPU")
        settled = settled and max(times.values()) <= CAL_SETTLE
    return 0 if settled else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"level_source: {error}", file=sys.stderr)
        sys.exit(1)
