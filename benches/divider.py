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
MULTIPLIERS = [1.0 + 0.2 * step for step in range(6)]
SEGMENT_CYCLES = 205  # ten whole divisions of the sequence in every segment
SETTLE_CYCLES = 60
# Steps per period at the top of the sweep, 50 at the ring's own frequency.
STEPS_PER_CYCLE = 25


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


def source_phase(frequencies):
    """Phase of the stepped-frequency source as PWL points, with the segment boundaries.

    The phase ramps at constant slope within a segment, so the source sets a breakpoint only at
    each step of frequency rather than at every edge.
    """
    points, segments = ["0 0"], []
    time, phase = 0.0, 0.0
    for number, frequency in enumerate(frequencies):
        cycles = SEGMENT_CYCLES + (SETTLE_CYCLES if number == 0 else 0)
        skip = SETTLE_CYCLES / frequency if number == 0 else 0.0
        end = time + cycles / frequency
        segments.append((time + skip, end, frequency))
        time, phase = end, phase + 2 * np.pi * cycles
        points.append(f"{time:.9e} {phase:.9e}")
    return points, segments, time


def divider_sources(frequencies):
    """The source file that divider.sp includes, and the segments of constant frequency."""
    points, segments, stop = source_phase(frequencies)
    step = 1.0 / max(frequencies) / STEPS_PER_CYCLE
    text = f"Vphase phase 0 PWL({' '.join(points)})\n.param step={step:.3e} stop={stop:.6e}\n"
    return text, segments


# RUNS

def ring_frequency(corner):
    corner.write_includes(corner.folder)
    result = ngspice.run(RING_DECK, corner.folder, "ring")
    data = result.raw()
    edges = crossings(data["time"], data["v(ring)"], corner.vdd / 2)
    edges = edges[edges > 1.0e-9]
    if edges.size < 6:
        raise ngspice.SimulationError(f"ring gave {edges.size} rising edges after 1 ns")
    cycles = min(edges.size - 1, 10)
    frequency = cycles / (edges[-1] - edges[-1 - cycles])
    return frequency, result.cpu_seconds


def divider_sweep(corner, frequencies):
    text, segments = divider_sources(frequencies)
    corner.write_includes(corner.folder)
    Path(corner.folder, SOURCES).write_text(text)
    result = ngspice.run(DIVIDER_DECK, corner.folder, "divider")
    data = result.raw()
    time, level = data["time"], corner.vdd / 2
    inputs = crossings(time, data["v(in)"], level)
    outputs = crossings(time, data["v(out)"], level)
    outputs = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])]
    ratios = division_ratios(inputs, outputs)

    # values presented after edge k, read just before edge k + 1
    def presented(name):
        return (np.interp(outputs[1:] - 5e-12, time, data[name]) > level).astype(int)
    nsel = presented("v(nsel0)") + 2 * presented("v(nsel1)") + 4 * presented("v(nsel2)")
    mod = presented("v(mod)")
    expected = expected_ratios(nsel, mod)
    return segment_results(segments, outputs, ratios, expected, nsel, mod), result.cpu_seconds


def main():
    corner = ngspice.Corner()
    fastest, ring_cpu = ring_frequency(corner)
    print(f"{corner.name}: ring fastest {fastest / 1e9:.3f} GHz (band 0, vctrl at vdd), {ring_cpu:.0f} s CPU",
          file=sys.stderr)
    frequencies = [fastest * multiplier for multiplier in MULTIPLIERS]
    results, sweep_cpu = divider_sweep(corner, frequencies)
    for row in results:
        print(f"  {row['frequency'] / 1e9:6.3f} GHz: {row['divisions']} divisions, {row['errors']} miscounted, "
              f"ratios {row['ratios']}, {'all' if row['covered'] else 'not all'} nsel and mod seen",
              file=sys.stderr)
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
