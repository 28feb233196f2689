import math

import numpy as np

from model.fits import BANDS

# Gauss-Legendre nodes on [0, 1] for the ring phase between events
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(6)
NODES = tuple(float(x) for x in (_NODES + 1) / 2)
WEIGHTS = tuple(float(w) for w in _WEIGHTS / 2)
# Against 0.5 ns, a 2 ns stretch moved fb edges by 3e-16 s over 23,000 divisions and took 40 %
# less CPU.
SUBSTEP = 2e-9  # s, longest stretch one quadrature covers
NEWTON_STEPS = 30
TIME_TOLERANCE = 1e-17  # s
DAC_START = 10e-12  # s, reference edge to DAC pulse, about one gate delay


class ModelError(RuntimeError):
    pass


class _Band:
    """One band's tuning polynomial, evaluated by Horner's rule, with tangent extension."""

    def __init__(self, fit, band):
        coefficients = fit.coefficients(band)
        self.coefficients = tuple(float(c) for c in coefficients)
        self.derivative = tuple(float(c) for c in np.polyder(coefficients))
        self.low, self.high = float(fit.vctrl[0]), float(fit.vctrl[-1])
        self.low_value, self.low_slope = self._inside(self.low), self._slope(self.low)
        self.high_value, self.high_slope = self._inside(self.high), self._slope(self.high)

    def _inside(self, v):
        value = 0.0
        for c in self.coefficients:
            value = value * v + c
        return value

    def _slope(self, v):
        value = 0.0
        for c in self.derivative:
            value = value * v + c
        return value

    def __call__(self, v):
        if v < self.low:
            value = self.low_value + self.low_slope * (v - self.low)
        elif v > self.high:
            value = self.high_value + self.high_slope * (v - self.high)
        else:
            value = self._inside(v)
        return value if value > 0.0 else 0.0


class LoopModel:
    """Event model of the loop, edge by edge: detector, pump, R C1 C2 filter, ring and divider.

    The filter state is the total charge q = C2 v + C1 vz and the difference d = v - vz. With a
    constant pump current I, q grows as I t and d relaxes to I tau / C2 with
    tau = R1 C1 C2 / (C1 + C2), so v = (q + C1 d) / (C1 + C2) is exact between events.
    The ring phase, in cycles, is the integral of f(band, v(t)) times the ring bias share, and a
    division of ratio ends when the phase since its start reaches the ratio. Reference edges
    come every 1 / f_ref from ref_start. Up is set by a reference edge, dn by an fb edge, and both
    clear reset_width after both are set; an edge that finds its own output still set is a slip.
    The pump timing skew up_delay - dn_delay moves the reference edges that the detector sees,
    so the zero-charge phase error is that skew with matched currents. Where the fit holds a
    measured charge table, each reset adds the measured less the modelled charge of its pair
    to the filter at once, so the charge a cycle follows the transistors.
    The run starts phase ring cycles into its first division.

    The optional cancellation DAC dac(n) gives the charge (C, positive into vctrl) of reference
    cycle n, delivered as a constant current from dac_start after the reference edge to the
    falling edge half a period later, exact between events as the pump's current is. Hold
    steers it away with the pump. vctrl is recorded at every falling edge, so the window from
    fall n - 1 to fall n holds the pump pulse and the DAC pulse of cycle n.

    In hold the level source drives vctrl and vzero each to fit.level(level) with the time
    constant fit.tau_cal. The pump's current, its measured charge correction and the DAC's
    charge all scale by fit.trim_scale(trim), since the DAC copies the pump's unit.
    """

    def __init__(self, fit, band, vctrl, icp, hold=False, running=True, ref_start=0.0,
                 vzero=None, bias=None, phase=0.0, dac=None, dac_start=DAC_START, level=0,
                 trim=None):
        self.fit = fit
        self.c1, self.c2, self.r1 = fit.c1, fit.c2, fit.r1
        self.ctotal = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.ctotal
        self.period = 1.0 / fit.f_ref
        self.skew = fit.up_delay - fit.dn_delay
        self._bands = [_Band(fit, b) for b in range(BANDS)]

        vzero = vctrl if vzero is None else vzero
        self.q = self.c2 * vctrl + self.c1 * vzero
        self.d = vctrl - vzero
        self.now = 0.0
        self.band = self._check_band(band)
        self.icp = int(icp)
        fit.pump_current(self.icp)
        self.hold = bool(hold)
        self.held_at = fit.level(level)  # V, the level source's target
        self.trim = fit.trim_fit if trim is None else int(trim)
        self.trim_scale = fit.trim_scale(self.trim)
        self.running = bool(running)
        self.bias = (1.0 if running else 0.0) if bias is None else float(bias)
        self.phase = float(phase)  # ring cycles since the division in progress began
        self.cycles = -self.phase  # ring cycles from the start to the division in progress

        self.ref_index = 0
        self.ref_start = float(ref_start)
        self.up = self.dn = False
        self.up_edge = self.dn_edge = None  # s, the edges that set them
        self.reset_at = None

        if dac is not None and not callable(dac):
            raise ModelError(f"dac {dac!r} is not a function of the reference cycle")
        if not (isinstance(dac_start, (int, float)) and 0.0 <= dac_start < self.period / 2):
            raise ModelError(f"dac_start {dac_start} s is not inside the reference's high phase")
        self.dac = dac
        self.dac_start = float(dac_start)
        self.dac_index = 0  # reference cycle of the DAC pulse in progress or next
        self.dac_on = False
        self.dac_current = 0.0  # A
        self.fall_index = max(0, math.ceil((self.now - self.ref_start) / self.period - 0.5))

        self.pairs = []  # (ref edge, fb less ref) of every detector reset
        self.slips = []  # s
        self.fb_edges = []  # s
        self.ref_edges = []  # s
        self.vctrl_at_ref = []  # V, at each reference edge
        self.cycles_at_ref = []  # ring cycles since the start, at each reference edge
        self.dac_charges = []  # C, of every DAC pulse begun
        self.fall_edges = []  # s
        self.vctrl_at_falls = []  # V, at each reference falling edge

    # STATE

    @property
    def vctrl(self):
        return (self.q + self.c1 * self.d) / self.ctotal

    @property
    def vzero(self):
        return self.vctrl - self.d

    def frequency(self):
        return self._bands[self.band](self.vctrl) * self.bias

    def _check_band(self, band):
        band = int(band)
        if not 0 <= band < BANDS:
            raise ModelError(f"band {band} is outside 0 to {BANDS - 1}")
        return band

    def set_controls(self, band=None, icp=None, hold=None, running=None, level=None, trim=None):
        """Changes codes and modes from now on; level is -1, 0 or 1 (fit.level)."""
        if band is not None:
            self.band = self._check_band(band)
        if icp is not None:
            self.fit.pump_current(int(icp))
            self.icp = int(icp)
        if hold is not None:
            self.hold = bool(hold)
        if running is not None:
            if not running:
                self.bias = 0.0
            self.running = bool(running)
        if level is not None:
            self.held_at = self.fit.level(level)
        if trim is not None:
            self.trim_scale = self.fit.trim_scale(trim)
            self.trim = int(trim)

    # CURRENT AND TRAJECTORY

    def _current(self):
        if self.hold:
            return 0.0
        if not (self.up or self.dn):
            return self.dac_current
        unit = self.fit.pump_current(self.icp) * self.trim_scale
        up_scale, dn_scale = self.fit.scales(self.vctrl)
        pump = unit * ((up_scale if self.up else 0.0) - (dn_scale if self.dn else 0.0))
        return pump + self.dac_current

    def _filter(self, span, current):
        """Filter state (q, d) span seconds from now at a constant current."""
        if self.hold:
            level = self.held_at
            decay = math.exp(-span / self.fit.tau_cal)
            vctrl = level + (self.vctrl - level) * decay
            vzero = level + (self.vzero - level) * decay
            return self.c2 * vctrl + self.c1 * vzero, vctrl - vzero
        settled = current * self.tau / self.c2
        return self.q + current * span, settled + (self.d - settled) * math.exp(-span / self.tau)

    def _move(self, span, current):
        """Advances the filter and bias state by span seconds (the phase is integrated apart)."""
        if span <= 0:
            return
        self.q, self.d = self._filter(span, current)
        if self.running:
            tau_bias = self.fit.bias_tau_hold if self.hold else self.fit.bias_tau_open
            self.bias = 1.0 - (1.0 - self.bias) * math.exp(-span / tau_bias)
        else:
            self.bias = 0.0
        self.now += span

    def _integral(self, rate, start, stop):
        width = stop - start
        total = 0
        for x, w in zip(NODES, WEIGHTS):
            total += w * rate(start + width * x)
        return width * total

    def _rate(self, current):
        """The ring's rate (cycles/s) s seconds from now at a constant pump current, while it
        runs: the band's frequency at v(s) times the ring bias share. It is one closure, since
        the cold starts and mode switches spend most of their CPU here."""
        frequency = self._bands[self.band]
        gap = 1.0 - self.bias
        tau_bias = self.fit.bias_tau_hold if self.hold else self.fit.bias_tau_open
        exp = math.exp

        if self.hold:
            level, tau_cal = self.held_at, self.fit.tau_cal
            start = self.vctrl - level
            # Once vctrl stands within a femtovolt of its level the ring's rate is that of the level.
            if abs(start) < 1e-15:
                held = frequency(level)

                def rate(s):
                    return held * (1.0 - gap * exp(-s / tau_bias))
            else:
                def rate(s):
                    v = level + start * exp(-s / tau_cal)
                    return frequency(v) * (1.0 - gap * exp(-s / tau_bias))
        else:
            q0, d0, c1, ctotal, tau = self.q, self.d, self.c1, self.ctotal, self.tau
            settled = current * tau / self.c2

            def rate(s):
                v = (q0 + current * s + c1 * (settled + (d0 - settled) * exp(-s / tau))) / ctotal
                return frequency(v) * (1.0 - gap * exp(-s / tau_bias))
        return rate

    def _crossing(self, span, current, needed):
        """Time after now (s) within span at which the ring gains needed cycles, or None.

        Returns also the cycles gained over the whole span when there is no crossing.
        """
        if not self.running:
            return None, 0.0
        rate = self._rate(current)

        pieces = max(1, math.ceil(span / SUBSTEP))
        width = span / pieces
        gained = 0.0
        for piece in range(pieces):
            start = piece * width
            stop = span if piece == pieces - 1 else start + width
            step = self._integral(rate, start, stop)
            if gained + step >= needed:
                return self._solve(rate, start, stop, needed - gained, step), None
            gained += step
        return None, gained

    def _solve(self, rate, start, stop, needed, whole):
        """Newton's method for the time in [start, stop] at which the integral from start is needed."""
        guess = start + (stop - start) * needed / whole if whole > 0 else stop
        for _ in range(NEWTON_STEPS):
            error = self._integral(rate, start, guess) - needed
            slope = rate(guess)
            if slope <= 0:
                raise ModelError("ring stopped while a division was ending")
            change = error / slope
            guess = min(max(guess - change, start), stop)
            if abs(change) < TIME_TOLERANCE:
                return guess
        raise ModelError("the fb edge time did not converge")

    # EVENTS

    def _next_ref(self):
        return self.ref_start + self.ref_index * self.period + self.skew

    def _next_dac(self):
        edge = self.ref_start + self.dac_index * self.period
        return edge + (self.period / 2 if self.dac_on else self.dac_start)

    def _on_dac(self):
        if self.dac_on:
            self.dac_on = False
            self.dac_current = 0.0
            self.dac_index += 1
            return
        charge = self.dac(self.dac_index)
        if isinstance(charge, (bool, np.bool_)) or not isinstance(charge, (int, float, np.number)):
            raise ModelError(f"dac({self.dac_index}) gave {charge!r}, not a charge")
        charge = float(charge)
        if not math.isfinite(charge):
            raise ModelError(f"dac({self.dac_index}) gave {charge}, not a finite charge")
        charge *= self.trim_scale
        self.dac_charges.append(charge)
        self.dac_on = True
        self.dac_current = charge / (self.period / 2 - self.dac_start)

    def _record_falls(self, stop, current):
        """Records vctrl at the falling edges up to stop (s), reached at a constant current."""
        fall = self.ref_start + (self.fall_index + 0.5) * self.period
        while fall <= stop:
            q, d = self._filter(fall - self.now, current)
            self.fall_edges.append(fall)
            self.vctrl_at_falls.append((q + self.c1 * d) / self.ctotal)
            self.fall_index += 1
            fall = self.ref_start + (self.fall_index + 0.5) * self.period

    def _on_ref(self):
        edge = self.ref_start + self.ref_index * self.period
        self.ref_index += 1
        self.ref_edges.append(edge)
        self.vctrl_at_ref.append(self.vctrl)
        self.cycles_at_ref.append(self.cycles + self.phase)
        if self.up:
            self.slips.append(edge)
        else:
            self.up = True
            self.up_edge = edge
            self._arm_reset()

    def _on_fb(self):
        self.fb_edges.append(self.now)
        if self.dn:
            self.slips.append(self.now)
        else:
            self.dn = True
            self.dn_edge = self.now
            self._arm_reset()

    def _arm_reset(self):
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = self.now + self.fit.reset_width

    def _on_reset(self):
        error = self.dn_edge - self.up_edge
        self.pairs.append((self.up_edge, error))
        self.up = self.dn = False
        self.reset_at = None
        if not self.hold:
            extra = self.fit.charge_correction(error, self.icp, self.vctrl) * self.trim_scale
            self.q += extra
            self.d += extra / self.c2

    def next_fb_edge(self, ratio, limit=math.inf):
        """Runs the loop to the next fb edge of a division by ratio and returns its time (s).

        Returns None at limit when no fb edge comes before it (for example with the ring off).
        The division in progress keeps its count across calls, so the ratio may change mid-way.
        """
        if ratio <= 0:
            raise ModelError(f"ratio {ratio} is not positive")
        for _ in range(1_000_000):
            events = [(self._next_ref(), "ref"), (limit, "limit")]
            if self.reset_at is not None:
                events.append((self.reset_at, "reset"))
            if self.dac is not None:
                events.append((self._next_dac(), "dac"))
            when, kind = min(events)
            if when == math.inf:
                raise ModelError("no event ahead: the ring is off and no limit was given")
            span = max(when - self.now, 0.0)
            current = self._current()
            offset, gained = self._crossing(span, current, ratio - self.phase)
            self._record_falls(self.now + (span if offset is None else offset), current)
            if offset is not None:
                self._move(offset, current)
                self.cycles += ratio
                self.phase = 0.0
                self._on_fb()
                return self.now
            self._move(span, current)
            self.phase += gained
            if kind == "ref":
                self._on_ref()
            elif kind == "reset":
                self._on_reset()
            elif kind == "dac":
                self._on_dac()
            else:
                return None
        raise ModelError("a million events without an fb edge")

    def run_ratios(self, ratios):
        """Divides by each ratio in turn and returns the fb edge times."""
        return np.array([self.next_fb_edge(ratio) for ratio in ratios])

    def phase_errors(self):
        """Reference edge and phase error (fb less ref, s) of every detector reset so far."""
        if not self.pairs:
            return np.empty(0), np.empty(0)
        table = np.array(self.pairs)
        return table[:, 0], table[:, 1]
