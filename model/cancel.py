import math
import sys

import numpy as np
from scipy.special import erf

CODES = 64  # magnitudes 0 to 63
LSB_SHARE = 16  # codes a ring period
GAIN_ONE = 256  # gain word of a gain of 1
GAIN_WORD_MAX = 511  # nine bits
# The spread channel's codes stay within 16 (|s~| within 0.91 at a gain near 1, plus one code
# of reshaping), so the gain is fitted there and not over codes the channel never uses.
GAIN_CODES = 16
SHIFTS = range(-2, 3)  # reference cycles tried between a code and its division

# CALIBRATION
LMS_LOWEST = 128  # qcancel's GAIN_MIN
LMS_HIGHEST = 384  # qcancel's GAIN_MAX
BISECTIONS = 60


class CancelError(RuntimeError):
    pass


def _finite(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.number)):
        raise CancelError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise CancelError(f"{name} {value!r} is not finite")
    return float(value)


# TRANSFER

class Transfer:
    """Charge into vctrl (C) a reference cycle of each sign and magnitude of the DAC's code.

    source[m] is the charge of magnitude m with sign 0 (positive), sink[m] that with sign 1
    (negative). Code 0 of either sign holds what was measured there, which toggles no switch.
    """

    def __init__(self, source, sink, name):
        self.source = self._side(source, 1.0, "source")
        self.sink = self._side(sink, -1.0, "sink")
        self.name = str(name)

    @staticmethod
    def _side(charges, sign, label):
        charges = np.asarray(charges, dtype=float)
        if charges.shape != (CODES,) or not np.all(np.isfinite(charges)):
            raise CancelError(f"the {label} charges must be {CODES} finite values")
        if np.any(sign * charges[1:] <= 0):
            raise CancelError(f"a {label} charge has the wrong sign or is zero")
        return charges

    def charges(self, signs, codes):
        """Charge (C) of each pair of sign and magnitude."""
        signs = np.asarray(signs)
        codes = np.asarray(codes)
        if signs.shape != codes.shape or signs.ndim != 1:
            raise CancelError("signs and codes must be one record of the same length")
        if not (np.all(np.isin(signs, (0, 1))) and np.all((codes >= 0) & (codes < CODES))
                and np.all(codes == np.round(codes))):
            raise CancelError(f"a sign is not 0 or 1, or a code is outside 0 to {CODES - 1}")
        codes = codes.astype(int)
        return np.where(signs == 1, self.sink[codes], self.source[codes])

    def per_period(self, largest=GAIN_CODES):
        """Charge (C) of LSB_SHARE codes from the straight line fitted over signed codes
        -largest to largest."""
        if not 1 <= int(largest) < CODES:
            raise CancelError(f"the fit's largest code {largest!r} is outside 1 to {CODES - 1}")
        codes = np.arange(0, int(largest) + 1)
        signed = np.concatenate((-codes[::-1], codes))
        charge = np.concatenate((self.sink[codes][::-1], self.source[codes]))
        slope = np.polyfit(signed, charge, 1)[0]
        return float(LSB_SHARE * slope)


def ideal_transfer(i_unit, period, name="ideal"):
    """The DAC whose LSB is i_unit period / LSB_SHARE on both sides."""
    lsb = _finite("i_unit", i_unit) * _finite("period", period) / LSB_SHARE
    if lsb <= 0:
        raise CancelError("the ideal LSB must be positive")
    steps = lsb * np.arange(CODES)
    return Transfer(steps, -steps, name)


def from_words(codes, charges, name):
    """The Transfer of a charge for every input word in the order -63..-1, -0, +0, 1..63, the
    first half with sign 1 and the second with sign 0."""
    codes = np.asarray(codes, dtype=float)
    charges = np.asarray(charges, dtype=float)
    magnitudes = np.arange(CODES)
    order = np.concatenate((-magnitudes[::-1], magnitudes))
    if codes.shape != order.shape or not np.array_equal(codes, order):
        raise CancelError(f"the words must run -{CODES - 1}..-0, +0..{CODES - 1}")
    if charges.shape != codes.shape:
        raise CancelError(f"{charges.size} charges for {codes.size} words")
    return Transfer(charges[CODES:], charges[CODES - 1::-1], name)


# GAIN

def cancelling_gain(pump_per_period, dac_per_period):
    """Gain at which the DAC's LSB_SHARE codes put the pump's charge of one ring period."""
    pump = _finite("pump charge", pump_per_period)
    dac = _finite("DAC charge", dac_per_period)
    if pump <= 0 or dac <= 0:
        raise CancelError(f"pump {pump!r} C and DAC {dac!r} C per period must be positive")
    return pump / dac


def gain_word(gain):
    """The gain word G nearest a gain, gain = G / GAIN_ONE."""
    word = round(_finite("gain", gain) * GAIN_ONE)
    if not 1 <= word <= GAIN_WORD_MAX:
        raise CancelError(f"gain {gain!r} needs a word of {word}, outside 1 to {GAIN_WORD_MAX}")
    return word


# CALIBRATED GAIN

def residues(words, bits):
    """s~ of every division as qcancel's capture holds it, in 2^-10 ring periods:
    S[c] = 1024 mod[c] + floor((2^20 mod[c-1] - first[c-1] + 512) / 1024), with
    first[c] = k[0] + sum over i < c of (k[i] - 2^20 mod[i]) after fb edge c.

    words and bits are the fraction word and mod bit standing after each fb edge. The first
    accumulator takes k[0] at the first edge because the profile holds k[0] through reset.
    """
    words = np.asarray(words)
    bits = np.asarray(bits)
    if words.ndim != 1 or words.shape != bits.shape or words.size < 2:
        raise CancelError("words and bits must be one record of the same length, two or more")
    if not (np.all(np.isin(bits, (0, 1))) and np.all(words == np.round(words))
            and np.all((words >= 0) & (words < 1 << 20))):
        raise CancelError("a mod bit is not 0 or 1, or a word is outside 0 to 2^20 - 1")
    words = words.astype(np.int64)
    bits = bits.astype(np.int64)
    first = words[0] + np.concatenate(([0], np.cumsum(words - (bits << 20))[:-1]))
    first_before = np.concatenate(([0], first[:-1]))
    bit_before = np.concatenate(([0], bits[:-1]))
    return (bits << 10) + (((bit_before << 20) - first_before + 512) >> 10)


def code_signs(words, bits, dac_signs, codes):
    """sgn(s~) behind the code printed with each fb cycle, 0 for the first two. The code of
    cycle j is made of s~ two divisions before, and every code that is not 0 must carry
    that sign (dac_sign 1 for s~ > 0)."""
    signs = np.sign(residues(words, bits))
    signs = np.concatenate(([0, 0], signs[:-2]))
    dac_signs = np.asarray(dac_signs)
    codes = np.asarray(codes)
    if dac_signs.shape != signs.shape or codes.shape != signs.shape:
        raise CancelError(f"{dac_signs.size} signs and {codes.size} codes for {signs.size} cycles")
    fired = codes != 0
    wrong = np.flatnonzero(fired & (signs != np.where(dac_signs == 1, 1, -1)))
    if wrong.size:
        raise CancelError(f"{wrong.size} codes disagree with sgn(s~), first at cycle {wrong[0]}")
    return signs


def balance(signs, steps, noise):
    """Mean drift of the sign-sign LMS a decision: sgn(s~[n]) erf(dv[n] / (sigma sqrt 2))."""
    return float(np.mean(signs * erf(steps / (noise * math.sqrt(2)))))


class Calibration(tuple):
    """(gain, word) of a calibration, in words. resolved is False where the LMS had nothing to
    act on and G stays at its preset. It unpacks as the pair, the form that the model bench's
    calibration reads."""

    def __new__(cls, gain, word, resolved=True):
        calibration = super().__new__(cls, (float(gain), int(word)))
        calibration.resolved = bool(resolved)
        return calibration

    @property
    def gain(self):
        return self[0]

    @property
    def word(self):
        return self[1]


def calibrated_gain(signs, steps, noise, preset=GAIN_ONE):
    """Gain word at which the sign-sign LMS balances, and the word it rounds to.

    steps maps two gain words to the vctrl steps dv[n] (V) across the sensed windows at that
    word (word 0 for the DAC off). dv[n](G) is the straight line through the two, and the
    balance sum of sgn(s~[n]) erf(dv[n](G) / (sigma sqrt 2)) must fall through 0 as G rises
    within the LMS limits, since a gain that sinks too little leaves dv with the sign of s~.

    Where no window votes (s~ is 0 in every sensed window, as in the even cycles of a fixed
    fraction of one half) or the drift is 0 at both limits, the LMS never moves G from its
    preset word, and the result holds the preset with resolved False.
    """
    noise = _finite("sense noise", noise)
    preset = _finite("preset word", preset)
    if not (LMS_LOWEST <= preset <= LMS_HIGHEST and preset == round(preset)):
        raise CancelError(f"preset word {preset:g} is outside {LMS_LOWEST} to {LMS_HIGHEST}")
    if noise <= 0:
        raise CancelError(f"sense noise {noise!r} V must be positive")
    if len(steps) != 2:
        raise CancelError(f"{len(steps)} runs given where the line needs two")
    signs = np.asarray(signs, dtype=float)
    if signs.ndim != 1 or signs.size == 0 or not np.all(np.isin(signs, (-1, 0, 1))):
        raise CancelError("the signs must be one record of -1, 0 and 1")
    (low, low_steps), (high, high_steps) = sorted(
        (_finite("gain word", word), np.asarray(dv, dtype=float)) for word, dv in steps.items())
    for dv in (low_steps, high_steps):
        if dv.shape != signs.shape or not np.all(np.isfinite(dv)):
            raise CancelError(f"a run has {dv.size} steps for {signs.size} signs, or one not finite")
    slope = (high_steps - low_steps) / (high - low)

    def drift(word):
        return balance(signs, low_steps + slope * (word - low), noise)

    lower, upper = float(LMS_LOWEST), float(LMS_HIGHEST)
    if not np.any(signs) or drift(lower) == drift(upper) == 0:
        voting = np.count_nonzero(signs)
        print(f"calibrated_gain: {voting} of {signs.size} windows vote and the drift is 0 from "
              f"word {lower:g} to {upper:g}, so the LMS cannot resolve the gain and G holds its "
              f"preset {preset:g}", file=sys.stderr)
        return Calibration(preset, preset, resolved=False)
    if not drift(lower) > 0 > drift(upper):
        raise CancelError(f"the LMS drifts {drift(lower):+.4f} at word {lower:g} and "
                          f"{drift(upper):+.4f} at {upper:g}, so it settles at a limit")
    for _ in range(BISECTIONS):
        middle = (lower + upper) / 2
        if drift(middle) > 0:
            lower = middle
        else:
            upper = middle
    gain = (lower + upper) / 2
    return Calibration(gain, round(gain))


# WINDOWS ON THE FILTER

def _segment(q, d, current, span, c1, c2, tau):
    """The filter's state after span at a constant current into vctrl, and the integral of vctrl
    over it; q is the total charge C2 v + C1 vz and d is v - vz."""
    decay = math.exp(-span / tau)
    settled = current * tau / c2
    integral = (q * span + current * span ** 2 / 2
                + c1 * (settled * span + (d - settled) * tau * (1 - decay))) / (c1 + c2)
    return q + current * span, settled + (d - settled) * decay, integral


class PumpTable:
    """Net charge (C) of the pump a cycle against the phase error (s), straight between the
    measured points and beyond the last ones. Points closer than merge are taken as one, at
    their means."""

    def __init__(self, errors, charges, merge=3e-12):
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
            raise CancelError("the pump table needs two or more errors, each with its charge")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise CancelError("a pump error or charge is not finite")
        order = np.argsort(errors)
        groups = np.split(order, np.flatnonzero(np.diff(errors[order]) > merge) + 1)
        self.errors = np.array([errors[group].mean() for group in groups])
        self.charges = np.array([charges[group].mean() for group in groups])
        if self.errors.size < 2 or np.any(np.diff(self.charges) <= 0):
            raise CancelError("the pump's charge does not rise with the phase error over two or "
                              "more points")
        if not self.charges[0] < 0 < self.charges[-1]:
            raise CancelError("the pump table does not hold its zero-charge error")
        self.zero = float(np.interp(0.0, self.charges, self.errors))

    @classmethod
    def linear(cls, current, zero=0.0):
        return cls(zero + np.array([-1e-9, 1e-9]), current * np.array([-1e-9, 1e-9]))

    def __call__(self, error):
        errors, charges = self.errors, self.charges
        if error < errors[0]:
            return charges[0] + (error - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
        if error > errors[-1]:
            return charges[-1] + (error - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        return float(np.interp(error, errors, charges))


def window_steps(residue, dac, filter_values, period, pump, ring_hz, kvco, dac_start):
    """vctrl step (V) across the window of every reference cycle, fall n - 1 to fall n, and the
    pump's charge (C) of each cycle, in a linear loop of the filter R1 C1 beside C2 and the ring,
    from lock.

    Cycle n's phase error is the pump table's zero-charge error, plus residue[n] ring periods,
    plus the shift of its fb edge that the ring's gain kvco (Hz/V) has built up from vctrl, each
    cycle's integral taken from a quarter period before its reference edge; kvco 0 leaves the
    loop open. The pump's charge comes from its table (a PumpTable) and is taken at the error's
    middle after the edge, a few picoseconds against the filter's nanoseconds. The DAC's charge
    dac[n] (C, positive into vctrl) flows evenly from dac_start after the edge to the fall half
    a period later.
    """
    residue = np.asarray(residue, dtype=float)
    dac = np.asarray(dac, dtype=float)
    if residue.ndim != 1 or residue.shape != dac.shape or residue.size == 0:
        raise CancelError("the residues and DAC charges must be one record each, of the same length")
    if not (np.all(np.isfinite(residue)) and np.all(np.isfinite(dac))):
        raise CancelError("a residue or DAC charge is not finite")
    if not isinstance(pump, PumpTable):
        raise CancelError(f"the pump {pump!r} is not a PumpTable")
    c1, c2, r1 = (_finite(name, value) for name, value in zip(("C1", "C2", "R1"), filter_values))
    period = _finite("period", period)
    ring_hz, kvco = _finite("ring frequency", ring_hz), _finite("ring gain", kvco)
    dac_start = _finite("DAC start", dac_start)
    if min(c1, c2, r1, period, ring_hz) <= 0 or kvco < 0:
        raise CancelError("a filter value, the period or the ring's frequency is not positive, "
                          "or its gain is negative")
    if not 0 <= dac_start < period / 2:
        raise CancelError("the DAC does not start inside the reference's high phase")
    tau = r1 * c1 * c2 / (c1 + c2)
    width = period / 2 - dac_start
    q = d = shift = 0.0
    falls, charges = np.empty(residue.size), np.empty(residue.size)
    for cycle in range(residue.size):
        error = pump.zero + residue[cycle] / ring_hz + shift
        middle = error / 2
        if not abs(middle) < period / 4:
            raise CancelError(f"the phase error of cycle {cycle}, {error * 1e12:.0f} ps, leaves "
                              "the pump's pulse outside its quarter period")
        charges[cycle] = pump(error)
        # events from a quarter period before the edge: the pump's charge, the DAC's pulse, the
        # fall that ends the window and the end of the quarter after it
        current = dac[cycle] / width
        events = sorted([(middle, "pump"), (dac_start, "on"), (period / 2, "fall"),
                         (3 * period / 4, "end")])
        now, flowing, integral = -period / 4, 0.0, 0.0
        for moment, event in events:
            q, d, part = _segment(q, d, flowing, moment - now, c1, c2, tau)
            integral += part
            now = moment
            if event == "pump":
                q += charges[cycle]
                d += charges[cycle] / c2
            elif event == "on":
                flowing = current
            elif event == "fall":
                flowing = 0.0
                falls[cycle] = (q + c1 * d) / (c1 + c2)
        # A higher vctrl runs the ring faster, so the next fb edge comes earlier.
        shift -= kvco * integral / ring_hz
    return np.diff(falls, prepend=0.0), charges


# PAIRING

class DacSequence:
    """dac(n) of the event model: the charge of code j goes to reference cycle first + j, and
    the cycles outside the record get none."""

    def __init__(self, charges, first):
        charges = np.asarray(charges, dtype=float)
        if charges.ndim != 1 or charges.size == 0 or not np.all(np.isfinite(charges)):
            raise CancelError("the DAC charges must be one finite record")
        if isinstance(first, (bool, np.bool_)) or int(first) != first:
            raise CancelError(f"the first cycle {first!r} is not a whole number")
        self.charges = [float(charge) for charge in charges]
        self.first = int(first)

    def __call__(self, cycle):
        index = cycle - self.first
        return self.charges[index] if 0 <= index < len(self.charges) else 0.0


def least_residual(residuals):
    """The shift of least residual from a mapping of shift to residual, and that residual."""
    if not residuals:
        raise CancelError("no pairing was tried")
    for shift, residual in residuals.items():
        if not (isinstance(shift, int) and math.isfinite(residual) and residual >= 0):
            raise CancelError(f"shift {shift!r} has no residual, {residual!r}")
    shift = min(residuals, key=lambda key: (residuals[key], abs(key)))
    return shift, residuals[shift]


def worst(jitters):
    """Name and value of the largest of a mapping of name to jitter."""
    if not jitters:
        raise CancelError("no jitter to judge")
    for name, value in jitters.items():
        if not (isinstance(value, float) and math.isfinite(value) and value >= 0):
            raise CancelError(f"{name} has no jitter, {value!r}")
    name = max(jitters, key=jitters.get)
    return name, jitters[name]
