import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import tuning

CORNERS = ("ss_hot", "ss_hot_rlow", "tt", "ff_cold", "ff_cold_rhigh")


def main(runs=Path("build/tuning"), output=Path("doc/plots/tuning.png")):
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(12, 3.6), dpi=100)
    for axis, corner in zip(axes, CORNERS):
        table = tuning.read(runs / corner / tuning.TABLE)
        for band in range(tuning.osc.BANDS):
            rows = table[table[:, 0] == band]
            axis.plot(rows[:, 1], rows[:, 2] / 1e9, color=plt.cm.viridis(band / 15), linewidth=1)
        for limit in (3.5, 4.5):
            axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (GHz)")
    figure.suptitle("Tuning curves of bands 0 (top) to 15, ring fed by the bias block, hold high "
                    "(schematic, benches/tuning.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*[Path(argument) for argument in sys.argv[1:]])
