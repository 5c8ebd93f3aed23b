import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_step_tb as st  # noqa: E402

PERIOD = 1.25e-9
WIDTH = 1.5e-9


def edges(advance=lambda t: 0.0, stop=st.STOP):
    """Rising edges of an 800 MHz ring whose edges come advance(t) early."""
    nominal = 0.31e-9 + PERIOD * np.arange(int(stop / PERIOD))
    return nominal - np.array([advance(t) for t in nominal])


def stepped(up, dn, pre=0.1e-12):
    """An advance that is pre before the up pulse, pre + up after it and pre + up - dn after
    the dn pulse."""
    def advance(t):
        if t < st.UP_AT + WIDTH:
            return pre
        if t < st.DN_AT + WIDTH:
            return pre + up
        return pre + up - dn
    return advance


def test_kp_codes_hold_zero_default_and_seven():
    assert st.kp_codes(3) == [0, 3, 7]
    assert st.kp_codes(0) == [0, 7]
    assert st.kp_codes(7) == [0, 7]


def test_kp_codes_refuse_a_code_out_of_range():
    with pytest.raises(st.BenchError):
        st.kp_codes(8)
    with pytest.raises(st.BenchError):
        st.kp_codes(2.5)


def test_design_value():
    assert st.design_ps(0) == pytest.approx(0.5)
    assert st.design_ps(3) == pytest.approx(2.0)
    assert st.design_ps(7) == pytest.approx(4.0)


def test_lead_is_positive_when_the_core_is_early():
    reference = edges()
    times, gaps = st.lead(reference, edges(lambda t: 2e-12))
    assert np.allclose(gaps, 2e-12, atol=1e-18)
    times, gaps = st.lead(reference, edges(lambda t: -3e-12))
    assert np.allclose(gaps, -3e-12, atol=1e-18)


def test_lead_refuses_edges_that_do_not_pair():
    reference = edges()
    with pytest.raises(st.BenchError):
        st.lead(reference, reference + 0.4 * PERIOD)
    with pytest.raises(st.BenchError):
        st.lead(reference[:3], reference[:3])


def test_steps_read_up_and_dn_apart():
    reference = edges()
    times, gaps = st.lead(reference, edges(stepped(2.0e-12, 1.5e-12)))
    up, dn, drift = st.steps(times, gaps)
    assert up == pytest.approx(2.0e-12, abs=1e-16)
    assert dn == pytest.approx(1.5e-12, abs=1e-16)
    assert drift == pytest.approx(0.0, abs=1e-16)
    # the other way round: a larger dn than up, and a step of the wrong sign, keep their values
    times, gaps = st.lead(reference, edges(stepped(1.0e-12, 3.0e-12)))
    up, dn, _ = st.steps(times, gaps)
    assert (up, dn) == (pytest.approx(1.0e-12, abs=1e-16), pytest.approx(3.0e-12, abs=1e-16))
    times, gaps = st.lead(reference, edges(stepped(-0.5e-12, 0.5e-12)))
    up, _, _ = st.steps(times, gaps)
    assert up == pytest.approx(-0.5e-12, abs=1e-16)


def test_steps_report_a_drift_before_the_pulse():
    reference = edges()
    slope = 0.02e-12 / 1e-9  # 0.02 ps a ns
    times, gaps = st.lead(reference, edges(lambda t: slope * t))
    _, _, drift = st.steps(times, gaps)
    assert drift == pytest.approx(slope * st.PRE, rel=1e-6)


def test_steps_refuse_a_window_without_edges():
    reference = edges(stop=st.UP_AT + 2e-9)
    times, gaps = st.lead(reference, reference)
    with pytest.raises(st.BenchError):
        st.steps(times, gaps)


def test_frequency_of_a_known_ring():
    ring = edges()
    assert st.frequency(ring, 10e-9, 60e-9) == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(st.BenchError):
        st.frequency(ring, 10e-9, 11e-9)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        st.main()


def test_pulse_widths_of_known_pulses():
    t = np.linspace(0, 20e-9, 20001)
    wave = np.where((t > 2e-9) & (t < 3.4e-9), 1.8, 0.0) + np.where((t > 10e-9) & (t < 12e-9), 1.8, 0.0)
    widths = st.pulse_widths(t, wave, 0.9)
    assert widths == [pytest.approx(1.4e-9, abs=2e-12), pytest.approx(2.0e-9, abs=2e-12)]
    assert st.pulse_widths(t, np.zeros_like(t), 0.9) == []


def test_pulse_widths_refuse_a_garbled_wave():
    with pytest.raises(st.BenchError):
        st.pulse_widths(np.arange(5.0), np.arange(4.0), 0.9)


def test_in_phase_takes_the_sense_that_pairs_in_both_orders():
    reference = edges()
    rises = edges(lambda t: 2e-12)
    falls = rises + 0.5 * PERIOD
    # a core that started in the reference's sense: its rising crossings
    assert st.in_phase(reference, rises, falls) is not None
    assert np.allclose(st.in_phase(reference, rises, falls), rises)
    # one that started in the other sense: its falling crossings, whichever order they come in
    assert np.allclose(st.in_phase(reference, falls, rises), rises)


def test_in_phase_refuses_edges_that_pair_in_neither_sense():
    reference = edges()
    with pytest.raises(st.BenchError):
        st.in_phase(reference, reference + 0.35 * PERIOD, reference + 0.65 * PERIOD)
    with pytest.raises(st.BenchError):
        st.in_phase(reference[:3], reference[:3], reference[:3])
    with pytest.raises(st.BenchError):
        st.in_phase(reference, [], [])


FLAT = """.subckt dco_core vring en up dn kp0 kp1 kp2 pb nb ph_p ph_n vdd vss
X7 n0 p0 vring vring sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.15
.ends
"""
NESTED = """.subckt dco_core vring en up dn kp0 kp1 kp2 pb nb ph_p ph_n vdd vss
xring vring en ph_p ph_n p0 p1 p2 p3 n0 n1 n2 n3 vss dco_ring
xc0 vring vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends dco_core
"""


def test_held_nodesets_name_the_ring_nodes_flat_and_nested():
    assert st.held_nodesets(FLAT, ["ref", "kp7"], 1.1) == (
        ".nodeset v(xdut_ref.p0)=0 v(xdut_ref.n0)=1.10000\n.nodeset v(xdut_kp7.p0)=0 v(xdut_kp7.n0)=1.10000")
    assert st.held_nodesets(NESTED, ["ref"], 1.05) == ".nodeset v(xdut_ref.xring.p0)=0 v(xdut_ref.xring.n0)=1.05000"


def test_held_nodesets_without_dco_core_fails():
    with pytest.raises(st.BenchError):
        st.held_nodesets(".subckt other a b\n.ends\n", ["ref"], 1.1)
