import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402


def test_bands_run_up_and_down_the_window_in_turn():
    runs = tuning.points(0.7)
    assert len(runs) == 16 * tuning.POINTS
    assert runs[0] == (0, 0.2) and runs[tuning.POINTS - 1] == (0, pytest.approx(0.5))
    assert runs[tuning.POINTS] == (1, pytest.approx(0.5)) and runs[-1] == (15, 0.2)
    for band in range(16):
        voltages = np.array([v for b, v in runs if b == band])
        assert np.all(np.diff(voltages) > 0 if band % 2 == 0 else np.diff(voltages) < 0)


def test_a_short_or_garbled_table_fails(tmp_path):
    path = tmp_path / tuning.TABLE
    rows = np.array([(b, v, 4e9, 1e-3) for b, v in tuning.points(0.7)])
    np.savetxt(path, rows, delimiter=",", header="h", comments="")
    assert tuning.read(path).shape == (80, 4)
    np.savetxt(path, rows[:-1], delimiter=",", header="h", comments="")
    with pytest.raises(ValueError):
        tuning.read(path)
    rows[3, 2] = np.nan
    np.savetxt(path, rows, delimiter=",", header="h", comments="")
    with pytest.raises(ValueError):
        tuning.read(path)
