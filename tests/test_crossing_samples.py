# ============================================================================
# test_crossing_samples.py      mismatch headers and worst cases
# ============================================================================

import pytest

import crossing_samples
import spicerun


def _header(monkeypatch, crossing="ss_bcs"):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    return spicerun._hand_header(crossing)


def test_header_takes_every_mismatch_section_and_the_seed(monkeypatch):
    text = crossing_samples.mismatch_header(_header(monkeypatch), 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_bcs_mismatch" in text
    assert "cornerCAP.lib cap_bcs_mismatch" in text
    assert "cornerHBT.lib hbt_bcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 " in text
    assert "seed=1 " not in text
    assert ".temp 125" in text and ".param vdd=1.14" in text


def test_nominal_header_is_left_alone(monkeypatch):
    assert "_mismatch" not in _header(monkeypatch)


@pytest.mark.parametrize("damage", ["no_seed", "no_res", "twice"])
def test_garbled_header_fails(monkeypatch, damage):
    header = _header(monkeypatch)
    if damage == "no_seed":
        header = "\n".join(line for line in header.splitlines() if not line.startswith(".option seed="))
    elif damage == "no_res":
        header = "\n".join(line for line in header.splitlines() if "cornerRES" not in line)
    else:
        header = crossing_samples.mismatch_header(header, 3)
    with pytest.raises(crossing_samples.CrossingError):
        crossing_samples.mismatch_header(header, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_error_and_least_gain_in_either_order(order):
    runs = [{"phase_error_ps": 12.5, "cp_gain_ratio": 0.95},
            {"phase_error_ps": 31.0, "cp_gain_ratio": 0.97},
            {"phase_error_ps": 4.0, "cp_gain_ratio": 0.91}][::order]
    assert crossing_samples.worst(runs) == (31.0, 0.91)


@pytest.mark.parametrize("runs", [[], [{"phase_error_ps": 3.0}], [{"phase_error_ps": float("nan"), "cp_gain_ratio": 0.95}]])
def test_missing_figures_fail(runs):
    with pytest.raises(crossing_samples.CrossingError):
        crossing_samples.worst(runs)
