import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_characterise  # noqa: E402
import loop_deck  # noqa: E402
import loop_model  # noqa: E402
import loop_settling  # noqa: E402
import loop_transistor  # noqa: E402
import spice  # noqa: E402



def test_monotone_cubic_through_points():
    v = np.array([0.9, 1.0, 1.05, 1.1, 1.3])
    f = np.array([400e6, 700e6, 800e6, 880e6, 1200e6])
    for x, y in zip(v, f):
        assert loop_characterise._pchip(v, f, x) == pytest.approx(y)
    grid = np.linspace(v[0], v[-1], 200)
    values = [loop_characterise._pchip(v, f, x) for x in grid]
    assert np.all(np.diff(values) > 0)
    # on a straight line it is the line
    assert loop_characterise._pchip(v, 2 * v + 1, 1.2) == pytest.approx(3.4)


def test_dense_table_ends_and_order():
    table = [(450e-6, 0.97, 470e6), (830e-6, 1.07, 790e6), (850e-6, 1.077, 806e6), (1.5e-3, 1.22, 1220e6)]
    rows = loop_characterise.dense_table(table, points=20)
    assert len(rows) == 22
    assert rows[0][0] == pytest.approx(0.97 - 0.3)
    assert rows[-1][0] == pytest.approx(1.22 + 0.5)
    assert all(b[0] > a[0] and b[2] > a[2] for a, b in zip(rows, rows[1:]))
    assert rows[1][2] == pytest.approx(470e6) and rows[-2][1] == pytest.approx(1.5e-3)


def test_transistor_start_word():
    char = {"word": 60.07, "per_unit_hz": 633e3}
    assert loop_transistor.probe_words(char) == (60.0, 64.0)
    # a ring at 1.2 MHz a unit, 0.6 MHz fast at word 60: the word for 800 MHz is 59.5
    word, gain = loop_transistor.start_word(char, [800.6e6, 800.6e6 + 4 * 1.2e6])
    assert word == pytest.approx(59.5) and gain == pytest.approx(1.2e6)
    # slow by the same: 60.5; kept to quarter units
    assert loop_transistor.start_word(char, [799.4e6, 799.4e6 + 4 * 1.2e6])[0] == pytest.approx(60.5)
    assert loop_transistor.start_word(char, [799.5e6, 799.5e6 + 4 * 1.2e6])[0] == pytest.approx(60.5)
    # the gain is held within 0.7 to 2.5 of the characterised one
    assert loop_transistor.start_word(char, [800e6, 800e6 + 4 * 5e6])[1] == pytest.approx(2.5 * 633e3)
    assert loop_transistor.start_word(char, [800e6, 800e6 + 4 * 0.1e6])[1] == pytest.approx(0.7 * 633e3)
    with pytest.raises(loop_deck.BenchError):
        loop_transistor.start_word(char, [800.6e6, 800.5e6])


def test_probe_frequency(tmp_path):
    t = np.arange(0, loop_transistor.T_PROBE[1], 5e-12)
    path = tmp_path / "probe.dat"

    def write(freq):
        ck = 0.9 + 0.9 * np.sin(2 * np.pi * freq * t)
        np.savetxt(path, np.column_stack([t, ck]))

    write(801.3e6)
    assert loop_transistor.probe_frequency(path, 1.8) == pytest.approx(801.3e6, rel=2e-5)
    write(400e6)
    with pytest.raises(loop_deck.BenchError):
        loop_transistor.probe_frequency(path, 1.8)
    path.write_text("")
    with pytest.raises(spice.SimulationError):
        loop_transistor.probe_frequency(path, 1.8)


STOP_DECK = """stop test
v1 a 0 pulse(0 1 0 1n 1n 5n 12n)
r1 a b 1k
c1 b 0 1p
.control
stop when time = 10n
tran 0.1n 30n
resume
wrdata stop.dat v(b)
quit
.endc
.end
"""


def test_runner_counts_stops(tmp_path):
    runner = loop_deck.Runner(tmp_path)
    job = runner.start("stop", STOP_DECK, ["stop.dat"])
    path, = runner.finish(job, stops=1)
    assert spice.read_wrdata(path, ["b"])["time"][-1] == pytest.approx(30e-9)
    with pytest.raises(spice.SimulationError):
        runner.finish(runner.start("stop", STOP_DECK, ["stop.dat"]))
    with pytest.raises(spice.SimulationError):
        runner.finish(runner.start("stop", STOP_DECK, ["stop.dat"]), stops=2)
    with pytest.raises(spice.SimulationError):
        runner.finish(runner.start("stop", STOP_DECK, ["absent.dat"]), stops=1)


SETTLE_LOG = """pundex_loop_cosim: gears from 62000 ps, tracking kp 3 ki 1, settled at 4 flips in 16 cycles, then 21 cycles
pundex_loop_cosim: gear 0 kp 7 ki 6 boost 16 at 150273
pundex_loop_cosim: gear 1 kp 7 ki 5 boost 8 at 1110273
pundex_loop_cosim: gear 2 kp 7 ki 4 boost 4 at 2070273
pundex_loop_cosim: gear 3 kp 7 ki 3 boost 2 at 3030273
pundex_loop_cosim: gear 4 kp 7 ki 2 boost 1 at 3990273
pundex_loop_cosim: gear 5 kp 7 ki 1 boost 0 at 4950273
pundex_loop_cosim: lock at 6850273
pundex_loop_cosim: tracking kp 3 ki 1 word 3c06 at 6870273
pundex_loop_cosim: settled at 7030273
pundex_loop_cosim: done at 7450273
"""


def test_settling_events_read():
    found = loop_settling.events(SETTLE_LOG)
    assert [g[0] for g in found["gears"]] == list(range(6))
    assert [g[3] for g in found["gears"]] == [16, 8, 4, 2, 1, 0]
    assert found["gears"][5][4] == pytest.approx(4.950273e-6)
    assert found["lock"] == pytest.approx(6.850273e-6)
    assert found["tracking"] == pytest.approx(6.870273e-6)
    assert found["tracking_word"] == 0x3c06
    assert found["settled"] == pytest.approx(7.030273e-6)
    assert found["done"] == pytest.approx(7.450273e-6)
    # a run cut off before its criterion has no settling time
    cut = loop_settling.events(SETTLE_LOG.split("pundex_loop_cosim: settled")[0])
    assert cut["settled"] is None and cut["done"] is None
    unlocked = loop_settling.events(SETTLE_LOG.split("pundex_loop_cosim: lock")[0])
    assert unlocked["lock"] is None and unlocked["tracking"] is None
    with pytest.raises(loop_deck.BenchError):
        loop_settling.events(SETTLE_LOG.replace("gear 3 kp", "gear 9 kp"))
    with pytest.raises(loop_deck.BenchError):
        loop_settling.events(SETTLE_LOG + "pundex_loop_cosim: error: settle_window 40 and settle_flips 4\n")


def test_alignment_read(tmp_path):
    path = tmp_path / "align.txt"
    path.write_text("8.03352E-08 6.72619E-11\n")
    delay, ref_delay = loop_settling.read_alignment(path)
    assert delay == pytest.approx(80.3352e-9) and ref_delay == pytest.approx(67.2619e-12)
    for text in ("", "8.03352E-08\n", "late 6.7E-11\n", "3.0E-08 6.7E-11\n", "8.03352E-08 -6.7E-11\n"):
        path.write_text(text)
        with pytest.raises(loop_deck.BenchError):
            loop_settling.read_alignment(path)
    with pytest.raises(loop_deck.BenchError):
        loop_settling.read_alignment(tmp_path / "absent.txt")


def test_model_parameters_take_each_kp():
    table = [(600e-6, 1.00, 520e6), (900e-6, 1.09, 795e6), (930e-6, 1.10, 805e6), (1.5e-3, 1.25, 1200e6)]
    codes = {"band": 41, "word": 60.0, "per_unit_hz": 627e3, "per_band_hz": 10.9e6}
    delays = {"fb_ck": 0.07, "clk_div_ck": 8.14}
    dtp = {3: (1.6e-12, 0.6e-12), 7: (3.9e-12, 1.8e-12)}
    params = loop_model.parameters("tt", table, codes, delays, dtp, 800e6)
    assert params.dtp(3, True) == pytest.approx(1.6e-12) and params.dtp(3, False) == pytest.approx(0.6e-12)
    assert params.dtp(7, True) == pytest.approx(3.9e-12) and params.dtp(7, False) == pytest.approx(1.8e-12)
    # an unsimulated kp scales the nearest simulated one: kp 1 from kp 3, kp 5 from kp 3 (ties go low)
    assert params.dtp(1, True) == pytest.approx(1.6e-12 / 2)
    assert params.dtp(5, False) == pytest.approx(0.6e-12 * 6 / 4)
    with pytest.raises(loop_deck.BenchError):
        loop_model.parameters("tt", table, codes, delays, {}, 800e6)


def test_lock_point_from_three_readings():
    # a bowed curve: f = 800 MHz + 0.63 MHz (w - 60) + 2 kHz (w - 60)^2
    def f(w):
        return 800e6 + 0.63e6 * (w - 60) + 2e3 * (w - 60) ** 2
    words = [64.5, 48.5, 60.3]
    assert loop_characterise.lock_point(words, [f(w) for w in words], 800e6) == pytest.approx(60.0, abs=1e-6)
    assert loop_characterise.lock_point(words[::-1], [f(w) for w in words[::-1]], f(62.0)) == pytest.approx(62.0)
    # a falling curve or a target out of reach has no lock point
    with pytest.raises(loop_deck.BenchError):
        loop_characterise.lock_point(words, [-f(w) for w in words], -800e6)
    with pytest.raises(loop_deck.BenchError):
        loop_characterise.lock_point(words, [f(w) for w in words], 900e6)
    with pytest.raises(loop_deck.BenchError):
        loop_characterise.lock_point([64.5, 64.5, 60.0], [f(64.5), f(64.5), f(60.0)], 800e6)


def test_logic_trace_read(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text("time_ps acc word up ki boost kp\n150273 15366 19462 1 6 16 7\n170273 15430 11334 0 6 16 7\n")
    trace = loop_settling.read_trace(path)
    assert trace["time"].tolist() == [pytest.approx(150.273e-9), pytest.approx(170.273e-9)]
    assert trace["acc"].tolist() == [15366, 15430] and trace["up"].tolist() == [1, 0]
    for text in ("time_ps acc word up ki boost kp\n", "time acc\n1 2\n",
                 "time_ps acc word up ki boost kp\n150273 15366 19462 1 6 16\n",
                 "time_ps acc word up ki boost kp\n150273 15366 19462 1 6 16 x\n",
                 "time_ps acc word up ki boost kp\n170273 1 1 1 1 1 1\n150273 1 1 1 1 1 1\n"):
        path.write_text(text)
        with pytest.raises(loop_deck.BenchError):
            loop_settling.read_trace(path)
    with pytest.raises(loop_deck.BenchError):
        loop_settling.read_trace(tmp_path / "absent.txt")


def test_merged_units(tmp_path):
    units = "".join(f"xunit{k} t{k} sum nbias dump_bias vdd vss dac_int_unit\n" for k in range(127))
    text = (".subckt dac_int_unit t sum nbias dump_bias vdd vss\n.ends\n.subckt dac_int t0 sd pb pcas vring vdd vss\n"
            f"xfeed nbias pb vdd vdd pfet\n{units}xunit_sd sd sum nbias dump_bias vdd vss dac_int_unit\n.ends dac_int\n")
    source = tmp_path / "cells.spice"
    source.write_text(text)
    path = loop_deck.merged_units(str(source), str(tmp_path), "merged.spice", (36, 85))
    merged = open(path).read().splitlines()
    assert "xunit_on t0 sum nbias dump_bias vdd vss dac_int_unit m=36" in merged
    assert "xunit_off t85 sum nbias dump_bias vdd vss dac_int_unit m=42" in merged
    kept = [line for line in merged if line.startswith("xunit") and "m=" not in line and "xunit_sd" not in line]
    assert [line.split()[1] for line in kept] == [f"t{k}" for k in range(36, 85)]
    assert sum(1 for line in merged if line.startswith("xunit_sd")) == 1
    assert loop_deck.unit_window(60.02, 24) == (36, 85) and loop_deck.unit_window(110.5, 24) == (86, 123)
    assert loop_deck.window({"word": 60.02}, 8) == (52, 69) and loop_deck.window({"word": 3.5}, 8) == (0, 12)
    # a unit missing or unlike the others cannot be merged
    for broken in (text.replace("xunit7 t7 sum nbias dump_bias vdd vss dac_int_unit\n", ""),
                   text.replace("xunit7 t7 sum nbias", "xunit7 t7 sum2 nbias")):
        source.write_text(broken)
        with pytest.raises(loop_deck.BenchError):
            loop_deck.merged_units(str(source), str(tmp_path), "merged.spice", (36, 85))


def _state_trace(tmp_path):
    """The committed excerpt of a transistor run's state trace, without its note line."""
    lines = open(os.path.join(os.path.dirname(__file__), "cases", "loop_state_trace.txt")).read().splitlines()
    path = tmp_path / "state_trace.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("#")) + "\n")
    return path


def test_logic_state_at_fb_edge(tmp_path):
    trace = loop_transistor.read_state_trace(_state_trace(tmp_path))
    # fb's second edge in the run (76.892 ns): the bench still shows its own word
    assert loop_transistor.logic_state(trace, 76.892e-9, 800e6) is None
    # fb's third (96.891 ns): the line before ck_sd's edge at 98.315 ns, a DCO edge later
    state, sd_offset = loop_transistor.logic_state(trace, 96.891e-9, 800e6)
    assert sd_offset == 1
    assert (state.acc, state.word, state.units, state.fraction, state.phase, state.sd) == (14527, 14527, 56, 192, 64, 1)
    assert (state.toggle, state.hold, state.sync0, state.sync1) == (False, True, True, False)
    assert state.tsync == (False, False, True)


def test_state_trace_rejects_a_bad_line(tmp_path):
    path = _state_trace(tmp_path)
    path.write_text(path.read_text() + "139000 0 1 0 x\n")
    with pytest.raises(loop_deck.BenchError, match="line"):
        loop_transistor.read_state_trace(path)


def test_settling_free_frequency():
    """Mean frequency less the net proportional steps: 10 cycles at 800.1 MHz with 7 up and 3 down."""
    t = np.linspace(0, 400e-9, 40001)
    f = 800.1e6
    ref = np.arange(20) * loop_deck.T_REF + 1e-9
    times = ref + 10e-9
    ups = np.zeros(times.size)
    ups[2:9] = 1     # the decisions of edges 0 .. 6, taken two clk_div edges later
    logic = {"time": times, "up": ups}
    settle = {"phase": (t, f * t), "ref": ref, "logic": logic}
    up, dn = 2e-12, 1e-12
    got = loop_settling.free_frequency(settle, 0, 10, (up, dn))
    cycles = f * (ref[10] - ref[0])
    assert got == pytest.approx(cycles / (cycles / f + 7 * up - 3 * dn), rel=1e-9)
    assert got < f
    with pytest.raises(loop_deck.BenchError):
        loop_settling.free_frequency(settle, 10, 10, (up, dn))
    with pytest.raises(loop_deck.BenchError):
        loop_settling.free_frequency({**settle, "logic": {"time": times[:5], "up": ups[:5]}}, 0, 10, (up, dn))


def _top(tmp_path, monkeypatch, text):
    (tmp_path / "analog").mkdir(exist_ok=True)
    (tmp_path / "analog" / "pundex_analog.spice").write_text(text)
    monkeypatch.setattr(loop_deck, "ROOT", str(tmp_path))


def test_wire_loads_from_the_top(tmp_path, monkeypatch):
    _top(tmp_path, monkeypatch, "* top\ncw_ck ck vgnd 29.8f $ 109 um\nxpd ref fb bbpd\ncw_ref ref vgnd 23.4f $ 86 um\n"
         "cw_fb fb vgnd 11.4f\nc_other up vgnd 9f\n")
    # in the top's order, whatever the order asked
    assert loop_deck.wire_loads({"ref", "ck"}) == "cw_ck ck 0 29.8f\ncw_ref ref 0 23.4f\n"
    assert loop_deck.wire_loads(["ref", "ck"]) == "cw_ck ck 0 29.8f\ncw_ref ref 0 23.4f\n"
    assert loop_deck.wire_load("ref") == "23.4f"
    # the reference's copy carries ref's own load from the top, and the top's stage and the detector's flop
    lines = loop_deck.reference_lines(9.9e-9)
    assert "cw_refcopy refcopy 0 23.4f\n" in lines and "11.4f" not in lines
    assert "refcopy_in refcopy vddb 0 ref_stage\n" in lines and "xrefcopy_flop refcopy rst_n" in lines
    # a net the top does not load fails, as does a top that cannot be read
    for nets in (["ref", "up"], ["dn"]):
        with pytest.raises(loop_deck.BenchError):
            loop_deck.wire_loads(nets)
    _top(tmp_path, monkeypatch, "* top\ncw_fb fb vgnd 11.4f\n")
    with pytest.raises(loop_deck.BenchError):
        loop_deck.reference_lines(9.9e-9)
    monkeypatch.setattr(loop_deck, "ROOT", str(tmp_path / "absent"))
    with pytest.raises(loop_deck.BenchError):
        loop_deck.wire_load("ref")


def test_reference_alignment_leads_to_the_compared_edge():
    plain = loop_deck.reference_alignment(21.4e-12, 0.9, 45e-9, "let period = 20.001n\n", against_drift=True)
    assert "edge1" not in plain and "let skew = -2.1400e-11" in plain
    # the skew asked stands at the third edge: the first edge's stale dn, the second's decision of the
    # step's sign (dn when fb is early, up when late) and two periods of drift come off it
    lead = loop_deck.reference_alignment(21.4e-12, 0.9, 45e-9, "let period = 20.001n\n", against_drift=True,
                                         lead=(3.5e-12, 3.6e-12))
    assert "let edge1 = -3.6000e-12\nif skew > 0\n  let edge1 = 3.5000e-12\nend\n" in lead
    assert f"let skew = skew - 3.6000e-12 + edge1 - {loop_deck.LEAD_EDGES}*(period - 2.000000e-08)\n" in lead
    assert lead.index("let edge1") > lead.index("let skew = 2.1400e-11") and lead.index("let delay") > lead.index("edge1 -")


def _realigned(tmp_path, fb_period, ref_first):
    """The realignment's lines in ngspice on a pulse fb of a known period; the skew at ref's third edge."""
    steps = (3.5e-12, 3.6e-12)
    width = loop_deck.T_REF / 2 - 100e-12
    deck = f"""realignment
.subckt top_stand_in a
rref a ref 1
cref ref 0 1f
.ends
vfb fb 0 pulse(0 1.8 16.95n 100p 100p 5n {fb_period:.6e})
vref refsrc 0 0
xtop refsrc top_stand_in
.control
set num_threads=1
stop when time = 45n
tran 1p 110n 0 10p
let delay = {ref_first:.6e} - 50p
let ref_delay = 0
alter @vref[pulse] = [ 0 1.8 $&delay 100p 100p {width:.6e} {loop_deck.T_REF:.6e} ]
{loop_deck.reference_realignment(21.4e-12, 0.9, steps, width, 1.8)}resume
meas tran r3 when v(xtop.ref)=0.9 rise=3
meas tran f3 when v(fb)=0.9 rise=5
echo result $&r3 $&f3
quit
.endc
.end
"""
    path = tmp_path / "realign.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    line = [x for x in out.stdout.splitlines() if x.startswith("result ")]
    assert out.returncode == 0 and len(line) == 1, out.stdout + out.stderr
    r3, f3 = (float(v) for v in line[0].split()[1:])
    return f3 - r3


def test_reference_realignment_places_the_skew_against_the_drift(tmp_path):
    # fb 1 ps a cycle fast, its second edge late against ref's: the drift read less the stale dn's
    # half reads -2.8 ps a cycle, fast, so fb stands late by 21.4 ps at the third edge, whose
    # prediction takes the second edge's up (3.5 ps) off: fb comes -1 + 2.8 + 3.5 = 5.3 ps later
    # than the realignment predicts
    t = loop_deck.T_REF
    # fb crosses mid-rail 50 ps after each of its pulse's starts: 17.0 ns, then a period on
    skew = _realigned(tmp_path, t - 1e-12, 17.0e-9 + 2 * (t - 1e-12) - 30e-12)
    assert abs(skew - (21.4e-12 + 5.3e-12)) < 0.3e-12
    # fb 4 ps a cycle slow, early against ref at the second edge: the drift reads +2.2 ps, slow, so fb
    # stands early; the prediction adds the second edge's dn (3.6 ps): fb comes 4 - 2.2 - 3.6 = -1.8 ps
    skew = _realigned(tmp_path, t + 4e-12, 17.0e-9 + 2 * (t + 4e-12) + 30e-12)
    assert abs(skew - (-21.4e-12 - 1.8e-12)) < 0.3e-12


def test_reference_realignment_fails_without_fb(tmp_path):
    # no fb edge before the stop: the measures fail and the deck must not place a reference from them
    deck_text = loop_deck.reference_realignment(21.4e-12, 0.9, (3.5e-12, 3.6e-12), 9.9e-9, 1.8)
    assert "meas tran fb_a when v(fb)=0.9000 rise=LAST" in deck_text
    assert deck_text.index("let skew2") > deck_text.index("let drift") and "alter @vref[pulse]" in deck_text
