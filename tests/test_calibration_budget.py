import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import calibration_budget as budget  # noqa: E402
from calibration_budget import BudgetError  # noqa: E402
from model import channels  # noqa: E402
from model.fits import Fit  # noqa: E402

# Lines of the model bench's log at tt (signoff sim signoff/bamspreadclock.toml model --corner tt)
LOG = (ROOT / "tests/cases/model_points_tt.log").read_text()


# LOG

def test_the_log_gives_the_visited_errors_and_every_point():
    visited, points = budget.read_log(LOG)
    assert visited == pytest.approx((-223.6e-12, 230.1e-12))
    assert len(points) == len(channels.points()) == 51
    assert points["integer 14"] == (7, 0.3671)
    assert points["switch 17 to 17.9 spread bottom"] == (3, 0.3498)


def test_the_log_gives_the_bench_figures():
    assert budget.printed_figures(LOG) == {"phase_margin_deg": 54.38, "bandwidth_min_mhz": 6.818,
                                           "bandwidth_max_mhz": 11.79}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("  integer 16 ", "  integer 16x", 1),
    lambda text: "\n".join(line for line in text.splitlines() if "integer 18" not in line),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.replace("over -223.6 to", "over 12.0 to"),
    lambda text: text.replace("pump gain over", "pump gain near"),
    lambda text: text + "nominal netlist, fractional points at the pump gain over -1 to 1 ps\n"])
def test_a_garbled_log_fails(garble):
    with pytest.raises(BudgetError):
        budget.read_log(garble(LOG))


def test_a_missing_figure_fails():
    with pytest.raises(BudgetError):
        budget.printed_figures(LOG.replace("bandwidth_max_mhz = 11.79", ""))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_run(tmp_path)


# A SEED'S RING

def test_a_seed_ring_runs_offset_at_the_mismatch_point_and_gain_times_the_slope():
    fit = Fit.synthetic()
    at = 0.35
    ring = budget.Ring(fit, at, offset=1.02, gain=0.9)
    assert ring.frequency(5, at) == pytest.approx(1.02 * fit.frequency(5, at), rel=1e-12)
    assert ring.kvco(5, 0.3) == pytest.approx(0.9 * fit.kvco(5, 0.3), rel=1e-12)
    target = fit.frequency(5, 0.32)
    v = ring.lock(5, target)
    assert ring.frequency(5, v) == pytest.approx(target, rel=1e-6)
    # 2 % faster, so it locks below the nominal's vctrl
    assert v < budget.Ring(fit).lock(5, target)


def test_a_faster_seed_can_pick_a_slower_band():
    fit = Fit.synthetic()
    target = fit.frequency(5, fit.vdd / 2)
    assert budget.Ring(fit).band_for(target) == 5
    assert budget.Ring(fit, 0.35, offset=1.06, gain=1.0).band_for(target) == 6
    assert budget.Ring(fit, 0.35, offset=0.94, gain=1.0).band_for(target) == 4


# THIRD COUNT

def test_three_counts_give_the_local_gain_of_a_quadratic():
    # f(u) = 150 + 55 u + 5 u^2 at u = -1, 0, 1; lock at 180 lies near u = 30 / 55
    bend = budget.estimated_bend(100, 150, 210, 180)
    assert bend == pytest.approx(1 + 4 * 10 * 30 / 110 ** 2)
    assert bend == pytest.approx((55 + 2 * 5 * 30 / 55) / 55)
    assert budget.estimated_bend(100, 155, 210, 180) == pytest.approx(1.0)
    # the same curvature below vmid lowers it
    assert budget.estimated_bend(100, 150, 210, 120) < 1


# LOOP TABLE

def test_the_table_inverts_its_own_bandwidth():
    fit = Fit.synthetic()
    family = budget.Family(fit, 2e-6, 1e-4, 120)
    scale = 1e-5
    width = family.bandwidth(scale)
    assert family.scale_for(width) == pytest.approx(scale, rel=1e-6)
    margin, exact = family.exact(scale)
    assert width == pytest.approx(exact, rel=1e-4)
    assert family.margin(scale) == pytest.approx(margin, abs=0.01)
    assert family.bandwidth(2 * scale) > 1.6 * width
    with pytest.raises(BudgetError):
        family.bandwidth(1e-3)


def test_the_sensitivity_is_near_one_for_a_loop_at_its_optimum():
    family = budget.Family(Fit.synthetic(), 2e-6, 1e-4, 120)
    assert 0.7 < budget.sensitivity(family) < 1.1
    assert math.isfinite(budget.sensitivity(family, 4e6))


# TRIMS OVER THE WINDOWS' PHASES

def row_of(periods, nint=15, kind="integer"):
    point = channels.Point("test", nint * 250e6, nint * 250e6, nint, kind)
    return {"point": point, "periods": periods, "lock_periods": 640.0, "scale": 1e-5,
            "span": (94, 96)}


def test_every_phase_of_the_windows_gives_its_code():
    found = budget.codes_of(row_of([592.21, 640.0, 687.79]), 100_000, "contract")
    # D of 94, 95 and 96 at nint 15
    assert {item[2] for item in found} == {94, 95, 96}
    assert {item[0] for item in found} == {round(100_000 / (d * 15)) - 40 for d in (94, 95, 96)}
    whole = budget.codes_of(row_of([592.0, 640.0, 688.0]), 100_000, "contract")
    assert {item[2] for item in whole} == {96}


def test_the_trimmed_loop_takes_its_least_and_most_over_the_phases():
    family = budget.Family(Fit.synthetic(), 2e-6, 1e-4, 120)
    trims = budget.trimmed(row_of([592.21, 640.0, 687.79]), family, {"integer": 100_000},
                           "contract")
    codes = sorted(trims["codes"])
    assert trims["least"] == pytest.approx(family.bandwidth(1e-5 * (40 + codes[0]) / 80))
    assert trims["most"] == pytest.approx(family.bandwidth(1e-5 * (40 + codes[-1]) / 80))
    assert trims["least"] < trims["most"]


def mismatch_of(order):
    codes = list(range(10, 15))
    seeds = {"1": (0.95, 1.0, 0.97, 1.01), "2": (1.04, 1.02, 1.03, 0.99)}
    keys = list(seeds) if order else list(reversed(seeds))
    nominal = {"pump": {str(c): (c + 4) * 2.5e-6 for c in codes},
               "unit": {str(c): 2.5e-6 for c in codes}, "ring_gain": 2e9, "ring_hz": 4e9}
    runs = {"codes": codes, "vctrl": 0.35, "nominal": nominal,
            "pump": {}, "unit": {}, "ring_gain": {}, "ring_hz": {}}
    for seed in keys:
        pump, unit, gain, hz = seeds[seed]
        runs["pump"][seed] = {str(c): pump * (c + 4) * 2.5e-6 for c in codes}
        runs["unit"][seed] = {str(c): unit * 2.5e-6 for c in codes}
        runs["ring_gain"][seed] = gain * 2e9
        runs["ring_hz"][seed] = hz * 4e9
    return runs


@pytest.mark.parametrize("order", [True, False])
def test_the_balanced_constants_leave_equal_room_to_both_rows(order):
    fit = Fit.synthetic()
    rows = budget.cases(fit, mismatch_of(order), None, 0.07)
    solved = [row for row in rows if row["vctrl"] is not None]
    assert {row["seed"] for row in solved} == {None, 1, 2}
    # seed 2's dV follows its unit current, 2 % high, so its count is about 2 % higher
    nominal = {row["point"].name: row for row in solved if row["seed"] is None}
    second = [row for row in solved if row["seed"] == 2]
    assert all(row["level"] == pytest.approx(0.0714) for row in second)
    family = budget.Family(fit, 2e-6, 1e-4, 120)
    constants = budget.balance({"tt": rows}, {"tt": family}, "contract")
    assert constants["fraction"] == constants["spread"]
    for kind in ("integer", "spread", "pair"):
        trims = [budget.trimmed(row, family, constants, "contract") for row in solved
                 if row["point"].kind == kind]
        least = min(item["least"] for item in trims)
        most = max(item["most"] for item in trims)
        assert 6e6 < least and most < 10e6
        # whole codes leave the two margins apart by a code's step at most
        assert abs(math.log(least / 6e6) - math.log(10e6 / most)) < 0.04
    assert second[0]["exact"] > nominal[second[0]["point"].name]["exact"] * 1.01
