import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_fixed_codes as fixed  # noqa: E402
from ring_buffer import BenchError  # noqa: E402
from spice import SimulationError  # noqa: E402

HEADER = """* tt_027C_1v80
.include models.spice
.option seed=1
.temp 27
.param vdd=1.8
"""


# the header at another temperature and supply

def test_header_text_replaces_temperature_and_supply():
    text = fixed.header_text(HEADER, temp=-40, vdd=1.71)
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text
    assert ".include models.spice" in text


def test_header_text_without_or_with_two_temperature_lines_fails():
    with pytest.raises(BenchError):
        fixed.header_text(HEADER.replace(".temp 27\n", ""), temp=105)
    with pytest.raises(BenchError):
        fixed.header_text(HEADER + ".temp 50\n", temp=105)
    with pytest.raises(BenchError):
        fixed.header_text(HEADER.replace(".param vdd=1.8\n", ""), vdd=1.7)


def test_header_value_garbled_fails():
    with pytest.raises(BenchError):
        fixed.header_value(HEADER.replace(".temp 27", ".temp hot"), fixed.TEMP_LINE, ".temp line")
    assert fixed.header_value(HEADER, fixed.TEMP_LINE, ".temp line") == 27


def test_cases_at_each_corner():
    assert [c[0] for c in fixed.cases(27, 1.8)] == ["corner", "low_supply", "cold", "hot"]
    assert [c[0] for c in fixed.cases(105, 1.71)] == ["corner", "low_supply", "cold"]
    assert [c[0] for c in fixed.cases(-40, 1.89)] == ["corner", "low_supply", "hot"]
    assert fixed.cases(105, 1.71)[1] == ("low_supply", 105, pytest.approx(1.6245))


# the feed's currents

def test_code_lines():
    bits, lines = fixed.code_lines(37, 5)
    assert bits == ["high", "low", "high", "low", "low", "high"]
    assert lines.count("high") == 5 and lines[:5] == ["high"] * 5 and len(lines) == 128
    with pytest.raises(BenchError):
        fixed.code_lines(64, 0)
    with pytest.raises(BenchError):
        fixed.code_lines(3, 128)


def test_sweep_points_uneven_fails():
    assert fixed.sweep_points([0.9, 1.0, 1.1]) == pytest.approx((0.9, 1.1, 0.1))
    with pytest.raises(BenchError):
        fixed.sweep_points([0.9, 1.0, 1.2])
    with pytest.raises(BenchError):
        fixed.sweep_points([1.1, 1.0, 0.9])


def write_feed(path, vrings, columns):
    with open(path, "w") as handle:
        for k, v in enumerate(vrings):
            handle.write(" ".join(f"{v:.6e} {col[k]:.6e}" for col in columns) + "\n")


def test_read_feed_known(tmp_path):
    vrings = [1.0, 1.03, 1.06]
    paths = [tmp_path / "feed0.dat", tmp_path / "feed1.dat"]
    write_feed(paths[0], vrings, [[900e-6, 899e-6, 898e-6], [10e-6, 10e-6, 10e-6]])
    write_feed(paths[1], vrings, [[910e-6, 909e-6, 908e-6], [10e-6, 10e-6, 10e-6]])
    dacs, pb = fixed.read_feed(paths, vrings)
    assert dacs[1][0] == pytest.approx(910e-6) and dacs[0][2] == pytest.approx(898e-6)
    assert pb[2] == pytest.approx(10e-6)


def test_read_feed_garbled_or_short_or_negative_fails(tmp_path):
    vrings = [1.0, 1.03, 1.06]
    path = tmp_path / "feed0.dat"
    write_feed(path, vrings[:2], [[900e-6, 899e-6], [10e-6, 10e-6]])
    with pytest.raises(BenchError):
        fixed.read_feed([path], vrings)
    write_feed(path, vrings, [[900e-6, -899e-6, 898e-6], [10e-6, 10e-6, 10e-6]])
    with pytest.raises(BenchError):
        fixed.read_feed([path], vrings)
    write_feed(path, vrings, [[0.125, 0.120, 0.116], [692e-6, 692e-6, 692e-6]])
    with pytest.raises(BenchError):
        fixed.read_feed([path], vrings)
    path.write_text("1.0 9e-4 1.0 1e-5\n1.03 nonsense 1.03 1e-5\n1.06 9e-4 1.06 1e-5\n")
    with pytest.raises(SimulationError):
        fixed.read_feed([path], vrings)
    with pytest.raises(SimulationError):
        fixed.read_feed([tmp_path / "missing.dat"], vrings)


def test_unit_groups():
    assert fixed.unit_groups([(40, 62), (40, 63), (41, 62)]) == [(0, 62), (62, 63), (63, 127)]
    assert fixed.unit_groups([(0, 0), (1, 0), (0, 64)]) == [(0, 64), (64, 127)]


# the arithmetic

RING = [{"current": 900e-6, "vring": 1.05, "freq": 770e6},
        {"current": 1000e-6, "vring": 1.10, "freq": 840e6}]


def test_line_and_current_for():
    assert fixed.line_through(RING, "freq", 950e-6) == pytest.approx(805e6)
    assert fixed.line_through(RING, "vring", 1100e-6) == pytest.approx(1.15)
    assert fixed.current_for(RING, 800e6) == pytest.approx(900e-6 + 30e6 / 0.7e12)


def test_rising_fails_when_frequency_falls():
    with pytest.raises(BenchError):
        fixed.rising([RING[0], dict(RING[1], freq=760e6)])


def test_compose_known_answer():
    # a feed of 950 uA at every vring meets the ring at 950 uA: 805 MHz, vring 1.075 V
    freq, vring, current = fixed.compose(RING, [1.0, 1.1, 1.2], [950e-6] * 3)
    assert freq == pytest.approx(805e6, rel=1e-9)
    assert vring == pytest.approx(1.075, abs=1e-9)
    assert current == pytest.approx(950e-6, rel=1e-9)
    # a feed that falls 100 uA/V: 950 - 100 * (1.075 + 0.5 (I - 950u) / 100u ... ) solved exactly
    feed = [950e-6 - 1e-4 * (v - 1.0) for v in (1.0, 1.1, 1.2)]
    _, _, current = fixed.compose(RING, [1.0, 1.1, 1.2], feed)
    # I = 950u - 1e-4 (vring(I) - 1), vring(I) = 1.05 + 500 (I - 900u)
    expected = (950e-6 - 1e-4 * (1.05 - 1.0) + 1e-4 * 500 * 900e-6) / (1 + 1e-4 * 500)
    assert current == pytest.approx(expected, rel=1e-9)


def test_compose_outside_fails():
    with pytest.raises(BenchError):
        fixed.compose(RING, [1.2, 1.3, 1.4], [950e-6] * 3)
    with pytest.raises(BenchError):
        fixed.compose(RING, [1.0, 1.1], [950e-6] * 3)


def dac_currents(zero=300e-6, lsb=12e-6, unit=1e-6):
    currents = {"zero": zero, "mid": zero + fixed.MID_UNITS * unit}
    currents.update({f"bit{k}": zero + lsb * (1 << k) for k in range(6)})
    return currents


def test_lock_codes_known_answer():
    # band 40 at mid-code: 300 + 480 + 64 = 844 uA; 842 uA lies 62 units into band 40
    band, units = fixed.lock_codes(dac_currents(), 842e-6)
    assert band == 40 and units == pytest.approx(62.0)
    # a target between two bands' mid-codes picks the nearer, in either order
    assert fixed.lock_codes(dac_currents(), 851e-6)[0] == 41
    assert fixed.lock_codes(dac_currents(), 849e-6)[0] == 40


def test_lock_codes_dead_bit_or_out_of_reach_fails():
    currents = dac_currents()
    currents["bit3"] = currents["zero"]
    with pytest.raises(BenchError):
        fixed.lock_codes(currents, 842e-6)
    with pytest.raises(BenchError):
        fixed.lock_codes(dac_currents(), 2e-3)


def test_at_word():
    assert fixed.at_word((10.0, 12.0), 63.25) == pytest.approx(10.5)
    assert fixed.at_word((10.0, 12.0), 63.0) == pytest.approx(10.0)


def test_drift_steps_either_sign_and_bad_step():
    assert fixed.drift_steps(800e6, 830e6, 800e6, 810e6) == pytest.approx(3.0)
    assert fixed.drift_steps(830e6, 800e6, 800e6, 810e6) == pytest.approx(3.0)
    assert fixed.drift_steps(800e6, 815e6, 800e6, 820e6) == pytest.approx(0.75)
    with pytest.raises(BenchError):
        fixed.drift_steps(800e6, 830e6, 810e6, 800e6)


def test_supply_slope_sign_and_scale():
    # 8 MHz over 90 mV at 800 MHz: 1 % over 90 mV, 1.111 % per 100 mV
    assert fixed.supply_pct_per_100mv(800e6, 792e6, 1.8, 1.71) == pytest.approx(1.0 / 0.9)
    assert fixed.supply_pct_per_100mv(800e6, 808e6, 1.8, 1.71) == pytest.approx(-1.0 / 0.9)
    with pytest.raises(BenchError):
        fixed.supply_pct_per_100mv(800e6, 792e6, 1.71, 1.8)


def test_case_configs():
    assert fixed.case_configs(40, 62.3, True) == [(40, 62), (40, 63), (41, 62)]
    assert fixed.case_configs(63, 10.0, True)[2] == (62, 10)
    assert fixed.case_configs(40, 62.3, False) == [(40, 62), (40, 63)]


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        fixed.main()


def test_feed_body_alters_each_config():
    text = fixed.feed_body([([(40, 62), (40, 63), (41, 62)], [1.0, 1.06, 1.12])], "feed", 1.8)
    control = text[text.index(".control"):]
    # band 40 = bits 3 and 5, the first 62 units; then unit 62; then band 41 without unit 62
    first = control[:control.index("dc vforce")]
    assert sorted(first.split("\n")[2:-1]) == ["alter vb3 dc = 1.8", "alter vb5 dc = 1.8", "alter vg0 dc = 1.8"]
    assert control.count("dc vforce 1.00000 1.13500 0.06000") == 3
    assert "alter vg1 dc = 1.8" in control and "alter vb0 dc = 1.8" in control
    assert control.index("alter vg1 dc = 0") > control.index("alter vg1 dc = 1.8")
    assert "wrdata feed2.dat" in control
    units = text[text.index("xint "):].split("\n")[0].split()[1:129]
    assert units.count("g0") == 62 and units.count("g1") == 1 and units[-1] == "low"
    with pytest.raises(BenchError):
        fixed.feed_body([([(64, 0)], [1.0, 1.1])], "feed", 1.8)
    with pytest.raises(BenchError):
        fixed.feed_body([], "feed", 1.8)


def test_feed_body_two_groups_sweep_their_own_points():
    text = fixed.feed_body([([(40, 62), (40, 63)], [1.0, 1.06, 1.12]), ([(5, 62), (5, 63)], [0.9, 0.95, 1.0])],
                           "feed", 1.8)
    control = text[text.index(".control"):]
    sweeps = [line for line in control.split("\n") if line.startswith("dc vforce")]
    assert sweeps == ["dc vforce 1.00000 1.13500 0.06000"] * 2 + ["dc vforce 0.90000 1.01250 0.05000"] * 2
    assert [f"wrdata feed{k}.dat" in control for k in range(4)] == [True] * 4
    # band 40 (bits 3, 5) to band 5 (bits 0, 2): bits 3 and 5 off, 0 and 2 on, in that order
    third = control.split("dc vforce")[2]
    assert "alter vb3 dc = 0" in third and "alter vb5 dc = 0" in third
    assert "alter vb0 dc = 1.8" in third and "alter vb2 dc = 1.8" in third


def test_finish_feed_splits_the_groups(tmp_path):
    paths = []
    for k, scale in enumerate((1.0, 1.1, 0.4, 0.5)):
        path = tmp_path / f"feed{k}.dat"
        vrings = [1.0, 1.1] if k < 2 else [0.9, 1.0]
        path.write_text("".join(f"{v} {scale * 1e-3} {v} 1e-5\n" for v in vrings))
        paths.append(str(path))

    class Runner:
        def finish(self, job):
            return paths

    groups = [([(40, 62), (40, 63)], [1.0, 1.1]), ([(5, 62), (5, 63)], [0.9, 1.0])]
    high, low = fixed.finish_feed(Runner(), None, groups)
    assert high["dacs"][(40, 63)] == pytest.approx([1.1e-3, 1.1e-3])
    assert low["dacs"][(5, 62)] == pytest.approx([0.4e-3, 0.4e-3])
    assert low["vring"] == pytest.approx([0.9, 1.0])
    with pytest.raises(BenchError):
        fixed.finish_feed(Runner(), None, [(groups[0][0], [0.9, 1.0]), groups[1]])


def test_ring_times_step_never_coarser_than_the_target_asks():
    slow = fixed.ring_times(0.75 * fixed.F_TARGET)
    fast = fixed.ring_times(fixed.F_TARGET)
    assert slow[2] == pytest.approx(fast[2])
    assert slow[0] - slow[1] == pytest.approx(6 / (0.75 * fixed.F_TARGET))
    assert fixed.ring_times(2 * fixed.F_TARGET)[2] == pytest.approx(fast[2] / 2)


def test_ring_times_at_the_low_target():
    # a 400 MHz run steps at a 60th of its own period, twice the 800 MHz step, and never coarser
    low = fixed.ring_times(fixed.F_LOW, fixed.F_LOW)
    assert low[2] == pytest.approx(2 * fixed.ring_times(fixed.F_TARGET)[2])
    assert low[0] - low[1] == pytest.approx(6 / fixed.F_LOW)
    assert fixed.ring_times(0.75 * fixed.F_LOW, fixed.F_LOW)[2] == pytest.approx(low[2])


def test_end_frequencies_at_each_corner():
    results = {"corner": (400e6,), "low_supply": (398e6,), "cold": (380e6,), "hot": (430e6,)}
    assert fixed.end_frequencies(results, 27.0) == {-40.0: 380e6, 105.0: 430e6}
    # the slow corner is hot: its corner is the 105 C end, and the low supply is no end
    assert fixed.end_frequencies({"corner": (400e6,), "cold": (370e6,)}, 105.0) == {-40.0: 370e6, 105.0: 400e6}
    assert fixed.end_frequencies({"corner": (400e6,), "hot": (420e6,)}, -40.0) == {-40.0: 400e6, 105.0: 420e6}
    with pytest.raises(BenchError):
        fixed.end_frequencies({"corner": (400e6,), "low_supply": (398e6,)}, 27.0)
    with pytest.raises(BenchError):
        fixed.end_frequencies({"corner": (400e6,), "cold": (380e6,)}, 27.0)


def test_case_vrings_reach_toward_each_ring():
    # the cold ring needs a higher vring at the corner's codes and the hot ring a lower one
    for table in (fixed.CASE_VRING, fixed.CASE_VRING_LOW):
        assert max(table["cold"]) > max(table["corner"])
        assert min(table["hot"]) < min(table["corner"])
        for points in table.values():
            fixed.sweep_points(points)


def test_with_slopes_takes_the_reference_lines():
    # reference: 0.7 MHz/uA and 0.3 V/mA; the single run at 400 uA gets a second point 2 % above it
    reference = [{"current": 380e-6, "vring": 0.94, "freq": 386e6}, {"current": 420e-6, "vring": 0.952, "freq": 414e6},
                 {"current": 900e-6, "vring": 1.09, "freq": 790e6}]
    point = {"current": 400e-6, "vring": 1.05, "freq": 355e6}
    first, second = fixed.with_slopes(point, reference)
    assert first == point
    assert second["current"] == pytest.approx(408e-6)
    assert second["freq"] == pytest.approx(355e6 + 0.7e12 * 8e-6)
    assert second["vring"] == pytest.approx(1.05 + 300 * 8e-6)
    assert fixed.line_through([first, second], "freq", 410e-6) == pytest.approx(355e6 + 0.7e12 * 10e-6)
    with pytest.raises(BenchError):
        fixed.with_slopes(point, reference[:1])
    with pytest.raises(BenchError):
        fixed.with_slopes(point, [reference[0], dict(reference[1], current=380e-6)])
