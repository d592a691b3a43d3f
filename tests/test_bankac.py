# ============================================================================
# test_bankac.py      known-answer tests of the bank code steps
# ============================================================================

import math
import re

import pytest

import bankac
import spicerun
from bankac import StepError

FF = 1e-15


def ladder(offsets=None, start=100.0, step=10.0):
    """C(0..31) in farads: an even ladder with extra fF added from a code on."""
    values = [start + code * step for code in range(32)]
    for code, extra in (offsets or {}).items():
        for index in range(code + 1, 32):
            values[index] += extra
    return [value * FF for value in values]


# -- Steps --------------------------------------------------------------------

def test_even_ladder_has_no_error():
    result = bankac.code_steps(ladder())
    assert result["mean"] == pytest.approx(10 * FF)
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)


def test_one_long_step():
    # step 15 to 16 is 12 fF, the mean (412 - 100) / 31 fF
    result = bankac.code_steps(ladder({15: 2.0}))
    mean = 312 / 31
    assert result["mean"] == pytest.approx(mean * FF)
    assert result["worst_code"] == 15
    assert result["error_pct"] == pytest.approx((12 - mean) / mean * 100)
    assert result["error_pct"] == pytest.approx(19.231, abs=1e-3)


def test_one_short_step():
    # step 7 to 8 is 7 fF, the mean 307 / 31 fF
    result = bankac.code_steps(ladder({7: -3.0}))
    mean = 307 / 31
    assert result["worst_code"] == 7
    assert result["error_pct"] == pytest.approx((mean - 7) / mean * 100)


@pytest.mark.parametrize("offsets, worst", [({4: 2.0, 20: -3.0}, 20), ({4: -3.0, 20: 2.0}, 4)])
def test_worst_of_two_in_both_orders(offsets, worst):
    # the 7 fF step is further from the 309 / 31 fF mean than the 12 fF one
    result = bankac.code_steps(ladder(offsets))
    mean = 309 / 31
    assert result["worst_code"] == worst
    assert result["error_pct"] == pytest.approx((mean - 7) / mean * 100)


def test_falling_ladder_fails():
    with pytest.raises(StepError, match="does not rise"):
        bankac.code_steps(list(reversed(ladder())))


@pytest.mark.parametrize("values", [ladder()[:31], ladder() + [1e-12], ladder()[:30] + [math.nan, 1e-12],
                                    ["garbled"] * 32, None])
def test_bad_ladder_fails(values):
    with pytest.raises(StepError):
        bankac.code_steps(values)


# -- Run output ---------------------------------------------------------------

def test_read_capacitances_from_log():
    log = "".join(f"c_code_{code} = {(100 + 10 * code) * 1e-15:.6e}\n" for code in range(32))
    values = bankac.read_capacitances(spicerun.values(log))
    assert values[0] == pytest.approx(100 * FF)
    assert values[31] == pytest.approx(410 * FF)


def test_missing_code_fails():
    log = "".join(f"c_code_{code} = 1e-13\n" for code in range(32) if code != 17)
    with pytest.raises(StepError, match="17"):
        bankac.read_capacitances(spicerun.values(log))


def test_garbled_code_fails():
    log = "".join(f"c_code_{code} = 1e-13\n" for code in range(31)) + "c_code_31 = garbled\n"
    with pytest.raises(StepError, match="31"):
        bankac.read_capacitances(spicerun.values(log))


# -- Deck ---------------------------------------------------------------------

def test_deck_sets_bits_least_significant_first():
    text = bankac.deck(1.2)
    blocks = text.split("ac lin")[:-1]
    assert len(blocks) == 32
    levels = [dict(re.findall(r"alter vb(\d) dc = ([\d.]+)", block)) for block in blocks]
    assert levels[1] == {"0": "1.2", "1": "0", "2": "0", "3": "0", "4": "0"}
    assert levels[16] == {"0": "0", "1": "0", "2": "0", "3": "0", "4": "1.2"}
    assert levels[22] == {"0": "0", "1": "1.2", "2": "1.2", "3": "0", "4": "1.2"}


def test_deck_drives_in_antiphase_at_4_ghz():
    text = bankac.deck(1.2)
    assert re.search(r"(?m)^vp\s+outp\s+0\s+dc 0.7 ac 0.5$", text)
    assert re.search(r"(?m)^vn\s+outn\s+0\s+dc 0.7 ac 0.5 180$", text)
    assert "ac lin 1 4e+09 4e+09" in text
