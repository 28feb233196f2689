import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pytest


@pytest.fixture(autouse=True)
def no_simulation_cache(monkeypatch):
    """Tests run every deck afresh; a test of the cache sets its own folder."""
    monkeypatch.setenv("BAMSPREAD_SIMCACHE", "off")
