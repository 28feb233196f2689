import math

import numpy as np
import pytest

import ngspice
import qsense
import sense_noise
from measure import MeasurementError

BOLTZMANN = 1.380649e-23


def spectrum(output, gain, low=50e6, high=2.3e9, points=34):
    """A noise run's spectra: output noise density(f) at the output and the same over gain(f)
    referred to the input."""
    frequency = np.geomspace(low, high, points)
    onoise = output(frequency)
    return {"frequency": frequency, "onoise_spectrum": onoise,
            "inoise_spectrum": onoise / gain(frequency)}


# FIRST STAGE

def test_flat_output_noise_over_the_band_referred_by_the_gain():
    raw = spectrum(lambda f: np.full(f.size, 100e-9), lambda f: np.full(f.size, 25.0))
    stage, gain = sense_noise.stage_noise(raw)
    assert gain == pytest.approx(25.0)
    assert stage == pytest.approx(100e-9 * math.sqrt(2e9 - 50e6) / 25, rel=1e-9)


def test_a_single_pole_integrates_to_its_arctangent_and_takes_the_gain_at_the_lower_edge():
    pole = 200e6
    density = 5e-6 / 26 / math.sqrt(pole)
    raw = spectrum(lambda f: density * 26 / np.sqrt(1 + (f / pole) ** 2),
                   lambda f: 26 / np.sqrt(1 + (f / pole) ** 2))
    stage, gain = sense_noise.stage_noise(raw)
    expected = density * math.sqrt(pole * (math.atan(2e9 / pole) - math.atan(50e6 / pole)))
    assert gain == pytest.approx(26 / math.sqrt(1 + 0.25 ** 2), rel=1e-9)
    assert stage == pytest.approx(expected * 26 / gain, rel=2e-3)


def test_fold_adds_the_stage_and_ktc_in_rms():
    assert sense_noise.fold(300e-6, 400e-6) == pytest.approx(500e-6)
    for stage, ktc in ((0.0, 300e-6), (300e-6, math.nan), (-1e-6, 300e-6)):
        with pytest.raises(MeasurementError):
            sense_noise.fold(stage, ktc)


@pytest.mark.parametrize("change", ["missing", "nan", "short band", "negative", "length",
                                    "no gain", "decreasing"])
def test_garbled_noise_output_fails(change):
    raw = spectrum(lambda f: np.full(f.size, 100e-9), lambda f: np.full(f.size, 25.0))
    if change == "missing":
        del raw["inoise_spectrum"]
    elif change == "nan":
        raw["onoise_spectrum"][7] = math.nan
    elif change == "short band":
        raw = spectrum(lambda f: np.full(f.size, 100e-9), lambda f: np.full(f.size, 25.0),
                       high=1.99e9)
    elif change == "negative":
        raw["onoise_spectrum"][3] = -1e-9
    elif change == "length":
        raw["inoise_spectrum"] = raw["inoise_spectrum"][:-1]
    elif change == "no gain":
        raw["inoise_spectrum"] = raw["onoise_spectrum"] * 2
    elif change == "decreasing":
        raw["frequency"] = raw["frequency"][::-1]
    with pytest.raises(MeasurementError):
        sense_noise.stage_noise(raw)


# WHOLE MEASUREMENT

VALUES_LOG = """@r.xlpf.r1[resistance] = 3.650000e+03
@c.xlpf.c1[capacitance] = 2.860000e-11
@c.xlpf.c2[capacitance] = 2.860000e-12
@c.xlpf.cw_vctrl[capacitance] = 1.500000e-16
@c.xlpf.cw_zero[capacitance] = 1.500000e-16
"""


def fake_run(log, raw, monkeypatch):
    def run(deck, folder, name, allow=ngspice.BENIGN, progress=None):
        assert deck == sense_noise.DECK
        for included in ("corner.sp", "cells.sp"):
            assert (folder / included).is_file()
        return ngspice.Result(log, 0.1, folder, name)
    monkeypatch.setattr(sense_noise.ngspice, "run", run)
    monkeypatch.setattr(sense_noise.ngspice, "read_raw", lambda path: raw)


def test_input_noise_of_a_corner_folds_its_own_ktc_and_reads_the_filter(tmp_path, monkeypatch):
    raw = spectrum(lambda f: np.full(f.size, 100e-9), lambda f: np.full(f.size, 25.0))
    fake_run(VALUES_LOG, raw, monkeypatch)
    values = {"process": "ss", "vdd": 0.665, "temp": 125.0, "rscale": 1.0, "cscale": 1.2}
    corner = ngspice.HandCorner("own", tmp_path / "corner", cells=("qsense", "lpf"), values=values)
    sensed = sense_noise.input_noise(corner, tmp_path / "run")
    ktc = math.sqrt(BOLTZMANN * (125 + 273.15) / (50e-15 * 1.2))
    stage = 100e-9 * math.sqrt(2e9 - 50e6) / 25
    assert sensed.ktc == pytest.approx(ktc, rel=1e-9)
    assert sensed.stage == pytest.approx(stage, rel=1e-9)
    assert sensed.sigma == pytest.approx(math.hypot(stage, ktc), rel=1e-9)
    assert sensed.filter_values == pytest.approx((28.6e-12 + 0.15e-15, 2.86e-12 + 0.15e-15, 3.65e3))
    assert qsense.ktc_noise(125.0, 60e-15) == pytest.approx(ktc)


def test_input_noise_without_the_filter_values_fails(tmp_path, monkeypatch):
    raw = spectrum(lambda f: np.full(f.size, 100e-9), lambda f: np.full(f.size, 25.0))
    fake_run(VALUES_LOG.replace("@c.xlpf.c2[capacitance] = 2.860000e-12\n", ""), raw, monkeypatch)
    corner = ngspice.HandCorner("tt", tmp_path / "corner", cells=("qsense", "lpf"))
    with pytest.raises(MeasurementError):
        sense_noise.input_noise(corner, tmp_path / "run")


def test_input_noise_without_the_comparator_in_the_netlist_fails(tmp_path, monkeypatch):
    raw = spectrum(lambda f: np.full(f.size, 100e-9), lambda f: np.full(f.size, 25.0))
    fake_run(VALUES_LOG, raw, monkeypatch)
    corner = ngspice.HandCorner("tt", tmp_path / "corner", cells=("lpf",))
    with pytest.raises(MeasurementError):
        sense_noise.input_noise(corner, tmp_path / "run")
