import math

import numpy as np

from model.events import LoopModel, ModelError

LEAD = 1e-9  # s, model time before the first edge of the run
ALIGN_STEPS = 12
ALIGN_TOLERANCE = 1e-16  # s
SPAN = 400e-9  # s, the stretch of the run that the agreement covers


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


def replay(fit, band, vctrl, icp, division_ratios, start_error, ref_first, bias=None):
    """Event model from the same start as a recorded run, division by division.

    The first fb edge comes start_error after the first reference edge (ref_first, in the run's
    own time), with the control at vctrl and the filter at rest, and division k of
    division_ratios runs from fb edge k to k + 1. The model starts LEAD before the earlier of
    the two edges, partway through a division that it sets so that its first fb edge lands on
    time. bias is the ring's share of its settled frequency there (1 by default), which then
    settles with the fit's bias_tau_open. Returns the model and its pairs (reference edge in the
    run's time, e_k).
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
        return LoopModel(fit, band, vctrl, icp, ref_start=ref_start, phase=phase, bias=bias)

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


def compare(fit, band, vctrl, icp, base, bits, start_error, run_t, run_error, latency=1,
            span=SPAN, bias=None):
    """Replays a recorded run with and without its start error and returns the model error
    (percent) with both model records. bias is as in replay."""
    run_t = np.asarray(run_t, dtype=float)
    if run_t.size == 0:
        raise AgreementError("the run has no pairs")
    period = 1.0 / fit.f_ref
    count = int(math.ceil(span / period)) + 4
    division_ratios = ratios(base, bits, count, latency)
    ref_first = float(run_t[0])
    try:
        _, model_t, model_error = replay(fit, band, vctrl, icp, division_ratios, start_error,
                                         ref_first, bias)
        _, free_t, free_error = replay(fit, band, vctrl, icp, division_ratios, 0.0, ref_first,
                                       bias)
    except ModelError as error:
        raise AgreementError(f"model: {error}") from error
    percent = agreement((run_t, run_error), (model_t, model_error), (free_t, free_error),
                        ref_first, period, span)
    return percent, (model_t, model_error), (free_t, free_error)
