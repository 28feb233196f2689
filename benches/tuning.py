import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import osc  # noqa: E402

POINTS = 5  # vctrl points a band, window edge to window edge
TABLE = "tuning.csv"


def points(vdd):
    """Every band at POINTS control voltages, up through one band's window and down through the
    next one's, so that no step crosses the whole window."""
    grid = np.linspace(osc.WINDOW_EDGE, vdd - osc.WINDOW_EDGE, POINTS)
    return [(band, float(v)) for band in range(osc.BANDS) for v in (grid if band % 2 == 0 else grid[::-1])]


def sweep(corner):
    runs = points(corner.vdd)
    frequencies, powers, cpu = osc.measure(corner, runs)
    table = np.array(sorted((band, v, f, p) for (band, v), f, p in zip(runs, frequencies, powers)))
    np.savetxt(corner.folder / TABLE, table, delimiter=",", fmt="%.6g",
               header=f"{corner.name} band,vctrl_v,frequency_hz,power_w from benches/tuning.py",
               comments="")
    return table, cpu


def read(path):
    """Band, vctrl, frequency and power rows of a sweep; fails on a short or garbled table."""
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape != (osc.BANDS * POINTS, 4) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: not a table of {osc.BANDS * POINTS} sweep points")
    return table


def main():
    parser = argparse.ArgumentParser(description="Tuning curves of every band, outside signoff.")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), required=True)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    folder = arguments.folder or ngspice.ROOT / "build" / "tuning" / arguments.corner
    try:
        corner = ngspice.HandCorner(arguments.corner, folder, cells=("vco", "bias", "clkbuf", "div"))
        table, cpu = sweep(corner)
    except (ngspice.SimulationError, osc.MeasurementError) as error:
        print(f"tuning {arguments.corner}: {error}", file=sys.stderr)
        return 1
    print(f"tuning {arguments.corner}: {len(table)} points, {cpu:.0f} s CPU, "
          f"band 15 from {table[-POINTS, 2] / 1e9:.3f} GHz, band 0 to {table[POINTS - 1, 2] / 1e9:.3f} GHz",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
