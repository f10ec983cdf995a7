import importlib.util

import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("held_code", ROOT / "model" / "held_code.py")
held_code = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(held_code)

# Code c runs at 4200 - 60 c MHz, so a window reads 420 - 6 c counts
STEP_HZ = 60e6


def falling_band(top_hz=4200e6):
    return {code: top_hz - STEP_HZ * code for code in range(16)}


def test_counts_give_floor_and_ceiling():
    assert held_code.counts(4003e6) == [400, 401]
    assert held_code.counts(4000e6) == [400]


def test_search_ends_on_the_highest_code_at_or_above_target_and_guard():
    # word 380 with guard 4 needs 384 counts: code 6 reads 384 and code 7 reads 378
    assert held_code.search(falling_band(), 380, 4) == [6]
    assert held_code.search(falling_band(), 370, 4) == [7]
    assert held_code.search(falling_band(), 379, 5) == [6]


def test_search_ends_at_the_band_edges():
    assert held_code.search(falling_band(), 430, 4) == [0]
    assert held_code.search(falling_band(), 300, 4) == [15]


def test_search_keeps_both_codes_when_a_count_is_split():
    # code 6 at 3843 MHz reads 384 or 385 and code 5 at 3903 MHz reads 390 or 391
    band = falling_band(4203e6)
    assert held_code.search(band, 381, 4) == [5, 6]
    assert held_code.search(band, 380, 4) == [6]


def test_search_asks_for_a_code_that_it_has_no_frequency_for():
    band = falling_band()
    del band[4]
    with pytest.raises(held_code.Missing) as missing:
        held_code.search(band, 400, 4)
    assert missing.value.code == 4


def test_rooms_have_their_signs():
    checked = {(3, 0.5): 4100e6, (3, 1.3): 3900e6}
    up, down = held_code.rooms(checked, 3, 395)
    assert up == pytest.approx(150e6)
    assert down == pytest.approx(50e6)
    up, down = held_code.rooms(checked, 3, 412)
    assert up == pytest.approx(-20e6)
    assert down == pytest.approx(220e6)
    assert held_code.rooms(checked, 4, 395) == (None, None)


def test_guard_is_read_from_the_logic():
    assert 1 <= held_code.guard_from_rtl() <= 10
