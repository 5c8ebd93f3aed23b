import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import r4_timing  # noqa: E402

TIME = np.linspace(0, 80e-9, 80001)
EDGE = 30e-12


def level(changes, start_high=False):
    """A 0 to 1.8 V wave that changes state at each of the given times."""
    wave = np.full(TIME.size, 1.8 if start_high else 0.0)
    for k, at in enumerate(changes):
        step = 0.9 + 0.9 * np.tanh((TIME - at) / EDGE)
        wave = np.where(TIME >= at - 10 * EDGE, step if (k % 2 == 0) != start_high else 1.8 - step, wave)
    return wave


def clock(first, period=20e-9):
    rises = np.arange(first, TIME[-1], period)
    changes = np.sort(np.concatenate((rises, rises + period / 2)))
    return level(changes[changes < TIME[-1] - 1e-9])


def test_margins_known_answer():
    clk_div = clock(5e-9)
    dec = level([16e-9, 36e-9])
    after, before, ups, downs = r4_timing.decision_margins(TIME, dec, clk_div, 0.9, 1e-9)
    assert after == pytest.approx(9e-9, abs=2e-12)
    assert before == pytest.approx(11e-9, abs=2e-12)
    assert (ups, downs) == (1, 1)


def test_margins_take_the_worst_change_in_either_order():
    clk_div = clock(5e-9)
    # the second change sits 2 ns before a rise
    after, before, _, _ = r4_timing.decision_margins(TIME, level([16e-9, 43e-9]), clk_div, 0.9, 1e-9)
    assert after == pytest.approx(2e-9, abs=2e-12)
    assert before == pytest.approx(11e-9, abs=2e-12)
    # the first change sits 3 ns before a rise, and the second 3 ns after one
    after, before, _, _ = r4_timing.decision_margins(TIME, level([22e-9, 48e-9]), clk_div, 0.9, 1e-9)
    assert after == pytest.approx(3e-9, abs=2e-12)
    assert before == pytest.approx(3e-9, abs=2e-12)


def test_margins_need_both_signs_and_a_later_rise():
    clk_div = clock(5e-9)
    with pytest.raises(measure.MeasureError, match="0 times down"):
        r4_timing.decision_margins(TIME, level([16e-9]), clk_div, 0.9, 1e-9)
    with pytest.raises(measure.MeasureError, match="no clk_div rise after"):
        r4_timing.decision_margins(TIME, level([16e-9, 70e-9]), clk_div, 0.9, 1e-9)
    with pytest.raises(measure.MeasureError):
        r4_timing.decision_margins(TIME[:1], level([16e-9, 36e-9])[:1], clk_div[:1], 0.9, 1e-9)


def test_decisions_follow_the_skew():
    fb = np.array([15e-9, 35e-9])
    ref = fb - np.array([0.4e-9, -0.4e-9])
    right = level([16e-9, 36e-9])
    wrong, skew = r4_timing.wrong_decisions(TIME, right, 0.9, ref, fb, 20e-9, 3e-9)
    assert wrong == 0
    assert skew == pytest.approx([0.4e-9, -0.4e-9])
    # dec that holds the opposite of each decision
    wrong, _ = r4_timing.wrong_decisions(TIME, level([16e-9, 36e-9], start_high=True), 0.9, ref, fb, 20e-9, 3e-9)
    assert wrong == 2
    with pytest.raises(measure.MeasureError, match="run ends"):
        r4_timing.wrong_decisions(TIME, right, 0.9, ref + 45e-9, fb + 45e-9, 20e-9, 3e-9)


def test_first_fb_edge():
    # the first ck rise after the release is the source's first, then 2 + ceil(N/2) more
    assert r4_timing.first_fb(16, 800e6) == pytest.approx(1.22e-9 + 10 * 1.25e-9 + 0.21e-9)
    assert r4_timing.first_fb(8, 400e6) == pytest.approx(1.22e-9 + 6 * 2.5e-9 + 0.21e-9)
    assert r4_timing.first_fb(9, 400e6) == pytest.approx(1.22e-9 + 7 * 2.5e-9 + 0.21e-9)
