import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.events import LoopModel  # noqa: E402
from model.fits import Fit, FitError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
ERRORS = np.array([-600, -300, -100, -40, -10, 0, 10, 40, 100, 300, 600]) * 1e-12


def with_table(offset=0.0, gain=1.0, **options):
    fit = Fit.synthetic(up_delay=23e-12, dn_delay=21e-12, **options)
    ideal = np.array([fit.ideal_charge(e, 11, fit.vmid) for e in ERRORS])
    return dataclasses.replace(fit, charge_error=ERRORS, charge=gain * ideal + offset)


def settle(fit, goal=15.5 * F_REF, cycles=700):
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - goal) for b in range(16)]))
    grid = np.linspace(0.2, 0.5, 601)
    vctrl = float(np.interp(goal, [fit.frequency(band, v) for v in grid], grid))
    model = LoopModel(fit, band, vctrl, 11, ref_start=15 / goal)
    model.run_ratios([15, 16] * (cycles // 2))
    return model


def test_a_table_of_the_model_own_charge_changes_nothing():
    plain = Fit.synthetic(up_delay=23e-12, dn_delay=21e-12)
    table = with_table()
    assert table.charge_correction(0.2e-9, 11, 0.3) == pytest.approx(0.0, abs=1e-24)
    first, second = settle(plain, cycles=200), settle(table, cycles=200)
    assert second.phase_errors()[1] == pytest.approx(first.phase_errors()[1], abs=1e-16)


def test_a_charge_offset_moves_the_lock_point_by_its_share_of_the_current():
    offset = 2e-15
    fit = with_table(offset=offset)
    expected = fit.zero_charge_error()
    assert expected == pytest.approx(-offset / fit.pump_current(11) + 2e-12, abs=0.3e-12)
    model = settle(fit)
    _, error = model.phase_errors()
    assert np.mean(error[-200:]) == pytest.approx(expected, abs=3e-12)


def test_charge_gain_follows_the_table_slope():
    fit, steeper = with_table(), with_table(gain=2.0)
    assert steeper.charge_gain(11, fit.vmid) == pytest.approx(2 * fit.charge_gain(11, fit.vmid),
                                                              rel=1e-6)
    assert fit.charge_gain(11, fit.vmid) == pytest.approx(fit.pump_current(11), rel=1e-6)
    assert fit.charge_gain(14, fit.vmid) == pytest.approx(fit.pump_current(14), rel=1e-6)


def test_a_garbled_table_is_refused():
    fit = Fit.synthetic()
    with pytest.raises(FitError):
        dataclasses.replace(fit, charge_error=ERRORS, charge=-ERRORS)
    with pytest.raises(FitError):
        dataclasses.replace(fit, charge_error=ERRORS[5:], charge=ERRORS[5:] * 40e-6 + 1e-16)
    with pytest.raises(FitError):
        dataclasses.replace(fit, charge_error=ERRORS)
    with pytest.raises(FitError):
        dataclasses.replace(fit, measured_bands=[3, 16])


def test_table_and_measured_bands_survive_json(tmp_path):
    fit = dataclasses.replace(with_table(offset=1e-15), measured_bands=[4, 2], charge_vctrl=0.31)
    path = tmp_path / "fit.json"
    fit.to_json(path)
    again = Fit.from_json(path)
    assert again.measured_bands == [2, 4]
    assert again.charge == pytest.approx(fit.charge)
    assert again.charge_vctrl == pytest.approx(0.31)
    assert again.zero_charge_error() == pytest.approx(fit.zero_charge_error())


def test_output_cycles_of_a_held_ring_run_at_its_frequency():
    fit = Fit.synthetic()
    model = LoopModel(fit, band=6, vctrl=fit.vmid, icp=11, hold=True, ref_start=1e-9, phase=3.5)
    model.run_ratios([15] * 20)
    frequency = fit.frequency(6, fit.vmid)
    expected = frequency * np.array(model.ref_edges)
    assert np.array(model.cycles_at_ref) == pytest.approx(expected, rel=1e-9)
    assert model.fb_edges[0] == pytest.approx(11.5 / frequency, rel=1e-12)


def test_a_made_up_ring_takes_its_source():
    assert Fit.synthetic().source == "synthetic"
    assert Fit.synthetic(source="logic case").source == "logic case"


# CALIBRATION FIELDS

def test_calibration_fields_default_and_round_trip(tmp_path):
    fit = Fit.synthetic()
    assert (fit.delta_v, fit.tau_cal, fit.trim_fit) == (0.07, 60e-9, 40)
    assert fit.trim_ratio[[0, 40, 127]] == pytest.approx([0.5, 1.0, 2.0875])
    assert fit.level(-1) == pytest.approx(fit.vmid - 0.07)
    assert fit.level(1) == pytest.approx(fit.vmid + 0.07)
    ratio = np.linspace(0.48, 2.1, 128)
    changed = dataclasses.replace(fit, delta_v=0.051, tau_cal=90e-9, trim_ratio=ratio, trim_fit=12)
    changed.to_json(tmp_path / "fit.json")
    again = Fit.from_json(tmp_path / "fit.json")
    assert (again.delta_v, again.tau_cal, again.trim_fit) == (0.051, 90e-9, 12)
    assert again.trim_ratio == pytest.approx(ratio)
    # A fit written before these fields reads with their defaults.
    assert Fit.from_json(ROOT / "tests" / "cases" / "fit_tt.json").delta_v == 0.07


@pytest.mark.parametrize("options", [
    {"delta_v": 0.0}, {"delta_v": 0.4}, {"tau_cal": -1e-9}, {"trim_ratio": np.ones(127)},
    {"trim_ratio": -np.ones(128)}, {"trim_fit": 128}, {"trim_fit": 3.5}, {"trim_fit": True},
])
def test_unusable_calibration_fields_fail(options):
    with pytest.raises(FitError):
        Fit.synthetic(**options)
