import sys

import numpy as np

import cosim
import measure
import ngspice
from ngspice import Corner, SimulationError, figure

REF_PERIOD = 4e-9
RATIO = 15
FRACTION = 2 ** 19
SPREAD = True
RUN = 600e-9
START_ERROR = 0.5e-9
MAX_STEP = 2e-12
SEARCH_WINDOW = (0.25, 0.45)
RING_KICK = "xvco.n1"  # the node that .ic kicks so the ring leaves its DC point


def target_hz():
    return (RATIO + FRACTION / 2 ** 20) / REF_PERIOD


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def rail(bit):
    return "vdd" if bit else "0"


def codes(band):
    return {"band": [rail(b) for b in bits(band, 4)],
            "icp": [rail(b) for b in bits(RATIO - 4, 4)],
            "nsel": [rail(b) for b in bits(RATIO - 14, 3)]}


# CORE DECK

def core_deck(corner, band, stop, ref_delay=None, vctrl=None, forced=None, cosim_lines=""):
    """The transistor core with its codes tied to the rails.

    With forced set, vctrl is held by a source and the reference is idle (open-loop ring search).
    """
    code = codes(band)
    mod = "mod" if cosim_lines else "0"
    ports = " ".join(["ref", "0", "0"] + code["band"] + code["icp"] + code["nsel"]
                     + [mod, "fb", "clk_out", "vdd", "0"])
    lines = [f"* bamspreadclock core band {band}", corner.includes().rstrip(),
             f".include {ngspice.ROOT}/spice/pll_core.sp", "Vdd vdd 0 {vdd}",
             f"xcore {ports} pll_core", cosim_lines]
    if forced is None:
        lines += [f"Vref refsource 0 pulse(0 {{vdd}} {ref_delay} 20p 20p "
                  f"{REF_PERIOD / 2 - 20e-12} {REF_PERIOD})",
                  "Rref refsource ref 200",
                  f".ic v(xcore.vctrl)={vctrl} v(xcore.xlpf.zero)={vctrl} v(xcore.{RING_KICK})=0"]
        vectors = "v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)"
    else:
        lines += ["Rref ref 0 200", f"Vforce xcore.vctrl 0 {forced}", f".ic v(xcore.{RING_KICK})=0"]
        vectors = "v(xcore.ring)"
    # The dynamic nodes of the detector and the divider have no DC path, so the operating point
    # needs a 10 Gohm shunt on every node; abstol suits the kit cell's milliohm straps.
    lines += [".options method=trap abstol=1e-10 rshunt=1e10", f".tran 1p {stop} 0 {MAX_STEP}", ".control",
              "set filetype=binary", f"save {vectors}", "run", f"write core.raw {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# OPEN-LOOP SEARCH FOR BAND AND CONTROL VOLTAGE

def ring_frequency(corner, band, vctrl):
    deck = core_deck(corner, band, 4e-9, forced=vctrl)
    wave = ngspice.run(deck, corner.folder / "search", "core").raw()
    edges = measure.crossings(wave["time"], wave["v(xcore.ring)"], corner.vdd / 2)
    edges = edges[edges > 1.5e-9]
    if edges.size < 4:
        raise SimulationError(f"ring does not oscillate at band {band}, vctrl {vctrl}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def find_start(corner):
    """Successive approximation on the band at vmid, the nearer neighbour, then vctrl by interpolation."""
    vmid = corner.vdd / 2
    goal = target_hz()
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = ring_frequency(corner, band, vmid)
        return measured[band]

    band = 0
    for weight in (8, 4, 2, 1):
        if frequency(band + weight) >= goal:
            band += weight
    candidates = [b for b in (band, band + 1) if b <= 15]
    band = min(candidates, key=lambda b: abs(frequency(b) - goal))
    voltages = np.linspace(*SEARCH_WINDOW, 5)
    tuning = np.array([ring_frequency(corner, band, v) for v in voltages])
    if not (np.all(np.diff(tuning) > 0) and tuning[0] <= goal <= tuning[-1]):
        raise SimulationError(f"band {band} does not reach {goal / 1e9:.4f} GHz in the window")
    vctrl = float(np.interp(goal, tuning, voltages))
    kvco = np.gradient(tuning, voltages)[2]
    print(f"start: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V", file=sys.stderr)
    return band, vctrl


def main():
    corner = Corner()
    band, vctrl = find_start(corner)
    folder = corner.folder / "loop"
    cosim_lines = cosim.build(folder, RATIO, FRACTION, SPREAD, clock="fb", out="mod")

    # The first fb edge of a run with the reference held back sets the start error.
    deck = core_deck(corner, band, 12e-9, ref_delay=1e-6, vctrl=vctrl, cosim_lines=cosim_lines)
    wave = ngspice.run(deck, folder, "core").raw()
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2)
    if fb_edges.size == 0:
        raise SimulationError("no fb edge in the first 12 ns")

    # The reference leads the first fb edge where there is room before it, else it lags.
    if fb_edges[0] > START_ERROR + 0.1e-9:
        ref_delay = fb_edges[0] - START_ERROR
    else:
        ref_delay = fb_edges[0] + START_ERROR

    deck = core_deck(corner, band, RUN, ref_delay=ref_delay, vctrl=vctrl, cosim_lines=cosim_lines)
    result = ngspice.run(deck, folder, "core")
    wave = result.raw()
    print(f"cpu: {result.cpu_seconds:.0f} s for {RUN * 1e9:.0f} ns, "
          f"{result.cpu_seconds / (RUN * 1e9):.2f} s/ns", file=sys.stderr)
    edges = measure.loop_edges(wave, corner.vdd / 2, up="v(xcore.up)", dn="v(xcore.dn)")
    t_k, e_k = measure.phase_errors(edges.ref, edges.fb, edges.up, edges.dn)
    slip_count, slip_times = measure.slips(edges.ref, edges.fb, edges.up, edges.dn)
    bits_out = cosim.mod_bits(wave["time"], wave["v(fb)"], wave["v(mod)"], corner.vdd / 2)
    np.savetxt(folder / "mod_bits.txt", bits_out, fmt="%d")
    np.savetxt(folder / "phase_error.txt", np.column_stack([t_k, e_k]), header="t_s e_s")
    print(f"first e_k {e_k[0] * 1e12:.0f} ps, last 64 mean {np.mean(e_k[-64:]) * 1e12:.1f} ps",
          file=sys.stderr)
    figure("slips", slip_count)
    try:
        settled, _ = measure.settle(t_k, e_k, wave["time"][-1])
    except measure.NotSettled as reason:
        print(f"not settled: {reason}", file=sys.stderr)
        return 0
    figure("settle_ns", settled * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
