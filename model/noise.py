import math
from dataclasses import dataclass

import numpy as np

STAGES = 3
BAND = (100e3, 100e6)  # Hz, the integration band of the jitter rows


class NoiseError(ValueError):
    pass


def _finite(name, values, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not numeric") from error
    if array.ndim != ndim:
        raise NoiseError(f"{name} must have {ndim} dimensions, not {array.ndim}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return array


# INTEGRATION

def _power_law_area(f1, f2, s1, s2):
    """Area under a spectrum that runs as a power of f between two points."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def integrate(frequency, density, low, high):
    """Integral of a one-sided spectral density from low to high, piecewise as powers of f.

    The spectrum must cover low to high; between its points it is taken as a power law.
    """
    frequency = _finite("frequency", frequency)
    density = _finite("density", density)
    if frequency.size != density.size or frequency.size < 2:
        raise NoiseError("frequency and density differ in length or hold fewer than two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must be positive and increasing")
    if np.any(density < 0):
        raise NoiseError("a density is negative")
    if not (0 < low < high) or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{low:.4g} to {high:.4g} Hz is not inside the spectrum, "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    log_f = np.log(frequency)
    log_s = np.log(np.maximum(density, 1e-300))

    def at(f):
        return float(np.exp(np.interp(math.log(f), log_f, log_s)))

    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))
    values = [at(f) if f in (low, high) else float(density[np.searchsorted(frequency, f)])
              for f in points]
    return sum(_power_law_area(points[k], points[k + 1], values[k], values[k + 1])
               for k in range(points.size - 1))


def rms_jitter(frequency, timing_density, low=BAND[0], high=BAND[1]):
    """rms timing jitter (s) from the one-sided PSD of the timing deviation (s^2/Hz)."""
    return math.sqrt(integrate(frequency, timing_density, low, high))


def phase_noise_dbc(timing_density, f_out):
    """Single-sideband phase noise (dBc/Hz) of a timing-deviation PSD at a carrier f_out."""
    density = _finite("timing density", timing_density)
    return 10 * np.log10(np.maximum((2 * math.pi * f_out) ** 2 * density / 2, 1e-300))


def timing_density(dbc, f_out):
    """Timing-deviation PSD (s^2/Hz) from single-sideband phase noise in dBc/Hz."""
    return 2 * 10 ** (_finite("phase noise", dbc) / 10) / (2 * math.pi * f_out) ** 2


# IMPULSE SENSITIVITY

@dataclass(frozen=True)
class Isf:
    """Edge-time shift (s) per coulomb injected into one node, against the phase of that node's
    rising crossing (0 to 1)."""

    phase: np.ndarray
    value: np.ndarray  # s/C
    period: float  # s

    def __call__(self, phase):
        order = np.argsort(self.phase)
        phases, values = self.phase[order], self.value[order]
        phases = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
        values = np.concatenate((values[-1:], values, values[:1]))
        return np.interp(np.mod(phase, 1.0), phases, values)


def isf_from_kicks(edges, reference, kicks, charge, guard=1.0):
    """ISF of the kicked node from the edge times of one transient with small charge kicks.

    edges maps a name to the crossing times of one edge of the ring (each a sequence of one
    crossing a period); reference names the rising crossings of the kicked node, which set
    phase 0. kicks holds the centre of each kick and charge its charge (C, one value or one a
    kick). Every edge is a + n T + c n^2 plus the sum of the shifts of the kicks before it;
    edges within guard periods after a kick are left out while the ring recovers. Returns the
    Isf, with each shift over its charge.
    """
    if reference not in edges:
        raise NoiseError(f"no edge set named {reference!r}")
    kicks = _finite("kicks", kicks)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be two or more increasing times")
    charge = np.broadcast_to(_finite("charge", np.atleast_1d(charge)), kicks.shape).astype(float)
    if np.any(charge == 0):
        raise NoiseError("a kick has no charge")
    sets = {}
    for name, times in edges.items():
        times = _finite(f"edges {name}", times)
        if times.size < 4 or np.any(np.diff(times) <= 0):
            raise NoiseError(f"edges {name} must be four or more increasing times")
        sets[name] = times
    ref = sets[reference]
    period = float(np.median(np.diff(ref)))
    for name, times in sets.items():
        if np.any(np.abs(np.diff(times) / period - 1) > 0.2):
            raise NoiseError(f"edges {name} skip or double a period")
    if kicks[0] < ref[0] + period or kicks[-1] > ref[-1] - (guard + 1) * period:
        raise NoiseError("the kicks are not inside the record of reference edges")

    # LEAST SQUARES
    names = sorted(sets)
    start = min(times[0] for times in sets.values())
    span = max(times[-1] for times in sets.values()) - start
    count = np.zeros(kicks.size, dtype=int)
    rows, targets = [], []
    for column, name in enumerate(names):
        times = sets[name]
        after = times[:, None] > kicks[None, :] + guard * period
        keep = ~np.any((times[:, None] > kicks[None, :]) & ~after, axis=1)
        # n counts periods from a common start, so that every set shares one period
        n = np.arange(times.size) + np.round((times[0] - start) / period)
        ramp = n * period / span
        offsets = np.zeros((times.size, len(names)))
        offsets[:, column] = 1.0
        # a slow drift of the period is taken against time, common to every set
        drift = ((times - start) / span) ** 2
        rows.append(np.hstack((offsets, ramp[:, None], drift[:, None], after))[keep])
        targets.append(times[keep] - start)
        last = np.sum(after[keep], axis=1)
        count += np.bincount(last[last > 0] - 1, minlength=kicks.size)
    if np.any(count == 0):
        raise NoiseError("a kick has no settled edge before the next one; space the kicks wider")
    matrix = np.vstack(rows)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.concatenate(targets), rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the kick shifts are not all determined by the edges")
    shifts = solution[-kicks.size:]

    before = np.searchsorted(ref, kicks) - 1
    phase = (kicks - ref[before]) / period
    return Isf(phase=np.mod(phase, 1.0), value=shifts / charge, period=period)


# CYCLOSTATIONARY SOURCES

def cycle_rate_density(total, white, coherent):
    """One-sided PSD (1/Hz) of the rate of timing drift from one noise source over a cycle.

    total holds, for each bias point of a uniform grid over the cycle and each frequency, the
    ISF times the source's signed short-circuit noise current at the node (s/C * A/sqrt(Hz));
    white holds the same at each bias point for the source's thermal noise alone. The
    component near zero frequency takes total; the thermal noise near every harmonic of the
    ring folds down as the variance of white over the cycle. A source local to one stage is
    seen once a stage, so its power is counted for all three; a shared one (coherent) drives
    all three stages at once, each a third of a cycle later, and adds in amplitude.
    """
    total = _finite("total", total, ndim=2)
    white = _finite("white", white)
    points = white.size
    if total.shape[0] != points or points % STAGES:
        raise NoiseError(f"bias points must be a multiple of {STAGES} and agree, "
                         f"not {total.shape[0]} and {points}")
    if coherent:
        shift = points // STAGES
        total = sum(np.roll(total, k * shift, axis=0) for k in range(STAGES))
        white = sum(np.roll(white, k * shift) for k in range(STAGES))
        copies = 1
    else:
        copies = STAGES
    folded = float(np.mean(white ** 2) - np.mean(white) ** 2)
    return copies * (np.mean(total, axis=0) ** 2 + max(folded, 0.0))


def gated_rate_density(on, off, white_on, white_off, duty):
    """PSD of a current that one switch steers to the filter for a share duty of each cycle
    and elsewhere for the rest, from its densities in both states (A/sqrt(Hz))."""
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty} is not between 0 and 1")
    on, off = _finite("on", on), _finite("off", off)
    mean = duty * on + (1 - duty) * off
    folded = duty * (1 - duty) * (white_on - white_off) ** 2
    return mean ** 2 + folded


def gain_from_isf(isf_values, transfer, f_out):
    """Ring gain (Hz per unit) from the ISF at the bias points and the short-circuit current
    that one unit of a shared control gives at the node at the same points (A per unit)."""
    isf_values = _finite("isf", isf_values)
    transfer = _finite("transfer", transfer)
    if isf_values.shape != transfer.shape:
        raise NoiseError("isf and transfer differ in length")
    return -STAGES * f_out * float(np.mean(isf_values * transfer))


# SPUR

def spur_dbc(time, vctrl, kvco, f_ref):
    """Reference spur (dBc) from the control ripple at f_ref over whole reference periods.

    Narrow-band FM: a ripple of amplitude A at f_ref moves the ring by kvco A, and each
    sideband is half the modulation index kvco A / f_ref.
    """
    time = _finite("time", time)
    vctrl = _finite("vctrl", vctrl)
    if time.size != vctrl.size or time.size < 8 or np.any(np.diff(time) <= 0):
        raise NoiseError("time and vctrl must be one increasing record of eight or more samples")
    periods = math.floor((time[-1] - time[0]) * f_ref + 1e-9)
    if periods < 1:
        raise NoiseError("the record is shorter than one reference period")
    stop = time[0] + periods / f_ref
    grid = np.linspace(time[0], stop, 64 * periods, endpoint=False)
    samples = np.interp(grid, time, vctrl)
    component = 2 * abs(np.mean(samples * np.exp(-2j * math.pi * f_ref * grid)))
    if component == 0:
        return -math.inf
    return 20 * math.log10(abs(kvco) * component / f_ref / 2)
