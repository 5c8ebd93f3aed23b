import dataclasses
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import drift, params  # noqa: E402
from model.loop import FRACTION_BITS, lock_codes, period_table  # noqa: E402

TT = params.load(os.path.join(ROOT, "tests", "cases", "params_tt_027C_1v80.toml"))


def scaled(base, factor):
    """The same DCO with every ring frequency times factor: faster or slower at fixed codes."""
    return dataclasses.replace(base, ring_f_hz=[f * factor for f in base.ring_f_hz])


def test_rail_distance_either_rail_and_bad_range():
    assert drift.rail_distance(10.0, 60.0) == 10.0
    assert drift.rail_distance(50.0, 121.0) == 7.0
    assert drift.rail_distance(0.0, 128.0) == 0.0
    with pytest.raises(ValueError):
        drift.rail_distance(60.0, 10.0)
    with pytest.raises(ValueError):
        drift.rail_distance(-1.0, 10.0)


def test_residual_is_a_band_step_and_a_count():
    band, _ = lock_codes(TT, 16)
    per_unit = (TT.frequency(band, 65) - TT.frequency(band, 63)) / 2
    assert drift.COUNT_HZ == pytest.approx(3.125e6)
    assert drift.residual_units(TT, band, 16) == pytest.approx(12 + 3.125e6 / per_unit)
    # at 800 MHz a unit is about 0.8 MHz: 15 to 17 units
    assert 15 < drift.residual_units(TT, band, 16) < 17


def test_carry_offset_puts_the_lock_word_there():
    band, _ = lock_codes(TT, 16)
    offset = drift.carry_offset(TT, band, 16, 48.0)
    assert TT.frequency(band, 48.0) + offset == pytest.approx(800e6)
    from model.supply import lock_word
    assert lock_word(TT, 16, band, period_table(TT, band, offset)) / (1 << FRACTION_BITS) == pytest.approx(48.0, abs=0.1)


def test_worst_start_takes_the_drift_sign():
    band, _ = lock_codes(TT, 16)
    residual = drift.residual_units(TT, band, 16)
    # faster at the end: the word falls, so it starts a residual below mid-code
    b, offset, word = drift.worst_start(TT, scaled(TT, 1.03), 16)
    assert b == band and offset > 0
    assert word / (1 << FRACTION_BITS) == pytest.approx(64 - residual, abs=0.1)
    # slower at the end: it starts above
    b, offset, word = drift.worst_start(TT, scaled(TT, 0.97), 16)
    assert offset < 0
    assert word / (1 << FRACTION_BITS) == pytest.approx(64 + residual, abs=0.1)


def test_worst_start_keeps_an_end_band_as_it_locks():
    # a base current four band LSBs higher (band 0 wholly inside the ring table) and a DCO 20 % fast put
    # 400 MHz below band 0's mid-code: the search has no band below to err into, so a ramp toward the
    # upper rail starts from the word where band 0 locks
    fast = scaled(dataclasses.replace(TT, i_base_a=TT.i_base_a + 4 * TT.i_band_a), 1.2)
    band, natural = lock_codes(fast, 8)
    assert band == 0 and natural / (1 << FRACTION_BITS) < 64
    assert drift.worst_start(fast, scaled(fast, 0.9), 8) == (0, 0.0, natural)
