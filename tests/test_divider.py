import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
from divider import MeasurementError  # noqa: E402

PERIOD = 150e-12


def divided_edges(nsel, mod, latency=1, delay=0.98 * PERIOD, first=3):
    """Input and output edges of an ideal divider that reads mod with the given latency."""
    ratios = [divider.BASE_RATIO + nsel[k] + (mod[k - latency] if k >= latency else 0)
              for k in range(len(nsel))]
    indices = np.concatenate(([first], first + np.cumsum(ratios)))
    inputs = PERIOD * np.arange(indices[-1] + 4)
    return inputs, inputs[indices] + delay, np.array(ratios)


def pattern(count):
    """The bench's sequence: nsel steps every second division, mod toggles every division."""
    states = [divider.SEQUENCE[k % len(divider.SEQUENCE)] for k in range(count)]
    return np.array([s[0] for s in states]), np.array([s[1] for s in states])


def test_edges_of_a_sampled_square_wave():
    index = np.arange(1001)
    voltage = np.where((index // 100) % 2 == 1, 0.7, 0.0)
    edges = divider.crossings(index * 1e-12, voltage, 0.35)
    assert edges == pytest.approx([99.5e-12, 299.5e-12, 499.5e-12, 699.5e-12, 899.5e-12], abs=1e-16)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.2, 0.6, 0.0])
    assert divider.crossings(time, voltage, 0.35) == pytest.approx([1.375])


def test_ratios_of_a_short_hand_made_record():
    inputs = np.arange(0.0, 40.0)
    outputs = np.array([2.3, 16.3, 31.3])
    assert divider.division_ratios(inputs, outputs) == pytest.approx([14.0, 15.0])
    expected = divider.expected_ratios([0, 0], [1, 0])
    assert np.isnan(expected[0]) and expected[1] == 15
    assert divider.miscounts(divider.division_ratios(inputs, outputs), expected) == 0


def test_correct_sequence_gives_no_error():
    nsel, mod = pattern(40)
    inputs, outputs, ratios = divided_edges(nsel, mod)
    measured = divider.division_ratios(inputs, outputs)
    assert measured == pytest.approx(ratios, abs=1e-9)
    assert divider.miscounts(measured, divider.expected_ratios(nsel, mod)) == 0
    assert set(np.round(measured).astype(int)) == set(range(14, 20))


def test_one_missing_input_edge_is_one_error():
    nsel, mod = pattern(40)
    inputs, outputs, _ = divided_edges(nsel, mod)
    middle = int(np.searchsorted(inputs, (outputs[7] + outputs[8]) / 2))
    measured = divider.division_ratios(np.delete(inputs, middle), outputs)
    assert divider.miscounts(measured, divider.expected_ratios(nsel, mod)) == 1
    assert measured[7] == pytest.approx(divider.expected_ratios(nsel, mod)[7] - 1, abs=1e-9)


def test_swapped_divisions_are_two_errors():
    nsel, mod = pattern(40)
    inputs, _, ratios = divided_edges(nsel, mod)
    ratios = ratios.copy()
    assert ratios[11] != ratios[12]
    ratios[[11, 12]] = ratios[[12, 11]]
    outputs = inputs[np.concatenate(([3], 3 + np.cumsum(ratios)))] + 0.98 * PERIOD
    measured = divider.division_ratios(inputs, outputs)
    assert divider.miscounts(measured, divider.expected_ratios(nsel, mod)) == 2


@pytest.mark.parametrize("latency", [0, 2])
def test_latency_off_by_one_division_is_caught(latency):
    nsel, mod = pattern(40)
    inputs, outputs, _ = divided_edges(nsel, mod, latency=latency)
    measured = divider.division_ratios(inputs, outputs)
    errors = divider.miscounts(measured, divider.expected_ratios(nsel, mod))
    # mod toggles every division, so every checked division is one off
    checked = np.arange(max(1, latency), 40)
    assert errors == checked.size
    assert divider.miscounts(measured, divider.expected_ratios(nsel, mod, latency=latency)) == 0


def test_output_edge_next_to_an_input_edge_still_counts():
    nsel, mod = pattern(20)
    inputs, outputs, ratios = divided_edges(nsel, mod, delay=1e-16)
    wobble = np.where(np.arange(outputs.size) % 2 == 0, 2e-15, -2e-15)
    measured = divider.division_ratios(inputs, outputs + wobble)
    assert divider.miscounts(measured, divider.expected_ratios(nsel, mod)) == 0


def test_highest_correct_in_both_orders():
    frequencies = [6e9, 6.6e9, 7.2e9, 7.8e9]
    errors = [0, 0, 3, 0]
    covered = [True] * 4
    assert divider.highest_correct(frequencies, errors, covered) == 6.6e9
    assert divider.highest_correct(frequencies[::-1], errors[::-1], covered) == 6.6e9
    assert divider.highest_correct([6e9, 7e9], [0, 0], [True, True]) == 7e9
    assert divider.highest_correct([7e9, 6e9], [0, 0], [True, True]) == 7e9


def test_highest_correct_stops_at_a_segment_without_every_ratio():
    assert divider.highest_correct([6e9, 6.6e9, 7.2e9], [0, 0, 0], [True, False, True]) == 6e9
    assert divider.highest_correct([7.2e9, 6.6e9, 6e9], [0, 0, 0], [True, False, True]) == 6e9


def test_highest_correct_is_none_when_the_lowest_fails():
    assert divider.highest_correct([6e9, 6.6e9], [1, 0], [True, True]) is None
    assert divider.highest_correct([6.6e9, 6e9], [0, 1], [True, True]) is None


def test_segments_count_errors_and_coverage():
    nsel, mod = pattern(30)
    inputs, outputs, _ = divided_edges(nsel, mod)
    measured = divider.division_ratios(inputs, outputs)
    expected = divider.expected_ratios(nsel, mod)
    middle = outputs[15]
    segments = [(0.0, middle, 6e9), (middle, outputs[-1], 6.6e9)]
    first, second = divider.segment_results(segments, outputs, measured, expected, nsel, mod)
    assert first["errors"] == 0 and second["errors"] == 0
    assert first["divisions"] == 14 and second["divisions"] == 15
    assert first["covered"] and second["covered"]
    short = [(outputs[2], outputs[9], 6e9)]
    assert not divider.segment_results(short, outputs, measured, expected, nsel, mod)[0]["covered"]


def test_missing_inputs_fail():
    with pytest.raises(MeasurementError):
        divider.division_ratios([], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        divider.division_ratios([0.0, 1.0, 2.0], [1.5])
    with pytest.raises(MeasurementError):
        divider.highest_correct([], [], [])
    with pytest.raises(MeasurementError):
        divider.crossings([0.0], [0.0], 0.35)


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        divider.crossings([0.0, 1.0, 1.0], [0.0, 0.7, 0.0], 0.35)
    with pytest.raises(MeasurementError):
        divider.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.7], 0.35)
    with pytest.raises(MeasurementError):
        divider.crossings([0.0, 1.0, 2.0], [0.0, 0.7], 0.35)
    with pytest.raises(MeasurementError):
        divider.division_ratios([0.0, 1.0, 2.0, 3.0], [2.5, 1.5])
    with pytest.raises(MeasurementError):
        divider.division_ratios([0.0, 1.0, 2.0, 3.0], [1.5, 3.5])
    with pytest.raises(MeasurementError):
        divider.expected_ratios([0, 5], [0, 1])
    with pytest.raises(MeasurementError):
        divider.expected_ratios([0, 1], [0, 2])
    with pytest.raises(MeasurementError):
        divider.miscounts([14.0, 15.0], [14.0])
    with pytest.raises(MeasurementError):
        divider.highest_correct([6e9, 6e9], [0, 0], [True, True])


# DECKS

def test_segment_source_holds_the_phase_and_the_stop_time():
    text, (start, stop, frequency) = divider.segment_sources(6e9)
    lines = text.splitlines()
    assert len(lines) == 2
    cycles = divider.SETTLE_CYCLES + divider.SEGMENT_CYCLES
    time, phase = (float(value) for value in lines[0][len("Vphase phase 0 PWL(0 0 "):-1].split())
    assert time == pytest.approx(cycles / 6e9) and phase == pytest.approx(2 * np.pi * cycles)
    assert lines[1] == f".param step={1 / 6e9 / divider.STEPS_PER_CYCLE:.3e} stop={cycles / 6e9:.6e}"
    assert (start, stop, frequency) == (pytest.approx(divider.SETTLE_CYCLES / 6e9), pytest.approx(cycles / 6e9), 6e9)
    slower = divider.segment_sources(3e9)[1]
    assert slower[1] == pytest.approx(2 * stop)


@pytest.mark.parametrize("frequency", [0.0, -6e9, np.nan])
def test_segment_source_of_no_frequency_fails(frequency):
    with pytest.raises(MeasurementError):
        divider.segment_sources(frequency)


def test_a_segment_holds_ten_whole_divisions_of_the_longest_at_any_phase():
    nsel, mod = pattern(60)
    inputs, outputs, _ = divided_edges(nsel, mod, delay=0.98 * PERIOD)
    measured = divider.division_ratios(inputs, outputs)
    expected = divider.expected_ratios(nsel, mod)
    for offset in range(0, 40, 3):
        start = inputs[20 + offset] + 0.5 * PERIOD
        segment = (start, start + divider.SEGMENT_CYCLES * PERIOD, 1 / PERIOD)
        row = divider.segment_results([segment], outputs, measured, expected, nsel, mod)[0]
        assert row["covered"] and row["divisions"] >= 10, offset


class SweepStandIn:
    """Counts of a divider that miscounts above a frequency, in place of count_segment."""

    def __init__(self, fails_above):
        self.fails_above = fails_above
        self.frequencies = []

    def __call__(self, corner, folder, frequency):
        self.frequencies.append(frequency)
        errors = int(frequency > self.fails_above)
        return {"frequency": frequency, "divisions": 11, "errors": errors, "covered": True,
                "ratios": list(range(14, 20))}, 10.0


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_runs_up_from_the_lowest_and_stops_at_the_first_miscount(monkeypatch, tmp_path, order):
    stand_in = SweepStandIn(7.5e9)
    monkeypatch.setattr(divider, "count_segment", stand_in)
    frequencies = [6e9, 6.6e9, 7.2e9, 7.8e9, 8.4e9][::order]
    corner = type("Corner", (), {"folder": tmp_path})()
    results, cpu = divider.divider_sweep(corner, frequencies)
    assert stand_in.frequencies == [6e9, 6.6e9, 7.2e9, 7.8e9]
    assert [row["errors"] for row in results] == [0, 0, 0, 1] and cpu == 40.0
    best = divider.highest_correct([r["frequency"] for r in results], [r["errors"] for r in results],
                                   [r["covered"] for r in results])
    assert best == 7.2e9


def test_sweep_without_a_miscount_runs_every_segment(monkeypatch, tmp_path):
    stand_in = SweepStandIn(1e12)
    monkeypatch.setattr(divider, "count_segment", stand_in)
    corner = type("Corner", (), {"folder": tmp_path})()
    results, _ = divider.divider_sweep(corner, [6e9, 7.2e9, 8.4e9])
    assert len(results) == 3 and stand_in.frequencies == [6e9, 7.2e9, 8.4e9]


def test_ring_deck_runs_the_fastest_band_on_the_bias_block():
    lines = divider.RING_DECK.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert ".include corner.sp" in lines and ".include cells.sp" in lines
    assert "Xbias pd vss vdd vss vdd vss vss vss iu iamp ical vbias vmid vdd vss bias" in lines
    assert "Xvco vdd vss vss vss vss vbias hold ring vdd vss vco" in lines
    assert "Xdiv ring vss vss vss vss divider_pd divided vdd vss div" in lines
    assert not any(line.split()[0].upper().startswith("I") for line in lines if line.strip() and line[0] != "*")


def test_divider_deck_includes_its_sources():
    lines = divider.DIVIDER_DECK.read_text().splitlines()
    assert f".include {divider.SOURCES}" in lines
    assert "Xdiv in nsel2 nsel1 nsel0 mod pd out vdd vss div" in lines


def deck_sequence(text):
    """nsel and mod of each state of the divider deck's one-hot ring, from its gates."""
    lines = text.splitlines()
    chain = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Astate"):
            chain[int(words[0][len("Astate"):])] = (words[1], words[2], words[5], words[7])
    gates = {}
    for line in lines:
        words = line.split(None, 1)
        if words and words[0] in ("Amod", "Ansel0", "Ansel1", "Ansel2"):
            inputs = words[1][words[1].index("[") + 1:words[1].index("]")].split()
            gates[words[0]] = {int(name[len("state"):]) for name in inputs}
    sequence = []
    for state in sorted(chain):
        nsel = sum(1 << bit for bit in range(3) if state in gates[f"Ansel{bit}"])
        sequence.append((nsel, int(state in gates["Amod"])))
    return chain, sequence


def test_divider_deck_steps_through_the_sequence_in_order():
    chain, sequence = deck_sequence(divider.DIVIDER_DECK.read_text())
    assert sequence == divider.SEQUENCE
    count = len(divider.SEQUENCE)
    for state, (data, clock, output, model) in chain.items():
        assert data == f"state{(state - 1) % count}" and clock == "clock"
        assert output == f"state{state}"
        assert model == ("state_first" if state == 0 else "state_next")


def test_a_swapped_gate_input_changes_the_sequence():
    text = divider.DIVIDER_DECK.read_text()
    swapped = text.replace("Amod [state1 state3", "Amod [state0 state3")
    assert swapped != text
    assert deck_sequence(swapped)[1] != divider.SEQUENCE


# FINE STEPS

def coarse_rows(fastest, first_wrong):
    """Coarse rows up to and including the first wrong one (None: every step counted right)."""
    rows = []
    for step, multiplier in enumerate(divider.MULTIPLIERS):
        errors = int(first_wrong is not None and step >= first_wrong)
        rows.append({"frequency": fastest * multiplier, "errors": errors, "covered": True})
        if errors:
            break
    return rows


def test_fine_steps_fill_the_coarse_step_that_failed():
    fastest = 8e9
    fine = divider.fine_frequencies(fastest, coarse_rows(fastest, 2))
    assert fine == pytest.approx([10e9, 10.4e9, 10.8e9])
    assert divider.fine_frequencies(fastest, coarse_rows(fastest, 2)[::-1]) == pytest.approx(fine)


def test_fine_steps_follow_a_segment_without_every_ratio():
    rows = coarse_rows(8e9, None)[:3]
    rows[2]["covered"] = False
    assert divider.fine_frequencies(8e9, rows) == pytest.approx([10e9, 10.4e9, 10.8e9])


def test_no_fine_steps_without_a_miscount_or_below_the_first_step():
    assert divider.fine_frequencies(8e9, coarse_rows(8e9, None)) == []
    assert divider.fine_frequencies(8e9, coarse_rows(8e9, 0)) == []


def test_garbled_coarse_rows_fail():
    rows = coarse_rows(8e9, 2)
    with pytest.raises(MeasurementError):
        divider.fine_frequencies(8e9, [])
    with pytest.raises(MeasurementError):
        divider.fine_frequencies(float("nan"), rows)
    with pytest.raises(MeasurementError):
        divider.fine_frequencies(0.0, rows)
    with pytest.raises(MeasurementError):
        divider.fine_frequencies(8e9, rows + [dict(rows[0])])
    with pytest.raises(MeasurementError):
        divider.fine_frequencies(7e9, rows)


@pytest.mark.parametrize("limit, runs, margin", [
    (1.32, [1.0, 1.2, 1.4, 1.25, 1.3, 1.35], 30.0),
    (1.21, [1.0, 1.2, 1.4, 1.25], 20.0),
    (1.39, [1.0, 1.2, 1.4, 1.25, 1.3, 1.35], 35.0),
    (1.07, [1.0, 1.2, 1.05, 1.1], 5.0),
    (2.5, divider.MULTIPLIERS, 100.0),
])
def test_stepped_sweep_resolves_the_margin_to_five_percent(monkeypatch, tmp_path, limit, runs, margin):
    fastest = 8e9
    stand_in = SweepStandIn(limit * fastest)
    monkeypatch.setattr(divider, "count_segment", stand_in)
    corner = type("Corner", (), {"folder": tmp_path})()
    results, cpu = divider.stepped_sweep(corner, fastest)
    assert stand_in.frequencies == pytest.approx([fastest * run for run in runs])
    assert cpu == 10.0 * len(runs)
    frequencies = [row["frequency"] for row in results]
    assert frequencies == sorted(frequencies)
    best = divider.highest_correct(frequencies, [r["errors"] for r in results], [r["covered"] for r in results])
    assert 100.0 * (best / fastest - 1.0) == pytest.approx(margin)


def test_stepped_sweep_with_a_miscount_at_the_first_step_gives_no_margin(monkeypatch, tmp_path):
    stand_in = SweepStandIn(0.9 * 8e9)
    monkeypatch.setattr(divider, "count_segment", stand_in)
    corner = type("Corner", (), {"folder": tmp_path})()
    results, _ = divider.stepped_sweep(corner, 8e9)
    assert stand_in.frequencies == [8e9]
    assert divider.highest_correct([r["frequency"] for r in results], [r["errors"] for r in results],
                                   [r["covered"] for r in results]) is None
