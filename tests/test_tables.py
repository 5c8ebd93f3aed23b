import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tables"))

import delay  # noqa: E402
import gmid  # noqa: E402
import show  # noqa: E402
import spice  # noqa: E402
from corners import corner  # noqa: E402
from spice import SimulationError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = corner("tt_027C_1v80")


def gmid_names():
    return ["v(gate_n)"] + gmid.vectors(1, "nfet_01v8")


def test_corners():
    assert (TYPICAL.process, TYPICAL.vdd, TYPICAL.temperature) == ("tt", 1.80, 27.0)
    assert corner("ss_105C_1v71").vdd == 1.71
    assert corner("ff_n40C_1v89").temperature == -40.0
    with pytest.raises(KeyError):
        corner("tt_025C_1v80")


def test_gmid_sweep_reads_known_answer(tmp_path):
    columns = read_wrdata(CASES / "tables_gmid_sweep.txt", gmid_names())
    assert list(columns["v-sweep"]) == [0.0, 0.9, 1.8]
    rows = gmid.table(columns, 1, "nfet_01v8", 0.15, TYPICAL)
    values = dict(zip(gmid.COLUMNS, rows[1]))
    assert values["vgs"] == 0.9
    assert values["id"] == pytest.approx(2e-5, rel=1e-9)
    assert values["gm"] == pytest.approx(2e-4, rel=1e-9)
    assert values["gds"] == pytest.approx(1e-5, rel=1e-9)
    assert values["cgg"] == pytest.approx(1e-15, rel=1e-9)
    assert values["gm_id"] == pytest.approx(10.0, rel=1e-9)
    assert values["id_w"] == pytest.approx(20.0, rel=1e-9)
    assert values["ft"] == pytest.approx(2e-4 / (2 * math.pi * 1e-15), rel=1e-9)

    path = tmp_path / "gmid_nfet_01v8_tt_027C_1v80.csv"
    gmid.write_csv(path, rows)
    table = show.gmid_table(tmp_path, "nfet_01v8", TYPICAL.name)
    assert [row["gm_id"] for row in table] == pytest.approx([25.0, 10.0, 1.25], rel=1e-5)
    assert [row["id_w"] for row in table] == pytest.approx([1e-6, 20.0, 400.0], rel=1e-5)


def test_gmid_swapped_probes_fail():
    columns = read_wrdata(CASES / "tables_gmid_sweep.txt", gmid_names())
    gm, current = gmid.probe(1, "nfet_01v8", "gm"), gmid.probe(1, "nfet_01v8", "id")
    columns[gm], columns[current] = columns[current], columns[gm]
    with pytest.raises(SimulationError):
        gmid.table(columns, 1, "nfet_01v8", 0.15, TYPICAL)


def test_gmid_beyond_thermal_limit_fails():
    columns = read_wrdata(CASES / "tables_gmid_sweep.txt", gmid_names())
    # a gm twice too large puts weak inversion past 1/UT
    gm = gmid.probe(1, "nfet_01v8", "gm")
    columns[gm] = [2 * value for value in columns[gm]]
    with pytest.raises(SimulationError, match="1/UT"):
        gmid.table(columns, 1, "nfet_01v8", 0.15, TYPICAL)


def test_garbled_and_missing_outputs_raise(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "tables_gmid_garbled.txt", gmid_names())
    with pytest.raises(SimulationError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", gmid_names())
    with pytest.raises(SimulationError, match="lacks"):
        read_wrdata(CASES / "tables_gmid_sweep.txt", gmid_names() + ["i(vdrain2)"])
    empty = tmp_path / "empty.txt"
    empty.write_text(" v-sweep v(gate_n)\n")
    with pytest.raises(SimulationError, match="fewer than two data rows"):
        read_wrdata(empty, ["v(gate_n)"])
    infinite = tmp_path / "infinite.txt"
    infinite.write_text(" v-sweep v(gate_n)\n 0.0 0.0\n 0.9 nan\n")
    with pytest.raises(SimulationError, match="not finite"):
        read_wrdata(infinite, ["v(gate_n)"])


def test_delay_reads_known_answer():
    columns = read_wrdata(CASES / "tables_delay_transient.txt", delay.vectors(1))
    drive, out, current = (columns[name] for name in delay.vectors(1))
    tpd, energy = delay.measure(columns["time"], drive, out, current, 1.0)
    # fall 1.0 ns and rise 2.0 ns; charge of both edge windows 0.29992 pC
    assert tpd == pytest.approx(1.5e-9, rel=1e-9)
    assert energy == pytest.approx(299.92e-15, rel=1e-9)
    with pytest.raises(SimulationError):
        delay.measure(columns["time"], out, drive, current, 1.0)


def test_delay_unsettled_edge_fails():
    columns = read_wrdata(CASES / "tables_delay_transient.txt", delay.vectors(1))
    cut = 9
    time, drive, out, current = (columns[name][:cut] for name in ["time"] + delay.vectors(1))
    with pytest.raises(SimulationError):
        delay.measure(time, drive, out, current, 1.0)


def test_at_gm_id_interpolates_on_the_rising_branch():
    rows = [
        {"l_um": 0.15, "vgs": 0.0, "gm_id": 25.0, "id_w": 0.0},
        {"l_um": 0.15, "vgs": 0.25, "gm_id": 13.0, "id_w": 0.01},
        {"l_um": 0.15, "vgs": 0.5, "gm_id": 14.0, "id_w": 0.1},
        {"l_um": 0.15, "vgs": 1.0, "gm_id": 10.0, "id_w": 10.0},
        {"l_um": 0.15, "vgs": 1.5, "gm_id": 4.0, "id_w": 40.0},
    ]
    point = show.at_gm_id(rows, 0.15, 12.0)
    assert point["vgs"] == pytest.approx(0.75)
    assert point["id_w"] == pytest.approx(5.05)
    # 20 lies only past the dip, where leakage rules
    with pytest.raises(show.TableError):
        show.at_gm_id(rows, 0.15, 20.0)


def test_table_reader_rejects_bad_tables(tmp_path):
    with pytest.raises(show.TableError, match="missing"):
        show.delay_table(tmp_path, TYPICAL.name)
    (tmp_path / "delay_tt_027C_1v80.csv").write_text("device_pair,supply_v,wn_um,tpd_ps,energy_fj\n")
    with pytest.raises(show.TableError, match="header"):
        show.delay_table(tmp_path, TYPICAL.name)
    (tmp_path / "delay_tt_027C_1v80.csv").write_text(
        "device_pair,wn_um,supply_v,tpd_ps,energy_fj\nnfet_01v8_pfet_01v8,1,1.8,,56\n"
    )
    with pytest.raises(show.TableError):
        show.delay_table(tmp_path, TYPICAL.name)


def fake_ngspice(directory, code, text):
    """An ngspice on PATH that prints text and exits with code."""
    directory.mkdir(exist_ok=True)
    program = directory / "ngspice"
    program.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {code}\n")
    program.chmod(0o755)
    return str(directory)


def test_simulator_failure_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="model library"):
        spice.model_library()

    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "exits", 1, ""))
    with pytest.raises(SimulationError, match="exit 1"):
        spice.run_deck("title\n.end\n", tmp_path / "work", "deck")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "stalls", 0, "doAnalyses: TRAN:  Timestep too small"))
    with pytest.raises(SimulationError, match="Timestep"):
        spice.run_deck("title\n.end\n", tmp_path / "work", "deck")
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run_deck("title\n.end\n", tmp_path / "work", "deck")


def test_scripts_exit_nonzero_without_results(tmp_path, monkeypatch):
    # ngspice that runs but writes nothing
    monkeypatch.setattr(gmid, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(gmid, "model_library", lambda: Path("/kit/sky130.lib.spice"))
    monkeypatch.setattr(delay, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(delay, "model_library", lambda: Path("/kit/sky130.lib.spice"))
    arguments = ["--corner", TYPICAL.name, "--output", str(tmp_path)]
    assert gmid.main(arguments) == 1
    assert delay.main(arguments) == 1
    assert not list(tmp_path.glob("*.csv"))
    assert gmid.main(["--corner", "no_such_corner", "--output", str(tmp_path)]) == 1


def test_gmid_probe_against_terminal_slope():
    names = gmid_names()
    columns = {name: [] for name in ["v-sweep"] + names}
    # square law around 0.9 V, sampled at the sweep step
    for vgs in (0.6, 0.89, 0.90, 0.91, 1.8):
        current = 1e-4 * (vgs - 0.5) ** 2
        for name, value in zip(["v-sweep"] + names, (vgs, vgs, -current, current, 2e-4 * (vgs - 0.5), 1e-6, 1e-15)):
            columns[name].append(value)
    gmid.table(columns, 1, "nfet_01v8", 0.15, TYPICAL)
    columns[gmid.probe(1, "nfet_01v8", "gm")][2] *= 2
    with pytest.raises(SimulationError, match="per volt"):
        gmid.table(columns, 1, "nfet_01v8", 0.15, TYPICAL)
