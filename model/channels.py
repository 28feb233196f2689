import math
from dataclasses import dataclass

import numpy as np

F_REF = 250e6
INTEGER_RATIOS = tuple(range(14, 19))
SPREAD_STEP = 50e6  # Hz, grid of the spread channels
SPREAD_RANGE = (3.5e9, 4.5e9)
LOOP_CHANNEL = 3.875e9  # Hz, the spread channel of the loop and of the spread rows
FRACTION_LIMITS = (0.1, 0.9)
DEPTH = 0.005
SWITCH_FRACTION = 0.9  # the widest integer-to-spread pair the register block allows
SWITCH_INTEGERS = (14, 15, 16, 17)
# A fixed fraction is searched at its own frequency and holds it alone. The logic bench's
# fixed-fraction channel sits at 16.25.
FIXED_RATIOS = (16.25,)
ONE = 1 << 20


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """A frequency that the loop holds, the band-search target that put it in its band, the
    integer part of its ratio, which sets the pump code, and the kind of channel whose trim
    constant it takes."""

    name: str
    frequency: float  # Hz
    target: float  # Hz
    nint: int
    kind: str = "integer"  # integer, fraction, spread or pair

    @property
    def icp(self):
        return self.nint - 4


def split(ratio):
    nint = math.floor(ratio + 1e-12)
    return nint, ratio - nint


def spread_allowed(nominal, f_ref=F_REF):
    """A spread channel needs its nominal fraction and its swept minimum inside 0.1 to 0.9."""
    top = nominal / f_ref
    nint, fraction = split(top)
    low_int, low_fraction = split(top * (1 - DEPTH))
    return (low_int == nint and FRACTION_LIMITS[0] <= low_fraction
            and fraction <= FRACTION_LIMITS[1])


def spread_channels(f_ref=F_REF):
    """Nominal frequencies of the spread channels on the grid, and the loop's own."""
    low, high = SPREAD_RANGE
    grid = low + SPREAD_STEP * np.arange(int(round((high - low) / SPREAD_STEP)) + 1)
    chosen = sorted({float(f) for f in grid if spread_allowed(f, f_ref)} | {LOOP_CHANNEL})
    return chosen


def points(f_ref=F_REF):
    """Every point the loop holds without a new band search.

    Integer channels and fixed fractions sit at their own target. A spread channel is searched
    at the middle of its sweep and holds both ends of it. A mode-switch pair is searched at the
    middle of the integer frequency and the top of its spread sweep, and holds both.
    """
    result = []
    for nint in INTEGER_RATIOS:
        f = nint * f_ref
        result.append(Point(f"integer {nint}", f, f, nint))
    for ratio in FIXED_RATIOS:
        f = ratio * f_ref
        nint, _ = split(ratio)
        result.append(Point(f"fixed {ratio:g}", f, f, nint, "fraction"))
    for nominal in spread_channels(f_ref):
        middle = nominal * (1 - DEPTH / 2)
        nint, _ = split(nominal / f_ref)
        label = f"spread {nominal / 1e9:.3f} GHz"
        result.append(Point(f"{label} top", nominal, middle, nint, "spread"))
        result.append(Point(f"{label} bottom", nominal * (1 - DEPTH), middle, nint, "spread"))
    for nint in SWITCH_INTEGERS:
        low, high = nint * f_ref, (nint + SWITCH_FRACTION) * f_ref
        middle = (low + high) / 2
        label = f"switch {nint} to {nint + SWITCH_FRACTION:.1f}"
        result.append(Point(f"{label} integer end", low, middle, nint, "pair"))
        result.append(Point(f"{label} spread top", high, middle, nint, "pair"))
        result.append(Point(f"{label} spread bottom", high * (1 - DEPTH), middle, nint, "pair"))
    return result


def pick_band(vmid_hz, target):
    """The band whose frequency at vmid is nearest the target: where the successive
    approximation and its check of the end code's other neighbour leave the search."""
    vmid_hz = np.asarray(vmid_hz, dtype=float)
    if vmid_hz.ndim != 1 or vmid_hz.size < 2 or not np.all(np.isfinite(vmid_hz)):
        raise ChannelError("band frequencies must be a finite list")
    if np.any(np.diff(vmid_hz) >= 0):
        raise ChannelError("bands must slow down from band 0")
    return int(np.argmin(np.abs(vmid_hz - target)))
