# ============================================================================
# test_bandgap_deck.py      reference deck on a behavioural reference
# ============================================================================

import math

import pytest

import spicerun

FAKE = spicerun.ROOT / "tests" / "cases" / "bandgap_fake.spice"
LADDER = spicerun.ROOT / "tests" / "cases" / "vmon_ladder_fake.spice"
DECK = spicerun.ROOT / "benches" / "bandgap.sp"

# the monitor's ladder, 1218 um of rppd at w = 1 um
LADDER_OHM = 317e3

BASE = dict(fake_vref=0.785, fake_line="10m", fake_tau="1u", fake_trip=0.9, fake_rsup="100k", fake_dead=0)


def _run(deck_by_hand, **changes):
    return deck_by_hand(DECK, {**BASE, **changes}, {"bandgap": FAKE, "vmon": LADDER})


def test_output_line_and_power(deck_by_hand):
    figures = _run(deck_by_hand)
    assert figures["vref_mv"] == pytest.approx(785.0, abs=0.1)
    assert figures["line_mv"] == pytest.approx(1.2, abs=0.01)
    supply = 1.2 ** 2 / 100e3 + 1.2 * 0.785 / LADDER_OHM
    assert figures["power_uw"] == pytest.approx(supply * 1e6, rel=0.03)
    assert "start_en_us" not in figures


def test_line_is_a_magnitude(deck_by_hand):
    figures = _run(deck_by_hand, fake_line="-20m")
    assert figures["line_mv"] == pytest.approx(2.4, abs=0.01)
    assert figures["vref_mv"] == pytest.approx(785.0, abs=0.1)


def test_start_up_times(deck_by_hand):
    # 4 mV of 785 mV after a first-order start: tau ln(785 / 4)
    settle = 0.4 * math.log(785 / 4)
    figures = _run(deck_by_hand, start_run=1, fake_trip=0.99, fake_tau="0.4u")
    # en passes 0.99 of vdd 39 ps after the middle of its edge, the fast ramp 0.1 ns before its end
    assert figures["start_en_us"] == pytest.approx(settle, abs=0.03)
    assert figures["start_fast_us"] == pytest.approx(settle, abs=0.03)
    assert "start_slow_us" not in figures and "vref_mv" not in figures
    # the slow ramp passes 0.99 of vdd 1 us before its end
    figures = _run(deck_by_hand, start_run=2, fake_trip=0.99, fake_tau="0.4u")
    assert figures["start_slow_us"] == pytest.approx(settle - 1, abs=0.05)
    assert "start_en_us" not in figures


def test_start_up_scales_with_the_time_constant(deck_by_hand):
    settle = 0.2 * math.log(785 / 4)
    figures = _run(deck_by_hand, start_run=1, fake_trip=0.99, fake_tau="0.2u")
    assert figures["start_en_us"] == pytest.approx(settle, abs=0.03)
    assert figures["start_fast_us"] == pytest.approx(settle, abs=0.03)
    # settled 9 us before the slow ramp's end, which reads 0
    figures = _run(deck_by_hand, start_run=2, fake_tau="0.2u")
    assert figures["start_slow_us"] == 0


@pytest.mark.parametrize("run", [1, 2])
def test_a_reference_that_never_starts_fails(run, deck_by_hand):
    with pytest.raises(spicerun.SpiceError):
        _run(deck_by_hand, start_run=run, fake_dead=1)


def test_a_missing_reference_fails(monkeypatch, tmp_path, deck_by_hand):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no bandgap here\n")
    monkeypatch.setattr(f"{__name__}.FAKE", empty)
    with pytest.raises(spicerun.SpiceError):
        _run(deck_by_hand)
