import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import span_floor  # noqa: E402


def table(steps, low=0.9, high=1.1, top=5e9):
    """Bands whose centres fall by the given steps, each spanning low to high of its centre."""
    centres = top / np.cumprod(np.insert(1 + np.asarray(steps), 0, 1.0))
    rows = []
    for band, centre in enumerate(centres):
        for v, share in zip((0.2, 0.35, 0.5), (low, 1.0, high)):
            rows.append((band, v, centre * share, 1e-3))
    return np.array(rows)


def test_margin_of_a_known_bank():
    below, above = span_floor.margins(table([0.04, 0.04, 0.04]))
    # reach 10 % each side, need 2 % + 3.1 %
    assert below == pytest.approx([0.049] * 4)
    assert above == pytest.approx([0.049] * 4)


def test_the_larger_neighbouring_step_counts_in_either_order():
    for steps, band in (([0.02, 0.08], 1), ([0.08, 0.02], 1)):
        below, _ = span_floor.margins(table(steps))
        assert below[band] == pytest.approx(0.1 - 0.04 - 0.031)
    below, _ = span_floor.margins(table([0.02, 0.08]))
    assert below[0] == pytest.approx(0.1 - 0.01 - 0.031)
    assert below[2] == pytest.approx(0.1 - 0.04 - 0.031)


def test_a_short_reach_below_is_not_taken_for_one_above():
    below, above = span_floor.margins(table([0.04, 0.04], low=0.95, high=1.1))
    assert below == pytest.approx([0.05 - 0.051] * 3)
    assert above == pytest.approx([0.049] * 3)


def test_bands_out_of_order_or_uneven_fail():
    rows = table([0.04, 0.04])
    with pytest.raises(ValueError):
        span_floor.margins(table([0.04, -0.04]))
    with pytest.raises(ValueError):
        span_floor.margins(rows[:-1])
    with pytest.raises(ValueError):
        span_floor.margins(rows[rows[:, 0] != 1])


def test_kvco_of_a_known_quadratic():
    rows = []
    for band in range(2):
        for v in (0.2, 0.35, 0.5):
            rows.append((band, v, (4e9 - band * 2e8) + 2e9 * (v - 0.35) + 3e9 * (v - 0.35) ** 2, 1e-3))
    figures = span_floor.band_figures(np.array(rows))
    assert figures[0][2] == pytest.approx(2e9)
    assert figures[1][2] == pytest.approx(2e9)
    low, high = 4e9 - 0.3e9 + 3e9 * 0.0225, 4e9 + 0.3e9 + 3e9 * 0.0225
    assert figures[0][1] == pytest.approx(high / low - 1)
