import re
from pathlib import Path

import numpy as np
import pytest

import ngspice
import pump_current

CASES = Path(__file__).resolve().parent / "cases"


# SIMULATION AT TT

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    return pump_current.measure("tt", tmp_path_factory.mktemp("pump_current_tt"))


def test_pump_current_is_n_times_unit_at_tt(tt_run):
    errors, units, dump, supply, headroom = tt_run
    assert headroom["follow"] >= pump_current.FOLLOW_HEADROOM
    assert headroom["feed"] >= pump_current.FEED_HEADROOM
    assert set(units) == set(pump_current.TRIMS)
    for trim, unit in units.items():
        # an eighth of what the bias delivers, t times 2.5 uA
        low, high = 2.0e-6 * pump_current.trim_ratio(trim), 3.0e-6 * pump_current.trim_ratio(trim)
        assert np.all(unit > low) and np.all(unit < high), trim
    assert set(supply) == set(pump_current.DIRECTIONS)
    for direction, (voltage, pump, unit) in supply.items():
        assert voltage[0] == pytest.approx(0.665) and voltage[-1] == pytest.approx(0.735)
        assert np.all(unit > 2.0e-6) and np.all(unit < 3.0e-6)
        assert pump_current.supply_span(voltage, unit) <= pump_current.SUPPLY_LIMIT, direction
        # up sources into vctrl and dn sinks, about N times Iu
        sign = 1 if direction == "up" else -1
        assert sign * pump / (pump_current.SUPPLY_RATIO * unit) == pytest.approx(1, abs=0.05)
    assert set(errors) == {(trim, ratio, direction) for trim in pump_current.TRIMS
                           for ratio in pump_current.RATIOS for direction in pump_current.DIRECTIONS}
    assert set(dump) == set(errors)
    for (trim, ratio, direction), (vctrl, error) in errors.items():
        assert vctrl[0] == pytest.approx(0.2) and vctrl[-1] == pytest.approx(0.5)
        assert np.max(np.abs(dump[(trim, ratio, direction)][1])) <= pump_current.DUMP_LIMIT
        if trim == pump_current.NOMINAL_TRIM:
            assert np.max(np.abs(error)) <= pump_current.LIMIT, (ratio, direction)
    # the trim moves the unit by t within a few percent
    for trim, value in pump_current.trim_transfer(units).items():
        assert abs(value) < 0.03, trim


@pytest.mark.xfail(strict=True, reason="the pump's mirror chain leaves 5 % at the trim's ends "
                   "(design notes, level source and pump trim)")
def test_pump_current_holds_at_the_trim_ends_at_tt(tt_run):
    errors = tt_run[0]
    for (trim, ratio, direction), (vctrl, error) in errors.items():
        assert np.max(np.abs(error)) <= pump_current.LIMIT, (trim, ratio, direction)


def test_seeds_move_the_pump_current_at_tt(tmp_path):
    changes, mismatch, currents = pump_current.seed_spread("tt", tmp_path, seeds=(1, 2))
    assert set(currents) == {"pump", "unit"}
    for values in currents.values():
        assert values.shape == (2,) and np.all(np.abs(values) < 0.5)
        assert np.max(np.abs(values)) > 1e-3
    assert set(changes) == {(ratio, direction) for ratio in pump_current.RATIOS
                            for direction in pump_current.DIRECTIONS}
    for key, values in changes.items():
        # a seed moves the current by some tenths of a percent at least, and not by a half
        assert values.shape == (2,) and np.all(np.abs(values) < 0.5), key
        assert np.max(np.abs(values)) > 1e-3, key
    assert set(mismatch) == set(pump_current.RATIOS)


# MEASUREMENT

def test_trim_ratio_of_the_codes():
    assert pump_current.trim_ratio(40) == 1.0
    assert pump_current.trim_ratio(4) == pytest.approx(0.55)
    assert pump_current.trim_ratio(104) == pytest.approx(1.8)
    assert pump_current.trim_ratio(0) == 0.5 and pump_current.trim_ratio(127) == pytest.approx(2.0875)
    for bad in (-1, 128, 4.0, "40"):
        with pytest.raises(ValueError):
            pump_current.trim_ratio(bad)


def test_trim_transfer_known_answer_and_order():
    units = {40: np.full(3, 2.5e-6), 4: np.full(3, 2.5e-6 * 0.55 * 1.02), 104: np.full(3, 2.5e-6 * 1.8 * 0.97)}
    transfer = pump_current.trim_transfer(units)
    assert transfer[40] == pytest.approx(0.0, abs=1e-12)
    assert transfer[4] == pytest.approx(0.02) and transfer[104] == pytest.approx(-0.03)
    # a trim read as its neighbour twice as large is a factor of two off
    doubled = pump_current.trim_transfer({40: units[40], 104: 2 * units[104]})
    assert doubled[104] == pytest.approx(2 * 0.97 - 1)
    reordered = pump_current.trim_transfer(dict(reversed(list(units.items()))))
    assert reordered == pytest.approx(transfer)


@pytest.mark.parametrize("units", [
    {4: np.full(3, 1e-6)},
    {40: np.zeros(3), 4: np.full(3, 1e-6)},
    {40: np.full(3, 2.5e-6), 4: np.array([1e-6, np.nan])},
    {40: np.full(3, 2.5e-6), 4: np.zeros(0)},
])
def test_trim_transfer_refuses_missing_or_garbled(units):
    with pytest.raises(ValueError):
        pump_current.trim_transfer(units)


def test_ratio_list_holds_ratios_and_trims():
    text = pump_current.ratio_list((14, 18), (4, 104))
    assert text.splitlines() == ["compose ratios values 14 18", "compose trims values 4 104"]
    with pytest.raises(ValueError):
        pump_current.ratio_list((14,), (128,))
    with pytest.raises(ValueError):
        pump_current.ratio_list((20,), (40,))


def test_codes_are_ratio_less_four():
    assert pump_current.codes(14) == [0, 1, 0, 1]
    assert pump_current.codes(18) == [0, 1, 1, 1]
    with pytest.raises(ValueError):
        pump_current.codes(20)
    with pytest.raises(ValueError):
        pump_current.codes(3)


def test_ratio_error_known_answer():
    unit = np.full(3, 2.5e-6)
    pump = 16 * unit * np.array([1.0, 1.03, 0.96])
    assert pump_current.ratio_error(pump, unit, 16, "up") == pytest.approx([0.0, 0.03, -0.04])
    assert pump_current.ratio_error(-pump, unit, 16, "dn") == pytest.approx([0.0, 0.03, -0.04])


def test_ratio_error_catches_sign_and_factor_two():
    unit = np.full(2, 2.5e-6)
    pump = 16 * unit
    assert np.all(pump_current.ratio_error(-pump, unit, 16, "up") == pytest.approx(-2.0))
    assert np.all(pump_current.ratio_error(pump / 2, unit, 16, "up") == pytest.approx(-0.5))
    assert np.all(pump_current.ratio_error(pump, unit, 8, "up") == pytest.approx(1.0))


@pytest.mark.parametrize("pump, unit", [
    ([4e-5, 4e-5], [2.5e-6, 0.0]),
    ([4e-5, np.nan], [2.5e-6, 2.5e-6]),
    ([4e-5], [2.5e-6, 2.5e-6]),
    ([], []),
])
def test_ratio_error_refuses_bad_input(pump, unit):
    with pytest.raises(ValueError):
        pump_current.ratio_error(pump, unit, 16, "up")


def test_ratio_error_refuses_unknown_direction():
    with pytest.raises(ValueError):
        pump_current.ratio_error([4e-5], [2.5e-6], 16, "down")


def test_worst_first_and_last():
    first = {(14, "up"): [0.01, -0.045], (15, "up"): [0.02], (16, "dn"): [-0.03, 0.0]}
    last = dict(reversed(list(first.items())))
    assert pump_current.worst(first) == ((14, "up"), pytest.approx(-0.045))
    assert pump_current.worst(last) == ((14, "up"), pytest.approx(-0.045))
    moved = {(14, "up"): [0.01], (15, "up"): [0.02], (16, "dn"): [0.0, 0.049]}
    assert pump_current.worst(moved) == ((16, "dn"), pytest.approx(0.049))


@pytest.mark.parametrize("errors", [{}, {(14, "up"): []}, {(14, "up"): [0.01, np.inf]}])
def test_worst_refuses_missing_or_garbled(errors):
    with pytest.raises(ValueError):
        pump_current.worst(errors)


def test_mismatch_known_answer():
    vctrl = np.array([0.2, 0.35, 0.5])
    errors = {(40, 16, "up"): (vctrl, np.array([0.0, -0.01, 0.0])),
              (40, 16, "dn"): (vctrl, np.array([0.0, 0.01, 0.0])),
              (104, 16, "up"): (vctrl, np.array([0.0, 0.0, 0.0])),
              (104, 16, "dn"): (vctrl, np.array([0.0, -0.03, 0.0]))}
    assert pump_current.mismatch_at(errors, 40, 16, 0.35) == pytest.approx(0.02)
    assert pump_current.mismatch_at(errors, 40, 16, 0.2) == pytest.approx(0.0)
    assert pump_current.mismatch_at(errors, 104, 16, 0.35) == pytest.approx(-0.03 / 0.985)


def test_gain_change_known_answer():
    nominal = {(16, "up"): 0.01, (16, "dn"): -0.02}
    seed = {(16, "up"): 0.0302, (16, "dn"): -0.02}
    change = pump_current.gain_change(seed, nominal)
    assert change[(16, "up")] == pytest.approx(0.02)
    assert change[(16, "dn")] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        pump_current.gain_change({(16, "up"): 0.0}, nominal)


def test_at_vmid_interpolates():
    vctrl = np.array([0.2, 0.3, 0.4, 0.5])
    errors = {(14, "up"): (vctrl, np.array([0.0, 0.01, 0.03, 0.0]))}
    assert pump_current.at_vmid(errors, 0.7) == {(14, "up"): pytest.approx(0.02)}


def test_cell_text_leaves_no_comment_to_swallow_a_draw():
    text = pump_current.cell_text()
    assert "$" not in text
    changed, draws = pump_current.mismatch_netlist(text, pump_current.MISMATCH_CELLS, seed=1)
    assert {"Nunit", "Nsink"} <= {row[1] for row in draws}
    cell, checked = None, 0
    for line in changed.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif line.startswith("N") and cell in pump_current.MISMATCH_CELLS:
            assert re.search(r"delvtrand=\S+$", line), line
            checked += 1
    assert checked == len(draws)


def test_cell_text_fails_on_a_missing_cell():
    with pytest.raises(ngspice.SimulationError):
        pump_current.cell_text(("cp", "absent"))


# SWEEP FILES

def test_read_dump_known_answer():
    vctrl, dump = pump_current.read_dump(CASES / "pump_dump.txt")
    assert vctrl == pytest.approx([0.2, 0.3, 0.4, 0.5])
    offset = dump - vctrl
    assert offset == pytest.approx([-0.5e-3, -0.1e-3, 0.1e-3, -8e-3])
    assert pump_current.worst({(16, "up"): offset}) == ((16, "up"), pytest.approx(-8e-3))


def test_read_dump_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_dump(CASES / "pump_dump_garbled.txt")
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_dump(CASES / "pump_sweep.txt")
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_dump(tmp_path / "absent.txt")

def test_read_sweep_known_answer():
    vctrl, pump, delivered = pump_current.read_sweep(CASES / "pump_sweep.txt")
    assert vctrl == pytest.approx([0.2, 0.3, 0.4, 0.5])
    unit = delivered / pump_current.DELIVERED_UNITS
    error = pump_current.ratio_error(pump, unit, 16, "up")
    assert error == pytest.approx([0.02, 0.0, 0.0, 0.0])
    assert pump_current.worst({(16, "up"): error}) == ((16, "up"), pytest.approx(0.02))


def test_read_sweep_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_sweep(CASES / "pump_garbled.txt")
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_sweep(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_sweep(tmp_path / "empty.txt")


# SUPPLY SWEEP

def test_supply_span_known_answer():
    supply = np.array([0.665, 0.7, 0.735])
    rising = np.array([2.45e-6, 2.5e-6, 2.53e-6])
    assert pump_current.supply_span(supply, rising) == pytest.approx(0.032)
    # the extremes in the other order, and a current that sinks
    falling = rising[::-1].copy()
    assert pump_current.supply_span(supply, falling) == pytest.approx(0.032)
    assert pump_current.supply_span(supply, -rising) == pytest.approx(0.032)
    # a peak inside the sweep counts, and the span is taken against 0.7 V, not an end
    peaked = np.array([2.5e-6, 2.6e-6, 2.5e-6])
    assert pump_current.supply_span(supply, peaked) == pytest.approx(0.1 / 2.6)
    assert pump_current.supply_span(supply, 2 * rising) == pytest.approx(0.032)


def test_supply_span_catches_a_doubled_point():
    supply = np.array([0.665, 0.7, 0.735])
    assert pump_current.supply_span(supply, [2.5e-6, 2.5e-6, 5e-6]) == pytest.approx(1.0)


@pytest.mark.parametrize("supply, current", [
    ([0.665, 0.7, 0.735], [2.5e-6, np.nan, 2.5e-6]),
    ([0.665, 0.7, 0.735], [2.5e-6, 0.0, 2.5e-6]),
    ([0.665, 0.7, 0.735], [2.5e-6, -2.5e-6, 2.5e-6]),
    ([0.665, 0.7, 0.735], [2.5e-6, 2.5e-6]),
    ([0.735, 0.7, 0.665], [2.5e-6, 2.5e-6, 2.5e-6]),
    ([0.68, 0.7, 0.735], [2.5e-6, 2.5e-6, 2.5e-6]),
    ([0.665, 0.7, 0.72], [2.5e-6, 2.5e-6, 2.5e-6]),
    ([0.7], [2.5e-6]),
    ([], []),
])
def test_supply_span_refuses_bad_input(supply, current):
    with pytest.raises(ValueError):
        pump_current.supply_span(supply, current)


def test_read_supply_sweep_known_answer():
    supply, pump, delivered = pump_current.read_sweep(CASES / "pump_supply.txt")
    assert supply == pytest.approx([0.665, 0.7, 0.735])
    unit = delivered / pump_current.DELIVERED_UNITS
    assert unit == pytest.approx([2.475e-6, 2.5e-6, 2.52e-6])
    assert pump_current.supply_span(supply, unit) == pytest.approx(0.018)
    assert pump_current.supply_span(supply, pump) == pytest.approx(0.05)


def test_read_supply_sweep_refuses_garbled():
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_sweep(CASES / "pump_supply_garbled.txt")


def test_the_pump_divides_what_the_bias_delivers():
    devices = {}
    for line in (pump_current.ngspice.ROOT / "spice" / "cp.sp").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("Nunit", "Nfixed"):
            devices[words[0]] = int(re.search(r"\bnfin=(\d+)", line).group(1))
        elif words and words[0] in ("Runit", "Rfixed"):
            devices[words[0]] = float(re.search(r"\{([\d.]+)k\*rscale\}", line).group(1))
    # Nfixed carries one Iu at the unit diode's density
    assert devices["Nunit"] / devices["Nfixed"] == pump_current.DELIVERED_UNITS
    assert devices["Rfixed"] / devices["Runit"] == pump_current.DELIVERED_UNITS


def test_supply_point_known_answer():
    voltage = np.array([0.665, 0.7, 0.735])
    supply = {"up": (voltage, np.array([39e-6, 40e-6, 41e-6]), np.full(3, 2.5e-6)),
              "dn": (voltage, np.array([-41e-6, -42e-6, -43e-6]), np.full(3, 2.4e-6))}
    assert pump_current.supply_point(supply, 0.7) == (pytest.approx(41e-6), pytest.approx(2.45e-6))
    assert pump_current.supply_point(supply, 0.665)[0] == pytest.approx(40e-6)
    with pytest.raises(ValueError):
        pump_current.supply_point(supply, 0.75)
    with pytest.raises(ValueError):
        pump_current.supply_point({"up": supply["up"]}, 0.7)


# HEADROOM

def test_read_headroom_known_answer():
    log = ("Doing analysis\nfollow_vds = 1.683000e-01\nfeed_vds = 2.364000e-01\n"
           "follow_low_vds = 9.800000e-02\nfeed_low_vds = 1.650000e-01\nNo. of Data Rows\n")
    assert pump_current.read_headroom(log) == {
        "follow": pytest.approx(0.1683), "feed": pytest.approx(0.2364),
        "follow_low": pytest.approx(0.098), "feed_low": pytest.approx(0.165)}


LOW = "follow_low_vds = 9.8e-02\nfeed_low_vds = 1.65e-01\n"


@pytest.mark.parametrize("log", [
    "",
    "follow_vds = 1.683000e-01\n" + LOW,
    "follow_vds = 1.683000e-01\nfeed_vds = 2.3e-01\n",
    "follow_vds = 1.683000e-01\nfeed_vds = garbled\n" + LOW,
    "follow_vds = 1.683000e-01\nfeed_vds = nan\n" + LOW,
    "follow_vds = 1.683000e-01\nfeed_vds = 2.3e-01\nfeed_vds = 2.3e-01\n" + LOW,
])
def test_read_headroom_refuses_missing_or_garbled(log):
    with pytest.raises(ngspice.SimulationError):
        pump_current.read_headroom(log)


def test_slow_sense_raises_only_the_threshold_of_nsense():
    text = pump_current.cell_text()
    slow = pump_current.slow_sense(text)
    changed = [(old, new) for old, new in zip(text.splitlines(), slow.splitlines()) if old != new]
    assert len(changed) == 1 and changed[0][0].startswith("Nsense ")
    fins = int(re.search(r"\bnfin=(\d+)", changed[0][0]).group(1))
    value = float(re.search(r"delvtrand=(\S+)$", changed[0][1]).group(1))
    # negative, since a positive delvtrand lowers the threshold
    assert value == pytest.approx(-3 * 0.020 / np.sqrt(fins))
    with pytest.raises(ValueError):
        pump_current.slow_sense(slow)
    with pytest.raises(ValueError):
        pump_current.slow_sense(text.replace("Nsense ", "Nsensor "))
