import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402
from model import channels, seeds  # noqa: E402
from model.fits import Fit  # noqa: E402
from model.seeds import SeedError  # noqa: E402

CODES = (10, 11)


def point(name="spread 3.875 GHz top"):
    return next(item for item in channels.points() if item.name == name)


def plan_of(fit, names=("spread 3.875 GHz top", "integer 14")):
    plan = {}
    for name in names:
        entry = point(name)
        band = int(np.argmin([abs(fit.frequency(b, fit.vmid) - entry.target) for b in range(16)]))
        vctrl = pll_model.solve_vctrl(fit, band, entry.frequency)
        plan[name] = {"point": entry, "band": band, "vctrl": vctrl,
                      "loop": pll_model.loop_at(fit, band, vctrl, entry)}
    return plan


# PICKING THE SEEDS

def test_least_and_most_loop_gain_in_either_order():
    low = {10: 0.91, 11: 0.93}
    high = {10: 1.08, 11: 1.12}
    middle = {10: 1.0, 11: 0.99}
    assert seeds.extremes({3: low, 7: high, 9: middle}) == (3, 7)
    assert seeds.extremes({3: high, 7: low, 9: middle}) == (7, 3)
    assert seeds.extremes({9: middle, 7: low, 3: high}) == (7, 3)


def test_a_seed_low_at_one_code_only_is_the_least():
    # seed 4 is higher at code 10 but lowest of all at code 11
    gains = {2: {10: 0.95, 11: 0.96}, 4: {10: 1.02, 11: 0.90}, 6: {10: 1.01, 11: 1.13}}
    assert seeds.extremes(gains) == (4, 6)


def test_gain_ratio_is_the_pump_ratio_times_the_ring_ratio():
    pump = seeds.pump_ratios({10: 40e-6, 11: 44e-6}, {1: {10: 36e-6, 11: 44e-6},
                                                      2: {10: 44e-6, 11: 48.4e-6}})
    ring = seeds.ring_ratios(2.4e9, {1: 2.64e9, 2: 1.92e9})
    gains = seeds.gain_ratios(pump, ring)
    assert gains[1] == pytest.approx({10: 0.9 * 1.1, 11: 1.1})
    assert gains[2] == pytest.approx({10: 1.1 * 0.8, 11: 1.1 * 0.8})
    assert seeds.extremes(gains) == (2, 1)


# SCALING A LOOP

def test_twice_the_pump_current_gives_the_loop_of_twice_the_current():
    fit = Fit.synthetic()
    doubled = dataclasses.replace(fit, i_unit=2 * fit.i_unit)
    plan, plan_doubled = plan_of(fit), plan_of(doubled)
    runs_pump = seeds.pump_ratios({code: 40e-6 for code in CODES},
                                  {5: {code: 80e-6 for code in CODES}})
    ring = seeds.ring_ratios(2.4e9, {5: 2.4e9})
    rows = pll_model.seed_rows(plan, runs_pump[5], ring[5])
    for (name, pm, bandwidth), entry in zip(rows, plan_doubled.values()):
        _, expected_pm = entry["loop"].phase_margin()
        assert pm == pytest.approx(expected_pm, rel=1e-9)
        assert bandwidth == pytest.approx(entry["loop"].bandwidth(), rel=1e-9)
    loop = plan["integer 14"]["loop"]
    assert seeds.scaled(loop, 2.0, 1.0).gain == pytest.approx(2 * loop.gain, rel=1e-12)
    assert seeds.scaled(loop, 1.0, 0.5).kvco == pytest.approx(0.5 * loop.kvco, rel=1e-12)
    # the higher gain raises the bandwidth; half the current would not
    assert rows[0][2] > plan["spread 3.875 GHz top"]["loop"].bandwidth() * 1.3


def test_ring_and_pump_ratios_act_on_the_loop_alike():
    fit = Fit.synthetic()
    plan = plan_of(fit)
    by_pump = pll_model.seed_rows(plan, {code: 1.2 for code in CODES}, 1.0)
    by_ring = pll_model.seed_rows(plan, {code: 1.0 for code in CODES}, 1.2)
    assert np.allclose([row[1:] for row in by_pump], [row[1:] for row in by_ring], rtol=1e-9)


def test_the_printed_figure_is_the_worse_of_nominal_and_seed():
    nominal = [("a", 55.0, 8.0e6), ("b", 54.0, 11.0e6)]
    weaker = [("a", 53.0, 7.0e6), ("b", 56.0, 10.0e6)]
    stronger = [("a", 56.0, 9.0e6), ("b", 55.0, 12.5e6)]
    result = pll_model.judged(nominal, weaker, stronger)
    assert result["phase_margin_deg"][0] == 53.0
    assert result["bandwidth_min_mhz"][0] == 7.0e6
    assert result["bandwidth_max_mhz"][0] == 12.5e6
    # the nominal netlist is printed where it is worse than the seeds
    result = pll_model.judged(weaker, nominal, nominal)
    assert result["phase_margin_deg"][0] == 53.0
    assert result["bandwidth_min_mhz"][0] == 7.0e6
    assert result["bandwidth_max_mhz"][0] == 11.0e6
    assert result["phase_margin_deg"][1:] == (("a", 53.0, 7.0e6), ("b", 54.0, 11.0e6),
                                              ("b", 54.0, 11.0e6))


def test_the_margin_is_taken_at_the_most_loop_gain_too():
    # above the filter's optimum the margin falls with more gain
    nominal = [("a", 50.0, 8.0e6)]
    weaker = [("a", 54.0, 5.0e6)]
    stronger = [("a", 40.0, 12.0e6)]
    assert pll_model.judged(nominal, weaker, stronger)["phase_margin_deg"][0] == 40.0
    assert pll_model.judged(nominal, stronger, weaker)["phase_margin_deg"][0] == 40.0


def test_mismatch_figures_of_known_runs():
    fit = Fit.synthetic()
    plan = plan_of(fit)
    rows = []
    for name, entry in plan.items():
        loop = entry["loop"]
        _, pm = loop.phase_margin()
        rows.append((name, entry["band"], entry["vctrl"], loop.kvco, loop.gain, 0.0, pm, pm,
                     loop.bandwidth()))
    runs = {"codes": list(CODES), "nominal": {"pump": {10: 40e-6, 11: 44e-6}, "ring_gain": 2.4e9,
                                             "ring_hz": 3.87e9},
            "pump": {1: {10: 40e-6, 11: 44e-6}, 2: {10: 20e-6, 11: 22e-6},
                     3: {10: 60e-6, 11: 66e-6}},
            "ring_gain": {1: 2.4e9, 2: 2.4e9, 3: 2.4e9}, "ring_hz": {1: 3.87e9, 2: 3.8e9, 3: 3.9e9}}
    figures = pll_model.mismatch_figures(plan, rows, runs)
    half = pll_model.seed_rows(plan, {10: 0.5, 11: 0.5}, 1.0)
    more = pll_model.seed_rows(plan, {10: 1.5, 11: 1.5}, 1.0)
    assert figures["bandwidth_min_mhz"] == pytest.approx(min(row[2] for row in half) / 1e6)
    assert figures["bandwidth_max_mhz"] == pytest.approx(max(row[2] for row in more) / 1e6)
    nominal_pm = min(row[6] for row in rows)
    assert figures["phase_margin_deg"] == pytest.approx(min(
        nominal_pm, min(row[1] for row in half), min(row[1] for row in more)))


# MISSING OR GARBLED SEEDS

@pytest.mark.parametrize("garble", ["missing code", "extra code", "nan", "negative", "text",
                                    "no seed", "seed name"])
def test_garbled_pump_seeds_fail(garble):
    nominal = {10: 40e-6, 11: 44e-6}
    row = {10: 41e-6, 11: 43e-6}
    table = {
        "missing code": {1: {10: 41e-6}},
        "extra code": {1: {**row, 12: 48e-6}},
        "nan": {1: {**row, 11: math.nan}},
        "negative": {1: {**row, 10: -41e-6}},
        "text": {1: {**row, 10: "41e-6"}},
        "no seed": {},
        "seed name": {"1": row},
    }[garble]
    with pytest.raises(SeedError):
        seeds.pump_ratios(nominal, table)


def test_garbled_ring_seeds_and_unmatched_seeds_fail():
    with pytest.raises(SeedError):
        seeds.ring_ratios(2.4e9, {1: 2.3e9, 2: None})
    with pytest.raises(SeedError):
        seeds.ring_ratios(0.0, {1: 2.3e9})
    with pytest.raises(SeedError):
        seeds.ring_ratios(2.4e9, {1: math.inf})
    with pytest.raises(SeedError):
        seeds.gain_ratios({1: {10: 1.0}, 2: {10: 1.0}}, {1: 1.0})
    with pytest.raises(SeedError):
        seeds.extremes({1: {}})
    with pytest.raises(SeedError):
        seeds.scaled(plan_of(Fit.synthetic())["integer 14"]["loop"], 0.0, 1.0)


CODE_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 25.000000
pump code 10 up 4.012e-05 unit 2.5e-06
pump code 10 dn -3.988e-05 unit 2.5e-06
pump code 11 up 4.41e-05 unit 2.51e-06
pump code 11 dn -4.39e-05 unit 2.51e-06
"""


def test_code_currents_of_a_known_log():
    currents, units = pll_model.code_currents(CODE_LOG, [10, 11])
    assert currents == pytest.approx({10: 40.0e-6, 11: 44.0e-6})
    assert units == pytest.approx({10: 2.5e-6, 11: 2.51e-6})


@pytest.mark.parametrize("log", [
    CODE_LOG.replace("pump code 11 dn -4.39e-05 unit 2.51e-06\n", ""),
    CODE_LOG + "pump code 11 dn -4.39e-05 unit 2.51e-06\n",
    CODE_LOG.replace("dn -3.988e-05", "dn 3.988e-05"),
    CODE_LOG.replace("up 4.41e-05", "up nan"),
    CODE_LOG.replace("up 4.41e-05", "up 4.4l-05"),
    "",
])
def test_a_missing_or_garbled_code_line_fails(log):
    with pytest.raises(pll_model.BenchError):
        pll_model.code_currents(log, [10, 11])
