import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_characterise  # noqa: E402
import loop_deck  # noqa: E402
import loop_transistor  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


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


def test_corrections_read_and_checked():
    with open(os.path.join(CASES, "loop_lock_log.txt")) as handle:
        text = handle.read()
    readings = loop_transistor.corrections(text)
    assert readings == [(788.042e6, 18744), (801.9e6, 18742)]
    with pytest.raises(loop_deck.BenchError):
        loop_transistor.corrections(text.replace("corrected word 4936", "corrected word 4938"))
    with pytest.raises(loop_deck.BenchError):
        loop_transistor.corrections(text + "pundex_loop_cosim: error: no correction read\n")
    with pytest.raises(loop_deck.BenchError):
        loop_transistor.corrections("\n".join(line for line in text.splitlines() if "measured 1" not in line))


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
