import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure
import ngspice

RUN = Path("build/signoff/bamspreadclock.sim.loop/spec/loop/tt/loop")


def main(run=RUN, output=Path("doc/plots/lock_tt.png")):
    wave = ngspice.read_raw(run / "core.raw")
    vdd = float(np.max(wave["v(ref)"]))
    edges = measure.loop_edges(wave, vdd / 2, up="v(xcore.up)", dn="v(xcore.dn)")
    t_k, e_k = measure.phase_errors(edges.ref, edges.fb, edges.up, edges.dn)
    means, cycles = measure.centred_mean(e_k)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(t_k * 1e9, e_k * 1e12, ".", markersize=3, label="e_k")
    top.plot(t_k[cycles] * 1e9, means * 1e12, label="centred 64-cycle mean")
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(wave["time"] * 1e9, wave["v(xcore.vctrl)"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle("Transistor loop at tt, spread mode, 3.875 GHz (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*[Path(argument) for argument in sys.argv[1:]])
