# ============================================================================
# test_vmon_samples.py      monitor sample statistics, window and worst
# ============================================================================

import math

import pytest

import spicerun
import vmon_samples

FIGURES = dict(th_high_v=0.70, th_high_fall_v=0.68, th_low_v=0.38, th_low_rise_v=0.39)


# statistics
def test_statistics_known_answer():
    stats = vmon_samples.statistics([0.36, 0.37, 0.38, 0.39, 0.40])
    assert stats["mean"] == pytest.approx(0.38, abs=1e-9)
    assert stats["sigma"] == pytest.approx(math.sqrt(2.5e-4), rel=1e-9)
    assert stats["high"] == pytest.approx(0.38 + 3 * math.sqrt(2.5e-4), rel=1e-9)
    assert stats["low"] == pytest.approx(0.38 - 3 * math.sqrt(2.5e-4), rel=1e-9)


def test_statistics_of_two_samples():
    stats = vmon_samples.statistics([0.42, 0.40])
    assert stats["sigma"] == pytest.approx(0.01 * math.sqrt(2), rel=1e-9)
    assert stats["low"] < stats["mean"] < stats["high"]


@pytest.mark.parametrize("values", [[], [0.4], [0.4, float("nan")], [0.4, float("inf")], [0.4, "0.41"]])
def test_statistics_refuse_bad_samples(values):
    with pytest.raises(vmon_samples.SampleError):
        vmon_samples.statistics(values)


# window
@pytest.mark.parametrize("nominal, high, low, outside", [
    (0.40, 0.45, 0.351, False),
    (0.40, 0.45, 0.349, True),
    (0.78, 0.799, 0.76, False),
    (0.78, 0.801, 0.76, True),
    (0.81, 0.79, 0.76, True),
    (0.34, 0.79, 0.36, True),
])
def test_leaves_the_window(nominal, high, low, outside):
    assert vmon_samples.leaves(nominal, dict(high=high, low=low)) is outside


# rows
def test_row_from_nominal_and_samples():
    samples = [dict(FIGURES, th_low_v=value) for value in (0.36, 0.37, 0.38, 0.39, 0.40)]
    values = vmon_samples.row(FIGURES, samples, "th_low_v")
    assert values["nominal"] == 0.38
    assert values["low"] == pytest.approx(0.38 - 3 * math.sqrt(2.5e-4), rel=1e-9)
    assert values["leaves"] is True


@pytest.mark.parametrize("damage", ["nominal", "sample"])
def test_row_with_a_missing_figure_fails(damage):
    samples = [dict(FIGURES), dict(FIGURES)]
    nominal = dict(FIGURES)
    if damage == "nominal":
        del nominal["th_high_v"]
    else:
        del samples[1]["th_high_v"]
    with pytest.raises(vmon_samples.SampleError):
        vmon_samples.row(nominal, samples, "th_high_v")


# worst
@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_each_side_by_its_own_end(order):
    rows = [
        (("slow", "th_low_v"),          dict(low=0.362, high=0.398)),
        (("ss_cold", "th_low_rise_v"),  dict(low=0.371, high=0.389)),
        (("ss_cold", "th_low_v"),       dict(low=0.355, high=0.405)),
        (("slow_1v26", "th_high_v"),    dict(low=0.755, high=0.788)),
        (("slow", "th_high_fall_v"),    dict(low=0.640, high=0.700)),
        (("ss_cold_1v26", "th_high_v"), dict(low=0.740, high=0.793)),
    ][::order]
    lower, upper = vmon_samples.worst(dict(rows))
    assert lower == ("ss_cold", "th_low_v", 0.355)
    assert upper == ("ss_cold_1v26", "th_high_v", 0.793)


@pytest.mark.parametrize("rows", [
    {},
    {("slow", "th_low_v"): dict(low=0.36, high=0.40)},
    {("slow", "th_low_v"): dict(low=0.36, high=0.40), ("slow", "hyst_mv"): dict(low=8.0, high=12.0)},
])
def test_worst_refuses_incomplete_or_foreign_rows(rows):
    with pytest.raises(vmon_samples.SampleError):
        vmon_samples.worst(rows)


# runs
def _fake_run(captured, log):
    def run_timed(template, folder, params=None, name=None, extra=(), header=None):
        captured["header"] = header
        return log, 12.5
    return run_timed


def test_sample_run_takes_the_mismatch_header_and_its_figures(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    captured = {}
    log = "".join(f"{name} = {value}\n" for name, value in FIGURES.items())
    monkeypatch.setattr(spicerun, "run_timed", _fake_run(captured, log))
    figures, seconds = vmon_samples.one("ss_cold_1v26", 9, tmp_path)
    assert figures["th_low_v"] == 0.38 and seconds == 12.5
    assert "mos_ss_mismatch" in captured["header"] and "res_typ_mismatch" in captured["header"]
    assert ".option seed=9 " in captured["header"]
    assert ".temp -40" in captured["header"] and ".param vdd=1.26" in captured["header"]


def test_nominal_run_has_no_mismatch(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    captured = {}
    log = "".join(f"{name} = {value}\n" for name, value in FIGURES.items())
    monkeypatch.setattr(spicerun, "run_timed", _fake_run(captured, log))
    vmon_samples.one("slow_1v26", None, tmp_path)
    assert "_mismatch" not in captured["header"]
    assert "res_wcs" in captured["header"] and ".temp 125" in captured["header"]


def test_run_without_a_threshold_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    log = "th_high_v = 0.70\nth_high_fall_v = 0.68\nth_low_rise_v = 0.39\nError: a threshold flip fell outside\n"
    monkeypatch.setattr(spicerun, "run_timed", _fake_run({}, log))
    with pytest.raises(vmon_samples.SampleError):
        vmon_samples.one("slow", 3, tmp_path)


# corners
def test_high_supply_corners_are_by_hand_only():
    for name, temp, res in (("slow_1v26", 125, "wcs"), ("ss_cold_1v26", -40, "typ")):
        corner = spicerun.CORNERS[name]
        assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 1.26, temp, res)
        assert name not in spicerun.CROSSINGS
    corner = spicerun.CORNERS["fast_1v14"]
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ff", 1.14, -40, "bcs")
    assert "fast_1v14" not in spicerun.CROSSINGS
    assert [spicerun.CORNERS[name]["vdd"] for name in vmon_samples.POINTS] == [1.14, 1.26] * 3


@pytest.mark.parametrize("name, stats, narrow", [
    ("th_low_rise_v",  dict(high=0.3905, low=0.360), True),
    ("th_low_rise_v",  dict(high=0.3895, low=0.360), False),
    ("th_high_fall_v", dict(high=0.790, low=0.7595), True),
    ("th_high_fall_v", dict(high=0.790, low=0.7605), False),
    ("th_high_v",      dict(high=0.790, low=0.700), False),
    ("th_low_v",       dict(high=0.395, low=0.360), False),
])
def test_narrows_takes_each_inner_threshold_by_its_own_end(name, stats, narrow):
    assert vmon_samples.narrows(name, stats) is narrow
