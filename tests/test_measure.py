import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(time, freq, delay=0.0, pm_amp=0.0, pm_freq=1.0, edge=20e-12):
    phase = freq * (time - delay) + pm_amp / (2 * math.pi) * np.sin(2 * math.pi * pm_freq * time)
    return 0.9 + 0.9 * np.tanh(np.sin(2 * math.pi * phase) / (2 * math.pi * freq * edge))


def test_edges_known_times():
    t = np.linspace(0, 100e-9, 200001)
    v = square(t, 50e6, delay=3e-9)
    rising = measure.edges(t, v, 0.9)
    assert np.allclose(rising, 3e-9 + np.arange(5) * 20e-9, atol=0.5e-12)
    falling = measure.edges(t, v, 0.9, rising=False)
    assert np.allclose(falling, 13e-9 + np.arange(5) * 20e-9, atol=0.5e-12)


def test_skews_sign_and_order():
    ref = np.array([0.0, 20e-9, 40e-9])
    late = measure.skews(ref, ref + 300e-12, 20e-9)
    early = measure.skews(ref, ref - 120e-12, 20e-9)
    assert np.allclose(late, 300e-12)
    assert np.allclose(early, -120e-12)


def test_skews_lost_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.skews([0.0, 20e-9], [11e-9], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.skews([], [1e-9], 20e-9)


def test_spur_known_sideband():
    # phase modulation of beta rad gives sidebands at 20 log10(beta / 2) on the fundamental
    t = np.linspace(0, 2.2e-6, 2_200_001)
    beta = 0.02
    v = square(t, 800e6, pm_amp=beta, pm_freq=25e6)
    got = measure.spur_dbc(t, v, 800e6, [25e6, 50e6], 0.1e-6, 2.1e-6)
    assert abs(got - 20 * math.log10(beta / 2)) < 0.5


def test_spur_picks_worst_in_both_orders():
    t = np.linspace(0, 2.2e-6, 2_200_001)
    phase = 800e6 * t + (0.02 * np.sin(2 * math.pi * 25e6 * t) + 0.004 * np.sin(2 * math.pi * 50e6 * t)) / (2 * math.pi)
    v = np.sin(2 * math.pi * phase)
    a = measure.spur_dbc(t, v, 800e6, [25e6, 50e6], 0.1e-6, 2.1e-6)
    b = measure.spur_dbc(t, v, 800e6, [50e6, 25e6], 0.1e-6, 2.1e-6)
    assert a == pytest.approx(b)
    assert abs(a - 20 * math.log10(0.01)) < 0.5


def test_spur_window_checks():
    t = np.linspace(0, 1e-6, 100001)
    v = np.sin(2 * math.pi * 800e6 * t)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, v, 800e6, [25e6], 0.2e-6, 1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, v, 800e6, [25e6], 0.5e-6, 0.6e-6)


def test_power_known_current():
    t = np.linspace(0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert measure.mean_power_mw(t, i, 1.8, 0.0, 1e-6) == pytest.approx(3.6, rel=1e-2)
    assert measure.mean_power_mw(t, -i, 1.8, 0.6e-6, 1e-6) == pytest.approx(5.4, rel=1e-6)


def test_read_wrdata_good_and_garbled(tmp_path):
    good = measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b"])
    assert np.allclose(good["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(good["b"], [0.0, 1.8, 0.9])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b", "c"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


def test_read_wrdata_repeated_and_backward_time():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_repeat.txt"), ["a", "b"])
    assert np.allclose(data["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(data["b"], [0.0, 1.7, 0.9])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_backwards.txt"), ["a", "b"])


def test_spur_glitched_clock_fails():
    t = np.linspace(0, 2.2e-6, 2_200_001)
    v = square(t, 800e6)
    v[(t > 1.0e-6) & (t < 1.01e-6)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, v, 800e6, [25e6, 50e6], 0.1e-6, 2.1e-6)


def test_spur_from_coarse_phase_record():
    # a phase record sampled every 97 ps still gives the sideband of a 0.02 rad modulation
    t = np.arange(0, 2.2e-6, 97e-12)
    cycles = 800e6 * t + 0.02 / (2 * math.pi) * np.sin(2 * math.pi * 50e6 * t)
    got = measure.spur_from_phase(t, cycles, 800e6, [25e6, 50e6], 0.1e-6, 2.1e-6)
    assert abs(got - 20 * math.log10(0.01)) < 0.5
    with pytest.raises(measure.MeasureError):
        measure.spur_from_phase(t, cycles[::-1], 800e6, [25e6], 0.1e-6, 2.1e-6)
