import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402
from model.blocks import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ring(frequency, stop, step=2e-12, chirp=0.0):
    time = np.arange(0, stop, step)
    phase = frequency * time * (1 + chirp * time / stop)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


# RING

def test_window_frequency_of_a_known_ring_from_every_node():
    time, wave = ring(4.0e9, 6e-9)
    later = np.roll(wave, 40)
    found = blocks.window_frequencies(time, [wave, later], 0.35, [(0.5e-9, 1.1e-9), (3e-9, 5.5e-9)])
    assert found == pytest.approx([4.0e9, 4.0e9], rel=2e-5)
    half = blocks.window_frequencies(time, [ring(2.0e9, 6e-9)[1]], 0.35, [(0.5e-9, 5.5e-9)])
    assert half == pytest.approx([2.0e9], rel=2e-5)


def test_window_frequency_fails_on_an_unsettled_or_short_window():
    time, wave = ring(4.0e9, 6e-9)
    step = wave.copy()
    step[time > 2.0e-9] = ring(4.2e9, 6e-9)[1][time > 2.0e-9]
    with pytest.raises(MeasurementError):
        blocks.window_frequencies(time, [wave, step], 0.35, [(2.2e-9, 5.5e-9)])
    with pytest.raises(MeasurementError):
        blocks.window_frequencies(time, [wave], 0.35, [(0.5e-9, 1.1e-9)])


def test_start_time_constant_of_a_known_rise():
    tau, settled, release = 3e-9, 4e9, 1e-9
    edges, t = [], release + 0.5e-9
    while t < 40e-9:
        edges.append(t)
        # the period that starts at t ends where the mean rate over it meets one cycle
        period = 1 / (settled * (1 - math.exp(-(t - release) / tau)))
        for _ in range(20):
            middle = t + period / 2
            period = 1 / (settled * (1 - math.exp(-(middle - release) / tau)))
        t += period
    assert blocks.start_time_constant(edges, release, settled) == pytest.approx(tau, rel=0.03)
    assert blocks.start_time_constant(edges, release, settled / 2 * 1.9) != pytest.approx(tau,
                                                                                         rel=0.03)


def test_start_time_constant_needs_a_rise():
    edges = np.arange(1, 200) / 4e9
    with pytest.raises(MeasurementError):
        blocks.start_time_constant(edges, 0.0, 4e9)


def test_divider_delay_and_its_spread():
    inputs = np.arange(400) / 4e9
    outputs = inputs[14::15][:20] + 61e-12
    assert blocks.divider_delay(inputs, outputs) == pytest.approx(61e-12)
    outputs[3] += 10e-12
    with pytest.raises(MeasurementError):
        blocks.divider_delay(inputs, outputs)


def test_divider_delay_of_about_one_input_period():
    # out lands within a picosecond of the next input edge, on either side of it
    period = 1 / 4.5e9
    inputs = np.arange(600) * period
    outputs = inputs[17::18][:25] + period + np.tile([-0.4e-12, 0.3e-12], 13)[:25]
    assert blocks.divider_delay(inputs, outputs) == pytest.approx(period, abs=0.5e-12)
    with pytest.raises(MeasurementError):
        blocks.divider_delay(inputs, inputs[:3] + 20e-12)


# DETECTOR AND PUMP

def test_cycle_charge_of_known_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    current = np.zeros_like(time)
    centres = 4e-9 * np.arange(2, 9)
    widths = np.linspace(-200e-12, 200e-12, centres.size)
    for centre, width in zip(centres, widths):
        inside = (time >= centre + min(width, 0)) & (time < centre + max(width, 0))
        current[inside] = 40e-6 * np.sign(width)
    charges = blocks.cycle_charges(time, current, centres, 4e-9)
    assert charges == pytest.approx(40e-6 * widths, abs=5e-17)
    with pytest.raises(MeasurementError):
        blocks.cycle_charges(time, current, [39e-9], 4e-9)


def test_pulse_timing_at_zero_error():
    ref = 4e-9 * np.arange(1, 12)
    error = np.linspace(-25e-12, 25e-12, ref.size)
    fb = ref + error
    up_rise, dn_rise = ref + 23e-12, fb + 21e-12
    fall = np.maximum(up_rise, dn_rise) + 42e-12
    timing = blocks.pulse_timing(ref, fb, np.column_stack((up_rise, fall)),
                                 np.column_stack((dn_rise, fall + 1e-12)))
    # the shorter pulse is up at positive error; the fitted line reads it at zero
    assert timing["up_delay"] == pytest.approx(23e-12, abs=1e-15)
    assert timing["dn_delay"] == pytest.approx(21e-12, abs=1e-15)
    assert 35e-12 < timing["reset_width"] < 45e-12
    with pytest.raises(MeasurementError):
        blocks.pulse_timing(ref[:2], fb[:2], np.column_stack((up_rise, fall))[:2],
                            np.column_stack((dn_rise, fall))[:2])


# NETLIST

def test_filter_elements_from_its_topology():
    elements = blocks.lpf_elements((CASES / "model_lpf.sp").read_text())
    assert elements == {"r1": ["r1"], "c1": ["c1", "cw_zero"], "c2": ["c2", "cw_vctrl"]}
    values = blocks.element_values((CASES / "model_values.log").read_text())
    filtered = blocks.lpf_values(elements, values)
    assert filtered["r1"] == pytest.approx(17.4e3)
    assert filtered["c1"] == pytest.approx(9.12e-12 + 0.15e-15)
    assert filtered["c2"] == pytest.approx(0.912e-12 + 0.15e-15)


def test_filter_with_a_second_resistor_or_a_missing_value_fails():
    with pytest.raises(MeasurementError):
        blocks.lpf_elements((CASES / "model_lpf_shunt.sp").read_text())
    elements = blocks.lpf_elements((CASES / "model_lpf.sp").read_text())
    with pytest.raises(MeasurementError):
        blocks.lpf_values(elements, {"r.xlpf.r1": 1e4})
    with pytest.raises(MeasurementError):
        blocks.lpf_elements("* nothing here\n")


def test_filter_reader_takes_the_three_ports_only():
    text = (CASES / "model_lpf.sp").read_text()
    # the two-port filter of the first cut, and R1 to a node other than the vzero port
    with pytest.raises(MeasurementError):
        blocks.lpf_elements(text.replace("lpf vctrl vzero vss", "lpf vctrl vss"))
    with pytest.raises(MeasurementError):
        blocks.lpf_elements(text.replace("R1 vctrl vzero", "R1 vctrl inner"))
    # the capacitors go by node, whatever their names
    swapped = text.replace("C1 vzero", "Cbig vzero").replace("C2 vctrl", "Csmall vctrl")
    assert blocks.lpf_elements(swapped) == {"r1": ["r1"], "c1": ["cbig", "cw_zero"],
                                            "c2": ["csmall", "cw_vctrl"]}


# NOISE

def noise_run(scale=1.0):
    frequency = np.array([1e4, 1e6, 1e8])
    first = np.array([3e-12, 1e-12, 1e-12])
    second = np.array([4e-12, 4e-12, 4e-12])
    return {"frequency": frequency,
            "onoise_spectrum": np.sqrt(first ** 2 + second ** 2) * scale,
            "onoise_n.xvco.nhead3": first, "onoise_n.xvco.nhead3_id": first * 0.5,
            "onoise_n.xvco.nhead3_1overf": np.array([2.8e-12, 0.3e-12, 0.03e-12]),
            "onoise_r.xvco.rpgate": second, "onoise_r.xvco.rpgate_thermal": second,
            "onoise_n.xbias.nring_n_1overf": np.zeros(3)}


def test_device_noise_splits_devices_and_their_flicker():
    devices = blocks.device_noise(noise_run())
    assert set(devices) == {"n.xvco.nhead3", "r.xvco.rpgate"}
    total, flicker = devices["n.xvco.nhead3"]
    assert flicker[0] == pytest.approx(2.8e-12)
    assert devices["r.xvco.rpgate"][1] == pytest.approx(np.zeros(3))
    assert blocks.group("n.xvco.nhead3") == "ring"
    assert blocks.group("r.xlpf.r1") == "filter"
    with pytest.raises(MeasurementError):
        blocks.group("n.xmystery.n1")


def test_device_noise_that_does_not_add_up_fails():
    with pytest.raises(MeasurementError):
        blocks.device_noise(noise_run(scale=1.2))
    run = noise_run()
    del run["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        blocks.device_noise(run)


def test_wrdata_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e6 0.5 -0.1 1e6 2.0 3.0\n 1e7 0.4 -0.2 1e7 1.0 1.5\n")
    frequency, (first, second) = blocks.read_wrdata(path, 2)
    assert frequency == pytest.approx([1e6, 1e7])
    assert first == pytest.approx([0.5 - 0.1j, 0.4 - 0.2j])
    assert second[1] == pytest.approx(1.0 + 1.5j)
    with pytest.raises(MeasurementError):
        blocks.read_wrdata(path, 3)
    path.write_text(" 1e6 0.5 -0.1 2e6 2.0 3.0\n")
    with pytest.raises(MeasurementError):
        blocks.read_wrdata(path, 2)


def test_inner_nodes_are_read_at_the_middle_of_their_own_swing():
    time = np.linspace(0, 4e-9, 8001)
    inner = 0.55 + 0.15 * np.sin(2 * np.pi * 3e9 * time)  # from a virtual ground at 0.4 V to 0.7 V
    out = 0.35 + 0.35 * np.sin(2 * np.pi * 3e9 * time)
    middle = blocks.swing_middle(time, inner, 0.5e-9)
    assert middle == pytest.approx(0.55, abs=1e-3)
    (hz,) = blocks.window_frequencies(time, [out, inner], [0.35, middle], [(1e-9, 3.5e-9)])
    assert hz == pytest.approx(3e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        blocks.window_frequencies(time, [inner], 0.35, [(1e-9, 3.5e-9)])


def test_a_wave_that_does_not_swing_has_no_middle():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasurementError):
        blocks.swing_middle(time, np.full(101, 0.4), 0.5e-9)
    with pytest.raises(MeasurementError):
        blocks.swing_middle(time, np.zeros(100), 0.5e-9)
