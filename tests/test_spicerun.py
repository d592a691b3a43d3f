# =====================================================================

# test_spicerun.py      by-hand run folders and extracted views
# =====================================================================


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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A stand-in simulator: it counts its calls, copies the deck's value line into
# its log and writes one output file, or fails where the deck asks it to.
FAKE = """#!/bin/sh
echo x >> "$COUNT"
grep -q fail "$2" && { echo "Error: asked to fail"; exit 1; }
grep "^\\* value" "$2" | sed 's/^\\* //'
grep "^\\* value" "$2" > out.txt
"""


def _fake_ngspice(monkeypatch, tmp_path):
    _clear(monkeypatch)
    monkeypatch.delenv("SEVTANK_EXTRACTED", raising=False)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("COUNT", str(tmp_path / "count"))
    return lambda: len((tmp_path / "count").read_text().split())


def _deck(tmp_path, value, name="deck.sp"):
    path = tmp_path / name
    path.write_text(f"* value = {value}\nr1 a 0 1k\n.end\n")
    return path


def test_every_run_simulates(monkeypatch, tmp_path):
    calls = _fake_ngspice(monkeypatch, tmp_path)
    log, _ = spicerun.run_timed(_deck(tmp_path, 2.5), tmp_path / "first")
    assert calls() == 1 and spicerun.values(log)["value"] == 2.5
    log, _ = spicerun.run_timed(_deck(tmp_path, 2.5), tmp_path / "second", name="other")
    assert calls() == 2 and spicerun.values(log)["value"] == 2.5
    assert (tmp_path / "second" / "out.txt").read_text() == "* value = 2.5\n"
    assert (tmp_path / "second" / "other.log").read_text() == log


def test_failed_run_raises(monkeypatch, tmp_path):
    calls = _fake_ngspice(monkeypatch, tmp_path)
    bad = tmp_path / "bad.sp"
    bad.write_text("* value = 1\n* fail\n.end\n")
    for attempt in (1, 2):
        with pytest.raises(spicerun.SpiceError):
            spicerun.run_timed(bad, tmp_path / f"run{attempt}")
        assert calls() == attempt


def test_missing_simulator_fails(monkeypatch, tmp_path):
    _fake_ngspice(monkeypatch, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spicerun.SpiceError):
        spicerun.run_timed(_deck(tmp_path, 1), tmp_path / "run")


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
