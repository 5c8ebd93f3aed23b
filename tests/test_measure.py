import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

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
    good = spice.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b"])
    assert np.allclose(good["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(good["b"], [0.0, 1.8, 0.9])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b", "c"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


def test_read_wrdata_repeated_and_backward_time():
    data = spice.read_wrdata(os.path.join(CASES, "wrdata_repeat.txt"), ["a", "b"])
    assert np.allclose(data["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(data["b"], [0.0, 1.7, 0.9])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(os.path.join(CASES, "wrdata_backwards.txt"), ["a", "b"])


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


def clock_edges(count, period=1.25e-9, tone=None, start=3e-9):
    """Rising edges of an 800 MHz clock, with time errors (amplitude s, offset Hz) added."""
    n = np.arange(count)
    t = start + n * period
    for amplitude, offset in tone or []:
        t = t + amplitude * np.sin(2 * math.pi * offset * n * period + 0.3)
    return t


def test_spur_from_edges_known_tone():
    # 1 ps of time error at 25 MHz on 800 MHz: 20 log10(pi x 800e6 x 1e-12) = -52.0 dBc
    edges = clock_edges(128, tone=[(1e-12, 25e6)])
    got = measure.spur_from_edges(edges, [25e6, 50e6], 16)
    assert got == pytest.approx(20 * math.log10(math.pi * 800e6 * 1e-12), abs=0.1)
    doubled = clock_edges(128, tone=[(2e-12, 50e6)])
    assert measure.spur_from_edges(doubled, [25e6, 50e6], 16) == pytest.approx(got + 6.02, abs=0.1)


def test_spur_from_edges_picks_worst_in_both_orders():
    edges = clock_edges(160, tone=[(1e-12, 25e6), (3e-12, 50e6)])
    a = measure.spur_from_edges(edges, [25e6, 50e6], 16)
    b = measure.spur_from_edges(edges, [50e6, 25e6], 16)
    assert a == pytest.approx(b)
    assert a == pytest.approx(20 * math.log10(math.pi * 800e6 * 3e-12), abs=0.1)


def test_spur_from_edges_ignores_frequency_offset():
    # a clock 0.2 MHz off 800 MHz is a straight line in time error, removed
    edges = clock_edges(128, period=1 / 800.2e6, tone=[(1e-12, 25e6)])
    got = measure.spur_from_edges(edges, [25e6, 50e6], 16)
    assert got == pytest.approx(-52.0, abs=0.2)


def test_spur_from_edges_bad_windows_fail():
    with pytest.raises(measure.MeasureError):
        measure.spur_from_edges(clock_edges(120), [25e6], 16)
    with pytest.raises(measure.MeasureError):
        measure.spur_from_edges(clock_edges(144), [25e6], 16)
    glitched = clock_edges(128)
    glitched = np.delete(glitched, 40)
    glitched = np.append(glitched, glitched[-1] + 1.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_from_edges(glitched, [25e6], 16)
    with pytest.raises(measure.MeasureError):
        measure.spur_from_edges([], [25e6], 16)


def test_settling_time():
    t = np.arange(10) * 20e-9
    skew = np.array([400, -300, 200, -150, 120, 60, -40, 30, -20, 10]) * 1e-12
    assert measure.settling_time(t, skew, 100e-12) == pytest.approx(100e-9)
    assert measure.settling_time(t, skew[::-1] * 0.1, 100e-12) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, skew[::-1], 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.settling_time([], [], 100e-12)


def test_step_response_error_known():
    measured = np.array([-12, -8, -4, 1, -2]) * 1e-12
    # a model 1 ps late everywhere: rms 1 ps over the first four samples, against 12 ps
    assert measure.step_response_error_pct(measured, measured + 1e-12) == pytest.approx(100 / 12)
    # the difference after the crossing does not count
    late = measured.copy()
    late[4] += 50e-12
    assert measure.step_response_error_pct(measured, late) == pytest.approx(0.0)
    # a model with twice the step is far off
    assert measure.step_response_error_pct(measured, np.array([-12, -4, 4, 12, 4]) * 1e-12) > 40


def test_step_response_error_sign_and_failures():
    rising = np.array([10, 6, 2, -2]) * 1e-12
    assert measure.step_response_error_pct(rising, -rising) > 100
    # a record that never crosses is compared whole
    assert measure.step_response_error_pct(np.array([10, 6, 2, 1]) * 1e-12, np.zeros(4)) == pytest.approx(
        100 * np.sqrt(141 / 4) / 10)
    with pytest.raises(measure.MeasureError):
        measure.step_response_error_pct(rising, rising[:2])
    with pytest.raises(measure.MeasureError):
        measure.step_response_error_pct(np.array([0.0, 1.0]), np.zeros(2))
    with pytest.raises(measure.MeasureError):
        measure.step_response_error_pct(rising, np.array([1.0, np.nan, 0, 0]))


def test_decision_offset_known_and_swapped():
    skew = np.array([3.6, 5.5, 7.5, 10.8, 4.9, 8.4]) * 1e-12
    up = np.array([0, 0, 1, 1, 0, 1], dtype=bool)
    assert measure.decision_offset(skew, up) == pytest.approx(6.5e-12)
    # in the other order the same
    assert measure.decision_offset(skew[::-1], up[::-1]) == pytest.approx(6.5e-12)
    # a swapped sign, one kind only, or an overlap: no offset
    assert measure.decision_offset(skew, ~up) is None
    assert measure.decision_offset(skew, np.ones(6, dtype=bool)) is None
    assert measure.decision_offset(np.array([-2, 1, 2]) * 1e-12, np.array([0, 1, 0], dtype=bool)) is None
    # negative offsets too
    below = measure.decision_offset(np.array([-9, -5, 4]) * 1e-12, np.array([0, 1, 1], dtype=bool))
    assert below == pytest.approx(-7e-12)
    with pytest.raises(measure.MeasureError):
        measure.decision_offset(skew, up[:3])
    with pytest.raises(measure.MeasureError):
        measure.decision_offset([], [])

