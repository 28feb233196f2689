import dataclasses
import math
from typing import NamedTuple

import numpy as np

from model.events import LoopModel, ModelError
from model.loop import LoopError, SampledLoop

LEAD = 1e-9  # s, model time before the first edge of the run
ALIGN_STEPS = 12
ALIGN_TOLERANCE = 1e-16  # s
SPAN = 400e-9  # s, the longest stretch of the run that the agreement covers

# FIT OF THE MODEL TO A RUN
FIT_STEPS = 30  # Gauss-Newton steps
HALVINGS = 8  # of a step that would raise the residual or leave the limits
OFFSET_LIMIT = 0.02  # share of the frequency; a larger offset is no small static error
SCALE_LIMITS = (0.2, 5.0)  # of the model's pump gain, R1 and C2


class Loop(NamedTuple):
    """The model's loop as fitted to a run: the ring's static frequency offset (share of its
    frequency), and the pump's charge a cycle, R1 and C2, each over the model's own."""
    offset: float = 0.0
    gain: float = 1.0
    r1: float = 1.0
    c2: float = 1.0


PROBES = Loop(1e-5, 1e-3, 1e-3, 1e-3)  # for the slope of e_k against each
DONE = Loop(1e-8, 1e-5, 1e-5, 1e-5)
SHAPE = ("offset", "gain", "r1", "c2")  # what the bandwidth term fits


class AgreementError(ValueError):
    pass


def ratios(base, bits, count, latency=1):
    """Ratio of divisions 0 to count - 1, division k running from fb edge k to k + 1.

    bits[i] is the mod bit launched by fb edge i; it stretches division i + latency. Divisions
    before the first launched bit divide by base, as the modulator holds mod low in reset.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise AgreementError("mod bits must be a sequence of 0 and 1")
    if latency < 0 or count < 1:
        raise AgreementError("latency must not be negative and count must be positive")
    padded = np.concatenate((np.zeros(latency, dtype=int), bits.astype(int)))
    if padded.size < count:
        raise AgreementError(f"{bits.size} mod bits do not cover {count} divisions")
    return base + padded[:count]


def replay(fit, band, vctrl, icp, division_ratios, start_error, ref_first, bias=None, dac=None):
    """Event model from the same start as a recorded run, division by division.

    The first fb edge comes start_error after the first reference edge (ref_first, in the run's
    own time), with the control at vctrl and the filter at rest, and division k of
    division_ratios runs from fb edge k to k + 1. The model starts LEAD before the earlier of
    the two edges, partway through a division that it sets so that its first fb edge lands on
    time. bias is the ring's share of its settled frequency there (1 by default), which then
    settles with the fit's bias_tau_open. dac(n), where given, is the cancellation DAC's charge
    in reference cycle n counted from the run's first reference edge. Returns the model and its
    pairs (reference edge in the run's time, e_k).
    """
    division_ratios = np.asarray(division_ratios, dtype=float)
    if division_ratios.ndim != 1 or division_ratios.size < 2 or np.any(division_ratios <= 0):
        raise AgreementError("division ratios must be two or more positive numbers")
    if not math.isfinite(start_error) or abs(start_error) >= 0.5 / fit.f_ref:
        raise AgreementError(f"start error {start_error!r} s is not inside half a period")
    fb_first = LEAD + max(start_error, 0.0)
    ref_start = LEAD + max(-start_error, 0.0)
    # the division that ends at the first fb edge is only a count of cycles to that edge
    first_ratio = float(np.max(division_ratios))

    def start(phase):
        return LoopModel(fit, band, vctrl, icp, ref_start=ref_start, phase=phase, bias=bias,
                         dac=dac)

    rate = fit.frequency(band, vctrl) * (1.0 if bias is None else bias)
    phase = first_ratio - rate * fb_first
    for _ in range(ALIGN_STEPS):
        if not 0 <= phase < first_ratio:
            raise AgreementError("the first fb edge cannot be placed inside one division")
        model = start(phase)
        edge = model.next_fb_edge(first_ratio)
        miss = edge - fb_first
        if abs(miss) < ALIGN_TOLERANCE:
            break
        phase += model.frequency() * miss
    else:
        raise AgreementError("the first fb edge of the model did not land on the run's")
    for ratio in division_ratios:
        model.next_fb_edge(ratio)
    t, error = model.phase_errors()
    return model, t - ref_start + ref_first, error


def _on_grid(name, t, error, ref_first, period, count):
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or t.size == 0:
        raise AgreementError(f"{name}: t and e_k must be one record of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise AgreementError(f"{name}: a value is not finite")
    index = np.rint((t - ref_first) / period).astype(int)
    if np.any(np.abs(t - ref_first - index * period) > 0.25 * period):
        raise AgreementError(f"{name}: a pair is off the reference grid")
    if np.any(np.diff(index) <= 0):
        raise AgreementError(f"{name}: pairs are not one a reference edge")
    table = np.full(count, np.nan)
    inside = (index >= 0) & (index < count)
    table[index[inside]] = error[inside]
    if np.any(np.isnan(table)):
        missing = int(np.flatnonzero(np.isnan(table))[0])
        raise AgreementError(f"{name}: no pair at reference edge {missing} of the first {count}")
    return table


def step_length(t, step, share, period):
    """Length (s) of a step response from its first pair: to one period past the last pair at
    which |step| reaches share of its peak, in whole periods. The response must end below that
    share, and its pairs must fall one a period."""
    t = np.asarray(t, dtype=float)
    step = np.asarray(step, dtype=float)
    if t.ndim != 1 or t.shape != step.shape or t.size < 2:
        raise AgreementError("the step response must be two or more pairs of t and e_k")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(step))):
        raise AgreementError("the step response holds a value that is not finite")
    if not (0 < share < 1 and period > 0):
        raise AgreementError(f"share {share!r} or period {period!r} is unusable")
    if np.any(np.abs(np.diff(t) - period) > 0.25 * period):
        raise AgreementError("the step response's pairs are not one a period")
    magnitude = np.abs(step)
    peak = float(np.max(magnitude))
    if peak <= 0:
        raise AgreementError("the step response is zero")
    above = np.flatnonzero(magnitude >= share * peak)
    if above[-1] == step.size - 1:
        raise AgreementError(f"the step response is still {magnitude[-1] / peak:.1%} of its peak "
                             f"at its last pair, {(t[-1] - t[0]) * 1e9:.0f} ns in")
    return float((above[-1] + 1) * period)


def agreement(run, model, free, ref_first, period, span=SPAN):
    """Model error (percent): rms of the run's e_k less the model's over the first span, over
    the rms of the step response alone, the model's e_k with the start error less its e_k
    from the same divisions without it. Each argument is a pair (t, e_k)."""
    if not (period > 0 and span >= period):
        raise AgreementError("span must hold at least one period")
    count = int(math.floor(span / period + 1e-9))
    measured = _on_grid("run", *run, ref_first, period, count)
    modelled = _on_grid("model", *model, ref_first, period, count)
    unstepped = _on_grid("model without the start error", *free, ref_first, period, count)
    step = modelled - unstepped
    denominator = math.sqrt(float(np.mean(step ** 2)))
    if denominator <= 0:
        raise AgreementError("the model's step response is zero")
    return 100.0 * math.sqrt(float(np.mean((measured - modelled) ** 2))) / denominator


# COMPARISON

class Comparison(NamedTuple):
    percent: float  # the worse of the two terms
    rms_percent: float
    bandwidth_percent: float
    offset: float  # share of the frequency fitted to the run
    gain: float  # pump gain of the loop fitted to the run, over the model's
    run_bandwidth: float  # Hz, of the loop fitted to the run
    model_bandwidth: float  # Hz
    model: tuple  # (t, e_k) of the model with the start error
    free: tuple  # (t, e_k) of the model from the same divisions without it
    loop: Loop = Loop()  # the loop fitted to the run, with its own offset


def with_offset(fit, share, gain=1.0):
    """The fit with every band's frequency raised by share and the pump's charge a cycle,
    table and all, scaled by gain."""
    charge = None if fit.charge is None else fit.charge * gain
    return dataclasses.replace(fit, band_hz=fit.band_hz * (1 + share), i_unit=fit.i_unit * gain,
                               charge=charge)


def fitted_loop(fit, loop):
    """The fit with the offset, pump gain, R1 and C2 of a Loop."""
    return dataclasses.replace(with_offset(fit, loop.offset, loop.gain), r1=fit.r1 * loop.r1,
                               c2=fit.c2 * loop.c2)


def loop_bandwidth(fit, band, vctrl, icp, f_out):
    """Bandwidth (Hz) of the sampled loop of a fit at one band, control voltage and code."""
    delay = fit.divider_delay + (fit.up_delay + fit.dn_delay) / 2
    try:
        return SampledLoop(gain=fit.charge_gain(icp, vctrl), kvco=fit.kvco(band, vctrl),
                           f_out=f_out, r1=fit.r1, c1=fit.c1, c2=fit.c2, delay=delay,
                           f_ref=fit.f_ref).bandwidth()
    except LoopError as error:
        raise AgreementError(f"loop: {error}") from error


def _outside(loop):
    if abs(loop.offset) > OFFSET_LIMIT:
        return (f"the fitted frequency offset {100 * loop.offset:+.3f} % is beyond "
                f"{100 * OFFSET_LIMIT:.0f} %")
    for name in ("gain", "r1", "c2"):
        value = getattr(loop, name)
        if not SCALE_LIMITS[0] <= value <= SCALE_LIMITS[1]:
            return (f"the fitted {name} {value:.3f} of the model's is outside {SCALE_LIMITS[0]} "
                    f"to {SCALE_LIMITS[1]}")
    return None


def fitted_run(measured, model_of, free=("offset",), steps=FIT_STEPS):
    """The Loop, with the fields named in free fitted and the others at the model's own, whose
    e_k comes nearest measured in the least-squares sense. model_of(loop) gives the model's e_k
    on the same grid as measured. Gauss-Newton steps are halved where they would raise the
    residual or leave the limits."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or not np.all(np.isfinite(measured)):
        raise AgreementError("the run's e_k must be two or more finite values")
    if not free or len(set(free)) != len(free) or not set(free) <= set(Loop._fields):
        raise AgreementError(f"free must name fields of {Loop._fields} once each, not {free!r}")
    free = list(free)

    def residual(loop):
        modelled = np.asarray(model_of(loop), dtype=float)
        if modelled.shape != measured.shape or not np.all(np.isfinite(modelled)):
            raise AgreementError("the model's e_k is not one finite value a point of the run's")
        return measured - modelled

    def moved(loop, change):
        return loop._replace(**{name: getattr(loop, name) + step
                                for name, step in zip(free, change)})

    loop = Loop()
    miss = residual(loop)
    for _ in range(steps):
        columns = []
        for name in free:
            probe = getattr(PROBES, name)
            columns.append((miss - residual(moved(loop, [probe if other == name else 0.0
                                                         for other in free]))) / probe)
        slopes = np.column_stack(columns)
        if np.linalg.matrix_rank(slopes) < len(free):
            raise AgreementError(f"the model's e_k does not move with each of {', '.join(free)}")
        change, *_ = np.linalg.lstsq(slopes, miss, rcond=None)
        for _ in range(HALVINGS):
            trial = moved(loop, change)
            reason = _outside(trial)
            if reason is None:
                trial_miss = residual(trial)
                if np.dot(trial_miss, trial_miss) <= np.dot(miss, miss):
                    break
            change = change / 2
        else:
            if reason is not None:
                raise AgreementError(reason)
            # no step along the slope lowers the residual, so this is its least
            return Loop(*map(float, loop))
        loop, miss = trial, trial_miss
        if all(abs(step) < getattr(DONE, name) for name, step in zip(free, change)):
            return Loop(*map(float, loop))
    raise AgreementError("the fit of the model to the run did not converge")


def compare(fit, band, vctrl, icp, base, bits, start_error, run_t, run_error, latency=1,
            span=SPAN, bias=None, dac=None):
    """Replays a recorded run with and without its start error and returns a Comparison.

    A static frequency offset of the ring is fitted first, the one that brings the model's e_k
    nearest the run's over span, and the rms term (agreement) is taken on it. For the bandwidth
    term the offset, pump gain, R1 and C2 are fitted to the run together, and the model's own
    sampled-loop bandwidth is compared with that of the fitted loop, in percent of the fitted
    one. bias and dac are as in replay."""
    run_t = np.asarray(run_t, dtype=float)
    run_error = np.asarray(run_error, dtype=float)
    if run_t.size == 0:
        raise AgreementError("the run has no pairs")
    period = 1.0 / fit.f_ref
    count = int(math.ceil(span / period)) + 4
    grid_count = int(math.floor(span / period + 1e-9))
    division_ratios = ratios(base, bits, count, latency)
    ref_first = float(run_t[0])
    measured = _on_grid("run", run_t, run_error, ref_first, period, grid_count)

    def model_of(loop, error):
        try:
            _, t, e = replay(fitted_loop(fit, loop), band, vctrl, icp, division_ratios, error,
                             ref_first, bias, dac)
        except ModelError as failure:
            raise AgreementError(f"model: {failure}") from failure
        return t, e

    def stepped(loop):
        return _on_grid("model", *model_of(loop, start_error), ref_first, period, grid_count)

    share = fitted_run(measured, stepped).offset
    model = model_of(Loop(offset=share), start_error)
    free = model_of(Loop(offset=share), 0.0)
    rms_percent = agreement((run_t, run_error), model, free, ref_first, period, span)

    loop = fitted_run(measured, stepped, SHAPE)
    f_out = fit.frequency(band, vctrl) * (1 + share)
    model_bandwidth = loop_bandwidth(fit, band, vctrl, icp, f_out)
    run_bandwidth = loop_bandwidth(fitted_loop(fit, loop._replace(offset=0.0)), band, vctrl, icp,
                                   f_out)
    bandwidth_percent = 100.0 * abs(model_bandwidth / run_bandwidth - 1)
    return Comparison(max(rms_percent, bandwidth_percent), rms_percent, bandwidth_percent, share,
                      loop.gain, run_bandwidth, model_bandwidth, model, free, loop)
