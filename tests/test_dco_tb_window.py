"""dco_tb's window: the run lasts until each core has given its edges after 37 ns.

The deck's own control lines (from its stop to its echo of the run's end) run in ngspice on four
sine sources in place of the cores' differential phases, with known frequencies."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "dco_tb.sp"


def window_lines():
    text = DECK.read_text()
    found = re.search(r"^stop when time > 50n$.*?^echo t_end_ns = \$&t_end_ns$", text, re.M | re.S)
    assert found, "dco_tb.sp: the window's control lines are missing"
    lines = found.group(0)
    assert "tran 20p 100n" in lines
    # the sources are linear, so ngspice would take 2 ns steps; the ring's edges keep the deck's steps short
    return lines.replace("tran 20p 100n", "tran 20p 100n 0 20p")


def run(tmp_path, low, ref="700meg", upper="760meg", high="1.1g"):
    """t_end in ns and the low core's frequency in MHz (None where a measure failed)."""
    deck = f"""window test
vl d_low 0 {low}
vr d_ref 0 sin(0 1 {ref})
vu d_upper 0 sin(0 1 {upper})
vh d_high 0 sin(0 1 {high})
rl d_low 0 1k
rr d_ref 0 1k
ru d_upper 0 1k
rh d_high 0 1k
.control
set num_threads=1
{window_lines()}
meas tran low_t1 when v(d_low)=0 rise=1 td=37n
meas tran low_t2 when v(d_low)=0 rise=4 td=37n
let f_low_mhz = 3 / (low_t2 - low_t1) / 1e6
echo f_low_mhz = $&f_low_mhz
.endc
.end
"""
    path = tmp_path / "window.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    text = out.stdout + out.stderr
    end = re.search(r"^t_end_ns = (\S+)", text, re.M)
    assert end, f"no t_end_ns in the output:\n{text[-2000:]}"
    freq = re.search(r"^f_low_mhz = (\S+)$", text, re.M)
    return float(end.group(1)), (float(freq.group(1)) if freq else None), text


def test_fast_cores_end_at_50_ns(tmp_path):
    # 320 MHz: rising edges at 37.5, 40.6, 43.75 and 46.9 ns, four within 50 ns
    end, freq, _ = run(tmp_path, "sin(0 1 320meg)")
    assert 50 <= end < 50.1
    assert freq == pytest.approx(320, rel=2e-3)


def test_slow_low_core_extends_the_run(tmp_path):
    # 190 MHz: the fourth rising edge after 37 ns is at 57.9 ns, so the run goes on to 60 ns
    end, freq, _ = run(tmp_path, "sin(0 1 190meg)")
    assert 60 <= end < 60.1
    assert freq == pytest.approx(190, rel=2e-3)


def test_slow_reference_core_extends_the_run(tmp_path):
    # the 830 uA core at 560 MHz: its ninth rising edge after 37 ns is at 51.6 ns
    end, freq, _ = run(tmp_path, "sin(0 1 320meg)", ref="560meg")
    assert 55 <= end < 55.1
    assert freq == pytest.approx(320, rel=2e-3)


def test_a_core_that_never_runs_stops_at_100_ns_and_fails(tmp_path):
    end, freq, text = run(tmp_path, "dc 0.5")
    assert 99.9 <= end <= 100.01
    assert freq is None or "failed" in text
    assert re.search(r"low_t1 .*failed|measure\s+low_t1", text)
