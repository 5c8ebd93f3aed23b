import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import prop_mismatch as pm  # noqa: E402

PERIOD = 1.25e-9


def ring(advance=lambda t: 0.0, stop=30e-9):
    """Rising edges of an 800 MHz ring whose edges come advance(t) early."""
    nominal = 0.3e-9 + PERIOD * np.arange(int(stop / PERIOD))
    return nominal - np.array([advance(t) for t in nominal])


def one_pole(q, start, tau=2.2e-9, share=0.8):
    end = start + pm.PULSE
    return lambda t: 0.0 if t < end else q * (1 - share * np.exp(-(t - end) / tau))


def test_rising_crossings_known_times():
    t = np.linspace(0, 10e-9, 100001)
    wave = np.sin(2 * np.pi * 800e6 * (t - 0.1e-9))
    edges = pm.rising_crossings(t, wave)
    assert np.allclose(edges, 0.1e-9 + PERIOD * np.arange(edges.size), atol=1e-15)
    falling = pm.rising_crossings(t, -wave)
    assert np.allclose(falling, 0.1e-9 + PERIOD / 2 + PERIOD * np.arange(falling.size), atol=1e-15)


def test_rising_crossings_garbled_fails():
    with pytest.raises(pm.BenchError):
        pm.rising_crossings(np.arange(5.0), np.arange(4.0))
    with pytest.raises(pm.BenchError):
        pm.rising_crossings([], [])


def test_advance_sign_and_agreement():
    reference = ring()
    pulsed = ring(one_pole(0.5e-12, 10e-9))
    times, moved = pm.advance(reference, pulsed, 10e-9)
    assert moved[times < 10e-9] == pytest.approx(0.0)
    # an up pulse moves edges earlier: a positive advance
    assert moved[-1] > 0.45e-12


def test_advance_different_devices_fail():
    reference = ring()
    with pytest.raises(pm.BenchError):
        pm.advance(reference, reference + 1e-12, 10e-9)
    with pytest.raises(pm.BenchError):
        pm.advance(reference, reference[:-5], 10e-9)


def test_fit_recovers_two_pulses_in_both_orders():
    for first, second in ((0.5e-12, -0.45e-12), (-0.45e-12, 0.5e-12)):
        a, b = one_pole(first, 10e-9), one_pole(second, 20e-9)
        edges = ring(lambda t: a(t) + b(t), 40e-9)
        times, moved = pm.advance(ring(stop=40e-9), edges, 10e-9)
        pulses = [(10e-9, 1 if first > 0 else -1), (20e-9, 1 if second > 0 else -1)]
        q, tau, share, rms = pm.fit_pulses(times, moved, pulses)
        assert q[0] == pytest.approx(first, rel=0.01)
        assert q[1] == pytest.approx(second, rel=0.01)
        assert tau == pytest.approx(2.2e-9, rel=0.05)
        assert rms < 1e-16


def test_fit_without_edges_after_a_pulse_fails():
    times = ring(stop=12e-9)
    with pytest.raises(pm.BenchError):
        pm.fit_pulses(times, np.zeros_like(times), [(11.5e-9, 1)])


def test_response_ratio_both_orders():
    shape = 1 - 0.8 * np.exp(-np.arange(6) * PERIOD / 2.2e-9)
    assert pm.response_ratio(1.2 * shape, shape) == pytest.approx(1.2)
    assert pm.response_ratio(shape, 1.2 * shape) == pytest.approx(1 / 1.2)


def test_response_ratio_bad_input_fails():
    shape = np.linspace(0.2, 1.0, 6)
    with pytest.raises(pm.BenchError):
        pm.response_ratio(shape, -shape)
    with pytest.raises(pm.BenchError):
        pm.response_ratio(shape, shape[:-1])


def test_asymmetry_sign_and_size():
    assert pm.asymmetry_pct(2.0, 1.0) == pytest.approx(200 / 3)
    assert pm.asymmetry_pct(1.0, 2.0) == pytest.approx(-200 / 3)
    with pytest.raises(pm.BenchError):
        pm.asymmetry_pct(0.0, 1.0)


def test_worst_keeps_sign_in_both_orders():
    assert pm.worst([3.0, -5.0]) == -5.0
    assert pm.worst([-5.0, 3.0]) == -5.0
    assert pm.worst([4.0, -1.0]) == 4.0
    with pytest.raises(pm.BenchError):
        pm.worst([])


def test_on_edges_phase_and_spacing():
    edges = ring()
    pulses = pm.on_edges(edges, [1, -1], 10e-9, 4, quarter=1)
    k = int(np.searchsorted(edges, 10e-9))
    assert pulses[0] == (pytest.approx(edges[k] + PERIOD / 4), 1)
    assert pulses[1][0] - pulses[0][0] == pytest.approx(4 * PERIOD)
    assert pulses[1][1] == -1
    with pytest.raises(pm.BenchError):
        pm.on_edges(edges, [1] * 30, 10e-9, 4)


def test_after_pulse_and_extended():
    edges = ring(stop=20e-9)
    values = pm.after_pulse(edges, np.arange(edges.size, dtype=float), 10e-9, 3)
    first = int(np.searchsorted(edges, 10e-9 + pm.PULSE + pm.GUARD))
    assert list(values) == [first, first + 1, first + 2]
    with pytest.raises(pm.BenchError):
        pm.after_pulse(edges, edges, 19e-9, 5)
    longer = pm.extended(edges, 30e-9)
    assert longer[-1] >= 30e-9
    assert np.allclose(np.diff(longer), PERIOD)


def test_fit_residual_against_the_pairs_mean_in_both_orders():
    # 12 fs on a 0.1 ps dn and a 0.52 ps up: 12 % of the dn, 3.9 % of the pair's mean
    for advances in ((0.52e-12, 0.10e-12), (0.10e-12, 0.52e-12)):
        assert pm.fit_residual("x", [12e-15, 5e-15], advances) == pytest.approx(12e-15 / 0.31e-12)
        assert pm.fit_residual("x", [5e-15, 12e-15], advances) == pytest.approx(12e-15 / 0.31e-12)
    # a factor of 2 more residual than the limit allows fails
    with pytest.raises(pm.BenchError):
        pm.fit_residual("x", [2 * pm.FIT_RMS_LIMIT * 0.5e-12, 0.0], [0.5e-12, 0.5e-12])


def test_fit_residual_garbled_fails():
    with pytest.raises(pm.BenchError):
        pm.fit_residual("x", [1e-15], [])
    with pytest.raises(pm.BenchError):
        pm.fit_residual("x", [float("nan")], [0.5e-12, 0.5e-12])
    with pytest.raises(pm.BenchError):
        pm.fit_residual("x", [1e-15], [0.0, 0.0])


def test_response_ratio_with_a_kick_of_the_other_sign():
    shape = 1 - 0.8 * np.exp(-np.arange(6) * PERIOD / 2.2e-9)
    kicked = shape.copy()
    kicked[0] = -0.3
    assert pm.response_ratio(2 * kicked, kicked) == pytest.approx(2.0)
