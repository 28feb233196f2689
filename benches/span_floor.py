import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

# NINT 14 with FRAC 0.9 (3.5 and 3.725 GHz) is the widest pair for its frequency
HALF_PAIR = 0.031


def margins(table, half_pair=HALF_PAIR):
    """Margin of each band's reach below and above its centre, as shares of the centre.

    The centre is the band at the middle of the window. A band must reach half its step plus half
    the widest pair on each side, the step being the larger of its neighbouring ones (f_b / f_b+1
    less 1, band 0 fastest). Returns (below, above), one entry a band."""
    bands = np.unique(table[:, 0]).astype(int)
    if not np.array_equal(bands, np.arange(bands.size)) or bands.size < 2:
        raise ValueError("the table must hold bands 0 to n - 1")
    curves = [table[table[:, 0] == band] for band in bands]
    if len({curve.shape[0] for curve in curves}) != 1 or curves[0].shape[0] % 2 == 0:
        raise ValueError("every band needs the same odd number of points")
    middle = curves[0].shape[0] // 2
    centre, low, high = (np.array([curve[index, 2] for curve in curves])
                         for index in (middle, 0, -1))
    if np.any(np.diff(centre) >= 0):
        raise ValueError("band centres do not fall from band 0")
    steps = centre[:-1] / centre[1:] - 1
    step = np.maximum(np.append(steps, 0.0), np.insert(steps, 0, 0.0))
    need = step / 2 + half_pair
    return 1 - low / centre - need, high / centre - 1 - need


def band_figures(table):
    """Span over the window and Kvco (Hz/V) at the window's middle of each band, the gain from a
    quadratic through the window ends and the middle."""
    figures = []
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        middle = rows.shape[0] // 2
        v, f = rows[[0, middle, -1], 1], rows[[0, middle, -1], 2]
        a, b, _ = np.polyfit(v, f, 2)
        figures.append((band, f[-1] / f[0] - 1, 2 * a * v[1] + b))
    return figures


def main(runs=Path("build/tuning")):
    corners = ("tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh")
    tables = {c: tuning.read(runs / c / tuning.TABLE) for c in corners}
    figures = {c: band_figures(table) for c, table in tables.items()}
    print("| Band | " + " | ".join(f"{c} 0.2 V | {c} vmid | {c} top | {c} span | {c} Kvco"
                                     for c in corners) + " |")
    for band in range(tuning.osc.BANDS):
        cells = []
        for corner, table in tables.items():
            rows = table[table[:, 0] == band]
            _, span, gain = figures[corner][band]
            f = rows[[0, rows.shape[0] // 2, -1], 2] / 1e9
            cells.append(f"{f[0]:.3f} | {f[1]:.3f} | {f[2]:.3f} | {100 * span:.1f} % | {gain / 1e9:.2f}")
        print(f"| {band} | " + " | ".join(cells) + " |")
    for corner, table in tables.items():
        below, above = margins(table)
        print(f"{corner}: least margin below the centre {100 * below.min():+.2f} % (band "
              f"{int(np.argmin(below))}), above {100 * above.min():+.2f} % (band {int(np.argmin(above))})")
    return 0


if __name__ == "__main__":
    sys.exit(main(*[Path(argument) for argument in sys.argv[1:]]))
