import re

import numpy as np
import pytest

import loop
import osc

RUNS = [(0, 0.35), (9, 0.35), (5, 0.25), (5, 0.30)]


def test_windows_of_the_loop_search():
    starts, ends = loop.loop_windows(RUNS)
    short, slow = loop.LOOP_WINDOW, loop.LOOP_SLOW_WINDOW
    expected = np.cumsum([loop.LOOP_SEARCH_START, short + osc.SETTLE, slow + osc.SETTLE_DOWN,
                          short + osc.SETTLE])
    assert np.allclose(starts, expected, rtol=0, atol=1e-15)
    assert np.allclose(ends - starts, [short, slow, short, short], rtol=0, atol=1e-15)


def test_a_step_of_vctrl_down_gets_the_longer_settling_in_either_order():
    down = loop.loop_windows([(5, 0.30), (5, 0.25)])[0]
    up = loop.loop_windows([(5, 0.25), (5, 0.30)])[0]
    assert down[1] - up[1] == pytest.approx(osc.SETTLE_DOWN - osc.SETTLE, abs=1e-15)


def test_segments_step_each_source_after_its_window():
    text = loop.loop_segments(0.7, RUNS, 3e-12)
    _, ends = loop.loop_windows(RUNS)
    lines = {line.split()[0]: line for line in text.splitlines()}
    vctrl = [float(word) for word in re.findall(r"[-\d.e+]+", lines["Vforce"].split("PWL")[1])]
    times, values = vctrl[0::2], vctrl[1::2]
    assert times[1:3] == pytest.approx([ends[0], ends[0] + osc.EDGE], abs=1e-15)
    assert values == pytest.approx([0.35, 0.35, 0.35, 0.35, 0.25, 0.25, 0.30])
    band0 = [float(word) for word in re.findall(r"[-\d.e+]+", lines["Vband0"].split("PWL")[1])]
    assert band0[1::2] == pytest.approx([0, 0, 0.7, 0.7, 0.7, 0.7, 0.7])
    assert f"stop={ends[-1]:.6g}" in lines[".param"] and "step=3e-12" in lines[".param"]


def test_a_search_without_segments_fails():
    with pytest.raises(ValueError):
        loop.loop_windows([])
    with pytest.raises(ValueError):
        loop.loop_segments(0.7, [], 3e-12)
