import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.events import LoopModel, ModelError  # noqa: E402
from model.fits import Fit, FitError  # noqa: E402

F_REF = 250e6


def target_vctrl(fit, band, hz):
    grid = np.linspace(fit.window[0], fit.window[1], 401)
    return float(np.interp(hz, [fit.frequency(band, v) for v in grid], grid))


# FIT

def test_synthetic_ring_spans_its_share_and_steps_down():
    fit = Fit.synthetic(fastest_hz=5.0e9, step=0.06, span=0.13)
    assert fit.frequency(0, 0.5) == pytest.approx(5.0e9, rel=1e-9)
    assert fit.frequency(0, 0.2) == pytest.approx(5.0e9 / 1.13, rel=1e-9)
    assert fit.frequency(1, 0.5) == pytest.approx(5.0e9 / 1.06, rel=1e-9)
    assert fit.kvco(0, 0.35) == pytest.approx((5.0e9 - 5.0e9 / 1.13) / 0.3, rel=1e-6)


def test_fit_survives_json_and_rejects_a_garbled_or_short_one(tmp_path):
    fit = Fit.synthetic()
    path = tmp_path / "fit.json"
    fit.to_json(path)
    again = Fit.from_json(path)
    assert again.frequency(7, 0.31) == pytest.approx(fit.frequency(7, 0.31), rel=1e-12)
    with pytest.raises(FitError):
        Fit.from_text("{not json")
    with pytest.raises(FitError):
        Fit.from_text('{"corner": "tt", "vdd": 0.7}')
    with pytest.raises(FitError):
        Fit.synthetic(i_unit=-1e-6)


# EVENTS

def test_held_ring_divides_its_own_frequency():
    fit = Fit.synthetic()
    model = LoopModel(fit, band=6, vctrl=fit.vmid, icp=11, hold=True, ref_start=1.0)
    edges = model.run_ratios([15, 16])
    period = 1 / fit.frequency(6, fit.vmid)
    assert edges == pytest.approx([15 * period, 31 * period], abs=1e-16)


def test_ring_starting_in_hold_follows_its_bias_rise():
    # From zero bias the phase is f (t - tau (1 - exp(-t / tau))). The ring bias settles well
    # inside one quadrature stretch, which holds the edges within about 3 fs.
    fit = dataclasses.replace(Fit.synthetic(), bias_tau_hold=0.27e-9)
    hz = fit.frequency(6, fit.vmid)
    tau = fit.bias_tau_hold
    model = LoopModel(fit, band=6, vctrl=fit.vmid, icp=11, hold=True, ref_start=1.0, bias=0.0)
    edges = model.run_ratios([15, 16])
    cycles = [hz * (t - tau * (1 - math.exp(-t / tau))) for t in edges]
    assert cycles == pytest.approx([15, 31], abs=1e-5)
    assert edges[0] == pytest.approx(15 / hz + tau, rel=1e-3)


def test_up_pulse_charges_the_filter_by_current_times_width():
    fit = Fit.synthetic()
    model = LoopModel(fit, band=6, vctrl=0.35, icp=11, running=False, ref_start=0.0)
    assert model.next_fb_edge(15, limit=1e-9) is None
    current = fit.pump_current(11)
    total = fit.c1 * 0.35 + fit.c2 * 0.35 + current * 1e-9
    assert model.q == pytest.approx(total, rel=1e-12, abs=0)
    # long after the pulse the two capacitors share the charge
    assert model.vctrl > 0.35 + current * 1e-9 / (fit.c1 + fit.c2)


def test_a_late_fb_raises_the_control_and_a_leading_one_lowers_it():
    fit = Fit.synthetic()
    for start, sign in ((0.3e-9, 1), (-0.3e-9, -1)):
        vctrl = target_vctrl(fit, 6, 15 * F_REF)
        model = LoopModel(fit, band=6, vctrl=vctrl, icp=11, ref_start=15 / (15 * F_REF) - start)
        model.run_ratios([15] * 2)
        assert np.sign(model.vctrl - vctrl) == sign
        assert np.sign(model.phase_errors()[1][0]) == sign


def test_loop_settles_from_half_a_nanosecond_with_no_slip():
    fit = Fit.synthetic()
    goal = 15.5 * F_REF
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - goal) for b in range(16)]))
    vctrl = target_vctrl(fit, band, goal)
    model = LoopModel(fit, band=band, vctrl=vctrl, icp=11, ref_start=15 / goal - 0.5e-9)
    model.run_ratios([15, 16] * 150)
    _, error = model.phase_errors()
    assert abs(error[0]) == pytest.approx(0.5e-9, rel=0.05)
    assert abs(np.mean(error[-64:])) < 40e-12
    assert not model.slips
    assert model.frequency() == pytest.approx(goal, rel=0.01)


def test_skew_sets_the_zero_charge_offset():
    fit = Fit.synthetic(up_delay=0.0, dn_delay=12e-12)
    goal = 16 * F_REF
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - goal) for b in range(16)]))
    model = LoopModel(fit, band=band, vctrl=target_vctrl(fit, band, goal), icp=12,
                      ref_start=1 / F_REF)
    model.run_ratios([16] * 600)
    _, error = model.phase_errors()
    assert np.mean(error[-100:]) == pytest.approx(-12e-12, abs=1e-12)


def test_second_reference_edge_with_up_still_set_is_a_slip():
    fit = Fit.synthetic()
    model = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False)
    model.next_fb_edge(15, limit=2.5 / F_REF)
    assert model.slips == pytest.approx([1 / F_REF, 2 / F_REF])


def test_ring_off_without_limit_fails():
    fit = Fit.synthetic()
    model = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False)
    with pytest.raises(ModelError):
        model.next_fb_edge(0)


# CANCELLATION DAC AND SENSE WINDOW

def pump_pulse_model(fit, dac=None):
    """A locked ring whose fb edge leads the first reference edge by 0.3 ns."""
    goal = 16 * F_REF
    band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - goal) for b in range(16)]))
    return LoopModel(fit, band=band, vctrl=target_vctrl(fit, band, goal), icp=12,
                     ref_start=16 / goal + 0.3e-9, dac=dac)


def test_dac_charge_opposite_to_the_pump_pulse_leaves_the_total_charge():
    fit = Fit.synthetic()
    pump = pump_pulse_model(fit)
    pump.next_fb_edge(16)
    start = pump.q
    stop = pump.ref_start + 0.6 / F_REF
    assert pump.next_fb_edge(16, limit=stop) is None
    charge = pump.q - start
    # dn from the fb edge, up from the reference edge, both until the reset
    assert charge == pytest.approx(-fit.pump_current(12) * 0.3e-9, rel=1e-6, abs=0)

    cancelled = pump_pulse_model(fit, dac=lambda n: -charge if n == 0 else 0.0)
    cancelled.next_fb_edge(16)
    assert cancelled.q == start
    assert cancelled.next_fb_edge(16, limit=stop) is None
    assert cancelled.q == pytest.approx(start, abs=1e-6 * abs(charge))
    assert cancelled.dac_charges == [-charge]


def test_dac_alone_moves_the_total_charge_by_its_charge_inside_its_window():
    # With the ring off the pump sources from the first reference edge on, the same in both
    # runs, so the difference of total charge is the DAC's alone.
    fit = Fit.synthetic()
    period = 1 / F_REF
    charge = 3 * 0.625e-15
    dac_start = 30e-12
    width = period / 2 - dac_start
    ref_start = 1e-9
    for when, share in ((dac_start / 2, 0.0), (dac_start + width / 4, 0.25),
                        (dac_start + width / 2, 0.5), (period / 2, 1.0), (0.9 * period, 1.0),
                        (period + dac_start + width / 2, 0.5 * 2.0 / 3.0 + 1.0)):
        plain = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False, ref_start=ref_start)
        plain.next_fb_edge(15, limit=ref_start + when)
        pulsed = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False, ref_start=ref_start,
                           dac=lambda n: charge * (1.0 - n / 3.0), dac_start=dac_start)
        pulsed.next_fb_edge(15, limit=ref_start + when)
        assert pulsed.q - plain.q == pytest.approx(share * charge, abs=1e-6 * charge), when


def test_dac_in_hold_puts_no_charge_and_zero_charges_keep_the_edges():
    fit = Fit.synthetic()
    held = LoopModel(fit, band=6, vctrl=fit.vmid, icp=11, hold=True, ref_start=1e-9,
                     dac=lambda n: 1e-15)
    held.next_fb_edge(15, limit=1e-9 + 1 / F_REF)
    assert held.vctrl == pytest.approx(fit.vmid, abs=1e-15)

    plain = pump_pulse_model(fit)
    zero = pump_pulse_model(fit, dac=lambda n: 0)
    assert zero.run_ratios([16, 17, 15] * 20) == pytest.approx(plain.run_ratios([16, 17, 15] * 20),
                                                              abs=1e-15)
    assert zero.vctrl_at_falls == pytest.approx(plain.vctrl_at_falls, abs=1e-12)


def test_vctrl_is_recorded_at_every_falling_edge():
    fit = Fit.synthetic()
    model = pump_pulse_model(fit, dac=lambda n: 2e-15)
    model.run_ratios([16] * 10)
    period = 1 / F_REF
    count = len(model.fall_edges)
    assert count >= 9
    assert model.fall_edges == pytest.approx(model.ref_start + period * (np.arange(count) + 0.5),
                                             abs=1e-18)
    assert len(model.vctrl_at_falls) == count

    for index in (0, 4):
        again = pump_pulse_model(fit, dac=lambda n: 2e-15)
        again.next_fb_edge(16)
        while again.next_fb_edge(16, limit=model.fall_edges[index]) is not None:
            pass
        assert again.now == model.fall_edges[index]
        assert model.vctrl_at_falls[index] == pytest.approx(again.vctrl, abs=1e-12)


@pytest.mark.parametrize("dac, dac_start", [
    (2e-15, 10e-12),
    (lambda n: 1e-15, -1e-12),
    (lambda n: 1e-15, 2e-9),
    (lambda n: 1e-15, "late"),
])
def test_garbled_dac_or_start_fails(dac, dac_start):
    fit = Fit.synthetic()
    with pytest.raises(ModelError):
        LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False, dac=dac, dac_start=dac_start)


@pytest.mark.parametrize("charge", [math.nan, math.inf, "1e-15", None, True])
def test_dac_giving_no_charge_fails(charge):
    fit = Fit.synthetic()
    model = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False, dac=lambda n: charge)
    with pytest.raises(ModelError):
        model.next_fb_edge(15, limit=1 / F_REF)


# LEVEL SOURCE AND TRIM

@pytest.mark.parametrize("level", [-1, 1])
def test_held_control_and_filter_node_relax_to_the_level(level):
    fit = Fit.synthetic(delta_v=0.05, tau_cal=40e-9)
    model = LoopModel(fit, band=6, vctrl=fit.vmid, vzero=fit.vmid + 0.02, icp=11, hold=True,
                      running=False, ref_start=0.0)
    model.set_controls(level=level)
    span = 70e-9
    assert model.next_fb_edge(15, limit=span) is None
    target = fit.vmid + level * 0.05
    decay = math.exp(-span / 40e-9)
    assert model.vctrl == pytest.approx(target + (fit.vmid - target) * decay, abs=1e-12)
    assert model.vzero == pytest.approx(target + (fit.vmid + 0.02 - target) * decay, abs=1e-12)
    # A swapped sign, a time constant off by two or the old path through R1 would miss by mV.
    model.set_controls(level=0)
    model.next_fb_edge(15, limit=span + 2e-6)
    assert model.vctrl == pytest.approx(fit.vmid, abs=1e-12)
    assert model.vzero == pytest.approx(fit.vmid, abs=1e-12)


def test_held_ring_follows_the_relaxing_control():
    # On a linear curve f = a + b v the phase is a t + b (L t + (v0 - L) tau (1 - exp(-t / tau))).
    fit = Fit.synthetic(delta_v=0.07, tau_cal=60e-9)
    band = 6
    slope = (fit.frequency(band, 0.5) - fit.frequency(band, 0.2)) / 0.3
    model = LoopModel(fit, band=band, vctrl=fit.vmid, icp=11, hold=True, ref_start=1.0, level=1)
    edge = model.next_fb_edge(15)
    level, tau = fit.vmid + 0.07, 60e-9
    cycles = fit.frequency(band, level) * edge - slope * 0.07 * tau * (1 - math.exp(-edge / tau))
    assert cycles == pytest.approx(15, abs=1e-6)
    assert edge > 15 / fit.frequency(band, level)


@pytest.mark.parametrize("trim", [0, 40, 127])
def test_trim_scales_the_pump_and_the_dac(trim):
    fit = Fit.synthetic()
    scale = (40 + trim) / 80
    model = LoopModel(fit, band=6, vctrl=0.35, icp=11, running=False, ref_start=0.0, trim=trim)
    model.next_fb_edge(15, limit=1e-9)
    total = (fit.c1 + fit.c2) * 0.35 + fit.pump_current(11) * scale * 1e-9
    assert model.q == pytest.approx(total, rel=1e-12, abs=0)

    charge = 2e-15
    plain = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False, ref_start=1e-9)
    pulsed = LoopModel(fit, band=0, vctrl=0.35, icp=11, running=False, ref_start=1e-9,
                       dac=lambda n: charge)
    pulsed.set_controls(trim=trim)
    for run in (plain, pulsed):
        run.next_fb_edge(15, limit=1e-9 + 0.9 / F_REF)
    assert pulsed.q - plain.q == pytest.approx(charge * scale, rel=1e-9)


def test_a_measured_trim_transfer_scales_from_the_fitted_code():
    ratio = (40 + np.arange(128)) / 80 * 1.02
    ratio[100] = 1.5
    fit = Fit.synthetic(trim_ratio=ratio, trim_fit=60)
    assert fit.trim_scale(100) == pytest.approx(1.5 / ratio[60])
    assert fit.trim_scale(60) == 1.0
    for bad in (-1, 128, 2.5, True):
        with pytest.raises(FitError):
            fit.trim_scale(bad)
    with pytest.raises(FitError):
        fit.level(2)
