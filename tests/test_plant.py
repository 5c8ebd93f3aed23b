import dataclasses
import math
import os

import numpy as np
import pytest

from model import params as model_params
from model import plant as plant_model
from model.plant import Plant, PlantError, Reference

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUNNING = dict(bias_en=1, dco_en=1, div_rst_n=1, band=36, ones=64, sd=0, ndiv=16, kp=0, win=0, gate_en=0)


@pytest.fixture
def ring():
    return model_params.load(os.path.join(CASES, "plant_ring.toml"))


def run(plant, stop_s, logic=None, at=None):
    """Step the plant to stop_s; every driven change as (time, signal, value)."""
    out = []
    while True:
        t = min(plant.next_time(), plant.now + 5e-9)
        if t > stop_s:
            break
        for name, value in plant.step(t):
            out.append((t, name, value))
        if at and at[0][0] <= plant.now:
            plant.apply(at.pop(0)[1])
    return out


def rises(events, name):
    return np.array([t for t, n, v in events if n == name and v == 1])


def started(ring, noise=False, reference=None, **logic):
    plant = Plant(ring, seed=3, noise=noise, reference=reference or Reference(phase=0.5),
                  bias_delay_s=10e-9)
    plant.apply(dict(RUNNING, **logic))
    run(plant, 20e-9)
    return plant


def test_ring_frequency_and_divider(ring):
    plant = started(ring, ndiv=12, band=30, ones=10, sd=1)
    f = ring.frequency(30, 11)
    assert f == pytest.approx(376e6 + 300e6 + 11e6)
    events = run(plant, 2e-6)
    ck_sd = rises(events, "ck_sd")
    assert np.allclose(np.diff(ck_sd), 4 / f, rtol=1e-9)
    clk_div = rises(events, "clk_div")
    assert np.allclose(np.diff(clk_div[1:]), 12 / f, rtol=1e-9)


def test_clk_div_after_fb_odd_ratio(ring):
    plant = started(ring, ndiv=9)
    f = ring.frequency(36, 64)
    events = run(plant, 1e-6)
    fb = np.array(plant.fb_times)
    assert np.allclose(np.diff(fb), 9 / f, rtol=1e-9)
    clk_div = rises(events, "clk_div")
    # floor(9 / 2) = 4 periods and the extra quarter, not 4.5; the 0.5 ps pulses move it a little
    after = [c - fb[fb < c].max() for c in clk_div if (fb < c).any()]
    assert np.allclose(after, 4.25 / f, atol=2e-12)


def pulse_steps(plant, first):
    """(up, change of skew to the next decision) for each decision from index first."""
    d = plant.decisions[first:]
    return [(d[k][2], d[k + 1][1] - d[k][1]) for k in range(len(d) - 1)]


@pytest.mark.parametrize("shift", [-0.5, 4.0])
def test_detector_sign_and_pulse(ring, shift):
    # the ring at exactly 16 x 50 MHz, so only the pulses move fb against ref
    plant = started(ring, kp=5, reference=Reference(phase=0.0))
    run(plant, 0.1e-6)
    plant.phase += shift
    first = len(plant.decisions) + 1
    run(plant, 0.3e-6)
    steps = pulse_steps(plant, first)
    assert len(steps) >= 8
    # late fb (shift back) reads up and each pulse brings fb earlier by dtp_up; early reads dn
    assert all(up == (shift < 0) for up, _ in steps)
    for up, change in steps:
        expected = -ring.dtp(5, True) if up else ring.dtp(5, False)
        assert change == pytest.approx(expected, abs=1e-16)


def test_dec_delay(ring):
    plant = started(ring, reference=Reference(phase=0.0))
    plant.phase -= 0.5
    events = run(plant, 0.3e-6)
    first_up = next(t for t, skew, up in plant.decisions if up)
    dec = [t for t, n, v in events if n == "dec" and v == 1]
    assert dec[0] - first_up == pytest.approx(1.5e-9, abs=1e-12)


def test_period_jitter_equation(ring):
    # -95 dBc/Hz at 1 MHz from 800 MHz: sqrt(10^-9.5 * 1e12 / 800e6^3)
    assert plant_model.period_jitter(ring) == pytest.approx(0.786e-12, rel=2e-3)
    quieter = dataclasses.replace(ring, l_1mhz_dbc=-101.0)
    assert plant_model.period_jitter(quieter) == pytest.approx(0.786e-12 / 2, rel=2e-3)


def test_noise_random_walk(ring):
    f = ring.frequency(36, 64)
    cycles = 16
    spread = []
    for seed in range(400):
        plant = Plant(ring, seed=seed)
        plant.apply(dict(RUNNING))
        plant.bias_ok = 1
        plant._set_ring()
        for k in range(1, 9):
            plant._integrate(k * cycles / f / 8)
        spread.append((plant.phase - cycles) / f)
    expected = plant_model.period_jitter(ring) * math.sqrt(cycles)
    assert np.std(spread) == pytest.approx(expected, rel=0.1)


def test_bias_ok_follows_bias_en():
    ring = model_params.load(os.path.join(CASES, "plant_ring.toml"))
    plant = Plant(ring, seed=1, bias_delay_s=1e-6)
    plant.apply(dict(bias_en=1))
    events = run(plant, 1.5e-6)
    rise = [t for t, n, v in events if n == "bias_ok" and v == 1]
    assert rise == [pytest.approx(1e-6, abs=1e-12)]
    plant.apply(dict(bias_en=0))
    events = run(plant, 1.6e-6)
    assert [v for _, n, v in events if n == "bias_ok"] == [0]
    assert plant.bias_ok == 0 and not plant.running


def test_no_edges_without_dco_en_or_bias(ring):
    plant = Plant(ring, seed=1, bias_delay_s=10e-9)
    plant.apply(dict(RUNNING, dco_en=0))
    events = run(plant, 0.5e-6)
    assert not [e for e in events if e[1] in ("ck_sd", "clk_div")]
    plant.apply(dict(dco_en=1, bias_en=0))
    events = run(plant, 1e-6)
    assert not [e for e in events if e[1] in ("ck_sd", "clk_div")]


def test_window_count(ring):
    plant = started(ring)
    plant.apply(dict(win=1))
    run(plant, 20e-9 + 1.28e-6)
    plant.apply(dict(win=0))
    held = plant.count
    run(plant, 2e-6)
    f = ring.frequency(36, 64)
    assert held == pytest.approx(1.28e-6 * f / 4, abs=2)
    assert plant.count == held


def test_gate_opens_and_closes_on_ring_edges(ring):
    plant = started(ring)
    f = ring.frequency(36, 64)
    plant.apply(dict(gate_en=1))
    t0 = plant.now
    events = run(plant, t0 + 20e-9)
    on = [t for t, n, v in events if n == "gate_on" and v == 1]
    assert len(on) == 1 and 0 < on[0] - t0 <= 1 / f + 1e-12
    plant.apply(dict(gate_en=0))
    t1 = plant.now
    events = run(plant, t1 + 20e-9)
    off = [t for t, n, v in events if n == "gate_on" and v == 0]
    assert len(off) == 1 and 1.5 / f - 1e-12 < off[0] - t1 <= 2.5 / f + 1e-12
    assert not plant.gate_resets


def test_gate_closed_by_reset_is_recorded(ring):
    plant = started(ring, gate_en=1)
    run(plant, 100e-9)
    assert plant.gate_on == 1
    plant.apply(dict(div_rst_n=0))
    assert plant.gate_on == 0 and len(plant.gate_resets) == 1


def test_ratio_raised_outside_reset_is_flagged(ring):
    plant = started(ring, ndiv=12)
    plant.apply(dict(ndiv=9))
    run(plant, 0.2e-6)
    assert not plant.errors
    plant.apply(dict(ndiv=16))
    assert len(plant.errors) == 1
    with pytest.raises(PlantError):
        plant.apply(dict(ndiv=17))


def test_codes_off_the_table_stop_the_plant(ring):
    high = dataclasses.replace(ring, ring_i_a=[100e-6, 900e-6], ring_f_hz=[100e6, 900e6])
    plant = Plant(high, seed=1, bias_delay_s=1e-9)
    plant.apply(dict(RUNNING, band=60))
    with pytest.raises(PlantError):
        run(plant, 20e-9)


def test_reference_stop_and_resume():
    ref = Reference(frequency=50e6)
    times = [ref.pop() for _ in range(4)]
    assert times[0] == (0.0, 1) and times[1] == (pytest.approx(10e-9), 0)
    ref.stop(1)
    t, level = ref.pop()
    assert (t, level) == (pytest.approx(40e-9), 1) and ref.next_time == math.inf
    ref.resume(100e-9, 0.25)
    # held high: falls half a period before the first rise at (k + 0.25) periods
    t, level = ref.pop()
    assert level == 0 and t == pytest.approx(125e-9 - 10e-9)
    assert ref.pop() == (pytest.approx(125e-9), 1)
    ref.stop(0)
    ref.pop()
    assert ref.level == 0 and ref.next_time == math.inf and ref.last_edge == pytest.approx(135e-9)


def test_lor_periods():
    assert plant_model.lor_periods(100e-9, 220e-9, 20e-9) == pytest.approx(6.0)
    assert plant_model.lor_periods(100e-9, 220e-9, 10e-9) == pytest.approx(12.0)
    with pytest.raises(PlantError):
        plant_model.lor_periods(None, 220e-9, 20e-9)
    with pytest.raises(PlantError):
        plant_model.lor_periods(300e-9, 220e-9, 20e-9)


def test_ideal_band(ring):
    assert plant_model.ideal_band(ring, 800e6) == 36
    assert plant_model.ideal_band(ring, 804.9e6) == 36
    assert plant_model.ideal_band(ring, 805.1e6) == 37
    assert plant_model.ideal_band(ring, 400e6) == 0
    # bands below the table's first point are left out
    narrow = dataclasses.replace(ring, ring_i_a=[500e-6, 2000e-6], ring_f_hz=[500e6, 2000e6])
    assert plant_model.ideal_band(narrow, 400e6) == 6
    empty = dataclasses.replace(ring, ring_i_a=[3000e-6, 4000e-6], ring_f_hz=[3000e6, 4000e6])
    with pytest.raises(PlantError):
        plant_model.ideal_band(empty, 800e6)


def test_band_shift_moves_the_ideal_band_and_the_lock_point(ring):
    # the fixture's ring: 376 MHz + 10 MHz a band + 1 MHz a unit
    assert plant_model.ideal_band(ring, 800e6, band_shift=0.3) == 36
    assert plant_model.ideal_band(ring, 800e6, band_shift=0.7) == 37
    assert plant_model.lock_units(ring, 36, 800e6) == pytest.approx(64, abs=1e-6)
    assert plant_model.lock_units(ring, 36, 800e6, band_shift=0.3) == pytest.approx(67, abs=1e-6)
    assert math.isnan(plant_model.lock_units(ring, 20, 800e6))
    plant = started(ring, band=36, ones=64)
    shifted = Plant(ring, seed=3, noise=False, reference=Reference(phase=0.5), bias_delay_s=10e-9, band_shift=0.3)
    shifted.apply(dict(RUNNING, band=36, ones=64))
    run(shifted, 20e-9)
    assert shifted.frequency == pytest.approx(plant.frequency - 3e6, rel=1e-12)


def test_the_band_step_in_units_comes_from_the_parameter_set(ring):
    # a set whose integral unit is a twelfth of a band step: 12 units more, one band less, the same ring
    twelfth = dataclasses.replace(ring, i_unit_a=ring.i_band_a / 12)
    plant = started(twelfth, band=30, ones=40)
    f = plant.frequency
    plant.apply(dict(band=31, ones=28))
    assert plant.frequency == pytest.approx(f, rel=1e-12)
    plant.apply(dict(band=31, ones=24))
    assert plant.frequency == pytest.approx(f - 4 * twelfth.i_unit_a * 1e12, rel=1e-9)


def released_after_search(ring, start_phase, release_s=0.5013e-6, ndiv=16, search=True):
    """A plant run through a search window and a divider restart at release_s; fb's edges after it."""
    plant = Plant(ring, seed=3, noise=False, reference=Reference(phase=0.0), bias_delay_s=10e-9,
                  start_phase=start_phase)
    plant.apply(dict(RUNNING, ndiv=ndiv))
    run(plant, 0.2e-6)
    if search:
        plant.apply(dict(win=1))
        run(plant, 0.3e-6)
        plant.apply(dict(win=0))
    run(plant, 0.4e-6)
    plant.apply(dict(div_rst_n=0))
    run(plant, release_s)
    plant.released = plant.now
    plant.apply(dict(div_rst_n=1))
    run(plant, release_s + 0.2e-6)
    return plant, np.array([t for t in plant.fb_times if t > plant.released])


@pytest.mark.parametrize("phase", [0.25, 0.75, 0.0625])
@pytest.mark.parametrize("ndiv", [8, 16])
def test_start_phase_places_fb_after_a_reference_rise(ring, phase, ndiv):
    plant, fb = released_after_search(ring, phase, ndiv=ndiv)
    period = plant.reference.period
    assert len(plant.release_delays) == 1 and 0 <= plant.release_delays[0] < period
    # fb's first edge sits at the phase (a late fb is not an early one), and at N = 16, where the
    # ring runs at 16 x 50 MHz, the edges after it too
    edges = 3 if ndiv == 16 else 1
    assert ((fb[:edges] / period) % 1.0) == pytest.approx([phase] * edges, abs=2e-12 / period)


def test_start_phase_leaves_the_search_and_a_plain_run_alone(ring):
    plant, fb = released_after_search(ring, 0.25, search=False)
    assert plant.release_delays == []
    plain, plain_fb = released_after_search(ring, None)
    assert plain.release_delays == []
    # without the delay fb comes 10 to 11 ring cycles (the next whole cycle, one more and 9) and the
    # divider's delay after the release
    f = ring.frequency(36, 64)
    assert 10 / f - 1e-12 <= plain_fb[0] - plain.released - ring.fb_delay_s <= 11 / f + 1e-12
    with pytest.raises(PlantError):
        Plant(ring, start_phase=1.0)
    with pytest.raises(PlantError):
        Plant(ring, start_phase=-0.1)


def ck_sd_from_ring_start(ring, search_phase=None, resets=()):
    """ck_sd's rises and the events over 0.4 us, the ring starting at 10 ns with the divider in reset; resets
    lists (time, div_rst_n) changes."""
    plant = Plant(ring, seed=3, noise=False, reference=Reference(phase=0.0), bias_delay_s=10e-9,
                  search_phase=search_phase)
    plant.apply(dict(RUNNING, div_rst_n=0))
    events = run(plant, 0.4e-6, at=[(t, dict(div_rst_n=v)) for t, v in resets])
    return rises(events, "ck_sd"), events


def test_ck_sd_runs_through_the_divider_reset(ring):
    f = ring.frequency(36, 64)
    held, events = ck_sd_from_ring_start(ring)
    # div_prog's /4 takes no reset: ck_sd starts two ring cycles after the ring and never pauses
    assert held[0] == pytest.approx(10e-9 + 2 / f + ring.fb_delay_s, abs=1e-12)
    assert np.allclose(np.diff(held), 4 / f, rtol=1e-9)
    assert len(held) > 0.35e-6 * f / 4
    assert not rises(events, "clk_div").size and not rises(events, "fb").size
    # a release and a second reset of the divider start and stop clk_div, and leave ck_sd as it was
    cycled, events = ck_sd_from_ring_start(ring, resets=[(0.1e-6, 1), (0.25e-6, 0)])
    # (each detector decision while fb runs moves the ring by its proportional step, 0.5 ps here)
    assert len(cycled) == len(held) and cycled[:20] == pytest.approx(held[:20], abs=1e-12)
    assert np.allclose(np.diff(cycled), 4 / f, rtol=0, atol=2e-12)
    clk_div = rises(events, "clk_div")
    assert clk_div.size and 0.1e-6 < clk_div[0] and clk_div[-1] < 0.25e-6 + 1e-9


@pytest.mark.parametrize("phase", [0.125, 0.5, 0.9375])
def test_search_phase_moves_ck_sd_against_the_ring_start(ring, phase):
    f = ring.frequency(36, 64)
    plain, _ = ck_sd_from_ring_start(ring)
    moved, _ = ck_sd_from_ring_start(ring, phase)
    # every ck_sd edge comes that share of ck_sd's period (four ring cycles) later
    count = min(len(plain), len(moved)) - 1
    assert moved[:count] - plain[:count] == pytest.approx([phase * 4 / f] * count, abs=1e-12)
    for wrong in (1.0, -0.25):
        with pytest.raises(PlantError):
            Plant(ring, search_phase=wrong)


@pytest.mark.parametrize("shift", [0.02, -0.035])
def test_supply_shift_scales_the_ring(ring, shift):
    plant = started(ring, ndiv=12)
    f = ring.frequency(36, 64)
    plant.supply = lambda t: shift
    events = run(plant, 1e-6)
    ck_sd = rises(events, "ck_sd")
    assert np.allclose(np.diff(ck_sd[5:]), 4 / (f * (1 + shift)), rtol=1e-9)
