import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channels  # noqa: E402
from model.channels import ChannelError  # noqa: E402


def test_spread_channels_skip_the_integer_gaps():
    found = [round(f / 1e6) for f in channels.spread_channels()]
    assert 3875 in found and 3550 in found and 4450 in found
    for gap in (3500, 3750, 4000, 4250, 4500):
        assert gap not in found
    # 3.525 GHz would sweep to a fraction of 0.03, so the grid starts at 3.55 GHz
    assert not channels.spread_allowed(3.525e9)
    assert channels.spread_allowed(3.55e9)


def test_points_hold_both_ends_of_sweeps_and_pairs():
    points = {point.name: point for point in channels.points()}
    top = points["spread 3.875 GHz top"]
    bottom = points["spread 3.875 GHz bottom"]
    assert top.frequency == pytest.approx(3.875e9)
    assert bottom.frequency == pytest.approx(3.875e9 * 0.995)
    assert top.target == bottom.target == pytest.approx(3.875e9 * 0.9975)
    pair = points["switch 15 to 15.9 integer end"]
    assert pair.frequency == pytest.approx(3.75e9)
    assert pair.target == pytest.approx(3.8625e9)
    assert pair.icp == 11
    assert points["integer 18"].icp == 14
    fixed = points["fixed 16.25"]
    assert fixed.frequency == fixed.target == pytest.approx(4.0625e9)
    assert (fixed.nint, fixed.icp, fixed.kind) == (16, 12, "fraction")
    assert len(points) == 52


def test_band_pick_is_the_nearest_at_vmid_and_refuses_a_garbled_table():
    bands = [5.0e9, 4.8e9, 4.6e9, 4.4e9]
    assert channels.pick_band(bands, 4.69e9) == 2
    assert channels.pick_band(bands, 4.71e9) == 1
    with pytest.raises(ChannelError):
        channels.pick_band([4.4e9, 4.6e9], 4.5e9)
    with pytest.raises(ChannelError):
        channels.pick_band([5.0e9, float("nan")], 4.5e9)
