import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
from ngspice import SimulationError  # noqa: E402

HERE = Path(__file__).resolve().parent
LOOP_DECK = HERE / "loop.sp"
LOOP_SETTINGS = "loop_run.sp"
SETTLE_DECK = HERE / "settle.sp"
SETTLE_SETTINGS = "settle_run.sp"
PAUSE_COMMANDS = HERE / "loop_pause.txt"  # sent to ngspice at each pause of a closed-loop run

REF_PERIOD = 4e-9
RATIO = 15
FRACTION = 2 ** 19
SPREAD = True
RUN = 600e-9  # s, longest closed-loop run
PROBE = 6e-9  # s; the first fb edge comes near 3 ns
START_ERROR = 0.5e-9
TRIM = 40  # the pump's trim code where none is given, t = 1
# Against 4 ps, a 5 ps step gave the same settling and slips at tt, with e_k within 1.4 ps rms
# and 8 % less CPU. With the cancellation DAC in the core, 6 and 7 ps gave the same settling
# (153.5 ns) and no slip at tt, with model errors of 0.92 and 1.23 % against 1.11 % at 5 ps; on a
# 12 ns slice of the cycles deck 7 ps took 29 % less CPU than 5 ps.
MAX_STEP = 7e-12  # s, 37 steps a ring cycle at 3.875 GHz
# Against 5 ps, a 7 ps settling run gave the same settling at tt and ff_cold, with e_k within
# 0.9 ps rms, and 8 ps moved it 4 ns at tt.
SETTLE_STEP = 7e-12  # s
PROGRESS = 100e-9  # s of simulated time between the progress lines of a loop run
CHECK = 8e-9  # s of simulated time between the settling checks of a closed-loop run
PAUSED = "loop run paused"  # echoed by ngspice once a pause's raw file is written
# written at each pause; the transistor loop adds the DAC code
VECTORS = "v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)"
CODE_VECTORS = "v(dac_sign) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)"


class Run(NamedTuple):
    band: int
    vctrl: float  # V at the start
    points: list  # (band, vctrl in V, frequency in Hz) of the ring measurements behind the start
    start_error: float  # s, first ref edge less the first fb edge of the probe run
    t: np.ndarray  # s, ref edge of each pair
    error: np.ndarray  # s, e_k
    slips: int
    mod_bits: np.ndarray  # bit launched by each fb edge
    ref_edges: np.ndarray  # s
    fb_edges: np.ndarray  # s
    run_end: float  # s
    cpu_seconds: float  # the run and its probe
    step: float  # s, maximum time step of the loop run
    settling: Optional[measure.Settling]
    dac_codes: Optional[np.ndarray] = None  # signed code of each reference cycle from t[0]


def target_hz(ratio=RATIO, fraction=FRACTION):
    return (ratio + fraction / 2 ** 20) / REF_PERIOD


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def code_params(band=None, ratio=RATIO, icp=None, trim=None):
    """The .param line of the codes: band, pump current icp (ratio - 4 by default), nsel and,
    where given, the pump's trim."""
    icp = ratio - 4 if icp is None else icp
    if not 14 <= ratio <= 18 or not 0 <= icp <= 15:
        raise ValueError(f"ratio {ratio} or icp {icp} out of range")
    values = {f"icp{3 - k}": bit for k, bit in enumerate(bits(icp, 4))}
    if trim is not None:
        if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) \
                or not 0 <= trim <= 127:
            raise ValueError(f"trim {trim!r} out of range")
        values.update({f"trim{6 - k}": bit for k, bit in enumerate(bits(int(trim), 7))})
    values.update({f"nsel{2 - k}": bit for k, bit in enumerate(bits(ratio - 14, 3))})
    if band is not None:
        if not 0 <= band <= 15:
            raise ValueError(f"band {band} out of range")
        values.update({f"band{3 - k}": bit for k, bit in enumerate(bits(band, 4))})
    return ".param " + " ".join(f"{name}={value}" for name, value in values.items())


# LOOP RUN

class Ring(NamedTuple):
    """The behavioural ring of the settling run: f(v, t) = (hz + gain (v - vctrl)
    + curve (v - vctrl)^2) (1 - gap exp(-t / tau))."""
    hz: float
    vctrl: float  # V
    gain: float  # Hz/V
    curve: float  # Hz/V^2
    gap: float = 0.0
    tau: float = 1.0  # s


def ring_params(ring, ratio=RATIO):
    if not (ring.hz > 0 and ring.gain > 0 and ring.tau > 0 and abs(ring.gap) < 0.1
            and all(np.isfinite(ring))):
        raise SimulationError(f"behavioural ring {ring} is not one to run")
    return (f".param ratio={ratio} ring_hz={ring.hz:.9g} ring_v={ring.vctrl:.9g} "
            f"ring_gain={ring.gain:.9g} ring_curve={ring.curve:.9g} ring_gap={ring.gap:.9g} "
            f"ring_tau={ring.tau:.9g}")


def write_settings(folder, band, vctrl, stop, ref_delay, step, ring=None, paused=False,
                   trim=TRIM):
    """The run's own include: codes, start state, step and stop time, the ring of a settling run,
    and whether the bench pauses the run itself. The settling run's bias block holds trim 40.
    Returns the deck to run."""
    timing = (f".param ref_delay={ref_delay:.6g} vctrl_start={vctrl:.6g} step={step:.3g} "
              f"stop={stop:.6g}\n.csparam paused={int(paused)}\n")
    if ring is None:
        (folder / LOOP_SETTINGS).write_text(code_params(band, trim=trim) + "\n" + timing)
        return LOOP_DECK
    (folder / SETTLE_SETTINGS).write_text(code_params(None) + "\n" + ring_params(ring) + "\n" + timing)
    return SETTLE_DECK


def loop_run(corner, folder, band, vctrl, stop, ref_delay, step, ring=None, trim=TRIM):
    """The transistor loop, or with ring the settling run on a behavioural ring and divider, in
    one batch run."""
    deck = write_settings(folder, band, vctrl, stop, ref_delay, step, ring, trim=trim)
    result = ngspice.run(deck, folder, "core", progress=PROGRESS)
    return result.raw(), result.cpu_seconds


# PAUSED RUN

def pauses(shortest, longest, progress=PROGRESS, check=CHECK):
    """(time, checked) of every pause of a closed-loop run: one each progress up to shortest,
    then one each check from shortest to longest, where the run's settling is read."""
    if not (0 < shortest <= longest and progress > 0 and check > 0):
        raise SimulationError(f"pauses from {shortest!r} s to {longest!r} s are not in order")
    early = [(time, False) for time in np.arange(progress, shortest, progress)
             if time < shortest - 0.5 * check]
    count = int(np.ceil((longest - shortest) / check - 1e-9))
    late = [(min(shortest + index * check, longest), True) for index in range(count + 1)]
    return early + late


def paused_run(deck, folder, name, stops, decided, vectors=VECTORS):
    """Runs a deck in ngspice's pipe mode, pausing at each (time, checked) of stops, where
    PAUSE_COMMANDS write its raw file. At a checked pause the raw file is read, and the run ends
    at the first one at which decided(wave) is true, or at the last. Returns the last wave read
    and the CPU seconds.

    The deck's own transient stays idle where its paused parameter is 1.
    """
    folder = Path(folder)
    ngspice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(Path(deck).read_text())
    template = PAUSE_COMMANDS.read_text()
    marker = re.compile(rb"^" + re.escape(PAUSED.encode()) + rb"\s*$", re.MULTILINE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = bytearray()
    wave = None
    process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    try:
        for index, (time, checked) in enumerate(stops):
            commands = template.format(time=f"{time:.6g}", go="resume" if index else "run",
                                       marker=PAUSED, vectors=vectors)
            process.stdin.write(commands.encode())
            process.stdin.flush()
            seen = len(log)
            while not marker.search(log, seen):
                chunk = process.stdout.read1(65536)
                if not chunk:
                    raise SimulationError(f"{name}: ngspice ended before its pause at "
                                          f"{time * 1e9:.0f} ns, see {folder / name}.log")
                log += chunk
            ngspice.check_log(log.decode(errors="replace"), name)
            print(f"{name}: {time * 1e9:.0f} ns simulated", file=sys.stderr, flush=True)
            if checked:
                wave = ngspice.read_raw(folder / "core.raw")
                if decided(wave):
                    break
        process.stdin.write(b"quit\n")
        process.stdin.flush()
        log += process.communicate()[0]
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        (folder / f"{name}.log").write_text(log.decode(errors="replace"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {folder / name}.log")
    ngspice.check_log(log.decode(errors="replace"), name)
    if wave is None:
        raise SimulationError(f"{name}: no pause was read")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wave, cpu


class Start(NamedTuple):
    band: int
    vctrl: float  # V at the start
    points: list  # (band, vctrl in V, frequency in Hz) of the ring measurements behind the start
    fb_first: float  # s, first fb edge of the probe run
    ref_delay: float  # s, first reference edge of the closed-loop run
    folder: Path
    cpu_seconds: float  # the probe's
    ring: Optional[Ring] = None  # behavioural ring of a settling run, None for the transistor loop
    trim: int = 40  # the pump's trim code

    @property
    def error(self):
        """The start error as e_k gives it, fb less ref."""
        return self.fb_first - self.ref_delay


def probe(corner, band, vctrl, points, step=MAX_STEP, ring=None, gain=0, trim=TRIM):
    """The probe run from a start of band and vctrl at the pump's trim code, which sets the
    reference edge for the start error, with the cancel logic frozen at gain. ring makes it a
    settling run's."""
    folder = Path(corner.folder) / "loop"
    corner.write_includes(folder, core=True)
    if ring is None:
        (folder / cosim.CANCEL_LOGIC.name).write_text(cosim.CANCEL_LOGIC.read_text())
        cosim.compile_wrapper(folder, RATIO, FRACTION, SPREAD, cosim.CANCEL_PROGRAM, gain=gain)
    else:
        cosim.compile_wrapper(folder, RATIO, FRACTION, SPREAD)

    # The first fb edge of a run with the reference held back sets the start error.
    wave, cpu = loop_run(corner, folder, band, vctrl, PROBE, 1e-6, step, ring, trim)
    fb_first = measure.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2)
    if fb_first.size == 0:
        raise SimulationError(f"no fb edge in the first {PROBE * 1e9:.0f} ns")

    # The reference leads the first fb edge where there is room before it, else it lags.
    if fb_first[0] > START_ERROR + 0.1e-9:
        ref_delay = fb_first[0] - START_ERROR
    else:
        ref_delay = fb_first[0] + START_ERROR
    return Start(band, vctrl, points, float(fb_first[0]), float(ref_delay), folder, cpu, ring,
                 trim)


def decided_settling(t, error, run_end):
    """The settling of a run that its rule has decided by run_end, or None."""
    try:
        return measure.settle(t, error, run_end)
    except measure.NotSettled:
        return None


def loop_measurements(corner, wave):
    """Detector edges, pairs (t, e_k) and slips of a closed-loop run's wave."""
    edges = measure.loop_edges(wave, corner.vdd / 2, up="v(xcore.up)", dn="v(xcore.dn)")
    t_k, e_k = measure.phase_errors(edges.ref, edges.fb, edges.up, edges.dn)
    slip_count, _ = measure.slips(edges.ref, edges.fb, edges.up, edges.dn)
    return edges, t_k, e_k, slip_count


def closed_loop(corner, start, shortest, step=MAX_STEP, longest=RUN):
    """The closed-loop run from a prepared start. It runs at least to shortest (s) and ends at
    the first check after that at which its settling rule is decided, or at longest."""
    if not 0 < shortest <= longest <= RUN:
        raise SimulationError(f"a run of {shortest * 1e9:.1f} to {longest * 1e9:.1f} ns is not "
                              f"inside 0 to {RUN * 1e9:.0f} ns")
    folder = start.folder
    deck = write_settings(folder, start.band, start.vctrl, longest, start.ref_delay, step,
                          start.ring, paused=True, trim=start.trim)

    def decided(wave):
        _, t_k, e_k, _ = loop_measurements(corner, wave)
        return decided_settling(t_k, e_k, float(wave["time"][-1])) is not None

    vectors = VECTORS if start.ring else f"{VECTORS} {CODE_VECTORS}"
    wave, cpu_loop = paused_run(deck, folder, "core", pauses(shortest, longest), decided, vectors)
    cpu = start.cpu_seconds + cpu_loop
    edges, t_k, e_k, slip_count = loop_measurements(corner, wave)
    length = edges.run_end
    print(f"cpu: {cpu_loop:.0f} s for {length * 1e9:.1f} ns, {cpu_loop / (length * 1e9):.2f} s/ns, "
          f"{cpu / 60:.1f} min with its start", file=sys.stderr)
    mod_bits = cosim.mod_bits(wave["time"], wave["v(fb)"], wave["v(mod)"], corner.vdd / 2)
    np.savetxt(folder / "mod_bits.txt", mod_bits, fmt="%d")
    np.savetxt(folder / "phase_error.txt", np.column_stack([t_k, e_k]), header="t_s e_s")
    dac_codes = None
    if start.ring is None:
        read = (edges.ref >= t_k[0] - REF_PERIOD / 4) & (edges.ref + REF_PERIOD / 4 < edges.run_end)
        dac_codes = cosim.pulse_codes(wave, edges.ref[read], corner.vdd, REF_PERIOD)
        np.savetxt(folder / "dac_codes.txt", dac_codes, fmt="%d")
    settling = decided_settling(t_k, e_k, edges.run_end)
    if settling is None:
        print(f"not settled with the rule's tail in {length * 1e9:.1f} ns", file=sys.stderr)
    return Run(start.band, start.vctrl, start.points, float(start.ref_delay - start.fb_first), t_k,
               e_k, slip_count, mod_bits, edges.ref, edges.fb, edges.run_end, cpu, step, settling,
               dac_codes)
