import importlib.util
import json
import os

import pytest

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("cocotb_run", os.path.join(HERE, "cocotb", "run.py"))
cocotb_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cocotb_run)


def record(case, failures=(), **figures):
    return {"case": case, "checks": 3, "failures": list(failures), "figures": figures}


def printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines())


@pytest.mark.parametrize("order", [1, -1])
def test_logic_figures_take_the_worst(capsys, order):
    records = [record("a", lor_periods=5.5, cal_fail_flagged=1, lor_lock_periods=5.5, relock_us=6.5),
               record("b", ["late"], lor_periods=11.25, lor_lock_periods=4.5, relock_us=4.0),
               record("c", ["x", "y"], cal_fail_flagged=1),
               record("cold_start_tt_n8", lock_us=18.5), record("cold_start_ff_n8", lock_us=22.25),
               record("long_lock", lock_us=30.0)][::order]
    assert cocotb_run.report("logic", records)
    figures = printed(capsys)
    assert figures == {"failures": "3", "cases": "6", "calfail_flagged": "1", "lor_periods": "11.25",
                       "lor_lock_periods": "5.5", "relock_us": "6.5", "cold_lock_us": "22.25"}


def test_a_case_without_a_relock_leaves_relock_out(capsys):
    records = [record("a", lor_periods=5.0, cal_fail_flagged=1, relock_us=6.0),
               record("b", ["no relock"], lor_periods=4.0, relock_us_unmeasured=1)]
    assert cocotb_run.report("logic", records)
    assert "relock_us" not in printed(capsys)


def test_one_missed_cal_fail_clears_the_flag(capsys):
    records = [record("a", cal_fail_flagged=1, lor_periods=4.0), record("b", ["none"], cal_fail_flagged=0)]
    assert cocotb_run.report("logic", records)
    assert printed(capsys)["calfail_flagged"] == "0"


def test_unmeasured_figures_are_not_printed(capsys):
    records = [record("a", lor_periods=5.0, cal_fail_flagged=1), record("b", ["no lor"], lor_periods_unmeasured=1)]
    assert not cocotb_run.report("logic", records)
    assert "lor_periods" not in printed(capsys)
    assert not cocotb_run.report("logic", [record("a", lor_periods=5.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_model_figures(capsys, order):
    records = [record("n8", lock_us=18.5), record("n16", lock_us=21.25),
               record("loss", lor_periods=5.5, relock_us=4.5)][::order]
    assert cocotb_run.report("model", records)
    assert printed(capsys) == {"cold_lock_us": "21.25", "lor_periods": "5.5", "relock_us": "4.5"}
    assert not cocotb_run.report("model", [r for r in records if r["case"] != "loss"])


def write_results(folder, tests, records):
    cases = "".join(f'<testcase name="{t}" classname="x"/>' for t in tests)
    (folder / "results.xml").write_text(f'<testsuites><testsuite name="s">{cases}</testsuite></testsuites>')
    (folder / "cases.jsonl").write_text("".join(json.dumps(r) + "\n" for r in records))


def test_collect(tmp_path):
    write_results(tmp_path, ["a", "b"], [record("a"), record("b", ["f"])])
    assert [r["case"] for r in cocotb_run.collect(tmp_path)] == ["a", "b"]


def test_collect_crashes(tmp_path):
    write_results(tmp_path, ["a", "b"], [record("a")])
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.collect(tmp_path)
    write_results(tmp_path, ["a"], [dict(record("a"), crash="Traceback")])
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.collect(tmp_path)
    write_results(tmp_path, ["a"], [{"case": "a"}])
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.collect(tmp_path)
    (tmp_path / "results.xml").write_text("<testsuites><testsuite")
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.collect(tmp_path)
    os.remove(tmp_path / "results.xml")
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.collect(tmp_path)
