# ============================================================================
# test_spicerun.py      by-hand run folders and extracted views
# ============================================================================

import pytest

import spicerun


def _clear(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("PDK_ROOT", str(spicerun.ROOT))


def test_schematic_bank_without_views(monkeypatch, tmp_path):
    _clear(monkeypatch)
    monkeypatch.delenv("SEVTANK_EXTRACTED", raising=False)
    folder = spicerun.prepare(tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    assert (spicerun.ROOT / "circuits" / "bank.spice").read_text() in cells


def test_extracted_bank_replaces_the_schematic(monkeypatch, tmp_path):
    _clear(monkeypatch)
    view = tmp_path / "bank_view.spice"
    view.write_text(".subckt bank outp outn vss b0 b1 b2 b3 b4\n* drawn\n.ends\n")
    monkeypatch.setenv("SEVTANK_EXTRACTED", f"bank={view}")
    cells = (spicerun.prepare(tmp_path / "run") / "cells.spice").read_text()
    assert "* drawn" in cells
    assert cells.count(".subckt bank ") == 1
    assert (spicerun.ROOT / "circuits" / "pump.spice").read_text() in cells


@pytest.mark.parametrize("setting", ["bank=/no/such/file.spice", "nocell=circuits/bank.spice", "bank"])
def test_bad_view_fails(monkeypatch, tmp_path, setting):
    _clear(monkeypatch)
    monkeypatch.setenv("SEVTANK_EXTRACTED", setting)
    with pytest.raises(spicerun.SpiceError):
        spicerun.prepare(tmp_path / "run")


def test_header_by_hand_replaces_the_corner(monkeypatch, tmp_path):
    _clear(monkeypatch)
    monkeypatch.delenv("SEVTANK_EXTRACTED", raising=False)
    folder = spicerun.prepare(tmp_path / "run", header="* own header\n.temp -40\n")
    assert (folder / "header.spice").read_text() == "* own header\n.temp -40\n"
    folder = spicerun.prepare(tmp_path / "run")
    assert "corner tt" in (folder / "header.spice").read_text()


def test_header_by_hand_inside_signoff_fails(monkeypatch, tmp_path):
    _clear(monkeypatch)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "signoff_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "signoff_cells.spice"))
    with pytest.raises(spicerun.SpiceError):
        spicerun.prepare(tmp_path / "run", header="* own header\n")
