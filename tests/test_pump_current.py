import re
from pathlib import Path

import numpy as np
import pytest

import ngspice
import pump_current

CASES = Path(__file__).resolve().parent / "cases"


# SIMULATION AT TT

def test_pump_current_is_n_times_unit_at_tt(tmp_path):
    errors, units, dump = pump_current.measure("tt", tmp_path)
    assert np.all(units > 2.0e-6) and np.all(units < 3.0e-6)
    assert set(errors) == {(ratio, direction) for ratio in pump_current.RATIOS
                           for direction in pump_current.DIRECTIONS}
    assert set(dump) == set(errors)
    for (ratio, direction), (vctrl, error) in errors.items():
        assert vctrl[0] == pytest.approx(0.2) and vctrl[-1] == pytest.approx(0.5)
        assert np.max(np.abs(error)) <= pump_current.LIMIT, (ratio, direction)
        assert np.max(np.abs(dump[(ratio, direction)][1])) <= pump_current.DUMP_LIMIT


def test_seeds_move_the_pump_current_at_tt(tmp_path):
    changes, mismatch = pump_current.seed_spread("tt", tmp_path, seeds=(1, 2))
    assert set(changes) == {(ratio, direction) for ratio in pump_current.RATIOS
                            for direction in pump_current.DIRECTIONS}
    for key, values in changes.items():
        # a seed moves the current by some tenths of a percent at least, and not by a half
        assert values.shape == (2,) and np.all(np.abs(values) < 0.5), key
        assert np.max(np.abs(values)) > 1e-3, key
    assert set(mismatch) == set(pump_current.RATIOS)


# MEASUREMENT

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
    errors = {(16, "up"): (vctrl, np.array([0.0, -0.01, 0.0])),
              (16, "dn"): (vctrl, np.array([0.0, 0.01, 0.0]))}
    assert pump_current.mismatch_at(errors, 16, 0.35) == pytest.approx(0.02)
    assert pump_current.mismatch_at(errors, 16, 0.2) == pytest.approx(0.0)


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
    vctrl, pump, unit = pump_current.read_sweep(CASES / "pump_sweep.txt")
    assert vctrl == pytest.approx([0.2, 0.3, 0.4, 0.5])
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
