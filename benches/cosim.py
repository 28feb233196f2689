import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasurementError, crossings, vector

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SOURCES = [ROOT / "rtl" / name for name in ("dsm_cosim.sv", "spread_profile.sv", "dsm2.sv",
                                             "qcancel.sv")]
PROGRAM = "dsm_cosim.vvp"
CANCEL_PROGRAM = "dsm_cancel.vvp"  # the wrapper with the cancel logic
BUFFER = "BUFx2_ASAP7_75t_R"
KIT_NETLIST = Path(PDK_ROOT) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

# the bridges, d_cosim instance and kit buffer between fb and mod, whose sim_args name PROGRAM
MODULATOR = ROOT / "benches" / "modulator.sp"
# the same between ref, fb, mod and the DAC code, whose sim_args name CANCEL_PROGRAM
CANCEL_LOGIC = ROOT / "benches" / "cancel_logic.sp"
CODE_BITS = ("v(dac5)", "v(dac4)", "v(dac3)", "v(dac2)", "v(dac1)", "v(dac0)")
CLEAR = 0.25  # share of vdd about mid-rail inside which a logic level is unclear


def compile_wrapper(folder, n, k0, spread, program=PROGRAM, top="dsm_cosim", extra=(), gain=None,
                    reset_cycles=None):
    """Compiles the wrapper with its channel into folder/program for d_cosim or a testbench,
    with the cancel logic frozen at the gain word gain where given; reset_cycles sets the
    wrapper's own where given.

    benches/modulator.sp runs the program of the default name in the folder of its deck, and
    benches/cancel_logic.sp the wrapper with the cancel logic as CANCEL_PROGRAM.
    """
    if not 0 <= int(n) < 32:
        raise ValueError(f"integer part {n} does not fit 5 bits")
    if not 0 <= int(k0) < 1 << 20:
        raise ValueError(f"fraction {k0} does not fit 20 bits")
    if spread not in (0, 1, False, True):
        raise ValueError(f"spread must be 0 or 1, not {spread!r}")
    if gain is not None and (isinstance(gain, bool) or not isinstance(gain, (int, np.integer))
                             or not 0 <= gain < 1 << 9):
        raise ValueError(f"gain word {gain!r} is not a whole number from 0 to 511")
    if reset_cycles is not None and not 1 <= int(reset_cycles) < 256:
        raise ValueError(f"the wrapper's reset of {reset_cycles} cycles is outside 1 to 255")
    if program != program.lower() or "/" in program:
        raise ValueError(f"{program}: ngspice lowers the case of sim_args, use a plain lower-case name")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top,
               f"-P{top}.N={int(n)}", f"-P{top}.K0={int(k0)}", f"-P{top}.SPREAD={int(spread)}",
               *([] if gain is None else [f"-P{top}.CANCEL=1", f"-P{top}.GAIN={int(gain)}"]),
               *([f"-P{top}.RESET_CYCLES={int(reset_cycles)}"] if reset_cycles else []),
               "-o", program, *[str(path) for path in extra], *[str(path) for path in SOURCES]]
    process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    message = (process.stdout + process.stderr).strip()
    if process.returncode != 0 or message or not (folder / program).is_file():
        raise RuntimeError(f"iverilog failed or warned: {message}")
    return folder / program


def kit_cell(name=BUFFER, netlist=KIT_NETLIST):
    """The kit's own netlist of one cell and its parasitic subcircuits, for decks run by hand.

    Device names get the N that OSDI needs, and W and the layout annotations are dropped.
    """
    text = Path(netlist).read_text()
    pattern = rf"^\.subckt ((?:PM_)?{re.escape(name)}(?:%\S+)?)\s.*?^\.ends[^\n]*"
    blocks = [match for match in re.finditer(pattern, text, re.S | re.M)]
    if not any(match.group(1) == name for match in blocks):
        raise ValueError(f"{name} is not in {netlist}")
    lines = []
    for line in "\n".join(match.group(0) for match in blocks).splitlines():
        line = re.sub(r"\s\$.*$", "", line)
        if line.strip() in ("", "+", "*"):
            continue
        if line[:1] in "Mm":
            line = "N" + re.sub(r"\sW=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def mod_bits(time, clock, mod, threshold, margin=0.25):
    """The mod bit launched by each rising clock edge, read at the next rising edge.

    threshold is mid-rail (vdd / 2). Element i belongs to rising edge i of clock, counted
    from the first one in the waveform. A sample within margin * vdd of mid-rail fails.
    """
    time, clock, mod = (np.asarray(array, dtype=float) for array in (time, clock, mod))
    if time.ndim != 1 or time.shape != clock.shape or time.shape != mod.shape:
        raise ValueError("time, clock and mod must be one-dimensional and of one length")
    if time.size < 3 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(clock))
                             and np.all(np.isfinite(mod))):
        raise ValueError("waveform is empty or not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not 0.15 < threshold < 0.6:
        raise ValueError(f"threshold {threshold} V is not half a supply of this kit")
    vdd = 2 * threshold
    if clock.min() > 0.1 * vdd or clock.max() < 0.9 * vdd:
        raise ValueError("clock does not swing rail to rail")
    edges = crossings(time, clock, threshold)
    if edges.size < 2:
        raise ValueError("fewer than two rising clock edges")
    samples = np.interp(edges[1:], time, mod)
    unclear = np.abs(samples - threshold) < margin * vdd
    if np.any(unclear):
        first = int(np.argmax(unclear))
        raise ValueError(f"mod is {samples[first]:.3f} V at the edge at {edges[first + 1]:.4g} s")
    return (samples > threshold).astype(int)


def levels(time, voltage, times, vdd, name):
    """Logic level of a node at each of times; a level within CLEAR of mid-rail fails."""
    time = vector("time", time)
    voltage = vector(name, voltage)
    times = vector("times", times)
    if time.size != voltage.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time and voltage differ in length or time does not increase")
    if times.size and (times[0] < time[0] or times[-1] > time[-1]):
        raise MeasurementError(f"{name}: a read lies outside the record")
    values = np.interp(times, time, voltage)
    unclear = np.abs(values - vdd / 2) < CLEAR * vdd
    if np.any(unclear):
        index = int(np.argmax(unclear))
        raise MeasurementError(f"{name} is {values[index]:.3f} V at {times[index]:.4g} s")
    return values > vdd / 2


def pulse_codes(wave, ref_times, vdd, period=4e-9):
    """Signed DAC code of each reference cycle, read in the middle of its pulse, a quarter
    period after the ref edge: the magnitude, positive where the DAC sources charge into vctrl
    (dac_sign low)."""
    missing = [name for name in ("time", "v(dac_sign)") + CODE_BITS if name not in wave]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)}")
    times = np.asarray(ref_times, dtype=float) + period / 4
    magnitude = np.zeros(times.size, dtype=int)
    for name in CODE_BITS:
        magnitude = 2 * magnitude + levels(wave["time"], wave[name], times, vdd, name)
    sinks = levels(wave["time"], wave["v(dac_sign)"], times, vdd, "v(dac_sign)")
    return np.where(sinks, -magnitude, magnitude)
