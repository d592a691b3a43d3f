# ============================================================================
# test_vmon_deck.py      window monitor deck on a behavioural monitor
# ============================================================================

import math

import pytest

import spicerun

FAKE = spicerun.ROOT / "tests" / "cases" / "vmon_fake.spice"
DECK = spicerun.ROOT / "benches" / "vmon.sp"

# vctrl at the loop filter, 125 MHz: R1 (20.6 kohm) beside the 200 and 300 kohm
# inputs, on C2 and its wire (0.215 pF); peak to peak of a square current
R_NODE = 1 / (1 / 20.6e3 + 1 / 200e3 + 1 / 300e3)
TAU_NODE = R_NODE * 0.215e-12
PP_PER_AMP = 2 * R_NODE * math.tanh(8e-9 / (4 * TAU_NODE))

BASE = dict(fake_th_high=0.788, fake_th_high_fall=0.770, fake_th_low=0.361, fake_th_low_rise=0.379,
            fake_kick_high=60e-9, fake_kick_low=30e-9, fake_rload=48e3, fake_r_high=200e3, fake_r_low=300e3)


def _run(deck_by_hand, **changes):
    return deck_by_hand(DECK, {**BASE, **changes}, {"vmon": FAKE})


def test_thresholds_hysteresis_and_power(deck_by_hand):
    figures = _run(deck_by_hand)
    assert figures["th_high_v"] == pytest.approx(0.788, abs=1e-3)
    assert figures["th_high_fall_v"] == pytest.approx(0.770, abs=1e-3)
    assert figures["th_low_v"] == pytest.approx(0.361, abs=1e-3)
    assert figures["th_low_rise_v"] == pytest.approx(0.379, abs=1e-3)
    assert figures["hyst_mv"] == pytest.approx(18, abs=1.5)
    assert figures["power_uw"] == pytest.approx(1.2 ** 2 / 48e3 * 1e6, rel=0.03)
    assert figures["tau_high_ns"] == pytest.approx(200, rel=0.01)
    assert figures["tau_low_ns"] == pytest.approx(300, rel=0.01)
    assert "kick_mv" not in figures


def test_kick_alone(deck_by_hand):
    figures = _run(deck_by_hand, kick_run=1)
    assert figures["kick_mv"] == pytest.approx(60e-9 * PP_PER_AMP * 1e3, rel=0.2)
    assert "th_high_v" not in figures and "power_uw" not in figures


def test_least_hysteresis_and_largest_kick_the_other_way(deck_by_hand):
    figures = _run(deck_by_hand, fake_th_high_fall=0.775, fake_th_low_rise=0.383)
    assert figures["hyst_mv"] == pytest.approx(13, abs=1.5)
    figures = _run(deck_by_hand, fake_th_high_fall=0.780, fake_th_low_rise=0.374)
    assert figures["hyst_mv"] == pytest.approx(8, abs=1.5)
    figures = _run(deck_by_hand, kick_run=1, fake_kick_high=30e-9, fake_kick_low=60e-9)
    assert figures["kick_mv"] == pytest.approx(60e-9 * PP_PER_AMP * 1e3, rel=0.2)


@pytest.mark.parametrize("changes", [dict(fake_th_high=0.84, fake_th_high_fall=0.83),
                                     dict(fake_th_low=0.30, fake_th_low_rise=0.31)])
def test_threshold_outside_its_window_fails(changes, deck_by_hand):
    with pytest.raises(spicerun.SpiceError):
        _run(deck_by_hand, **changes)


def test_swapped_output_fails(monkeypatch, tmp_path, deck_by_hand):
    fake = tmp_path / "swapped.spice"
    fake.write_text(FAKE.read_text().replace("v(q_h) : 0", "v(q_hb) : 0"))
    monkeypatch.setattr(f"{__name__}.FAKE", fake)
    with pytest.raises(spicerun.SpiceError):
        _run(deck_by_hand)


def test_clear_reads_the_outer_threshold(deck_by_hand):
    figures = _run(deck_by_hand, clear_run=1)
    assert figures["clear_ok"] == 1
    assert "th_high_v" not in figures and "kick_mv" not in figures


def test_monitor_that_keeps_its_state_fails_the_clear(monkeypatch, tmp_path, deck_by_hand):
    fake = tmp_path / "no_clear.spice"
    fake.write_text(FAKE.read_text().replace("v(mon) > v(vdd)/2 ? v(master) : 0", "v(master)"))
    monkeypatch.setattr(f"{__name__}.FAKE", fake)
    figures = _run(deck_by_hand, clear_run=1)
    assert figures["clear_ok"] == 0
