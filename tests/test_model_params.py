# ============================================================================
# test_model_params.py      known answers of the model's parameter code
# ============================================================================

import numpy as np
import pytest

import blocks
import model
from measure import MeasureError

VDD = 1.2


def line(f0, slope):
    """A straight tuning curve on the close-spaced voltages, with both rails."""
    voltages = [0.0] + [0.35 + 0.05 * k for k in range(10)] + [VDD]
    return [(v, f0 + slope * (v - 0.575)) for v in voltages]


# -- Band table ---------------------------------------------------------------

def test_measured_curve_kept_and_others_scaled_by_reference():
    curves = {15: line(4.00e9, 100e6)}
    reference = [4.00e9 * (1 + 0.005 * (15 - code)) for code in range(32)]
    voltages, table = model.band_table(curves, VDD, reference=reference, v_reference=0.575)
    assert voltages[0] == 0.0 and voltages[-1] == VDD and len(voltages) == 12
    assert table.shape == (32, 12)
    assert table[15][5] == pytest.approx(4.00e9 + 100e6 * (0.55 - 0.575))
    # code 14 is faster by one step, so its whole curve is scaled up by 1.005
    assert table[14][5] / table[15][5] == pytest.approx(1.005)
    assert table[16][5] / table[15][5] == pytest.approx(0.995)


def test_nearest_curve_is_taken_in_both_orders():
    curves = {10: line(4.10e9, 80e6), 20: line(3.90e9, 120e6)}
    reference = [4.20e9 - 10e6 * code for code in range(32)]
    _, table = model.band_table(curves, VDD, reference=reference, v_reference=0.575)
    slope_low = (table[12][-2] - table[12][1]) / 0.45
    slope_high = (table[18][-2] - table[18][1]) / 0.45
    assert slope_low == pytest.approx(80e6 * 4.08 / 4.10, rel=1e-6)
    assert slope_high == pytest.approx(120e6 * 4.02 / 4.00, rel=1e-6)


def test_reference_offset_from_the_curves_does_not_move_the_scaled_codes():
    # the reference column reads 2.4 MHz above the measured curves, as a
    # bypassed sweep does at fast; the scaled codes keep their steps to the
    # measured one and do not take the offset
    curves = {15: line(4.00e9, 100e6)}
    steps = [4.00e9 * (1 + 0.004 * (15 - code)) for code in range(32)]
    for offset in (0.0, 2.4e6, -2.4e6):
        reference = [f + offset for f in steps]
        _, table = model.band_table(curves, VDD, reference=reference, v_reference=0.575)
        own = 4.00e9 + 100e6 * (0.55 - 0.575)
        assert table[16][5] == pytest.approx(own * steps[16] / steps[15], abs=0.02e6)
        assert table[14][5] - table[15][5] == pytest.approx(own * 0.004 / 1.0, rel=0.01)


def test_ratio_of_adjacent_curves_without_reference():
    curves = {14: line(4.02e9, 100e6), 15: line(4.00e9, 100e6)}
    _, table = model.band_table(curves, VDD)
    ratio = table[15][5] / table[14][5]
    assert table[16][5] == pytest.approx(table[15][5] * ratio)
    assert table[13][5] == pytest.approx(table[14][5] / ratio)


def test_band_table_fails_without_curves_or_scale():
    with pytest.raises(MeasureError):
        model.band_table({}, VDD)
    with pytest.raises(MeasureError):
        model.band_table({15: line(4.0e9, 1e8)}, VDD)


def test_quarter_shift_moves_by_a_quarter_step():
    table = np.array([[4.0e9 - 20e6 * code] * 12 for code in range(32)])
    moved = model.shifted(table, 1)
    assert np.allclose(moved - table, 5e6)
    assert np.allclose(model.shifted(table, 3) - table, 15e6)
    assert np.allclose(model.shifted(table, 0), table)


# -- Scalar parameters --------------------------------------------------------

FOUND = dict(c2_pf=0.2, c1_pf=20.0, preset_vctrl_v=0.575, preset_settle_ns=100.0, reset_pulse_ps=300.0,
             r1_kohm=20.0, div_delay_ps=500.0, release_delay_ns=7.6)
CAPS = dict(c_pump_pf=0.3, c_vco_pf=0.5, r_dec_ohm=2000.0)


def test_model_values_units_and_sums():
    values = blocks.model_values(FOUND, dict(cp_gain_ua=250.0), CAPS, VDD)
    assert values["c_node"] == pytest.approx(0.5e-12)
    assert values["c_dec"] == pytest.approx(0.5e-12)
    assert values["i_up"] == values["i_dn"] == pytest.approx(250e-6)
    assert values["r1"] == pytest.approx(20e3) and values["c1"] == pytest.approx(20e-12)
    assert values["t_reset"] == pytest.approx(300e-12) and values["t_div"] == pytest.approx(500e-12)
    assert values["t_release"] == pytest.approx(7.6e-9)


def test_preset_resistance_gives_the_measured_settling():
    values = blocks.model_values(FOUND, dict(cp_gain_ua=250.0), CAPS, VDD)
    total = values["c1"] + values["c_node"] + values["c_dec"]
    tau = values["r_preset"] * total
    # from 0 V to within 5 mV of 0.575 V in the measured 100 ns
    assert 0.575 * np.exp(-100e-9 / tau) == pytest.approx(5e-3, rel=1e-6)
    slower = blocks.model_values(dict(FOUND, preset_settle_ns=200.0), dict(cp_gain_ua=250.0), CAPS, VDD)
    assert slower["r_preset"] == pytest.approx(2 * values["r_preset"])


def test_model_values_fail_on_missing_figure():
    found = dict(FOUND)
    del found["preset_settle_ns"]
    with pytest.raises(KeyError):
        blocks.model_values(found, dict(cp_gain_ua=250.0), CAPS, VDD)


def test_window_ends_keep_unequal_reach():
    # code 15 measured; code 16 is one step slower at the preset point, but
    # reaches 2 MHz less far at 0.80 V and 3 MHz further at 0.35 V
    curves = {15: line(4.00e9, 100e6)}
    reference = [4.00e9 * (1 + 0.005 * (15 - code)) for code in range(32)]
    low = [f - 100e6 * (0.575 - 0.35) for f in reference]
    high = [f + 100e6 * (0.80 - 0.575) for f in reference]
    low[16] -= 3e6
    high[16] -= 2e6
    voltages, table = model.band_table(curves, VDD, reference=reference, v_reference=0.575,
                                       ends={0.35: dict(enumerate(low)), 0.80: dict(enumerate(high))})
    assert table[16][1] == pytest.approx(low[16], rel=1e-9)
    assert table[16][10] == pytest.approx(high[16], rel=1e-9)
    # between the ends the scale is linear in vctrl through the preset point
    own = 4.00e9 + 100e6 * (0.55 - 0.575)
    scale = reference[16] / 4.00e9 + (low[16] / table[15][1] - reference[16] / 4.00e9) * (0.575 - 0.55) / 0.225
    assert voltages[5] == pytest.approx(0.55)
    assert table[16][5] == pytest.approx(own * scale, rel=1e-9)
    # the measured code keeps its own curve, and code 14 scales evenly
    assert table[15][1] == pytest.approx(4.00e9 + 100e6 * (0.35 - 0.575))
    assert table[14][10] / table[15][10] == pytest.approx(high[14] / high[15], rel=1e-9)
    # held beyond the ends: the rails take the scale of the nearest end
    assert table[16][0] / table[15][0] == pytest.approx(low[16] / table[15][1], rel=1e-9)
    assert table[16][-1] / table[15][-1] == pytest.approx(high[16] / table[15][10], rel=1e-9)


def test_window_ends_cover_some_codes():
    # only codes 14 to 16 are known at the ends; code 20 keeps the preset scale
    curves = {15: line(4.00e9, 100e6)}
    reference = [4.00e9 * (1 + 0.005 * (15 - code)) for code in range(32)]
    low = {code: reference[code] - 30e6 for code in (14, 15, 16)}
    _, table = model.band_table(curves, VDD, reference=reference, v_reference=0.575, ends={0.35: low})
    assert table[16][1] == pytest.approx(table[15][1] * low[16] / low[15], rel=1e-9)
    assert table[20][1] / table[15][1] == pytest.approx(reference[20] / 4.00e9, rel=1e-9)


def test_window_ends_refuse_garbled_columns():
    curves = {15: line(4.00e9, 100e6)}
    reference = [4.00e9] * 32
    for column in ({}, {32: 4.0e9}, {16: -1.0}, {16: float("nan")}, {16: 4.0e9}):
        with pytest.raises(MeasureError):
            model.band_table(curves, VDD, reference=reference, v_reference=0.575, ends={0.35: column})
    with pytest.raises(MeasureError):
        model.band_table(curves, VDD, ends={0.35: {16: 4.0e9}})


def test_monitor_thresholds_move_inward():
    found = dict(th_high_v=0.740, th_high_fall_v=0.728, th_low_v=0.396, th_low_rise_v=0.408,
                 tau_high_ns=310.0, tau_low_ns=290.0)
    values = blocks.monitor_values(found)
    assert values["vmon_tau"] == pytest.approx(310e-9)
    assert blocks.monitor_values({**found, "tau_high_ns": 290.0, "tau_low_ns": 310.0})["vmon_tau"] == \
        pytest.approx(310e-9)
    high, low = blocks.VMON_OFFSET_HIGH, blocks.VMON_OFFSET_LOW
    assert high > 0 and low > 0
    assert values["vmon_high"] == pytest.approx(0.740 - high)
    assert values["vmon_high_fall"] == pytest.approx(0.728 - high)
    assert values["vmon_low"] == pytest.approx(0.396 + low)
    assert values["vmon_low_rise"] == pytest.approx(0.408 + low)
    assert values["vmon_high"] > values["vmon_high_fall"] > values["vmon_low_rise"] > values["vmon_low"]
    with pytest.raises(KeyError):
        blocks.monitor_values(dict(th_high_v=0.74, th_low_v=0.40))
    with pytest.raises(KeyError):
        blocks.monitor_values({name: value for name, value in found.items() if name != "tau_low_ns"})
