# ============================================================================
# conftest.py      import path and by-hand deck runs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import spicerun                                          # noqa: E402


@pytest.fixture
def deck_by_hand(monkeypatch, tmp_path):
    """Runs a deck by hand, outside sign-off, with some leaves taken from files; gives its figures."""
    def run(deck, params, views):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
            monkeypatch.delenv(name, raising=False)
        monkeypatch.setenv("SEVTANK_EXTRACTED", ",".join(f"{leaf}={path}" for leaf, path in views.items()))
        log = spicerun.run(deck, tmp_path / "run", params, extra=(".include header.spice", ".include cells.spice"))
        return spicerun.values(log)
    return run
