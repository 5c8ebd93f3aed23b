import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_range  # noqa: E402
import gate  # noqa: E402
import ring_buffer  # noqa: E402
from ring_buffer import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def clock(time, freq, duty=0.5, delay=0.0, edge=30e-12):
    """A clock from 0 to VDD with straight edges of `edge`, high for `duty` of each period."""
    phase = ((time - delay) * freq) % 1.0
    period = 1 / freq
    up = np.clip(phase * period / edge, 0, 1)
    down = np.clip((phase * period - duty * period) / edge, 0, 1)
    return VDD * (up - down)


def ring_phases(time, freq):
    wave = 0.5 + 0.5 * np.tanh(np.sin(2 * np.pi * freq * time) / 0.2)
    return wave, 1 - wave


# crossings, frequency and duty

def test_crossings_times_and_signs():
    t = np.linspace(0, 10e-9, 100001)
    times, signs = ring_buffer.crossings(t, np.sin(2 * np.pi * 200e6 * t), 0.0)
    inner = times[(times > 0.1e-9) & (times < 9.9e-9)]
    assert np.allclose(inner, np.arange(1, 4) * 2.5e-9, atol=1e-13)
    assert list(signs[-3:]) == [-1, 1, -1]


def test_ring_frequency_known_and_settled():
    t = np.linspace(0, 40e-9, 400001)
    ph_p, ph_n = ring_phases(t, 800e6)
    freq, drift, _ = ring_buffer.ring_frequency(t, ph_p, ph_n, 10e-9, 40e-9)
    assert freq == pytest.approx(800e6, rel=1e-5)
    assert abs(drift) < 1e-5


def test_ring_frequency_drift_sign():
    t = np.linspace(0, 40e-9, 400001)
    rising = 0.5 + 0.5 * np.tanh(np.sin(2 * np.pi * (700e6 * t + 2e15 * t**2)) / 0.2)
    _, drift, _ = ring_buffer.ring_frequency(t, rising, 1 - rising, 0, 40e-9)
    assert drift > 0.05
    falling = 0.5 + 0.5 * np.tanh(np.sin(2 * np.pi * (900e6 * t - 2e15 * t**2)) / 0.2)
    _, drift, _ = ring_buffer.ring_frequency(t, falling, 1 - falling, 0, 40e-9)
    assert drift < -0.05


def test_ring_frequency_too_few_cycles_fails():
    t = np.linspace(0, 10e-9, 10001)
    ph_p, ph_n = ring_phases(t, 200e6)
    with pytest.raises(BenchError):
        ring_buffer.ring_frequency(t, ph_p, ph_n, 2e-9, 10e-9)


def test_duty_known_and_inverted():
    t = np.linspace(0, 20e-9, 200001)
    duty, period = ring_buffer.duty_pct(t, clock(t, 800e6, duty=0.4), VDD / 2, 1e-9, 8)
    assert duty == pytest.approx(40, abs=0.05)
    assert period == pytest.approx(1.25e-9, rel=1e-4)
    inverted, _ = ring_buffer.duty_pct(t, VDD - clock(t, 800e6, duty=0.4), VDD / 2, 1e-9, 8)
    assert inverted == pytest.approx(60, abs=0.05)


def test_duty_missing_edges_fails():
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(BenchError):
        ring_buffer.duty_pct(t, clock(t, 800e6), VDD / 2, 1e-9, 8)
    with pytest.raises(BenchError):
        ring_buffer.duty_pct(t[:1], clock(t[:1], 800e6), VDD / 2, 0, 1)


def test_kit_cells_only_the_missing(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X\n.ends\n")
    text = ring_buffer.kit_cells(str(netlist), ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__or2_1"])
    assert text.count(".subckt") == 1 and "sky130_fd_sc_hd__buf_2 " in text
    with pytest.raises(BenchError):
        ring_buffer.kit_cells(str(netlist), ["sky130_fd_sc_hd__nocell_1"])


# composition of the tuning range

def test_pchip_exact_on_lines_and_monotone():
    x = [1.0, 2.0, 4.0, 8.0]
    assert dco_range.pchip(x, [3 * v + 1 for v in x], 5.5) == pytest.approx(17.5)
    y = [0.0, 0.1, 0.2, 5.0]
    values = [dco_range.pchip(x, y, q) for q in np.linspace(1, 8, 71)]
    assert np.all(np.diff(values) >= 0)
    with pytest.raises(BenchError):
        dco_range.pchip(x, y, 9.0)


def synthetic_dacs(slope=0.0):
    vring = np.arange(0.75, 1.35 + 0.05, 0.15)
    droop = 1 - slope * (vring - 0.7)
    table = {"vring": vring, "zero": 200e-6 * droop}
    for k in range(6):
        table[f"bit{k}"] = (200e-6 + 16e-6 * 2**k) * droop
    table["units64"] = (200e-6 + 64e-6) * droop
    table["units127"] = (200e-6 + 127e-6) * droop
    table["full"] = (200e-6 + 128e-6) * droop
    return dco_range.Dacs(table)


def linear_ring():
    """Ring points of a ring drawing 4 mA/V above 0.75 V at 1 MHz a uA."""
    points = []
    for current in np.geomspace(150e-6, 1.6e-3, 12):
        points.append({"current": current, "vring": 0.75 + current / 4e-3, "freq": 1e12 * current})
    return points


def test_compose_known_answer():
    dacs = synthetic_dacs()
    freq, vring, current = dco_range.compose(dacs, linear_ring(), 5, 64)
    expected = 200e-6 + 16e-6 * 5 + 64e-6
    assert current == pytest.approx(expected, rel=1e-6)
    assert freq == pytest.approx(1e12 * expected, rel=1e-4)
    assert vring == pytest.approx(0.75 + expected / 4e-3, rel=1e-4)


def test_compose_follows_droop_with_vring():
    flat = dco_range.compose(synthetic_dacs(0.0), linear_ring(), 63, dco_range.FULL)[0]
    drooping = dco_range.compose(synthetic_dacs(0.5), linear_ring(), 63, dco_range.FULL)[0]
    assert drooping < 0.9 * flat


def test_compose_outside_the_ring_points_fails():
    points = [p for p in linear_ring() if p["current"] < 800e-6]
    with pytest.raises(BenchError):
        dco_range.compose(synthetic_dacs(), points, 63, dco_range.FULL)


def test_dacs_garbled_sweep_fails():
    table = {"vring": np.arange(0.7, 1.35, 0.1), "zero": np.full(7, 200e-6)}
    for k in range(6):
        table[f"bit{k}"] = np.full(7, 200e-6 + 16e-6 * 2**k)
    table["bit3"] = np.full(7, 200e-6)
    table["units64"] = np.full(7, 264e-6)
    table["units127"] = np.full(7, 327e-6)
    table["full"] = np.full(7, 328e-6)
    with pytest.raises(BenchError):
        dco_range.Dacs(table)


def test_read_dacs_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        dco_range.read_dacs(str(tmp_path))


def test_overlaps_take_spots_and_worst_in_both_orders():
    bands = [(100e6 + 10e6 * b, 115e6 + 10e6 * b, 0, 0) for b in range(64)]
    plain = dco_range.overlaps(bands, {})
    assert plain[0] == pytest.approx(100 * 5 / 110)
    spots = {(31, dco_range.FULL): {"freq": 420e6}, (32, 0): {"freq": 421e6}}
    with_spots = dco_range.overlaps(bands, spots)
    assert with_spots[31] == pytest.approx(100 * -1 / 421)
    assert dco_range.worst(with_spots) == (31, pytest.approx(100 * -1 / 421))
    assert dco_range.worst(list(reversed(with_spots))) == (31, pytest.approx(100 * -1 / 421))


# gate phases

def test_phases_known_short_phase():
    t = np.linspace(0, 12e-9, 120001)
    wave = clock(t, 800e6)
    wave[(t > 5.0e-9) & (t < 5.7e-9)] = 0.0
    wave[(t >= 4.75e-9) & (t <= 5.0e-9)] = VDD
    found = gate.phases(t, wave, VDD, 1.25e-9, 1e-9, 12e-9)
    pct, at = gate.shortest(found, 1.25e-9)
    assert pct == pytest.approx(20, abs=0.5)
    assert at == pytest.approx(4.75e-9, abs=20e-12)


def test_phases_runt_counts_zero():
    t = np.linspace(0, 12e-9, 120001)
    wave = clock(t, 800e6)
    runt = (t > 6.25e-9) & (t < 7.5e-9)
    wave[runt] = np.minimum(wave[runt], 1.0)
    pct, _ = gate.shortest(gate.phases(t, wave, VDD, 1.25e-9, 1e-9, 12e-9), 1.25e-9)
    assert pct == 0.0


def test_phases_worst_in_both_orders():
    found = [(1e-9, 0.6e-9, 1), (2e-9, 0.5e-9, 0), (3e-9, 0.55e-9, 1)]
    assert gate.shortest(found, 1.25e-9)[0] == pytest.approx(40)
    assert gate.shortest(list(reversed(found)), 1.25e-9)[0] == pytest.approx(40)
    with pytest.raises(BenchError):
        gate.shortest([], 1.25e-9)


def test_phases_flat_wave_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError):
        gate.phases(t, np.zeros_like(t), VDD, 1.25e-9, 0, 10e-9)


def test_toggle_waves_cover_the_period():
    period = 1.25e-9
    wave, t_stop = gate.toggle_waves(period, 10e-9)
    values = [float(v) if v != "{vdd}" else 1.0 for v in wave.split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] == 1)]
    assert rises.size == falls.size == gate.TOGGLES
    rise_phase = np.sort(((rises - 10e-9) / period) % 1)
    fall_phase = np.sort(((falls - 10e-9) / period) % 1)
    assert np.allclose(np.diff(rise_phase), 1 / gate.TOGGLES, atol=1e-6)
    assert np.all(np.abs(fall_phase[:, None] - rise_phase[None, :]) > 0.2 / gate.TOGGLES)
    assert t_stop > falls[-1]


def test_count_openings():
    t = np.linspace(0, 40e-9, 400001)
    wave = clock(t, 800e6)
    wave[(t > 10e-9) & (t < 16e-9)] = 0.0
    wave[(t > 25e-9) & (t < 31e-9)] = 0.0
    assert gate.count_openings(t, wave, VDD, 1.25e-9, 0.0) == 3
    assert gate.count_openings(t, wave, VDD, 1.25e-9, 12e-9) == 2


def en_fall_run(gate_on_fall, dco_en_fall, late_pulse=False):
    t = np.linspace(0, 60e-9, 600001)
    out = clock(t, 400e6, delay=0.2e-9)
    out[(t < 22e-9) | (t > 40e-9)] = 0.0
    if late_pulse:
        out[(t > 50e-9) & (t < 51e-9)] = VDD
    gate_on = np.where((t > 21e-9) & (t < gate_on_fall), VDD, 0.0)
    dco_en = np.where(t < dco_en_fall, VDD, 0.0)
    data = {"time": t, "clk_out": out, "gate_on": gate_on, "dco_en": dco_en}
    return {"data": data, "freq": 400e6, "times": (40e-9, 20e-9, 1e-11)}


def test_en_fall_sequence():
    found = gate.en_fall_check(en_fall_run(41e-9, 41.2e-9), VDD)
    assert gate.shortest(found, 2.5e-9)[0] == pytest.approx(50, abs=0.5)
    with pytest.raises(BenchError):
        gate.en_fall_check(en_fall_run(41e-9, 40.8e-9), VDD)
    with pytest.raises(BenchError):
        gate.en_fall_check(en_fall_run(41e-9, 41.2e-9, late_pulse=True), VDD)


def test_wire_loads_from_the_top(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("cw_ck ck vgnd 12.3f $ 45 um\ncw_fb fb vgnd 4.4f\nxout ck ckb vgnd out_buf\n")
    assert ring_buffer.wire_loads(("ck", "ckb"), str(top)) == "cw_ck ck 0 12.3f\n"
    with pytest.raises(BenchError):
        ring_buffer.wire_loads(("ck",), str(tmp_path / "missing.spice"))


def test_range_guess_square_root_vring():
    # vring = 0.5 + 20 sqrt(I) comes back exactly at a third current, in either point order
    points = [{"current": i, "vring": 0.5 + 20 * i ** 0.5, "freq": 1e12 * i} for i in (400e-6, 900e-6)]
    for order in (points, points[::-1]):
        assert dco_range.guess(order, 1.6e-3, "vring") == pytest.approx(0.5 + 20 * 0.04)
        assert dco_range.guess(order, 1.6e-3, "freq") == pytest.approx(1.6e9)
    # a line in the current itself would start 50 mV high here
    assert dco_range.guess(points, 1.6e-3, "vring") < 0.5 + 20 * 0.04 + 1e-9
