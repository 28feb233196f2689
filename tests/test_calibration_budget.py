import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import calibration_budget as budget  # noqa: E402
from model.fits import Fit  # noqa: E402

LEGS = {"unit": 10e-6, **{f"trim{bit}": 0.25e-6 * 2 ** bit for bit in range(7)}}
TABLE = {trim: 44e-6 * (40 + trim) / 80 for trim in list(range(0, 121, 8)) + [127]}


class Family:
    """A made-up family: bandwidth in Hz equal to 1e6 times the scale."""

    def bandwidth(self, scale):
        return scale * 1e6

    def margin(self, scale):
        return 60.0 - scale

    def scale_for(self, bandwidth):
        return bandwidth / 1e6


def record(seed_legs=LEGS):
    row = {"seed": None, "name": "integer 15", "kind": "integer", "nint": 15, "vctrl": 0.35,
           "pairs": [[600, 700], [600, 701], [601, 700]], "exact": 100.4, "secant": 4.2e9,
           "kvco": 4.4e9, "gain": 40e-6, "before": 9.0, "frequency": 3.75e9}
    seed_row = dict(row, seed=3, before=9.9, kvco=4.62e9, secant=4.2e9, exact=100.4)
    return {"levels": {"delta_v": 0.075}, "constants": {"integer": 100000},
            "nominal": {"table": {str(key): value for key, value in TABLE.items()},
                        "legs": LEGS, "pump": {"11": 44e-6}},
            "seeds": {"nominal": {"ring": []}, "3": {"pump": {"legs": seed_legs}}},
            "rows": [row, seed_row]}


def test_rows_take_their_netlist_trim_ratio():
    rows = budget.corner_rows(record())
    assert [row["seed"] for row in rows] == [None, 3]
    assert rows[0]["ratio"](80) == pytest.approx(1.5)
    # a seed whose largest leg runs 10 % high gains at every code that switches it on
    legs = dict(LEGS, trim6=LEGS["trim6"] * 1.1)
    seed = budget.corner_rows(record(legs))[1]
    assert seed["ratio"](40) == pytest.approx(1.0)
    assert seed["ratio"](104) == pytest.approx(1.8 * (1 + 1.6e-6 / 36e-6))


def test_a_garbled_record_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_run(tmp_path)
    unsolved = record()
    unsolved["rows"][1]["vctrl"] = None
    with pytest.raises(budget.BudgetError):
        budget.corner_rows(unsolved)
    kind = record()
    kind["rows"][0]["kind"] = "ramp"
    with pytest.raises(budget.BudgetError):
        budget.corner_rows(kind)
    (tmp_path / "fit.json").write_text(Fit.synthetic().to_json())
    (tmp_path / "calibration.json").write_text(json.dumps({"rows": []}))
    with pytest.raises(budget.BudgetError):
        budget.read_run(tmp_path)


def test_the_trim_of_a_row_over_its_pairs():
    row = budget.corner_rows(record())[0]
    found = budget.trimmed(row, Family(), 100000)
    # 100000 / (100 * 15) = 66.7, 66.2 and 67.3: codes 27, 26 and 27
    assert found["codes"] == [27, 26, 27]
    assert found["least"] == pytest.approx(9e6 * 66 / 80)
    assert found["most"] == pytest.approx(9e6 * 67 / 80)
    assert not found["limit"]


def test_the_balance_centres_the_rows_in_ratio():
    rows = budget.corner_rows(record())
    members = [(row, Family()) for row in rows]
    constant = budget.balance(members)
    least, most = budget.spread_of(members, constant)
    assert math.log(least / 6e6) == pytest.approx(math.log(10e6 / most), abs=0.02)
    # the same members in the other order give the same constant
    assert budget.balance(members[::-1]) == constant


def test_the_ideal_constant_puts_a_row_at_the_bandwidth():
    row = budget.corner_rows(record())[0]
    constant = budget.ideal(row, Family(), 7.75e6)
    # a share of 7.75 / 9 is code 28.9 on the straight table
    share = 7.75 / 9
    assert constant == pytest.approx(80 * share * 100.4 * 15, rel=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.ideal(row, Family(), 40e6)


def test_the_seed_terms_split_its_pump_from_its_ring():
    rows = budget.corner_rows(record())
    rows[1]["kind"] = rows[0]["kind"]
    nominal = rows[0]
    seed = rows[1]
    local = seed["kvco"] / nominal["kvco"]
    pump = seed["before"] / nominal["before"] / local
    assert local == pytest.approx(1.05) and pump == pytest.approx(1.1 / 1.05)
    # the counted secant and dV match the nominal's, so the seed's ring term is its local gain
    found = budget.terms([nominal, seed], Family(), {"integer": 100000}, 7.75e6)
    assert "pair" not in found
    assert found["seed ring"] == pytest.approx([1.05, 1.05])
    assert found["mirrors"] == pytest.approx([pump, pump])
    assert found["count"] == pytest.approx([1 - 1 / 99, 1 + 1 / 99])
