"""The DCO noise budget's fits and the source-share script, on spectra with known answers."""

import math

import numpy as np
import pytest

from model import characterise, noise_budget
from model.characterise import CharacteriseError

GRID = np.geomspace(characterise.FEED_BAND[0], characterise.FEED_BAND[1],
                    int(round(characterise.FEED_PER_DECADE * math.log10(characterise.FEED_BAND[1]
                                                                         / characterise.FEED_BAND[0]))) + 1)


def write_spectrum(path, freqs, density):
    """A file as the feed deck's wrdata writes it: frequency and onoise_spectrum over 0.1 ohm."""
    path.write_text("".join(f"{f:.9e} {0.1 * math.sqrt(s):.9e}\n" for f, s in zip(freqs, density)))
    return path


# the feed's fit: S(f) = W (1 + fc / f)

@pytest.mark.parametrize("white, corner", [(2e-22, 150e3), (1.6e-22, 9.5e6), (5e-23, 3e3)])
def test_fit_gives_back_the_white_floor_and_the_corner(white, corner):
    got_white, got_flicker, worst = characterise.fit_white_flicker(GRID, white * (1 + corner / GRID))
    assert got_white == pytest.approx(white, rel=1e-6)
    assert got_flicker / got_white == pytest.approx(corner, rel=1e-5, abs=1.0)
    assert worst < 1e-6


def test_fit_reads_the_floor_not_the_total_at_1_mhz():
    # with a 9.5 MHz corner the density at 1 MHz is 10.2 dB over the white floor
    white, corner = 1.6e-22, 9.5e6
    got_white, _, _ = characterise.fit_white_flicker(GRID, white * (1 + corner / GRID))
    at_1mhz = white * (1 + corner / 1e6)
    assert 10 * math.log10(at_1mhz / got_white) == pytest.approx(10 * math.log10(10.5), abs=0.01)


def test_fit_holds_within_a_few_percent_under_ripple():
    white, corner = 2e-22, 150e3
    rng = np.random.default_rng(7)
    ripple = 1 + 0.03 * rng.standard_normal(GRID.size)
    got_white, got_flicker, worst = characterise.fit_white_flicker(GRID, white * (1 + corner / GRID) * ripple)
    assert got_white == pytest.approx(white, rel=0.03)
    assert got_flicker / got_white == pytest.approx(corner, rel=0.1)
    assert 0.05 < worst < 0.5


def test_fit_tells_a_doubled_floor_and_corner_apart():
    base = characterise.fit_white_flicker(GRID, 2e-22 * (1 + 150e3 / GRID))
    doubled = characterise.fit_white_flicker(GRID, 4e-22 * (1 + 150e3 / GRID))
    wider = characterise.fit_white_flicker(GRID, 2e-22 * (1 + 300e3 / GRID))
    assert doubled[0] / base[0] == pytest.approx(2.0, rel=1e-6)
    assert (wider[1] / wider[0]) / (base[1] / base[0]) == pytest.approx(2.0, rel=1e-5)


def test_fit_fails_on_a_swapped_spectrum():
    density = 2e-22 * (1 + 9.5e6 / GRID)
    # listed from the top frequency down, or with the densities in reverse (rising with frequency)
    with pytest.raises(CharacteriseError):
        characterise.fit_white_flicker(GRID[::-1], density[::-1])
    with pytest.raises(CharacteriseError):
        characterise.fit_white_flicker(GRID, density[::-1])


@pytest.mark.parametrize("mangle", [
    lambda f, s: (f, np.where(np.arange(s.size) == 3, np.nan, s)),
    lambda f, s: (f, np.where(np.arange(s.size) == 3, -s, s)),
    lambda f, s: (f[:-1], s),
    lambda f, s: (f[:3], s[:3]),
    lambda f, s: (np.zeros_like(f), s),
])
def test_fit_fails_on_a_garbled_spectrum(mangle):
    freqs, density = mangle(GRID, 2e-22 * (1 + 150e3 / GRID))
    with pytest.raises(CharacteriseError):
        characterise.fit_white_flicker(freqs, density)


def test_feed_file_gives_back_its_fit(tmp_path):
    path = write_spectrum(tmp_path / "feed.dat", GRID, 3e-22 * (1 + 200e3 / GRID))
    white, flicker = characterise.read_feed_noise(path)
    assert white == pytest.approx(3e-22, rel=1e-5)
    assert flicker / white == pytest.approx(200e3, rel=1e-4)
    write_spectrum(path, GRID, 3e-22 * (1 + 200e3 / GRID[::-1]))
    with pytest.raises(CharacteriseError):
        characterise.read_feed_noise(path)
    path.write_text("1e5 x\n1e6 y\n")
    with pytest.raises(Exception):
        characterise.read_feed_noise(path)


def test_feed_deck_asks_for_the_fit_band():
    deck = characterise.feed_noise_deck(40, 64, 1.09, 1.8)
    assert f"dec {characterise.FEED_PER_DECADE} 1e+05 1e+08" in deck


# the ring: per-point current noise, and the ISF-weighted sums

def write_devices(path, freqs, parts):
    """A noise plot as wrdata writes it whole: each device's part and their sum, over 0.1 ohm."""
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [freqs, freqs, np.ones_like(freqs)]
    for name, density in parts.items():
        names += [f"onoise.m.{name}.msky130_fd_pr__nfet_01v8", f"onoise.m.{name}.msky130_fd_pr__nfet_01v8.id"]
        columns += [0.1 * np.sqrt(density)] * 2
    names.append("onoise_spectrum")
    columns.append(0.1 * np.sqrt(sum(parts.values())))
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def test_ring_point_noise_reads_white_and_each_device_flicker(tmp_path):
    freqs = np.array(characterise.NOISE_FREQS)
    paths = []
    for k, (white, flicker_a, flicker_b) in enumerate([(7e-23, 2e-16, 1e-16), (3e-23, 5e-17, 0.0)]):
        parts = {"xr.xn1": white / 2 + flicker_a / freqs, "xr.xp1": white / 2 + flicker_b / freqs}
        paths.append(write_devices(tmp_path / f"noise_{k}.dat", freqs, parts))
    white, flicker = characterise.read_noise(paths)
    assert white == pytest.approx([7e-23, 3e-23], rel=1e-5)
    assert flicker.shape == (2, 2)
    assert flicker[0] == pytest.approx([2e-16, 5e-17], rel=1e-4)
    assert flicker[1] == pytest.approx([1e-16, 0.0], rel=1e-4, abs=1e-22)
    write_devices(paths[1], freqs, {"xr.xn1": (3e-23 + 5e-17 / freqs)[::-1]})
    with pytest.raises(CharacteriseError):
        characterise.read_noise(paths)
    paths[1].write_text("frequency onoise_spectrum\n1e3 x\n1e4 y\n")
    with pytest.raises(CharacteriseError):
        characterise.read_noise(paths)


def test_ring_sums_known_answer():
    # gamma = a + b sin: the white part sees the mean of gamma^2, the flicker only a
    n, a, b = 24, 1.2e12, 2.3e12
    phase = (np.arange(n) + 0.5) / n
    gamma = a + b * np.sin(2 * math.pi * phase)
    white, flicker = np.full(n, 7e-23), np.full(n, 2e-16)
    level, corner = characterise.ring_noise_sums(gamma, white, flicker)
    mean_square = a ** 2 + b ** 2 / 2
    expected = 10 * math.log10(8 * mean_square * 7e-23 / (2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    assert corner == pytest.approx(2e-16 / 7e-23 * a ** 2 / mean_square, rel=1e-9)
    # a flicker twice as strong doubles the corner and leaves L; the white's weight follows gamma^2
    assert characterise.ring_noise_sums(gamma, white, 2 * flicker)[1] == pytest.approx(2 * corner, rel=1e-9)
    where = np.abs(gamma) > np.median(np.abs(gamma))
    louder = characterise.ring_noise_sums(gamma, np.where(where, 2 * white, white), flicker)[0]
    quieter = characterise.ring_noise_sums(gamma, np.where(where, white, 2 * white), flicker)[0]
    assert louder > quieter + 1


def test_ring_flicker_adds_device_by_device():
    # two devices, each noisy in the half of the cycle where gamma has its own sign: taken as one
    # source their means cancel; as the independent sources they are, their squares add
    n = 24
    phase = (np.arange(n) + 0.5) / n
    gamma = 1e12 * np.sin(2 * math.pi * phase)
    first = np.where(phase < 0.5, 1e-16, 0.0)
    second = np.where(phase < 0.5, 0.0, 1e-16)
    white = np.full(n, 5e-23)
    _, together = characterise.ring_noise_sums(gamma, white, first + second)
    _, apart = characterise.ring_noise_sums(gamma, white, np.vstack([first, second]))
    mean = float(np.mean(gamma * np.sqrt(first)))
    expected = 8 * 2 * mean ** 2 / (8 * float(np.mean(gamma ** 2 * white)))
    assert together < 1e-6 * apart
    assert apart == pytest.approx(expected, rel=1e-9)
    # in either order of the rows
    assert characterise.ring_noise_sums(gamma, white, np.vstack([second, first]))[1] == pytest.approx(apart)


def test_ring_sums_fail_on_garbled_points():
    gamma, white, flicker = np.ones(8) * 1e12, np.ones(8) * 7e-23, np.ones(8) * 2e-16
    with pytest.raises(CharacteriseError):
        characterise.ring_noise_sums(gamma[:7], white, flicker)
    with pytest.raises(CharacteriseError):
        characterise.ring_noise_sums(gamma, white, np.ones((2, 7)) * 2e-16)
    with pytest.raises(CharacteriseError):
        characterise.ring_noise_sums(gamma, -white, flicker)
    with pytest.raises(CharacteriseError):
        characterise.ring_noise_sums(gamma, white, -flicker)
    with pytest.raises(CharacteriseError):
        characterise.ring_noise_sums(np.where(np.arange(8) == 2, np.nan, gamma), white, flicker)


# the source-share script's readers

NETLIST = """* a small feed
.subckt inner a b vss
xr a mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xm mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xplain mid vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends inner
.subckt bias_gen en pb pcas nb bias_ok vdd vss
xr1 core vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.5
.ends bias_gen
.subckt dac_band b0 b1 b2 b3 b4 b5 cal pb pcas vring vdd vss
xgate_r gate gate_f vss sky130_fd_pr__res_xhigh_po w=0.35
+ l=542
xsub pb gate vss inner
.ends dac_band
.subckt dac_int t0 sd cal pb pcas vring vdd vss
xm vring pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends dac_int
"""


def test_poly_resistors_by_path_with_ports_mapped():
    nets = {"xbias": ["en", "pb", "pcas", "nb", "bias_ok", "vdd", "0"],
            "xband": ["hi", "lo", "lo", "hi", "lo", "hi", "lo", "pb", "pcas", "vring", "vdd", "0"],
            "xint": ["hi", "lo", "lo", "pb", "pcas", "vring", "vdd_int", "0"]}
    found = characterise.poly_resistors(NETLIST, nets)
    assert [(p, a, b) for p, a, b, *_ in found] == [
        ("xbias.xr1", "xbias.core", "0"), ("xband.xgate_r", "xband.gate", "xband.gate_f"),
        ("xband.xsub.xr", "pb", "xband.xsub.mid")]
    assert found[1][4] == "w=0.35 l=542"
    with pytest.raises(CharacteriseError):
        characterise.poly_resistors(NETLIST.replace(".subckt dac_int", ".subckt dac_other"), nets)


def test_feed_deck_gives_each_poly_body_its_noise(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace(".subckt dac_int t0 sd", ".subckt dac_int " + " ".join(f"t{k}" for k in range(127))
                                       + " sd"))
    deck = characterise.feed_noise_deck(40, 64, 1.09, 1.8, str(netlist))
    nets = characterise.feed_nets(deck)
    assert nets["xband"][6:] == ["lo", "pb", "pcas", "vring", "vdd", "0"]
    # three resistors: each a noisy plain one and its noiseless negative, set from a copy's .op reading
    for k, (a, b) in enumerate([("xbias.core", "0"), ("xband.gate", "xband.gate_f"), ("pb", "xband.xsub.mid")]):
        assert f"rbody{k} {a} {b} 1e6\n" in deck
        assert f"rbody{k}_neg {a} {b} -1e6 noisy=0\n" in deck
        assert f"alter rbody{k}_neg = $&body{k}_neg" in deck
    assert "rbody3 " not in deck
    control = deck.split(".control")[1]
    assert control.index("op") < control.index("alter rbody0 ") < control.index("noise v(vring, vr_src)")
    assert "rbody" not in characterise.feed_noise_deck(40, 64, 1.09, 1.8)


def test_device_parts_add_up_or_fail(tmp_path):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xbias.xm6.msky130_fd_pr__nfet_01v8",
             "onoise.m.xbias.xm6.msky130_fd_pr__nfet_01v8.id", "onoise_r.xband.xgate_r.rend1",
             "onoise_r.xband.xgate_r.rend1_thermal", "onoise_spectrum"]
    one, two = 0.1 * 30e-12, 0.1 * 40e-12
    rows = [[f, f, 1.0, one, one, two, two, 0.1 * 50e-12] for f in (1e5, 1e6, 1e7)]
    path = tmp_path / "all.dat"
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    freq, total, devices = characterise.read_device_noise(path)
    assert freq == pytest.approx([1e5, 1e6, 1e7])
    assert set(devices) == {"xbias.xm6", "xband.xgate_r"}
    assert devices["xbias.xm6"] == pytest.approx([(30e-12) ** 2] * 3)
    assert total == pytest.approx([(50e-12) ** 2] * 3)
    # ngspice leaves nan in a part of a switch at zero vds; the device's total stands
    path.write_text(path.read_text().replace(f"{one:.9e} {one:.9e}", f"{one:.9e} nan"))
    assert characterise.read_device_noise(path)[2]["xbias.xm6"] == pytest.approx([(30e-12) ** 2] * 3)
    rows = [row[:5] + row[7:] for row in rows]
    path.write_text(" ".join(names[:5] + names[7:]) + "\n"
                    + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    with pytest.raises(CharacteriseError):
        characterise.read_device_noise(path)


def test_groups_of_devices():
    assert noise_budget.group_of("xbias.xm6") == "bias_gen"
    assert noise_budget.group_of("xband.xfeed_sink") == "dac_band: local feed"
    assert noise_budget.group_of("xband.xgate_byp_p") == "dac_band: filters (switches, resistor heads)"
    assert noise_budget.group_of("xband.xb5_mirror") == "dac_band: cells"
    assert noise_budget.group_of("xint.xunit17.xsource") == "dac_int: units and the modulator unit"
    assert noise_budget.group_of("xint.xsd_source") == "dac_int: units and the modulator unit"
    assert noise_budget.group_of("xint.xgate_byp_n") == "dac_int: filter (switches, resistor heads)"
    assert noise_budget.group_of("xint.xfeed_diode") == "dac_int: local feed and bias"
    assert noise_budget.group_of("body:xband.xgate_r") == "dac_band: filter resistor bodies, 4kT/R by hand"
    assert noise_budget.group_of("body:xint.xgate_r") == "dac_int: filter resistor bodies, 4kT/R by hand"
    assert noise_budget.group_of("body:xbias.xr1") == "bias_gen: resistor bodies, 4kT/R by hand"
    assert noise_budget.group_of("rdummy") == "outside the feed"


def test_table_shares_add_to_the_whole():
    sources = {label: [0.0, 0.0] for label, _ in noise_budget.GROUPS}
    sources["ring (dco_core's own)"] = [1e-9, 1e-10]
    sources["bias_gen"] = [3e-9, 1e-10]
    result = {"corner": "tt_027C_1v80", "sources": sources, "devices": {"xbias.xm6": [3e-9, 1e-10]},
              "band": 40, "units": 64, "gain_hz_per_a": 6.75e11, "ring_l_1mhz_dbc": -105.0,
              "ring_corner_khz": 20.0, "feed_white_over_ring_db": 0.3, "feed_corner_khz": 2e4,
              "bare_feed_white_over_ring_db": 0.7, "bare_feed_corner_khz": 1.7e4, "feed_fit_worst_db": 1.5}
    text = noise_budget.table([result], "a test")
    assert "| ring (dco_core's own) | -90.0 (25 %) | -100.0 (50 %) |" in text
    assert "| bias_gen | -85.2 (75 %) | -100.0 (50 %) |" in text
    assert "| the whole DCO | -84.0 | -97.0 |" in text
