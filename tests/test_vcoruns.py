# ============================================================================
# test_vcoruns.py      known-answer tests of the VCO run measurements
# ============================================================================

import numpy as np
import pytest

import measure
import vcoruns
from measure import MeasureError

PS = 1e-12
NS = 1e-9


# -- Code windows -------------------------------------------------------------

def test_code_windows_follow_the_dwell():
    windows = vcoruns.code_windows(3, 4 * NS, 3 * NS, 1.4 * NS, guard=0.1 * NS)
    assert np.ravel(windows) == pytest.approx(np.array([5.4, 6.9, 8.4, 9.9, 11.4, 12.9]) * NS)


@pytest.mark.parametrize("count, settle", [(0, 1.4 * NS), (2, 2.95 * NS)])
def test_code_windows_refuse_an_empty_window(count, settle):
    with pytest.raises(MeasureError):
        vcoruns.code_windows(count, 4 * NS, 3 * NS, settle, guard=0.1 * NS)


# -- Ripple -------------------------------------------------------------------

def ripple_wave(first_pp, second_pp):
    """8 GHz ripple of first_pp in 0 to 2 ns and second_pp in 2 to 4 ns, on a 0.5 V level."""
    t = np.arange(0, 4 * NS, 5 * PS)
    amplitude = np.where(t < 2 * NS, first_pp, second_pp) / 2
    return t, 0.5 + amplitude * np.sin(2 * np.pi * 8e9 * t + 0.3)


@pytest.mark.parametrize("first_pp, second_pp", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_ripple_takes_the_worst_window(first_pp, second_pp):
    t, v = ripple_wave(first_pp, second_pp)
    windows = [(0.2 * NS, 1.9 * NS), (2.2 * NS, 3.9 * NS)]
    assert vcoruns.ripple_pp(t, v, windows) == pytest.approx(2e-3, rel=0.02)


def test_ripple_of_one_window_ignores_the_other():
    t, v = ripple_wave(2e-3, 0.5e-3)
    assert vcoruns.ripple_pp(t, v, [(2.2 * NS, 3.9 * NS)]) == pytest.approx(0.5e-3, rel=0.02)


@pytest.mark.parametrize("t, v, windows", [
    (np.arange(10.0), np.zeros(10), [(20.0, 30.0)]),
    (np.arange(10.0), np.zeros(9), [(1.0, 5.0)]),
    (np.arange(10.0), np.zeros(10), []),
])
def test_ripple_refuses_bad_input(t, v, windows):
    with pytest.raises(MeasureError):
        vcoruns.ripple_pp(t, v, windows)


# -- Edge tracing -------------------------------------------------------------

def test_cause_delay_walks_back_one_edge_a_stage():
    # input rises every 250 ps, a divide-by-2 edge 40 ps after every other one,
    # and the output 100 ps after the second divider edge
    tank = np.arange(0, 4 * NS, 250 * PS)
    div2 = tank[::2] + 40 * PS
    out = div2[3] + 100 * PS
    assert vcoruns.cause_delay(out, [div2, tank]) == pytest.approx(140 * PS)


def test_cause_delay_does_not_take_a_later_edge():
    tank = np.array([1.0, 2.0, 3.0]) * NS
    assert vcoruns.cause_delay(2.5 * NS, [tank]) == pytest.approx(0.5 * NS)


def test_cause_delay_fails_without_an_earlier_edge():
    with pytest.raises(MeasureError):
        vcoruns.cause_delay(0.5 * NS, [np.array([1.0, 2.0]) * NS])


def test_first_after_takes_the_next_edge():
    edges = np.array([3.0, 11.0, 19.0]) * NS
    assert vcoruns.first_after(edges, 6 * NS) == pytest.approx(11 * NS)
    with pytest.raises(MeasureError):
        vcoruns.first_after(edges, 20 * NS)


# -- Band selection -----------------------------------------------------------

def test_near_codes_from_one_voltage():
    # 20 MHz steps falling from 4.16 GHz: code 8 sits on 4.0 GHz, codes 7 and 9
    # lie one step away and codes 6 and 10 two steps away
    mid = [4.16e9 - 20e6 * code for code in range(16)]
    assert vcoruns.near_codes(mid) == [7, 8, 9]


def test_chosen_band_is_nearest_the_middle_in_both_orders():
    first = dict(vctrl=0.50, kvco=1e8, points=[])
    second = dict(vctrl=0.62, kvco=1e8, points=[])
    assert vcoruns.chosen_band({3: first, 4: second}) == 4
    assert vcoruns.chosen_band({3: second, 4: first}) == 3


# -- Fine-curve voltages ------------------------------------------------------

def test_fine_voltages_cover_the_window_and_rails():
    assert vcoruns.fine_voltages(1.2) == pytest.approx([0.0, 0.35, 0.44, 0.53, 0.62, 0.71, 0.8, 1.2])
    assert vcoruns.fine_voltages(1.14)[-1] == pytest.approx(1.14)


# -- Drift at the worst placement ---------------------------------------------

def mid_table(frequencies):
    return [dict(f_low_v=f - 40e6, f_mid=f, f_high_v=f + 40e6) for f in frequencies]


def test_preset_step_from_the_neighbours():
    bands = mid_table([4.10e9, 4.08e9, 4.05e9, 4.03e9])
    assert vcoruns.preset_step(bands, 1) == pytest.approx(25e6)
    assert vcoruns.preset_step(bands, 0) == pytest.approx(20e6)
    assert vcoruns.preset_step(bands, 3) == pytest.approx(20e6)


@pytest.mark.parametrize("code", [-1, 4])
def test_preset_step_refuses_a_code_outside_the_table(code):
    with pytest.raises(MeasureError):
        vcoruns.preset_step(mid_table([4.10e9, 4.08e9, 4.05e9, 4.03e9]), code)


def test_preset_step_refuses_flat_bands():
    with pytest.raises(MeasureError):
        vcoruns.preset_step(mid_table([4.0e9, 4.0e9, 4.0e9]), 1)


CURVE = [(0.0, 3.95e9), (0.35, 3.98e9), (0.575, 4.00e9), (0.80, 4.02e9), (1.2, 4.04e9)]


@pytest.mark.parametrize("target, expected", [(4.01e9, 0.6875), (3.99e9, 0.4625)])
def test_placed_vctrl_on_the_curve(target, expected):
    assert vcoruns.placed_vctrl(CURVE, target, 1.2) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("target, rail", [(4.2e9, 1.2), (3.9e9, 0.0)])
def test_placed_vctrl_off_the_curve_goes_to_the_rail(target, rail):
    assert vcoruns.placed_vctrl(CURVE, target, 1.2) == rail


@pytest.mark.parametrize("points", [[(0.55, 4.000e9), (0.64, 4.009e9)], [(0.64, 4.009e9), (0.55, 4.000e9)]])
def test_frequency_at_between_two_runs(points):
    assert vcoruns.frequency_at(points, 0.575) == pytest.approx(4.0025e9, abs=1e3)


@pytest.mark.parametrize("vctrl", [0.54, 0.65])
def test_frequency_at_refuses_a_voltage_outside(vctrl):
    with pytest.raises(MeasureError):
        vcoruns.frequency_at([(0.55, 4.000e9), (0.64, 4.009e9)], vctrl)


# -- Settled runs -------------------------------------------------------------

def test_primed_runs_start_every_voltage_from_one_priming_run(monkeypatch, tmp_path):
    calls = []

    def fake_sweep(folder, vctrl, first, count, temp=None, kind="sweep", timing="short", lead=0.0, start=None,
                   capture=False):
        calls.append((vctrl, first, count, lead, start, capture))
        return vcoruns.Sweep([4.0e9 + vctrl * 1e8], [vctrl], 1e-3, 0.8, {"xcore.gate_t": vctrl} if capture else None)

    monkeypatch.setattr(vcoruns, "sweep", fake_sweep)
    voltages = [0.0, 0.35, 0.44, 0.53, 0.62, 0.71, 0.80, 1.2]
    runs = vcoruns.primed_runs(tmp_path, voltages, 12, 3)
    assert [run.vctrl[0] for run in runs] == voltages
    assert calls[0] == (0.62, 13, 1, vcoruns.PRIME_LEAD, None, True)
    assert sorted(call[0] for call in calls[1:]) == sorted(voltages)
    assert all(call[1:] == (12, 3, vcoruns.SETTLED_LEAD, {"xcore.gate_t": 0.62}, False) for call in calls[1:])


def fake_end_sweeps(monkeypatch, calls):
    def fake_sweep(folder, vctrl, first, count, temp=None, kind="sweep", timing="short", lead=0.0, start=None,
                   capture=False):
        calls.append((vctrl, first, count, capture))
        return vcoruns.Sweep([4.0e9 + vctrl * 1e9 - code * 2e7 for code in range(first, first + count)],
                             [vctrl] * count, 1e-3, 0.8, {"tank": 0.6} if capture else None)
    monkeypatch.setattr(vcoruns, "sweep", fake_sweep)


def test_fine_curves_sweep_wider_at_the_window_ends(monkeypatch, tmp_path):
    calls = []
    fake_end_sweeps(monkeypatch, calls)
    ends, ripple = {}, []
    curves = vcoruns.fine_curves(tmp_path, [14, 13], 1.2, ripple, ends=ends)
    runs = sorted(call[:3] for call in calls if not call[3])
    assert runs == [(0.0, 13, 2), (0.35, 11, 6), (0.44, 13, 2), (0.53, 13, 2), (0.62, 13, 2), (0.71, 13, 2),
                    (0.80, 11, 6), (1.2, 13, 2)]
    assert sorted(ends) == [0.35, 0.80]
    assert list(ends[0.35]) == [11, 12, 13, 14, 15, 16]
    assert ends[0.35][13] == pytest.approx(4.0e9 + 0.35e9 - 13 * 2e7)
    assert ends[0.80][16] == pytest.approx(4.0e9 + 0.80e9 - 16 * 2e7)
    assert curves[14][1] == (0.35, pytest.approx(4.0e9 + 0.35e9 - 14 * 2e7))
    assert curves[13][-1] == (1.2, pytest.approx(4.0e9 + 1.2e9 - 13 * 2e7))
    assert len(ripple) == 8


def test_fine_curves_without_ends_sweep_the_codes_alone(monkeypatch, tmp_path):
    calls = []
    fake_end_sweeps(monkeypatch, calls)
    vcoruns.fine_curves(tmp_path, [13, 14], 1.2, [])
    assert {call[1:3] for call in calls if not call[3]} == {(13, 2)}


@pytest.mark.parametrize("codes, first, last", [([0, 1], 0, 3), ([30, 31], 28, 31)])
def test_end_span_stops_at_the_ends_of_the_bank(codes, first, last):
    assert vcoruns.end_span(codes) == (first, last - first + 1)


def test_end_span_needs_a_code():
    with pytest.raises(ValueError):
        vcoruns.end_span([])


# -- Start-up margin ----------------------------------------------------------

OPERATING_LOG = ("itail_ma = 3.5\nvds_tail = 0.21\nvdss_tail = 0.20\nvcm = 0.61\nvb_n = 0.83\n"
                 "gm_n_ms = 18.9\ngm_p_ms = 16.7\nivdd_ma = 6.9\n")


def fake_startup(monkeypatch, log, g_net, g_tank):
    """A start-up run that prints log and writes a 1 nH, 1.6 pF tank of the given conductances."""
    def simulate(name, folder, params, tag, kind):
        folder.mkdir(parents=True, exist_ok=True)
        f = np.linspace(3.0e9, 5.0e9, 201)
        b = 2 * np.pi * f * 1.6e-12 - 1 / (2 * np.pi * f * 1.0e-9)
        rows = "".join(f"{x:.9e} {g_net:.9e} {y:.9e} {g_tank:.9e}\n" for x, y in zip(f, b))
        (folder / "startup.txt").write_text("fhz gnet bnet gtank\n" + rows)
        return log
    monkeypatch.setattr(vcoruns, "simulate", simulate)


@pytest.mark.parametrize("g_net, g_tank, margin", [(-4e-3, 4e-3, 2.0), (1e-3, 5e-3, 0.8)])
def test_startup_code_reads_margin_at_resonance(monkeypatch, tmp_path, g_net, g_tank, margin):
    fake_startup(monkeypatch, OPERATING_LOG, g_net, g_tank)
    row = vcoruns.startup_code(tmp_path, 31, 0.35)
    assert row["margin"] == pytest.approx(margin)
    assert row["f0_ghz"] == pytest.approx(1 / (2 * np.pi * np.sqrt(1.6e-21)) / 1e9, rel=1e-3)
    assert row["g_neg_ms"] == pytest.approx((g_tank - g_net) * 1e3)
    assert row["itail_ma"] == pytest.approx(3.5)


def test_startup_code_refuses_a_log_without_the_operating_point(monkeypatch, tmp_path):
    fake_startup(monkeypatch, OPERATING_LOG.replace("itail_ma = 3.5\n", ""), -4e-3, 4e-3)
    with pytest.raises(MeasureError, match="itail_ma"):
        vcoruns.startup_code(tmp_path, 31, 0.35)


@pytest.mark.parametrize("codes", [[0, 1, 2], [2, 1, 0]])
def test_startup_takes_the_worst_code(monkeypatch, tmp_path, codes):
    margins = {0: 3.0, 1: 1.5, 2: 2.5}
    monkeypatch.setattr(vcoruns, "startup_code", lambda folder, code, vctrl: dict(code=code, margin=margins[code],
                                                                                 itail_ma=3.0 - code))
    monkeypatch.setattr(vcoruns, "report", lambda name, value: reported.__setitem__(name, value))
    reported = {}
    vcoruns.startup(tmp_path, 0.35, codes=codes)
    assert reported["start_margin_min"] == 1.5
    assert reported["start_margin_code"] == 1
    assert reported["start_itail_min_ma"] == 1.0


# -- Band the search keeps ----------------------------------------------------

def test_searched_band_is_nearest_the_target_in_both_orders():
    # 20 MHz steps falling from 4.16 GHz, then 4.0 GHz moved 6 MHz below code 8
    mid = [4.16e9 - 20e6 * code for code in range(32)]
    assert vcoruns.searched_band(mid) == 8
    mid = [f + 6e6 for f in mid]
    assert vcoruns.searched_band(mid) == 8
    mid = [f + 6e6 for f in mid]
    assert vcoruns.searched_band(mid) == 9
    assert vcoruns.searched_band(list(reversed(mid))) == 22


@pytest.mark.parametrize("mid", [[4.0e9] * 31, [4.0e9] * 31 + [float("nan")], [4.0e9] * 31 + [0.0]])
def test_searched_band_refuses_a_short_or_garbled_column(mid):
    with pytest.raises(MeasureError):
        vcoruns.searched_band(mid)


def test_band_tuning_reads_the_crossing_segment():
    # 80 MHz/V up to 0.53 V, then 100 MHz/V; 4.0 GHz lies 0.04 V above 0.53 V
    points = [(0.0, 3.9498e9), (0.35, 3.9784e9), (0.44, 3.9856e9), (0.53, 3.9960e9), (0.62, 4.0050e9),
              (0.71, 4.0140e9), (0.80, 4.0230e9), (1.2, 4.05e9)]
    vctrl, slope = vcoruns.band_tuning(7, points)
    assert vctrl == pytest.approx(0.57, abs=1e-6)
    assert slope == pytest.approx(100e6, rel=1e-6)


def test_band_tuning_ignores_a_rail_crossing():
    # the band reaches 4.0 GHz only between 0.80 V and the rail
    points = [(0.0, 3.90e9), (0.35, 3.95e9), (0.80, 3.99e9), (1.2, 4.03e9)]
    with pytest.raises(MeasureError):
        vcoruns.band_tuning(3, points)


# -- Band table ---------------------------------------------------------------

def test_band_table_reads_both_ends_and_their_mean(monkeypatch, tmp_path):
    seen = []

    def fake_column(folder, vctrl):
        seen.append(vctrl)
        return vcoruns.Sweep([4.2e9 + 1e8 * vctrl - 2e7 * code for code in range(32)], [vctrl] * 32,
                             1e-3 * vctrl, 0.9 - vctrl / 10, None)

    monkeypatch.setattr(vcoruns, "_column", fake_column)
    ripple, swings = [], []
    bands = vcoruns.band_table(tmp_path, ripple, swings)
    assert sorted(seen) == [0.35, 0.80]
    assert bands[3]["f_low_v"] == pytest.approx(4.2e9 + 0.35e8 - 6e7)
    assert bands[3]["f_high_v"] == pytest.approx(4.2e9 + 0.80e8 - 6e7)
    assert bands[3]["f_mid"] == pytest.approx(4.2e9 + 0.575e8 - 6e7)
    assert sorted(swings) == pytest.approx([0.82, 0.865])
    assert measure.width_min_steps(bands) == pytest.approx(0.45e8 / 2e7)


def test_band_table_names_every_dead_column(monkeypatch, tmp_path):
    monkeypatch.setattr(vcoruns, "_column", lambda folder, vctrl: MeasureError(f"code 31 at {vctrl:.3f} V"))
    with pytest.raises(MeasureError, match="0.350.*0.800|0.800.*0.350"):
        vcoruns.band_table(tmp_path, [])
