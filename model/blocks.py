import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasurementError, crossings, vector  # noqa: E402

MIN_PERIODS = 6
SPREAD = 3e-3  # largest disagreement of one crossing set with the window's mean frequency
DELAY_SPREAD = 3e-12  # s, largest spread of the divider delay over a record
# Input to out is three gates at least (113 ps at ff_cold and over 200 ps at ss_hot were
# measured with doubled wires). At ss_hot the delay comes within a picosecond of one ring
# period, so the edge that ends a division is the last one at least this long before out,
# not the last one before it.
DIVIDER_MIN_DELAY = 50e-12  # s
GROUPS = {"xvco": "ring", "xbias": "bias", "xpump": "pump", "xamp": "pump", "xlpf": "filter",
          "xbuffer": "buffer"}
VALUE = re.compile(r"^@([a-z])\.(\S+?)\[(resistance|capacitance)\]\s*=\s*(\S+)", re.MULTILINE)


# RING

def swing_middle(time, wave, after):
    """Middle of a waveform's swing after a time: the ring's inner nodes swing from its virtual
    ground to vdd, so half of vdd can miss them."""
    time, wave = vector("time", time), vector("wave", wave)
    if time.size != wave.size:
        raise MeasurementError("time and wave differ in length")
    later = wave[time > after]
    if later.size < 2 or np.ptp(later) <= 0:
        raise MeasurementError(f"the wave does not swing after {after:.4g} s")
    return float((np.min(later) + np.max(later)) / 2)


def window_frequencies(time, waves, level, windows):
    """Mean frequency inside each (start, stop) window from the rising and falling crossings
    of every waveform in waves, which all run at the ring's frequency.

    level is one crossing level for every waveform or a sequence of one for each. Each crossing
    set gives whole periods over its span; the spans add up. A window needs MIN_PERIODS in all,
    and every set with two periods or more must agree within SPREAD.
    """
    levels = np.broadcast_to(np.asarray(level, dtype=float), (len(waves),))
    sets = []
    for wave, at in zip(waves, levels):
        for rising in (True, False):
            sets.append(crossings(time, wave, at, rising))
    result = []
    for start, stop in windows:
        periods, span, rates = 0, 0.0, []
        for edges in sets:
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size < 2:
                continue
            periods += inside.size - 1
            span += inside[-1] - inside[0]
            if inside.size > 2:
                rates.append((inside.size - 1) / (inside[-1] - inside[0]))
        if periods < MIN_PERIODS:
            raise MeasurementError(f"{periods} periods from {start:.4g} s to {stop:.4g} s, "
                                   f"fewer than {MIN_PERIODS}")
        frequency = periods / span
        if rates and max(abs(rate / frequency - 1) for rate in rates) > SPREAD:
            raise MeasurementError(f"crossing sets disagree by more than {100 * SPREAD:.2f} % "
                                   f"from {start:.4g} s; the ring has not settled")
        result.append(frequency)
    return np.array(result)


def start_time_constant(edges, release, settled):
    """Time constant (s) of the ring's frequency rising to its settled value after release.

    edges are the rising crossings from release on; each period's frequency f is taken at its
    middle, and ln(1 - f / settled) is fitted against time where f lies between 10 and 95 %.
    """
    edges = vector("edges", edges)
    edges = edges[edges > release]
    if edges.size < 3 or not settled > 0:
        raise MeasurementError("fewer than three ring edges after release, or no settled value")
    middles = (edges[1:] + edges[:-1]) / 2
    share = 1 / np.diff(edges) / settled
    usable = (share > 0.1) & (share < 0.95)
    if np.count_nonzero(usable) < 3:
        raise MeasurementError(f"{np.count_nonzero(usable)} periods between 10 and 95 % of the "
                               "settled frequency; the start is too fast or too slow to fit")
    slope = np.polyfit(middles[usable], np.log(1 - share[usable]), 1)[0]
    if slope >= 0:
        raise MeasurementError("the ring's frequency does not rise towards its settled value")
    return -1.0 / slope


def divider_delay(input_edges, output_edges):
    """Output rising edge less the input rising edge that ends its division, the median over
    the record; a wide spread fails."""
    inputs = vector("input edges", input_edges)
    outputs = vector("output edges", output_edges)
    outputs = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])]
    if outputs.size < 2:
        raise MeasurementError("fewer than two output edges inside the input record")
    index = np.searchsorted(inputs, outputs - DIVIDER_MIN_DELAY, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("an output edge has no input edge before it")
    delays = outputs - inputs[index]
    if np.ptp(delays) > DELAY_SPREAD:
        raise MeasurementError(f"divider delay spreads by {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.median(delays))


# DETECTOR AND PUMP

def cycle_charges(time, current, centres, period):
    """Charge (C) of a current over one period centred on each time in centres."""
    time = vector("time", time)
    current = vector("current", current)
    centres = vector("centres", centres)
    if time.size != current.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and current must be one increasing record")
    if centres.size == 0 or centres[0] - period / 2 < time[0] or centres[-1] + period / 2 > time[-1]:
        raise MeasurementError("a charge window lies outside the record")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return (np.interp(centres + period / 2, time, running)
            - np.interp(centres - period / 2, time, running))


def pulse_timing(ref, fb, up, dn, span=20e-12):
    """Reset width and the delays from ref to up and fb to dn, at zero pin error.

    ref and fb are the rising edges of one cycle each; up and dn the rows of rise and fall of
    the pulse that each edge set. Each quantity is fitted as a line of the pin error over
    |error| <= span and read at zero, and the reset width is the shorter pulse.
    """
    ref, fb = vector("ref", ref), vector("fb", fb)
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if not (ref.size == fb.size == up.shape[0] == dn.shape[0]) or up.shape[1:] != (2,) or dn.shape[1:] != (2,):
        raise MeasurementError("one ref edge, fb edge, up pulse and dn pulse a cycle")
    error = fb - ref
    near = np.abs(error) <= span
    if np.count_nonzero(near) < 3:
        raise MeasurementError("fewer than three cycles near zero error")

    def at_zero(values):
        return float(np.polyval(np.polyfit(error[near], values[near], 1), 0.0))

    width = np.minimum(up[:, 1] - up[:, 0], dn[:, 1] - dn[:, 0])
    return {"reset_width": at_zero(width), "up_delay": at_zero(up[:, 0] - ref),
            "dn_delay": at_zero(dn[:, 0] - fb)}


# NETLIST

def lpf_elements(netlist, name="lpf"):
    """Names of R1, the capacitors at its far node (C1) and at vctrl (C2) of the filter, whose
    ports are vctrl, the R1 to C1 node and ground."""
    match = re.search(rf"^\.subckt\s+{name}\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"no subcircuit {name} with three ports in the netlist")
    top, zero, ground = (match.group(index).lower() for index in (1, 2, 3))
    resistors, capacitors = [], []
    for line in match.group(4).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+.":
            continue
        element, nodes = fields[0].lower(), [node.lower() for node in fields[1:3]]
        if element[0] == "r":
            resistors.append((element, nodes))
        elif element[0] == "c":
            capacitors.append((element, nodes))
    if len(resistors) != 1 or set(resistors[0][1]) != {top, zero}:
        raise MeasurementError(f"the filter must hold one resistor from {top} to {zero}, not "
                               f"{[(element, nodes) for element, nodes in resistors]}")
    groups = {top: [], zero: []}
    for element, nodes in capacitors:
        if ground not in nodes or not set(nodes) & set(groups):
            raise MeasurementError(f"capacitor {element} is not from {top} or {zero} to {ground}")
        groups[nodes[0] if nodes[1] == ground else nodes[1]].append(element)
    if not groups[top] or not groups[zero]:
        raise MeasurementError("the filter needs a capacitor at each of its two nodes")
    return {"r1": [resistors[0][0]], "c1": groups[zero], "c2": groups[top]}


def element_values(log):
    """Values that an ngspice print of @r.X.R[resistance] and @c.X.C[capacitance] wrote."""
    values = {}
    for kind, name, _, value in VALUE.findall(log):
        try:
            values[f"{kind}.{name}".lower()] = float(value)
        except ValueError as error:
            raise MeasurementError(f"unreadable value {value!r} of {name}") from error
    return values


def lpf_values(elements, values, instance="xlpf"):
    """R1, C1 and C2 (ohm, F) from the element names and the values ngspice printed."""
    result = {}
    for key, names in elements.items():
        total = 0.0
        for element in names:
            full = f"{element[0]}.{instance}.{element}"
            if full not in values:
                raise MeasurementError(f"ngspice printed no value for {full}")
            total += values[full]
        if not (math.isfinite(total) and total > 0):
            raise MeasurementError(f"{key} is {total!r}")
        result[key] = total
    return result


# NOISE

def device_noise(raw, prefix="onoise_"):
    """Total and flicker noise density (A/sqrt(Hz) or V/sqrt(Hz)) of every device of a noise
    run by device name, checked against the run's total."""
    if "frequency" not in raw or f"{prefix}spectrum" not in raw:
        raise MeasurementError("the run holds no noise spectrum")
    names = [key[len(prefix):] for key in raw if key.startswith(prefix) and key != f"{prefix}spectrum"]
    # a device's total is a name that some other name extends by a component suffix
    stems = {name[:index] for name in names for index, letter in enumerate(name) if letter == "_"}
    devices = {}
    for name in names:
        if name in stems:
            total = np.asarray(raw[prefix + name], dtype=float)
            flicker = np.asarray(raw.get(f"{prefix}{name}_1overf", np.zeros_like(total)), dtype=float)
            devices[name] = (total, np.minimum(flicker, total))
    if not devices:
        raise MeasurementError("the noise run lists no device")
    summed = np.sqrt(sum(total ** 2 for total, _ in devices.values()))
    spectrum = np.asarray(raw[f"{prefix}spectrum"], dtype=float)
    if not np.allclose(summed, spectrum, rtol=0.02, atol=1e-30):
        raise MeasurementError("the devices' noise does not add up to the run's total")
    return devices


def group(device):
    """Source group of a device from the instance it sits in."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] not in GROUPS:
        raise MeasurementError(f"device {device} belongs to no known block")
    return GROUPS[parts[1]]


def read_wrdata(path, vectors):
    """Complex values of an ngspice wrdata file: frequency, then one column a vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable") from error
    if table.shape[1] != 3 * vectors or table.shape[0] < 1 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: expected {3 * vectors} finite columns")
    frequency = table[:, 0]
    for column in range(1, vectors):
        if not np.array_equal(table[:, 3 * column], frequency):
            raise MeasurementError(f"{path}: frequency columns disagree")
    values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    return frequency, values
