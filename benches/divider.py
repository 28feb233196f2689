import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from measure import MeasurementError, crossings, vector  # noqa: E402

BASE_RATIO = 14
NSEL_VALUES = range(5)
# The ten states of divider.sp's sequence, clocked by out: nsel steps every second division,
# mod toggles every division.
SEQUENCE = [(nsel, mod) for nsel in NSEL_VALUES for mod in (0, 1)]
# Coarse steps of 20 % of the ring's fastest frequency up to twice it, then steps of 5 % between
# the last coarse step counted right and the first that was not.
COARSE_STEP = 0.2
FINE_STEP = 0.05
MULTIPLIERS = [1.0 + COARSE_STEP * step for step in range(6)]
# The division in progress at a segment's start ends within 19 input cycles and the next ten
# divisions take one pass of the sequence, 165 cycles; two more cover the output's delay.
SEGMENT_CYCLES = 186
SETTLE_CYCLES = 20  # pd falls at 0.2 ns and the first division, counted right, starts within six cycles
# Steps per input period of each segment. The sweep in one transient gave its top segment 25, and
# 20 read the same margin at all five corners (80, 40, 100, 20 and 100 %).
STEPS_PER_CYCLE = 20
RING_SETTLE = 1.0e-9  # s before the ring's edges are counted
RING_CYCLES = 10


# MEASUREMENT

def division_ratios(input_edges, output_edges):
    """Input periods between successive output edges, read from the interpolated input phase.

    The phase is used rather than a count of edges between output edges so that an output edge
    landing close to an input edge does not move an edge from one division to the next.
    """
    inputs = vector("input edges", input_edges)
    outputs = vector("output edges", output_edges)
    if inputs.size < 2 or outputs.size < 2:
        raise MeasurementError("fewer than two input or output edges")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise MeasurementError("edges are not in order")
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise MeasurementError("output edges outside the input record")
    phase = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float))
    return np.diff(phase)


def expected_ratios(nsel, mod, latency=1):
    """Ratio of every division from the nsel and mod values presented after its starting edge.

    nsel[k] and mod[k] are the values presented after output edge k. Division k runs from edge k
    to edge k + 1 and divides by 14 + nsel[k] + mod[k - latency]; divisions without a mod value
    that old are returned as NaN.
    """
    nsel = np.asarray(nsel, dtype=float)
    mod = np.asarray(mod, dtype=float)
    if nsel.shape != mod.shape or nsel.ndim != 1:
        raise MeasurementError("nsel and mod differ in length")
    if not np.all(np.isin(nsel, list(NSEL_VALUES))) or not np.all(np.isin(mod, (0, 1))):
        raise MeasurementError("nsel or mod outside its range")
    expected = np.full(nsel.size, np.nan)
    expected[latency:] = BASE_RATIO + nsel[latency:] + mod[: nsel.size - latency]
    return expected


def miscounts(measured, expected):
    """Divisions whose measured ratio is not exactly the expected whole number."""
    measured = vector("measured ratios", measured)
    expected = np.asarray(expected, dtype=float)
    if measured.shape != expected.shape:
        raise MeasurementError("measured and expected ratios differ in length")
    checked = np.isfinite(expected)
    wrong = np.abs(measured - expected) > 0.25
    return int(np.count_nonzero(wrong & checked))


def highest_correct(frequencies, errors, covered):
    """Highest frequency below which every segment counted every ratio right; None if the lowest fails."""
    frequencies = vector("frequencies", frequencies)
    errors = np.asarray(errors)
    covered = np.asarray(covered, dtype=bool)
    if not (frequencies.size == errors.size == covered.size) or frequencies.size == 0:
        raise MeasurementError("frequencies, errors and coverage differ in length")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasurementError("a frequency appears twice")
    best = None
    for index in np.argsort(frequencies):
        if errors[index] != 0 or not covered[index]:
            break
        best = float(frequencies[index])
    return best


def fine_frequencies(fastest, results):
    """Frequencies of the fine steps between the last coarse step counted right and the first
    that was not; none when every coarse step counted right or the lowest did not."""
    if not np.isfinite(fastest) or fastest <= 0:
        raise MeasurementError(f"{fastest} is not a frequency")
    if not results:
        raise MeasurementError("no coarse step was run")
    rows = sorted(results, key=lambda row: row["frequency"])
    frequencies = [row["frequency"] for row in rows]
    if np.unique(frequencies).size != len(frequencies):
        raise MeasurementError("a frequency appears twice")
    failing = [index for index, row in enumerate(rows) if row["errors"] or not row["covered"]]
    if not failing or failing[0] == 0:
        return []
    good, bad = frequencies[failing[0] - 1], frequencies[failing[0]]
    steps = (bad - good) / (FINE_STEP * fastest)
    if abs(steps - round(steps)) > 1e-6 or round(steps) < 1:
        raise MeasurementError(f"{good / 1e9:.3f} and {bad / 1e9:.3f} GHz are not whole fine steps apart")
    return [good + FINE_STEP * fastest * step for step in range(1, round(steps))]


def segment_results(segments, output_edges, ratios, expected, nsel, mod):
    """Miscounts and coverage for every segment of constant input frequency.

    segments holds (start, end, frequency). Only divisions lying wholly inside a segment count
    for it. A segment is covered when its checked divisions hold every nsel with both mod values
    of the division before.
    """
    outputs = vector("output edges", output_edges)
    if not (ratios.size == expected.size == outputs.size - 1 == len(nsel) == len(mod)):
        raise MeasurementError("division records differ in length")
    results = []
    for start, end, frequency in segments:
        inside = (outputs[:-1] >= start) & (outputs[1:] <= end) & np.isfinite(expected)
        index = np.nonzero(inside)[0]
        combinations = {(int(nsel[k]), int(mod[k - 1])) for k in index}
        results.append({"frequency": frequency, "divisions": int(index.size),
                        "errors": miscounts(ratios[index], expected[index]),
                        "covered": combinations >= set(SEQUENCE),
                        "ratios": sorted({int(round(r)) for r in ratios[index]})})
    return results


# DECKS

HERE = Path(__file__).resolve().parent
RING_DECK = HERE / "divider_ring.sp"
DIVIDER_DECK = HERE / "divider.sp"
SOURCES = "divider_sources.sp"


def segment_sources(frequency):
    """The source file that divider.sp includes for one segment of constant frequency, and the
    segment as (start, end, frequency): SETTLE_CYCLES, then SEGMENT_CYCLES that are counted.

    The phase ramps at constant slope, so the source sets no breakpoint at its edges."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"{frequency} is not a frequency")
    cycles = SETTLE_CYCLES + SEGMENT_CYCLES
    stop = cycles / frequency
    step = 1.0 / frequency / STEPS_PER_CYCLE
    text = (f"Vphase phase 0 PWL(0 0 {stop:.9e} {2 * np.pi * cycles:.9e})\n"
            f".param step={step:.3e} stop={stop:.6e}\n")
    return text, (SETTLE_CYCLES / frequency, stop, frequency)


# RUNS

def ring_frequency(corner):
    corner.write_includes(corner.folder)
    result = ngspice.run(RING_DECK, corner.folder, "ring")
    data = result.raw()
    edges = crossings(data["time"], data["v(ring)"], corner.vdd / 2)
    edges = edges[edges > RING_SETTLE]
    if edges.size < 6:
        raise ngspice.SimulationError(f"ring gave {edges.size} rising edges after {RING_SETTLE * 1e9:.1f} ns")
    cycles = min(edges.size - 1, RING_CYCLES)
    frequency = cycles / (edges[-1] - edges[-1 - cycles])
    return frequency, result.cpu_seconds


def count_segment(corner, folder, frequency):
    """Miscounts and coverage of one segment of constant input frequency, and its CPU seconds."""
    text, segment = segment_sources(frequency)
    corner.write_includes(folder)
    Path(folder, SOURCES).write_text(text)
    result = ngspice.run(DIVIDER_DECK, folder, "divider")
    data = result.raw()
    time, level = data["time"], corner.vdd / 2
    inputs = crossings(time, data["v(in)"], level)
    outputs = crossings(time, data["v(out)"], level)
    if inputs.size < 2:
        raise MeasurementError(f"{folder}: the source gave {inputs.size} rising edges")
    outputs = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])]
    ratios = division_ratios(inputs, outputs)

    # values presented after edge k, read just before edge k + 1
    def presented(name):
        return (np.interp(outputs[1:] - 5e-12, time, data[name]) > level).astype(int)
    nsel = presented("v(nsel0)") + 2 * presented("v(nsel1)") + 4 * presented("v(nsel2)")
    mod = presented("v(mod)")
    expected = expected_ratios(nsel, mod)
    return segment_results([segment], outputs, ratios, expected, nsel, mod)[0], result.cpu_seconds


def divider_sweep(corner, frequencies, name="segment"):
    """Every segment from the lowest frequency up, each in its own transient at its own step,
    until one miscounts or misses a ratio; the segments above that one cannot move the margin
    and are not run."""
    results, cpu = [], 0.0
    for index, frequency in enumerate(sorted(frequencies)):
        row, spent = count_segment(corner, Path(corner.folder) / f"{name}_{index}", frequency)
        results.append(row)
        cpu += spent
        if row["errors"] or not row["covered"]:
            break
    return results, cpu


def coarse_frequencies(fastest):
    return [fastest * multiplier for multiplier in MULTIPLIERS]


def stepped_sweep(corner, fastest):
    """The coarse sweep, then the fine steps above its last step counted right; the rows come
    back in order of frequency."""
    coarse, cpu = divider_sweep(corner, coarse_frequencies(fastest))
    fine, fine_cpu = divider_sweep(corner, fine_frequencies(fastest, coarse), "fine")
    return sorted(coarse + fine, key=lambda row: row["frequency"]), cpu + fine_cpu


def main():
    corner = ngspice.Corner()
    fastest, ring_cpu = ring_frequency(corner)
    print(f"{corner.name}: ring fastest {fastest / 1e9:.3f} GHz (band 0, vctrl at vdd), {ring_cpu:.0f} s CPU",
          file=sys.stderr)
    frequencies = coarse_frequencies(fastest)
    results, sweep_cpu = stepped_sweep(corner, fastest)
    for row in results:
        print(f"  {row['frequency'] / 1e9:6.3f} GHz: {row['divisions']} divisions, {row['errors']} miscounted, "
              f"ratios {row['ratios']}, {'all' if row['covered'] else 'not all'} nsel and mod seen",
              file=sys.stderr)
    top = max(row["frequency"] for row in results)
    for frequency in sorted(frequencies):
        if frequency > top:
            print(f"  {frequency / 1e9:6.3f} GHz: not run, above the first miscount", file=sys.stderr)
    print(f"  sweep {sweep_cpu:.0f} s CPU", file=sys.stderr)
    best = highest_correct([r["frequency"] for r in results], [r["errors"] for r in results],
                           [r["covered"] for r in results])
    if best is None:
        raise ngspice.SimulationError("the divider miscounts at the ring's own fastest frequency")
    if best == max(frequencies):
        print("  no miscount in the sweep, so the margin is a lower bound", file=sys.stderr)
    ngspice.figure("margin_pct", 100.0 * (best / fastest - 1.0))


if __name__ == "__main__":
    main()
