import math
import os

import numpy as np
import pytest

from model import analysis, characterise, loop, noise, params, spectrum

CASES = os.path.join(os.path.dirname(__file__), "cases")
TT = os.path.join(CASES, "params_tt_027C_1v80.toml")
BOUNDS = os.path.join(CASES, "model_mismatch_bounds.toml")


@pytest.fixture(scope="module")
def tt():
    return params.load(TT)


# jitter integration

def test_jitter_of_a_one_over_f_squared_profile():
    freqs = np.linspace(0, 50e6, 500001)
    density = np.zeros_like(freqs)
    density[1:] = 1e-24 / freqs[1:] ** 2 * 1e6
    # integral of a / f^2 from f1 to f2 is a (1 / f1 - 1 / f2)
    expected = math.sqrt(1e-18 * (1 / 10e3 - 1 / 25e6))
    assert spectrum.integrated_jitter(freqs, density, 10e3, 25e6) == pytest.approx(expected, rel=0.01)


def test_jitter_of_white_time_noise_from_the_psd():
    rng = np.random.default_rng(3)
    fs = 200e6
    x = 2e-12 * rng.standard_normal(1 << 18)
    freqs, density = spectrum.time_psd(x, fs, 1 << 12)
    # white noise of 2 ps rms spreads evenly to fs / 2: the band 10 kHz to 25 MHz holds a quarter
    assert spectrum.integrated_jitter(freqs, density, 10e3, 25e6) == pytest.approx(1e-12, rel=0.05)


def test_jitter_band_outside_the_spectrum_fails():
    freqs = np.linspace(0, 1e6, 101)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.integrated_jitter(freqs, np.ones(101), 10e3, 25e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.time_psd(np.array([1.0, np.nan] * 100), 1e6, 64)


# bandwidth: the DCO noise's high-pass corner

def highpass(corner, order=1):
    freqs = np.linspace(0, 50e6, 200001)
    free = np.zeros_like(freqs)
    free[1:] = 1e-30 * (1e6 / freqs[1:]) ** 3
    ratio = np.zeros_like(freqs)
    ratio[1:] = (freqs[1:] / corner) ** (2 * order) / (1 + (freqs[1:] / corner) ** (2 * order))
    return freqs, free * ratio, free


def test_corner_of_a_first_order_highpass():
    for corner in (0.3e6, 2e6, 6e6):
        freqs, closed, free = highpass(corner)
        assert spectrum.highpass_corner(freqs, closed, free, 10e3, 25e6) == pytest.approx(corner, rel=0.04)


def test_corner_of_a_second_order_highpass_with_peaking():
    freqs, closed, free = highpass(2e6, order=2)
    closed = closed * np.where((freqs > 2.5e6) & (freqs < 5e6), 1.8, 1.0)
    assert spectrum.highpass_corner(freqs, closed, free, 10e3, 25e6) == pytest.approx(2e6, rel=0.06)


def test_corner_takes_the_last_rise_through_half():
    # a dip back under -3 dB above a first rise: the corner is where it comes within 3 dB for good
    freqs, closed, free = highpass(1e6)
    closed = closed * np.where((freqs > 3e6) & (freqs < 4e6), 0.2, 1.0)
    assert spectrum.highpass_corner(freqs, closed, free, 10e3, 25e6) > 3.9e6


def test_corner_missing_or_garbled_fails():
    freqs, closed, free = highpass(2e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.highpass_corner(freqs, closed, free, 10e3, 1.5e6)        # never within 3 dB
    with pytest.raises(spectrum.SpectrumError):
        spectrum.highpass_corner(freqs, free, free, 10e3, 25e6)            # within 3 dB everywhere
    with pytest.raises(spectrum.SpectrumError):
        spectrum.highpass_corner(freqs, closed[:-1], free, 10e3, 25e6)     # lengths differ
    garbled = closed.copy()
    garbled[5000:6000] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.highpass_corner(freqs, garbled, free, 10e3, 25e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.highpass_corner(freqs, closed, -free, 10e3, 25e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.highpass_corner(freqs, closed, free, 10e3, 80e6)          # past the spectrum


def test_corner_of_a_simulated_loop_follows_the_step(tt):
    # a larger step widens the loop: the corner rises with kp, and lies between 10 kHz and 25 MHz
    bounds = analysis.Bounds(0.0, 0.0, 0.0)
    corners = []
    for kp in (2, 6):
        members, _ = analysis.members_for(tt, bounds, kp, 1, analysis.SEEDS[:1], ring=False)
        alone = [m for m in members if m.label == "DCO alone"]
        results, _, _ = analysis.simulate(tt, alone, record=1 << 13)
        corners.append(results[0]["corner_hz"])
    assert 10e3 < corners[0] < corners[1] < 25e6


# figures over the seeds

def test_over_seeds_takes_the_worst_in_either_order():
    for values in ([1.0, 4.0, 2.0, 3.0], [4.0, 3.0, 2.0, 1.0], [1.0, 2.0, 3.0, 4.0]):
        assert analysis.over_seeds(values) == pytest.approx((4.0, 2.5, 3.0))


def test_over_seeds_needs_four_finite_values():
    with pytest.raises(analysis.AnalysisError):
        analysis.over_seeds([1.0, 2.0, 3.0])
    with pytest.raises(analysis.AnalysisError):
        analysis.over_seeds([1.0, 2.0, math.nan, 3.0])


def test_main_run_reads_every_seed(tt):
    bounds = analysis.Bounds(2e-12, -0.05, 0.05)
    figures, details = analysis.main_run(tt, bounds, kp=5, ki=1, record=1 << 13)
    assert {m.seed for m in details["members"]} == set(analysis.SEEDS)
    nominal = [r["jitter_s"] * 1e12 for m, r in zip(details["members"], details["results"])
               if m.label == "nominal"]
    assert figures["jitter_nominal_ps"] == pytest.approx(max(nominal))
    assert figures["jitter_mean_ps"] == pytest.approx(np.mean(nominal))
    assert figures["jitter_ps"] >= figures["jitter_nominal_ps"]
    assert figures["jitter_dco_plus3_ps"] > figures["jitter_nominal_mean_ps"]
    assert figures["bandwidth_dco_minus5_mhz"] > 0 and figures["bandwidth_mhz"] > 0


# spurs

def test_tone_dbc_known_sidebands_in_both_orders():
    fs, f0 = 200e6, 800e6
    t = np.arange(1600) / fs
    for a25, a50 in ((1e-12, 0.25e-12), (0.25e-12, 1e-12)):
        x = a25 * np.sin(2 * math.pi * 25e6 * t) + a50 * np.sin(2 * math.pi * 50e6 * t + 1)
        for amplitude, offset in ((a25, 25e6), (a50, 50e6)):
            expected = 20 * math.log10(math.pi * f0 * amplitude)
            assert spectrum.tone_dbc(x, fs, f0, offset) == pytest.approx(expected, abs=0.05)


def test_tone_dbc_record_too_short_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_dbc(np.zeros(32), 200e6, 800e6, 25e6)


# parameter sets and bounds

def test_params_load_and_frequency(tt):
    assert tt.corner == "tt_027C_1v80"
    assert 700e6 < tt.frequency(35, 64) < 900e6
    assert tt.frequency(35, 65) > tt.frequency(35, 64)


def test_params_missing_or_garbled_fail(tmp_path):
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("corner = \"tt\"\n[dco\ni_base_a = 1\n")
    with pytest.raises(params.ParamsError):
        params.load(garbled)
    short = tmp_path / "short.toml"
    short.write_text(open(TT).read().replace("dtp_up_s", "dtp_upward_s"))
    with pytest.raises(params.ParamsError):
        params.load(short)


def test_bounds_read_and_missing_fail(tmp_path):
    bounds = analysis.read_bounds(BOUNDS)
    assert bounds.offset_3sigma_s == pytest.approx(2e-12)
    assert (bounds.asymmetry_min, bounds.asymmetry_max) == pytest.approx((-0.05, 0.05))
    lacking = tmp_path / "lacking.toml"
    lacking.write_text('[[spec]]\nname = "bbpd_offset_3sigma"\nmax = 2\n')
    with pytest.raises(analysis.AnalysisError):
        analysis.read_bounds(lacking)
    with pytest.raises(analysis.AnalysisError):
        analysis.read_bounds(tmp_path / "none.toml")


def test_mismatch_cases_cover_both_signs(tt):
    bounds = analysis.Bounds(2e-12, -0.05, 0.05)
    cases = analysis.mismatch_cases(tt, 3, bounds)
    offsets = sorted({round(c[1] * 1e12, 6) for c in cases[1:]})
    assert offsets == pytest.approx([tt.offset_s * 1e12 - 2, tt.offset_s * 1e12 + 2])
    ratios = sorted({round(c[2] / c[3], 4) for c in cases[1:]})
    assert ratios[0] < 1 < ratios[-1]


# the loop's equations

def against_open_loop(skew0):
    # every unit at the ideal period, so that only the proportional path moves the edges
    tables = np.full((1, 129), loop.T_REF / 16)
    closed = loop.run(tables, 16, 3e-12, 2e-12, 0.0, 0, 64 * 256 + 77, 4, x0=skew0, keep_sd=False)
    still = loop.run(tables, 16, 3e-12, 2e-12, 0.0, 0, 64 * 256 + 77, 4, x0=skew0, freeze_from=0, keep_sd=False)
    return closed, closed.skew[0] - still.skew[0]


def test_late_dco_is_sped_up():
    # a late DCO (fb after ref) is decided up, and each up pulse pulls fb earlier by dt_p up
    closed, moved = against_open_loop(30e-12)
    assert closed.decision[0, :3].all()
    assert moved[:3] == pytest.approx([0.0, -3e-12, -6e-12], abs=1e-15)


def test_early_dco_is_slowed():
    closed, moved = against_open_loop(-30e-12)
    assert not closed.decision[0, :3].any()
    assert moved[:3] == pytest.approx([0.0, 2e-12, 4e-12], abs=1e-15)


def test_phase_step_starts_at_its_skew_and_settles(tt):
    skew = loop.phase_step(tt, 16, 7, 40e-12, 200, offset_s=0.0)
    assert skew[0] == pytest.approx(40e-12)
    assert np.max(np.abs(skew[100:])) < 15e-12


def test_fast_dco_runs_early_and_the_word_falls(tt):
    band, word = loop.lock_codes(tt, 16)
    tables = loop.period_table(tt, band, 2e6)[None, :]
    record = loop.run(tables, 16, 1e-12, 1e-12, 0.0, 3, word, 40, keep_sd=False)
    assert record.skew[0, 10] < -100e-12
    assert record.word[0, -1] < record.word[0, 0]
    assert not record.decision[0, 5:].any()


def test_lock_codes_hold_the_frequency(tt):
    band, word = loop.lock_codes(tt, 16)
    tables = loop.period_table(tt, band)[None, :]
    record = loop.run(tables, 16, 1e-12, 1e-12, 0.0, 0, word, 256, freeze_from=0, keep_sd=False)
    # with the loop open the modulator alone must hold the mean period: over 256 cycles (4096 ck) the skew
    # may move by no more than the word's rounding to a whole LSB allows, half an LSB's period step a ck
    # cycle (10.3 ps on the tt set, which drifts 7.8 ps; its word one LSB higher or lower drifts 28.4 or 12.8 ps)
    unit = int(word) >> loop.FRACTION_BITS
    lsb_period = (tables[0, unit] - tables[0, unit + 1]) / (1 << loop.FRACTION_BITS)
    assert abs(record.skew[0, -1]) < 0.5 * lsb_period * 256 * 16


def test_run_rejects_bad_inputs(tt):
    band, word = loop.lock_codes(tt, 16)
    with pytest.raises(loop.LoopError):
        loop.run(np.ones((1, 10)), 16, 1e-12, 1e-12, 0.0, 0, word, 4)
    with pytest.raises(loop.LoopError):
        loop.run(loop.period_table(tt, band)[None, :], 17, 1e-12, 1e-12, 0.0, 0, word, 4)
    with pytest.raises(loop.LoopError):
        loop.phase_step(tt, 16, 8, 0.0, 4)


def test_loop_gain_of_a_known_error():
    seen = np.tile([3e-12, -3e-12], 50)
    assert analysis.loop_gain(2e-12, 2e-12, seen) == pytest.approx(math.sqrt(2 / math.pi) * 2 / 3)


def test_ki_per_member_sets_the_integral_step():
    # every up decision adds 2^ki LSBs two clk_div edges later
    tables = np.full((2, 129), loop.T_REF / 16)
    record = loop.run(tables, 16, 1e-12, 1e-12, 0.0, [0, 3], 64 * 256, 12, x0=50e-12, freeze_from=None,
                      keep_sd=False)
    steps = np.diff(record.word[:, 4:8], axis=1)
    assert np.all(steps[0] == 1) and np.all(steps[1] == 8)
    with pytest.raises(loop.LoopError):
        loop.run(tables, 16, 1e-12, 1e-12, 0.0, [0, 8], 64 * 256, 4, keep_sd=False)


# noise

def test_dco_white_noise_has_its_level():
    rng = np.random.default_rng(5)
    increments = noise.dco_increments(-100.0, 1.0, 800e6, 1 << 16, 1, rng)
    per_cycle = 1e-10 * 1e12 / 800e6 ** 3
    assert np.var(increments) == pytest.approx(4 * per_cycle, rel=0.05)


def test_reference_floor_jitter():
    # -150 dBc/Hz to 25 MHz at 50 MHz is 0.71 ps rms
    assert noise.reference_sigma() == pytest.approx(0.712e-12, rel=0.01)


# characterisation readings

def test_detector_offset_between_last_down_and_first_up():
    skews = np.array([-3e-12, -1e-12, -0.25e-12, 0.25e-12, 1e-12, 3e-12])
    offset, _ = characterise.offset_from(skews, np.array([0, 0, 0, 0, 1, 1], dtype=bool), 1e-9)
    assert offset == pytest.approx(0.625e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.offset_from(skews, np.array([1, 0, 0, 0, 1, 1], dtype=bool), 1e-9)
    with pytest.raises(characterise.CharacteriseError):
        characterise.offset_from(skews, np.zeros(6, dtype=bool), 1e-9)


def test_echo_parsing_fails_on_missing_or_garbled():
    text = "inoise_total = 1.5e-3\nonoise_total = 4e-3\n"
    assert characterise.parse_echo(text, ("inoise_total",))["inoise_total"] == pytest.approx(1.5e-3)
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_echo(text, ("trip_v",))
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_echo("trip_v = nan-ish\n", ("trip_v",))


def test_crossings_rising_only():
    t = np.linspace(0, 4, 4001)
    wave = np.sin(2 * math.pi * t)
    assert characterise.crossings(t, wave, 0.0) == pytest.approx([1.0, 2.0, 3.0], abs=1e-3)


def test_bounds_found_through_an_include(tmp_path):
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{BOUNDS}"\nname = "x"\n')
    assert analysis.read_bounds(top).offset_3sigma_s == pytest.approx(2e-12)


def test_dtp_scale_of_a_linear_ring(tt):
    linear = params.Params(**{**tt.__dict__, "ring_i_a": [0.0, 1e-3, 2e-3], "ring_f_hz": [1.0, 1e9, 2e9]})
    # a constant gain leaves the step inversely proportional to the frequency
    assert loop.dtp_scale(linear, 16) == pytest.approx(1.0, rel=1e-6)
    assert loop.dtp_scale(linear, 8) == pytest.approx(2.0, rel=1e-3)


def test_dco_noise_adds_the_feed(tt):
    ring = params.Params(**{**tt.__dict__, "l_1mhz_dbc": -100.0, "flicker_corner_hz": 1e4,
                            "dac_l_1mhz_dbc": None, "dac_flicker_corner_hz": None})
    assert ring.dco_noise() == pytest.approx((-100.0, 1e4))
    both = params.Params(**{**ring.__dict__, "dac_l_1mhz_dbc": -100.0, "dac_flicker_corner_hz": 1e6})
    level, corner = both.dco_noise()
    assert level == pytest.approx(-100.0 + 10 * math.log10(2))
    assert corner == pytest.approx(0.5 * (1e4 + 1e6))


def test_params_round_trip_with_the_feed(tt, tmp_path):
    both = params.Params(**{**tt.__dict__, "dac_l_1mhz_dbc": -80.0, "dac_flicker_corner_hz": 2e5})
    path = tmp_path / "p.toml"
    params.dump(both, path, "test set")
    again = params.load(path)
    assert (again.dac_l_1mhz_dbc, again.dac_flicker_corner_hz) == pytest.approx((-80.0, 2e5))
    half = tmp_path / "half.toml"
    half.write_text(path.read_text().replace("dac_flicker_corner_hz", "dac_flicker_hz"))
    with pytest.raises(params.ParamsError):
        params.load(half)


def test_feed_noise_fit_white_and_flicker(tmp_path):
    freqs = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    white, flicker = 4e-22, 4e-16
    path = tmp_path / "feed.dat"
    path.write_text("".join(f"{f:.6e} {0.1 * math.sqrt(white + flicker / f):.6e}\n" for f in freqs))
    got = characterise.read_feed_noise(path)
    assert got == pytest.approx((white, flicker), rel=1e-3)
    path.write_text("1e3 x\n")
    with pytest.raises(Exception):
        characterise.read_feed_noise(path)


def write_cores(path, shift, stop, freq=800e6):
    """A wrdata file of the reference core's and the pulsed core's differential outputs, the
    pulsed core's edges moved by shift(t)."""
    t = np.arange(characterise.DTP_START - 8e-9, stop, 2e-12)
    wave = np.sin(2 * math.pi * freq * (t - shift(t)))
    columns = {"v(php_ref)": 0.5 * np.sin(2 * math.pi * freq * t), "v(phn_ref)": -0.5 * np.sin(2 * math.pi * freq * t),
               "v(php_dut)": 0.5 * wave, "v(phn_dut)": -0.5 * wave}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for k in range(t.size):
            handle.write(f"{t[k]:.12e} " + " ".join(f"{columns[n][k]:.9e}" for n in columns) + "\n")


def stepped(truth, width, tau=2.5e-9):
    """Edge shift of a core pulsed up and then dn in each kp's slot, each step through vring's pole."""
    kps = characterise.dtp_order(list(truth))
    slots = characterise.dtp_slots(kps)

    def shift(t):
        moved = np.zeros_like(t)
        for kp, t_up in zip(kps, slots):
            up, dn = truth[kp]
            for start, size in ((t_up, -up), (t_up + characterise.DTP_GAP, dn)):
                end = start + width + 0.1e-9
                moved += np.where(t > end, size * (1 - np.exp(-(t - end) / tau)), 0.0)
        return moved
    return shift, slots[-1] + 2 * characterise.DTP_GAP


def test_dtp_reading_of_known_steps_at_every_kp(tmp_path):
    width = 1.3e-9
    truth = {kp: ((1 + kp) * 0.5e-12, (1 + kp) * 0.3e-12) for kp in range(8)}
    path = tmp_path / "dtp.dat"
    write_cores(path, *stepped(truth, width))
    steps = characterise.read_dtp(path, list(truth), width)
    for kp, (up, dn) in truth.items():
        assert steps[kp] == pytest.approx((up, dn), rel=0.02, abs=0.01e-12)
    assert steps["frequency"] == pytest.approx(800e6, rel=1e-4)


def test_dtp_reading_fails_on_drift_wrong_sign_or_a_short_record(tmp_path):
    width = 1.3e-9
    path = tmp_path / "dtp.dat"
    # a core still settling before its pulses (its bias moving) is refused
    shift, stop = stepped({0: (1e-12, 1e-12), 1: (2e-12, 2e-12)}, width)
    write_cores(path, lambda t: shift(t) + 0.2e-12 * (t - characterise.DTP_START) / 1e-9, stop)
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_dtp(path, [0, 1], width)
    write_cores(path, *stepped({0: (-1e-12, 1e-12)}, width))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_dtp(path, [0], width)
    write_cores(path, *stepped({0: (1e-12, 1e-12)}, width))
    with pytest.raises(Exception):
        characterise.read_dtp(path, [0, 1], width)


def test_dtp_deck_turns_one_kp_bit_a_slot_after_the_bias_settles():
    kps = characterise.dtp_order(range(8))
    assert sorted(kps) == list(range(8))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(kps, kps[1:]))
    # the loop's default kp is read first, held from the start; other sets keep their Gray order
    assert kps[0] == characterise.KP_DEFAULT
    assert characterise.dtp_order(range(8), first=1) == [1, 0, 4, 5, 7, 6, 2, 3]
    assert characterise.dtp_order([7, 3, 0], first=0) == [0, 7, 3]
    assert characterise.dtp_order([3, 7], first=7) == [7, 3]
    assert characterise.dtp_order([7, 1], first=1) == [1, 7]
    slots = characterise.dtp_slots(kps)
    assert slots[0] >= 150e-9
    assert min(np.diff(slots)) >= 0.999 * (characterise.DTP_KP_SETTLE + 2 * characterise.DTP_GAP)
    deck = characterise.dtp_deck(list(range(8)), 0.9e-3, 1.3e-9)
    assert "xdco_dut vring_dut dco_en up dn kp0 kp1 kp2 pb nb" in deck
    # no pulse before the first slot, and no kp bit turns before the first slot's pulses
    assert f"vup up_src 0 pwl(0 0 {slots[0]:.4e} 0" in deck
    assert f"vdn dn_src 0 pwl(0 0 {slots[0] + characterise.DTP_GAP:.4e} 0" in deck
    first_turn = slots[1] - characterise.DTP_KP_SETTLE
    for line in deck.splitlines():
        if line.startswith("vkp"):
            times = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
            assert min(t for t in times if t > 0) >= first_turn


def test_cubic_crossings_of_a_coarse_sine():
    # on 20 ps samples of an 800 MHz sine the edges come within 5 fs, wherever they fall on the grid
    for phase in (0.3, 0.71, 2.0):
        t = np.arange(0, 10e-9, 20e-12)
        wave = np.sin(2 * math.pi * 800e6 * t - phase)
        edges = characterise.crossings_cubic(t, wave, 0.0)
        expected = (phase / (2 * math.pi) + np.arange(7)) / 800e6
        assert edges[:7] == pytest.approx(expected, abs=5e-15)


# the kp and ki sweep's choice

def sweep_figures(jitter, gain, bandwidth, below=False):
    figures = {"jitter_ps": jitter, "loop_gain": gain, "failures": []}
    if bandwidth is None:
        figures["bandwidth_dco_minus5_below_range"] = int(below)
        figures["failures"] = ["DCO alone -5 dB, seed 1: corner: ..."]
    else:
        figures["bandwidth_dco_minus5_mhz"] = bandwidth
    return figures


def test_sweep_chooses_the_least_jitter_at_the_worst_corner_in_either_order():
    from model import sweep
    for corners in (("tt", "ss"), ("ss", "tt")):
        tables = {c: {} for c in corners}
        # (6, 1) is best at tt but worst at ss; (5, 1) has the least worst-corner jitter
        tables["tt"][(6, 1)], tables["ss"][(6, 1)] = sweep_figures(5.0, 0.2, 2.0), sweep_figures(11.0, 0.2, 2.0)
        tables["tt"][(5, 1)], tables["ss"][(5, 1)] = sweep_figures(8.0, 0.2, 2.0), sweep_figures(9.0, 0.2, 2.0)
        assert sweep.choose(dict((c, tables[c]) for c in corners)) == (5, 1)


def test_sweep_refuses_gain_bandwidth_or_an_unread_corner_at_any_corner():
    from model import sweep
    tables = {"tt": {(7, 2): sweep_figures(3.0, 0.2, 2.0), (6, 2): sweep_figures(4.0, 0.2, 2.0),
                     (5, 2): sweep_figures(5.0, 0.2, 2.0), (4, 2): sweep_figures(6.0, 0.2, None),
                     (3, 2): sweep_figures(60.0, 0.01, None, below=True)},
              "ff": {(7, 2): sweep_figures(3.0, 0.36, 2.0), (6, 2): sweep_figures(4.0, 0.2, 5.1),
                     (5, 2): sweep_figures(5.0, 0.2, 4.9), (4, 2): sweep_figures(6.0, 0.2, 2.0),
                     (3, 2): sweep_figures(60.0, 0.01, 0.5)}}
    assert sweep.choose(tables) == (5, 2)
    assert sweep.admitted(tables["tt"][(3, 2)]) and not sweep.admitted(tables["tt"][(4, 2)])
    for pair in ((7, 2), (6, 2), (5, 2)):
        tables["ff"][pair]["loop_gain"] = 0.4
    assert sweep.choose(tables) == (3, 2)
    tables["ff"][(3, 2)]["loop_gain"] = 0.4
    assert sweep.choose(tables) is None


def test_run_from_a_logic_state():
    """A State as the logic leaves a preset runs as the preset; a pending capture takes the new word."""
    periods = loop.T_REF / 16 * (1 - 1e-3 * (np.arange(129) - 56))
    word = 56 * 256 + 192
    plain = loop.run(periods[None, :], 16, 2e-12, 2e-12, 0.0, 0, word, 6, x0=20e-12, keep_sd=False)
    preset = loop.run(periods[None, :], 16, 2e-12, 2e-12, 0.0, 0, None, 6, x0=20e-12, keep_sd=False,
                      start=loop.State.preset(word))
    assert np.array_equal(plain.skew, preset.skew)
    pending = loop.State(acc=word - 1, word=word - 1, hold=True, sync0=True, tsync=(False, False, True), units=56,
                         fraction=192, phase=64, sd=1)
    moved = loop.run(periods[None, :], 16, 2e-12, 2e-12, 0.0, 0, None, 6, x0=20e-12, keep_sd=False, start=pending,
                     sd_offset=1)
    assert not np.allclose(moved.skew, plain.skew, rtol=0, atol=0.1e-12)
    with pytest.raises(loop.LoopError):
        loop.run(periods[None, :], 16, 2e-12, 2e-12, 0.0, 0, word, 2, keep_sd=False, sd_offset=4)
