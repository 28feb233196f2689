import json
import re
from pathlib import Path

import numpy as np
import pytest

import qdac
from measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
LSB = 0.625e-15  # C
UNIT = 2.5e-6  # A


# NETLIST

def test_every_leg_gets_its_two_meters():
    text = qdac.metered_netlist((ROOT / "spice" / "qdac.sp").read_text())
    lines = text.splitlines()
    for leg in qdac.LEGS:
        assert f"Vleg_{leg} {leg}_meter {leg}_mid 0" in lines
        assert f"Vswitch_{leg} vctrl {leg}_switch 0" in lines
        on = next(line.split() for line in lines if line.startswith(f"N{leg}_on "))
        cascode = next(line.split() for line in lines if line.startswith(f"N{leg}_cascode "))
        assert on[1] == f"{leg}_switch" and cascode[3] == f"{leg}_meter"
    assert lines.index(".ends qdac") > max(index for index, line in enumerate(lines)
                                           if line.startswith("V"))
    assert sum(line.split()[1:2] == ["vctrl"] for line in lines if line.startswith("N")) == 0


def test_meters_keep_a_delvtrand_and_a_comment():
    line = ("Nsink3_on vctrl sink3_on sink3_out vss nmos_lvt l=20n nfin=4 delvtrand=1e-3 "
            "$ a comment")
    text = (ROOT / "spice" / "qdac.sp").read_text()
    original = next(row for row in text.splitlines() if row.startswith("Nsink3_on "))
    metered = qdac.metered_netlist(text.replace(original, line))
    assert ("Nsink3_on sink3_switch sink3_on sink3_out vss nmos_lvt l=20n nfin=4 delvtrand=1e-3 "
            "$ a comment") in metered.splitlines()


@pytest.mark.parametrize("change", [
    ("Nsource4_cascode ", "Nsource4_cascade "),
    ("Nsink0_on vctrl ", "Nsink0_on dacout "),
    (".subckt qdac ", ".subckt qdac_old "),
])
def test_a_netlist_without_a_leg_or_a_dac_fails(change):
    text = (ROOT / "spice" / "qdac.sp").read_text()
    assert change[0] in text
    with pytest.raises(MeasurementError):
        qdac.metered_netlist(text.replace(*change))


def test_a_leg_twice_fails():
    text = (ROOT / "spice" / "qdac.sp").read_text()
    line = next(row for row in text.splitlines() if row.startswith("Nsink2_on "))
    with pytest.raises(MeasurementError, match="twice"):
        qdac.metered_netlist(text.replace(line, line + "\n" + line))


# STIMULUS

def pwl_points(line):
    values = np.array([float(word) for word in re.search(r"PWL\((.*)\)", line).group(1).split()])
    return values[0::2], values[1::2]


def test_code_changes_25_ps_after_strobe_falls():
    text, stop = qdac.stimulus(VDD, 0.35)
    lines = text.splitlines()
    strobe = pwl_points(next(line for line in lines if line.startswith("Vstrobe")))
    code5 = pwl_points(next(line for line in lines if line.startswith("Vcode5")))
    sign = pwl_points(next(line for line in lines if line.startswith("Vsign")))
    falls = qdac.measure.crossings(*strobe, VDD / 2, rising=False)
    code = qdac.measure.crossings(*code5, VDD / 2, rising=False)
    # cycles +63, -1, -63, +1, +62, -62, -0, +0: bit 5 falls after the first, third and sixth
    assert len(falls) == len(qdac.CYCLES) == 8 and len(code) == 3
    assert code[0] - falls[0] == pytest.approx(25e-12, abs=0.1e-12)
    assert code[1] - falls[2] == pytest.approx(25e-12, abs=0.1e-12)
    assert code[2] - falls[5] == pytest.approx(25e-12, abs=0.1e-12)
    middles = 1e-9 + 4e-9 * np.arange(8)
    assert np.interp(middles, *sign) == pytest.approx(VDD * np.array([0, 1, 1, 0, 0, 1, 1, 0]))
    assert np.interp(middles, *code5) == pytest.approx(VDD * np.array([1, 0, 1, 0, 1, 1, 0, 0]))
    code0 = pwl_points(next(line for line in lines if line.startswith("Vcode0")))
    assert np.interp(middles, *code0) == pytest.approx(VDD * np.array([1, 1, 1, 1, 0, 0, 0, 0]))
    for line in lines[1:]:
        times, _ = pwl_points(line)
        assert np.all(np.diff(times) > 0)
    assert f"vctrl_level=0.35 stop={stop:.9g}" in lines[0]


def test_a_held_run_asks_for_code_63_with_hold_high_last():
    text, stop = qdac.stimulus(VDD, 0.35, held=True)
    lines = text.splitlines()
    assert stop == pytest.approx(9 * 4e-9)
    hold = pwl_points(next(line for line in lines if line.startswith("Vhold_dac")))
    code5 = pwl_points(next(line for line in lines if line.startswith("Vcode5")))
    sign = pwl_points(next(line for line in lines if line.startswith("Vsign")))
    assert np.interp([1e-9, 29e-9, 33e-9], *hold) == pytest.approx([0, 0, VDD])
    assert np.interp([29e-9, 33e-9], *code5) == pytest.approx([0, VDD])
    assert np.interp(33e-9, *sign) == pytest.approx(0)
    plain, _ = qdac.stimulus(VDD, 0.35)
    hold = pwl_points(next(line for line in plain.splitlines() if line.startswith("Vhold_dac")))
    assert np.all(hold[1] == 0)


def test_grid_follows_only_the_firing_edges():
    points = qdac.grid()
    rises = qdac.rises()
    for rise in rises[:6]:
        for edge in (rise, rise + 2e-9):
            near = points[(points > edge) & (points < edge + 60e-12)]
            assert near.size >= 8
    for edge in (rises[6], rises[7]):
        assert not np.any((points > edge - 20e-12) & (points < edge + 100e-12))


# RECORDS

def record(charges, currents=None, widths=2e-9, extra=(), period=4e-9, seed=3, partial=None):
    """A run's vectors: every leg's switch current a rectangle of its charge over the width, in
    each cycle of its sign whose code selects it (partial's charge in place of charges' in the
    partial codes, where given), its meter current constant, and each half's firing line pulsing
    in every cycle of its sign with a nonzero code. extra adds (cycle, charge) to every leg."""
    generator = np.random.default_rng(seed)
    end = len(qdac.CYCLES) * period
    time = np.sort(np.concatenate(([0.0], generator.uniform(0, end, 12000), [end])))
    raw = {"time": time, "i(vunit)": np.full(time.size, 8 * UNIT)}
    rises = qdac.rises()
    for leg in qdac.LEGS:
        sign = 0 if leg.startswith("source") else 1
        bit = int(leg[-1])
        raw[f"i(v.xdac.vswitch_{leg})"] = np.zeros(time.size)
        for index, (cycle_sign, magnitude) in enumerate(qdac.CYCLES):
            if cycle_sign != sign or not (magnitude >> bit) & 1:
                continue
            charge = charges[leg] if magnitude == qdac.TOP or partial is None else partial[leg]
            start = rises[index] + qdac.EDGE / 2 + 10e-12
            inside = (time >= start) & (time < start + widths)
            raw[f"i(v.xdac.vswitch_{leg})"] += np.where(inside, -charge / widths, 0.0)
        for cycle, charge in extra:
            begin = rises[cycle]
            raw[f"i(v.xdac.vswitch_{leg})"] += np.where(
                (time >= begin) & (time < begin + widths), -charge / widths, 0.0)
        current = (currents or {}).get(leg, charges[leg] / widths)
        raw[f"i(v.xdac.vleg_{leg})"] = np.full(time.size, -current)
    for sign, line in enumerate(qdac.FIRE_LINES):
        starts = [rises[index] + qdac.EDGE / 2 + 10e-12 for index, (cycle_sign, magnitude) in
                  enumerate(qdac.CYCLES) if cycle_sign == sign and magnitude > 0]
        gate = np.zeros(time.size)
        for start in starts:
            gate = np.where((time >= start) & (time < start + widths), VDD, gate)
        raw[line] = gate if sign else VDD - gate
    return raw


def ideal_charges(scale_source=1.0, scale_sink=1.0):
    charges = {}
    for leg in qdac.LEGS:
        weight = 2 ** int(leg[-1])
        charges[leg] = (scale_source if leg.startswith("source") else -scale_sink) * weight * LSB
    return charges


def test_leg_charges_read_each_leg_in_its_own_cycle():
    charges = ideal_charges()
    legs = qdac.leg_charges(record(charges), VDD)
    for leg in qdac.LEGS:
        assert legs.fire[leg] == pytest.approx(charges[leg], rel=2e-3)
        assert legs.idle[0][leg] == pytest.approx(0, abs=1e-21)
        assert legs.quiet[1][leg] == pytest.approx(0, abs=1e-21)
        assert legs.partial[leg] == pytest.approx(charges[leg], rel=2e-3)
        assert legs.width[leg] == pytest.approx(2e-9, rel=1e-3)
        assert legs.current[leg] == pytest.approx(charges[leg] / 2e-9)
    assert legs.fire["source5"] > 0 > legs.fire["sink5"]
    assert legs.fire["source5"] == pytest.approx(2 * legs.fire["source4"], rel=2e-3)
    assert legs.unit == pytest.approx(UNIT)
    assert legs.end["sink0"] == pytest.approx(10e-12, abs=3e-12)


def test_idle_charges_come_from_codes_with_the_bit_low_and_quiet_ones_from_the_zeros():
    charges = ideal_charges()
    # cycles +63, -1, -63, +1, +62, -62, -0, +0
    extra = [(1, 3e-18), (3, -2e-18), (4, 5e-18), (5, 7e-18), (6, -4e-18), (7, 6e-18)]
    legs = qdac.leg_charges(record(charges, extra=extra), VDD)
    assert legs.idle[1]["sink2"] == pytest.approx(3e-18, rel=1e-2)  # -1, bit 2 low
    assert legs.idle[1]["sink0"] == pytest.approx(7e-18, rel=1e-2)  # -62, bit 0 low
    assert legs.idle[1]["source3"] == pytest.approx(3e-18, rel=1e-2)  # the other half, in -1
    assert legs.idle[0]["source2"] == pytest.approx(-2e-18, rel=1e-2)  # +1
    assert legs.idle[0]["source0"] == pytest.approx(5e-18, rel=1e-2)  # +62
    assert legs.quiet[1]["sink4"] == pytest.approx(-4e-18, rel=1e-2)
    assert legs.quiet[0]["source4"] == pytest.approx(6e-18, rel=1e-2)
    assert qdac.unselected_charge(legs, 0) == pytest.approx(5 * -2e-18 + 5e-18, rel=1e-2)
    assert qdac.zero_charge(legs) == pytest.approx(12 * 6e-18, rel=1e-2)


def test_a_partial_code_that_breaks_superposition_shows():
    charges = ideal_charges()
    partial = dict(charges, sink3=charges["sink3"] * 1.05)
    legs = qdac.leg_charges(record(charges, partial=partial), VDD)
    # the random time grid reads each rectangle within about 0.03 fC
    assert qdac.superposition_error(legs) == pytest.approx(0.05 * 8 * LSB, rel=0.2)
    legs = qdac.leg_charges(record(charges), VDD)
    assert qdac.superposition_error(legs) < 0.1 * LSB


def test_words_take_fired_idle_and_quiet_charges():
    charges = ideal_charges()
    idle = {sign: dict.fromkeys(qdac.LEGS, 0.0) for sign in (0, 1)}
    idle[0]["source5"] = 1e-17
    quiet = {sign: dict.fromkeys(qdac.LEGS, 0.0) for sign in (0, 1)}
    quiet[1]["sink0"] = -3e-17
    legs = qdac.LegCharges(None, charges, idle, {}, UNIT, {}, {}, quiet=quiet)
    codes, words = qdac.code_charges(legs)
    word = dict(zip(codes[64:], words[64:]))  # +0 .. +63
    assert word[31] == pytest.approx(31 * LSB + 1e-17)  # bit 5 low: its idle charge
    assert word[32] == pytest.approx(32 * LSB)
    assert words[63] == pytest.approx(-3e-17)  # -0 reads the quiet charges
    assert word[0] == pytest.approx(0.0)


@pytest.mark.parametrize("missing", ["i(v.xdac.vswitch_sink3)", "i(v.xdac.vleg_source1)",
                                     "v(xdac.fire_source_b)", "i(vunit)", "time"])
def test_a_missing_vector_fails(missing):
    raw = record(ideal_charges())
    del raw[missing]
    with pytest.raises(MeasurementError):
        qdac.leg_charges(raw, VDD)


def test_a_garbled_record_fails():
    raw = record(ideal_charges())
    raw["i(v.xdac.vswitch_sink3)"][100] = np.nan
    with pytest.raises(MeasurementError):
        qdac.leg_charges(raw, VDD)
    raw = record(ideal_charges())
    raw["time"] = raw["time"][::-1]
    with pytest.raises(MeasurementError):
        qdac.leg_charges(raw, VDD)


def test_a_firing_line_that_pulses_twice_or_never_in_the_full_cycle_fails():
    raw = record(ideal_charges())
    raw["v(xdac.fire_sink)"] = np.zeros(raw["time"].size)
    with pytest.raises(MeasurementError, match="0 pulses"):
        qdac.leg_charges(raw, VDD)
    raw = record(ideal_charges())
    gate = raw["v(xdac.fire_sink)"]
    full = qdac.rises()[qdac.CYCLES.index((1, qdac.TOP))]
    raw["v(xdac.fire_sink)"] = np.maximum(gate, np.where(
        (raw["time"] > full + 2.8e-9) & (raw["time"] < full + 3.6e-9), VDD, 0.0))
    with pytest.raises(MeasurementError, match="2 pulses"):
        qdac.leg_charges(raw, VDD)


def test_held_charge_reads_the_cycle_after_the_eight():
    raw = record(ideal_charges(), extra=[(7, 1e-18)])
    time = raw["time"]
    late = np.sort(np.concatenate([time, np.linspace(32e-9, 36e-9, 2001)[1:]]))
    raw = {name: (late if name == "time" else np.interp(late, time, values))
           for name, values in raw.items()}
    inside = (late > 32.5e-9) & (late < 34.5e-9)
    raw["i(v.xdac.vswitch_source5)"] = np.where(inside, -2e-18 / 2e-9, 0.0)
    assert qdac.held_charge(raw) == pytest.approx(2e-18, rel=1e-2)
    del raw["i(v.xdac.vswitch_sink5)"]
    with pytest.raises(MeasurementError):
        qdac.held_charge(raw)
    with pytest.raises(MeasurementError):
        qdac.held_charge({"time": time, **{f"i(v.xdac.vswitch_{leg})": np.zeros(time.size)
                                           for leg in qdac.LEGS}})


def test_window_charges_integrate_whole_periods():
    time = np.linspace(0, 8e-9, 801)
    current = np.where(time < 4e-9, 1e-6, -2e-6)
    charges = qdac.window_charges(time, current, [0.0, 4e-9])
    assert charges == pytest.approx([4e-15, -8e-15], rel=1e-2)
    with pytest.raises(MeasurementError):
        qdac.window_charges(time, current, [6e-9])
    with pytest.raises(MeasurementError):
        qdac.window_charges(time, current, [])


# TRANSFER AND INL

def legs_of(charges, idle=0.0):
    return qdac.LegCharges(None, charges, {0: dict.fromkeys(qdac.LEGS, idle / 12),
                                           1: dict.fromkeys(qdac.LEGS, idle / 12)},
                           {}, UNIT, {}, {})


def test_ideal_legs_give_every_code_and_no_inl():
    codes, charges = qdac.code_charges(legs_of(ideal_charges()))
    assert codes.size == 128 and list(codes[:2]) == [-63, -62] and list(codes[-2:]) == [62, 63]
    assert charges == pytest.approx(codes * LSB, abs=1e-22)
    line = qdac.linearity(codes, charges)
    assert line.inl_lsb == pytest.approx(0, abs=1e-9)
    assert line.lsb == pytest.approx(LSB)
    assert line.negative == pytest.approx(LSB) and line.positive == pytest.approx(LSB)


def test_swapped_sides_fail():
    charges = {leg: -value for leg, value in ideal_charges().items()}
    with pytest.raises(MeasurementError, match="falls"):
        qdac.linearity(*qdac.code_charges(legs_of(charges)))


def test_a_leg_of_twice_its_weight_reads_its_error():
    charges = ideal_charges()
    charges["sink4"] *= 2
    line = qdac.linearity(*qdac.code_charges(legs_of(charges)))
    assert line.inl_lsb > 8
    charges = ideal_charges()
    charges["source5"] *= 1.01
    line = qdac.linearity(*qdac.code_charges(legs_of(charges)))
    assert 0.1 < line.inl_lsb < 0.4


def test_half_gains_reach_a_known_inl():
    # With the positive half 2 % strong the line's slope is the mean of the halves and its offset
    # 0.02 LSB times 2016/128 (the sum of codes 1..63 over the 128 words), which codes -63, 0 and
    # +63 all miss by, in LSB of the line's slope.
    line = qdac.linearity(*qdac.code_charges(legs_of(ideal_charges(scale_source=1.02))))
    assert line.positive == pytest.approx(1.02 * LSB)
    assert line.negative == pytest.approx(LSB)
    assert line.lsb == pytest.approx(1.01 * LSB)
    assert line.offset == pytest.approx(0.02 * 2016 / 128 * LSB)
    assert line.inl_lsb == pytest.approx(0.02 * 2016 / 128 / 1.01)
    assert line.worst_code in (-63, 0, 63)


def test_code_zero_carries_the_idle_charge():
    codes, charges = qdac.code_charges(legs_of(ideal_charges(), idle=0.3 * LSB))
    zero = charges[codes == 0]
    assert zero == pytest.approx([0.3 * LSB, 0.3 * LSB])
    assert charges[codes == 63] == pytest.approx(63 * LSB)


def test_linearity_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        qdac.linearity([1, 2], [1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        qdac.linearity([1, 2, 3], [1e-15, np.nan, 3e-15])
    with pytest.raises(MeasurementError):
        qdac.linearity([1, 1, 1], [1e-15, 2e-15, 3e-15])


@pytest.mark.parametrize("values, worst", [([0.2, 0.7, 0.4], 1), ([0.7, 0.2, 0.4], 0),
                                           ([0.2, 0.4, 0.7], 2), ([0.4, 0.4], 0)])
def test_the_worst_netlist_is_picked_in_any_order(values, worst):
    assert qdac.worst_index(values) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        qdac.worst_index([])


def test_recorded_tt_legs_give_their_inl():
    case = json.loads((CASES / "qdac_legs_tt.json").read_text())
    legs = qdac.LegCharges(None, case["fire"], {int(sign): values for sign, values
                                                in case["idle"].items()}, {}, case["unit"], {}, {})
    line = qdac.linearity(*qdac.code_charges(legs))
    assert line.inl_lsb == pytest.approx(case["inl_lsb"], rel=1e-3)
    assert line.lsb == pytest.approx(case["lsb"], rel=1e-4)


# RUNS

def test_nodeset_holds_nodes_and_leaves_devices_and_currents_out():
    raw = {"time": np.array([0.0, 1e-12]), "v(iu)": np.array([0.3358, 0.3]),
           "v(xdac.sink0_mid)": np.array([0.19, 0.2]), "v(n.xdac.nsink0#di)": np.array([0.1, 0.1]),
           "i(vunit)": np.array([2e-5, 2e-5])}
    assert qdac.nodeset(raw) == ".nodeset v(iu)=0.3358 v(xdac.sink0_mid)=0.19"
    with pytest.raises(MeasurementError):
        qdac.nodeset({"time": np.array([0.0])})


# LIMIT

def test_the_limit_is_the_locked_rows():
    assert qdac.inl_limit() == 1.0


@pytest.mark.parametrize("row", [
    'name = "other"\nfigure = "qdac.inl_lsb"\nmax = 1\nunit = "LSB"',
    'name = "dac_inl"\nfigure = "qdac.gain"\nmax = 1\nunit = "LSB"',
    'name = "dac_inl"\nfigure = "qdac.inl_lsb"\nmax = "one"\nunit = "LSB"',
    'name = "dac_inl"\nfigure = "qdac.inl_lsb"\nmax = -1\nunit = "LSB"',
    'name = "dac_inl"\nfigure = "qdac.inl_lsb"\nunit = "LSB"',
])
def test_a_limits_file_without_a_usable_row_fails(tmp_path, row):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[spec]]\n{row}\n")
    with pytest.raises(MeasurementError):
        qdac.inl_limit(path)
