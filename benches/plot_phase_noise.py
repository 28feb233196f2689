import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path("build/signoff/bamspreadclock.sim.model/spec/model/tt")
OUTPUT = Path("doc/plots/phase_noise_tt.png")
STYLES = {"ring": "C0", "bias": "C1", "pump": "C2", "filter": "C3", "buffer": "C7",
          "quantization": "C5", "total": "k", "free-running ring": "C0"}


def read(path):
    """Columns of the bench's phase_noise.csv: frequency, then 'channel: source' in dBc/Hz."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise ValueError(f"{path} is not a phase-noise table of the model bench")
    table = np.array(rows[1:], dtype=float)
    columns = {}
    for index, name in enumerate(rows[0][1:], start=1):
        channel, source = name.split(": ", 1)
        columns.setdefault(channel, {})[source] = table[:, index]
    return table[:, 0], columns


def run_name(run):
    """The run that made the table, from the fit that the bench wrote beside it."""
    source = json.loads((run / "fit.json").read_text()).get("source")
    if not source:
        raise ValueError(f"{run / 'fit.json'} names no run")
    return source


def main(run=RUN, output=OUTPUT):
    frequency, columns = read(run / "phase_noise.csv")
    label = run_name(run)
    figure, axes = plt.subplots(1, len(columns), sharey=True, figsize=(4.0 * len(columns), 3.6),
                                dpi=90)
    for axis, (channel, sources) in zip(np.atleast_1d(axes), columns.items()):
        for source, values in sources.items():
            if np.max(values) < -200:
                continue
            dashed = "--" if source == "free-running ring" else "-"
            total = source == "total"
            axis.semilogx(frequency, values, dashed, color=STYLES.get(source, "C4"),
                          linewidth=3.0 if total else 1.0, alpha=0.4 if total else 1.0,
                          label=source)
        axis.set_title(channel, fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    np.atleast_1d(axes)[0].set_ylabel("phase noise (dBc/Hz)")
    labelled = {}
    for axis in np.atleast_1d(axes):
        for handle, name in zip(*axis.get_legend_handles_labels()):
            labelled.setdefault(name, handle)
    np.atleast_1d(axes)[0].legend(labelled.values(), labelled.keys(), fontsize=7, loc="lower left")
    cancelled = any("quantization" in sources for sources in columns.values())
    figure.suptitle("Closed-loop phase noise by source, model fitted to the schematic, an estimate "
                    "from simulated sensitivities and device noise\n"
                    + ("With the DAC, quantization is the event model's residual with the profile "
                       "removed, at the worse DAC transfer\n" if cancelled else "")
                    + label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*[Path(argument) for argument in sys.argv[1:]])
