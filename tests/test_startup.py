import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402

T = startup.T_REF
RTL = ["pundex_reset_sync", "pundex_sync", "pundex_integ", "pundex_sdm", "pundex_lor", "pundex_lockdet",
       "pundex_band", "pundex_seq", "pundex_loop_control", "pundex_regs", "pundex_logic"]


@pytest.fixture
def logic_as_designed(monkeypatch):
    """The search's timing of the logic as first built, for the known answers."""
    for name, value in (("EN_EDGES", 21), ("BIAS_EDGES", 17), ("SETTLE_CYCLES", 8), ("WINDOW_CYCLES", 64),
                        ("READ_CYCLES", 6), ("SEARCH_OFFSET", 2)):
        monkeypatch.setattr(startup, name, value)


def test_rtl_defaults_read_and_fail(tmp_path, monkeypatch):
    assert startup.rtl_default("pundex_band", "WindowCycles") == 64
    assert startup.BIAS_EDGES == startup.BIAS_CYCLES + 1
    with pytest.raises(startup.BenchError, match="0 defaults for NoSuchCycles"):
        startup.rtl_default("pundex_band", "NoSuchCycles")
    monkeypatch.setattr(startup, "ROOT", str(tmp_path))
    with pytest.raises(startup.BenchError, match="logic"):
        startup.rtl_default("pundex_band", "WindowCycles")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pundex_band.sv").write_text("parameter int WindowCycles = 64,\nparameter int WindowCycles = 32\n")
    with pytest.raises(startup.BenchError, match="2 defaults"):
        startup.rtl_default("pundex_band", "WindowCycles")


def test_schedule_known_answer(logic_as_designed):
    times = startup.schedule(0.1e-6, 1.0e-6, phase=1.0e-6)
    assert times["start"] == pytest.approx(1.34e-6, abs=1e-12)
    assert times["count_ends"][0] == pytest.approx(1.34e-6 + 73 * T, abs=1e-12)
    assert times["changes"][0] == pytest.approx(1.34e-6 + 79 * T, abs=1e-12)
    assert times["count_ends"][5] == pytest.approx(1.34e-6 + 463 * T, abs=1e-12)
    assert times["cal_fall"] == pytest.approx(1.34e-6 + 470 * T, abs=1e-12)
    assert np.diff(times["count_ends"]) == pytest.approx([78 * T] * 5, abs=1e-12)


def test_schedule_takes_the_later_of_en_and_bias_ok(logic_as_designed):
    # bias_ok 60 ns after en: the en path (21 edges) ends later than bias_ok's (17)
    early = startup.schedule(1.0e-6, 1.06e-6, phase=1.06e-6)
    assert early["start"] == pytest.approx(1.0e-6 + 21 * T, abs=1e-12)
    late = startup.schedule(1.0e-6, 1.5e-6, phase=1.5e-6)
    assert late["start"] == pytest.approx(1.5e-6 + 17 * T, abs=1e-12)
    with pytest.raises(startup.BenchError, match="does not follow en"):
        startup.schedule(1.0e-6, 0.9e-6, phase=0.9e-6)


def test_first_edge_on_the_grid():
    assert startup.first_edge(1.0e-6, 0.5e-6) == pytest.approx(1.0e-6, abs=1e-15)
    assert startup.first_edge(1.001e-6, 0.5e-6) == pytest.approx(1.02e-6, abs=1e-15)
    assert startup.first_edge(0.2e-6, 0.205e-6) == pytest.approx(0.205e-6, abs=1e-15)


def counts_of(band):
    return 4 * band + 100


def frequency_for(count):
    # the middle of the count's range
    return (count + 0.5) * 4 / (startup.WINDOW_CYCLES * T)


def test_search_path_known_answer(logic_as_designed):
    # 256 + 2 counts is kept: band 39 (256) and not 40 (260)
    trials, final = startup.search_path(lambda band: frequency_for(counts_of(band)))
    assert trials == [32, 48, 40, 36, 38, 39]
    assert final == 39
    assert startup.window_count(800e6) == 256
    assert startup.window_count(400e6) == 128


def test_search_path_fails_at_the_ends_and_without_a_frequency():
    with pytest.raises(startup.BenchError, match="band 63"):
        startup.search_path(lambda band: 100e6)
    with pytest.raises(startup.BenchError, match="band 0"):
        startup.search_path(lambda band: 2e9)
    with pytest.raises(startup.BenchError, match="no frequency"):
        startup.search_path(lambda band: math.nan)


def test_band_frequency_composes_bits():
    ring_i, ring_f = np.array([0.0, 1e-3]), np.array([0.0, 1e9])
    frequency_of = startup.band_frequency(100e-6, [10e-6 * 2 ** k for k in range(6)], 50e-6, ring_i, ring_f)
    assert frequency_of(0) == pytest.approx(150e6)
    assert frequency_of(5) == pytest.approx((150e-6 + 50e-6) * 1e12)
    assert frequency_of(63) == pytest.approx(780e6)
    past = startup.band_frequency(400e-6, [10e-6 * 2 ** k for k in range(6)], 50e-6, ring_i, ring_f)
    assert math.isnan(past(63))


def test_crossing_and_sample_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    supply = np.minimum(time / 10e-6, 1.0) * 1.8
    ok = np.where(time > 7e-6, supply, 0.0)
    assert startup.crossing(time, ok, 0.5 * supply) == pytest.approx(7e-6, abs=11e-9)
    assert startup.crossing(time, supply, 0.9 * 1.8) == pytest.approx(9e-6, abs=1e-12)
    wave = 2 * time
    assert startup.sample(time, wave, [1e-6, 2.5e-6]) == pytest.approx([2e-6, 5e-6])
    with pytest.raises(startup.BenchError, match="outside the run"):
        startup.sample(time, wave, [11e-6])
    with pytest.raises(startup.BenchError, match="never rises"):
        startup.crossing(time, -supply, 0.5)
    with pytest.raises(startup.BenchError):
        startup.crossing(time[:1], supply[:1], 0.5)


def test_window_mean_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    assert startup.window_mean(time, 3 * time, 2e-6, 4e-6) == pytest.approx(9e-6)
    assert startup.window_mean(time, 3 * time, 2.005e-6, 2.015e-6) == pytest.approx(3 * 2.01e-6)
    step = np.where(time >= 5e-6, 1.0, 0.0)
    assert startup.window_mean(time, step, 4e-6, 8e-6) == pytest.approx(0.75, abs=0.003)
    with pytest.raises(startup.BenchError):
        startup.window_mean(time, step, 8e-6, 4e-6)
    with pytest.raises(startup.BenchError, match="outside the run"):
        startup.window_mean(time, step, 8e-6, 12e-6)


def test_decisions_known_answer(logic_as_designed):
    ring_i, ring_f = np.array([0.0, 2e-3]), np.array([0.0, 2e9])
    # 800 MHz is 256 counts, kept up to 258; 806.25 MHz is 258, 809.375 MHz 259
    assert startup.decisions([0.7e-3, 0.8e-3, 0.80625e-3, 0.809375e-3, 0.9e-3], ring_i, ring_f) == \
        [True, True, True, False, False]
    with pytest.raises(startup.BenchError, match="outside the ring table"):
        startup.decisions([3e-3], ring_i, ring_f)


def test_errors_and_worst_in_both_orders():
    assert startup.errors([1.1e-3, 0.9e-3], [1.0e-3, 1.0e-3], 1e-4) == pytest.approx([1.0, -1.0])
    assert startup.worst([0.02, -0.05, 0.03]) == pytest.approx(-0.05)
    assert startup.worst([-0.05, 0.02]) == pytest.approx(-0.05)
    assert startup.worst([0.02, -0.05]) == pytest.approx(-0.05)
    assert startup.worst([0.06, -0.05]) == pytest.approx(0.06)
    with pytest.raises(startup.BenchError):
        startup.errors([1.0], [1.0], 0.0)
    with pytest.raises(startup.BenchError):
        startup.errors([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(startup.BenchError):
        startup.worst([])
    with pytest.raises(startup.BenchError):
        startup.worst([0.1, math.nan])


NETLIST = """.subckt dac_int t0 t1 t2 sd cal pb pcas vring vdd vss
xfeed feed pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
{units}
.ends dac_int
"""


def test_merged_units_two_groups():
    units = "\n".join(f"xunit{k} t{k} gate_f vring vdd vss dac_int_unit" for k in range(127))
    text = startup.merged_units(NETLIST.format(units=units), on=64)
    assert "xunit_on t0 gate_f vring vdd vss dac_int_unit m=64" in text
    assert "xunit_off t64 gate_f vring vdd vss dac_int_unit m=63" in text
    assert "xunit5 " not in text and "xfeed" in text


def test_merged_units_fails_on_missing_or_unlike_units():
    units = "\n".join(f"xunit{k} t{k} gate_f vring vdd vss dac_int_unit" for k in range(126))
    with pytest.raises(startup.BenchError, match="not found alike"):
        startup.merged_units(NETLIST.format(units=units))
    units += "\nxunit126 t126 other vring vdd vss dac_int_unit"
    with pytest.raises(startup.BenchError, match="not found alike"):
        startup.merged_units(NETLIST.format(units=units))


def test_level_changes_and_settled_lines():
    points = startup.level_changes(False, [(1e-6, True), (2e-6, True), (3e-6, False)])
    assert points == [(0.0, "0"), (1e-6, "0"), (1e-6 + startup.EDGE, "{vdd}"), (3e-6, "{vdd}"),
                      (3e-6 + startup.EDGE, "0")]
    values = startup.read_settled("settled zero 9.0e-04 1.1e-04\nsettled bit0 9.15e-04 1.1e-04\n", ["zero", "bit0"])
    assert values["bit0"] == (9.15e-04, 1.1e-04)
    with pytest.raises(startup.BenchError, match="no currents"):
        startup.read_settled("settled zero 9.0e-04 1.1e-04\n", ["zero", "bit0"])
    with pytest.raises(startup.BenchError, match="unreadable"):
        startup.read_settled("settled zero 9.0e-04 nan?\n", ["zero"])


TESTBENCH = """`timescale 1ps/1ps
module startup_tb;
  logic rst_n = 1'b1, en = 1'b0, reference = 1'b0, bias_ok = 1'b0, ck_sd = 1'b0;
  logic [9:0] cnt;
  logic [5:0] band;
  logic win, cal;
  pundex_logic dut (
    .rst_n, .en, .\\ref (reference), .clk_div(1'b0), .ck_sd, .dec(1'b0), .bias_ok, .gate_on(1'b0), .cnt,
    .pclk(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'd0), .pwdata(8'd0), .prdata(),
    .band, .tcode(), .sd(), .kp(), .ndiv(), .win, .cal, .div_rst_n(), .bias_en(), .dco_en(), .gate_en(),
    .lock(), .lor(), .cal_fail()
  );
  assign cnt = 10'(4 * band + 100);
  initial begin
    #(PHASE);
    forever begin reference = 1'b1; #10000; reference = 1'b0; #10000; end
  end
  always #2500 ck_sd = ~ck_sd;
  always @(band) $display("band %0d %0d", $time, band);
  always @(negedge win) $display("count %0d", $time);
  always @(negedge cal) $display("calfall %0d", $time);
  initial begin
    // a falling edge resets the register block, whose clock never runs here
    #1000 rst_n = 1'b0;
    #49000 rst_n = 1'b1;
    #(EN - 50000) en = 1'b1;
    #(OK - EN) bias_ok = 1'b1;
    #(12000000);
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("phase, en, ok", [(3000, 200000, 1234000), (17000, 400000, 420000)])
def test_schedule_against_the_logic(tmp_path, phase, en, ok):
    tb = tmp_path / "startup_tb.sv"
    tb.write_text(TESTBENCH.replace("PHASE", str(phase)).replace("EN", str(en)).replace("OK", str(ok)))
    image = tmp_path / "startup_tb.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "startup_tb", "-o", str(image), *sources, str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    bands = [(int(w[1]) * 1e-12, int(w[2])) for w in (line.split() for line in out.splitlines()) if w[:1] == ["band"]
             and w[2].isdigit()]
    # x to 0 at time 0 reads as a falling edge
    counts = [int(line.split()[1]) * 1e-12 for line in out.splitlines() if line.startswith("count ")]
    falls = [int(line.split()[1]) * 1e-12 for line in out.splitlines() if line.startswith("calfall ")]
    counts, falls = [t for t in counts if t > 0], [t for t in falls if t > 0]

    # the bench's grid has an edge at bias_ok; here the first edge after it
    times = startup.schedule(en * 1e-12, ok * 1e-12, phase=phase * 1e-12)
    trials, final = startup.search_path(lambda band: frequency_for(counts_of(band)))
    assert counts == pytest.approx(times["count_ends"], abs=1e-12)
    changes = [(t, b) for t, b in bands if t > 0]
    # a change to the code already set leaves no event
    expected, code = [], startup.START_BAND
    for at, new in zip(times["changes"], trials[1:] + [final]):
        if new != code:
            expected.append((at, new))
            code = new
    assert [b for _, b in changes] == [b for _, b in expected]
    assert [t for t, _ in changes] == pytest.approx([t for t, _ in expected], abs=1e-12)
    assert falls == pytest.approx([times["cal_fall"]], abs=1e-12)
