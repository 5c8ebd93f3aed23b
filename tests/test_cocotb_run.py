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


def start_records():
    """A stop in align and a reference absent at en (test_start_loss), each with its own figure."""
    return [record("lor_in_align_tt_n8_high", lor_periods=2.5, lor_start_periods=2.5),
            record("lor_absent_at_en_ss_n16_low", lor_periods=6.0, lor_absent_periods=6.0)]


def printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines())


@pytest.mark.parametrize("order", [1, -1])
def test_logic_figures_take_the_worst(capsys, order):
    records = ([record("a", lor_periods=5.5, cal_fail_flagged=1, lor_lock_periods=5.5, relock_us=6.5),
               record("b", ["late"], lor_periods=11.25, lor_lock_periods=4.5, relock_us=4.0),
               record("c", ["x", "y"], cal_fail_flagged=1),
               record("cold_start_tt_n8", lock_us=18.5), record("cold_start_ff_n8", lock_us=22.25),
               record("long_lock", lock_us=30.0)] + start_records())[::order]
    assert cocotb_run.report("logic", records)
    figures = printed(capsys)
    assert figures == {"failures": "3", "cases": "8", "calfail_flagged": "1", "lor_start_periods": "2.5",
                       "lor_absent_periods": "6", "lor_periods": "11.25", "lor_lock_periods": "5.5",
                       "relock_us": "6.5", "cold_lock_us": "22.25"}


def test_a_case_without_a_relock_leaves_relock_out(capsys):
    records = [record("a", lor_periods=5.0, cal_fail_flagged=1, relock_us=6.0),
               record("b", ["no relock"], lor_periods=4.0, relock_us_unmeasured=1)] + start_records()
    assert cocotb_run.report("logic", records)
    assert "relock_us" not in printed(capsys)


def test_one_missed_cal_fail_clears_the_flag(capsys):
    records = [record("a", cal_fail_flagged=1, lor_periods=4.0), record("b", ["none"], cal_fail_flagged=0)]
    assert cocotb_run.report("logic", records + start_records())
    assert printed(capsys)["calfail_flagged"] == "0"


def test_unmeasured_figures_are_not_printed(capsys):
    records = [record("a", lor_periods=5.0, cal_fail_flagged=1), record("b", ["no lor"], lor_periods_unmeasured=1)]
    assert not cocotb_run.report("logic", records)
    assert "lor_periods" not in printed(capsys)
    assert not cocotb_run.report("logic", [record("a", lor_periods=5.0)])


def test_a_start_case_without_lor_fails_the_suite(capsys):
    records = [record("a", lor_periods=5.0, cal_fail_flagged=1)] + start_records()
    records.append(record("lor_in_bias_wait_ff_n16_low", ["no lor"], lor_periods_unmeasured=1,
                          lor_start_periods_unmeasured=1))
    assert not cocotb_run.report("logic", records)
    figures = printed(capsys)
    assert "lor_start_periods" not in figures and "lor_periods" not in figures
    assert figures["lor_absent_periods"] == "6"
    assert not cocotb_run.report("logic", [record("a", lor_periods=5.0, cal_fail_flagged=1)] + start_records()[:1])


def phase_records():
    """A start phase's cold starts, four points of the search sweep and a relock case, four seeds each, with unequal figures."""
    return ([record(f"phase_cold_start_n8_p04_seed{320 + 100 * k}", lock_us=v)
             for k, v in enumerate([10.0, 12.5, 11.0, 9.0])]
            + [record(f"search_sweep_n16_q{j:02d}_b{m}_seed{1412 + 16 * m + j}", lock_us=v, residual_units=u)
               for (j, m), v, u in zip([(0, 0), (8, 0), (0, 2), (8, 2)], [14.0, 13.0, 15.5, 13.5],
                                       [2.5, -1.0, 9.0, 8.5])]
            + [record(f"phase_relock_n16_seed{516 + 100 * k}", lor_periods=2.0, relock_us=max(a, b),
                      relock_us_p00=a, relock_us_p04=b)
               for k, (a, b) in enumerate([(3.0, 1.5), (2.0, 4.5), (1.0, 2.0), (3.5, 0.5)])])


def model_records():
    """Two cold starts and a loss, four seeds each, with unequal figures, and the phase cases."""
    return ([record(f"cold_n8_seed{8 + 100 * k}", lock_us=v) for k, v in enumerate([18.5, 26.0, 19.0, 18.25])]
            + [record(f"cold_n16_seed{16 + 100 * k}", lock_us=v) for k, v in enumerate([30.0, 29.0, 31.0, 29.5])]
            + [record(f"loss_seed{80 + k}", lor_periods=p, relock_us=u)
               for k, (p, u) in enumerate([(5.5, 4.5), (3.0, 9.0), (4.25, 4.0), (3.5, 5.0)])]
            + phase_records())


@pytest.mark.parametrize("order", [1, -1])
def test_model_figures_worst_and_spread_over_the_seeds(capsys, order):
    records = model_records()[::order]
    assert cocotb_run.report("model", records)
    # worst over every case and seed; spread the widest over one case's seeds (n8: 26 - 18.25); the
    # phase cases' own worst and spread beside them (12.5 - 9; relock 4.5 - 2.0 over the seeds' worst)
    assert printed(capsys) == {"seeds": "4", "cold_lock_us": "31", "cold_lock_spread_us": "7.75",
                               "lor_periods": "5.5", "lor_periods_spread": "2.5",
                               "relock_us": "9", "relock_spread_us": "5",
                               "cold_lock_phases_us": "12.5", "cold_lock_phases_spread_us": "3.5",
                               "cold_lock_search_us": "15.5",
                               "relock_phases_us": "4.5", "relock_phases_spread_us": "2.5"}


@pytest.mark.parametrize("order", [1, -1])
def test_phase_figures_take_the_worst_phase(capsys, order):
    # the phase cases alone lead the suite's figures when they are the worst
    late = [record(f"phase_cold_start_n16_p15_seed{k}", lock_us=v) for k, v in enumerate([24.0, 40.0, 22.0, 23.0])]
    records = (model_records() + late)[::order]
    assert cocotb_run.report("model", records)
    figures = printed(capsys)
    assert figures["cold_lock_us"] == "40" and figures["cold_lock_phases_us"] == "40"
    assert figures["cold_lock_phases_spread_us"] == "18"


def test_model_figures_need_the_phase_cases(capsys):
    for prefix in ("phase_cold_start", "search_sweep", "phase_relock"):
        records = [r for r in model_records() if not r["case"].startswith(prefix)]
        assert not cocotb_run.report("model", records)
    records = model_records()
    records[4 * 4] = record("search_sweep_n16_q00_b0_seed1412", ["no lock"], lock_us_unmeasured=1)
    capsys.readouterr()
    assert not cocotb_run.report("model", records)
    assert "cold_lock_search_us" not in printed(capsys)
    records = model_records()
    records[-1] = record("phase_relock_n16_seed816", ["no relock"], relock_us_unmeasured=1)
    capsys.readouterr()
    assert not cocotb_run.report("model", records)
    assert "relock_phases_us" not in printed(capsys)


def test_phase_table():
    lines = cocotb_run.phase_table(cocotb_run.seeded_cases(phase_records()))
    assert lines[0].startswith("cold start N = 8, fb at 4 / 16: worst 12.50 us over 4 of 4 seeds")
    assert lines[1] == "relock N = 16, return 0 / 16: worst 3.50 us over 4 of 4 seeds"
    assert lines[2] == "relock N = 16, return 4 / 16: worst 4.50 us over 4 of 4 seeds"
    sweep = cocotb_run.sweep_table(cocotb_run.seeded_cases(phase_records()))
    assert sweep == ["search sweep N = 16, bands 0 / 8 of a step lower: worst 14.00 us, 0 of 2 count phases"
                     " unlocked, residual -1.0 to +2.5 units (0: 14.00 +2.5, 8: 13.00 -1.0)",
                     "search sweep N = 16, bands 2 / 8 of a step lower: worst 15.50 us, 0 of 2 count phases"
                     " unlocked, residual +8.5 to +9.0 units (0: 15.50 +9.0, 8: 13.50 +8.5)"]


def test_supply_ramp_figure(capsys):
    ramps = [record("supply_ramp_falling_n8_10", supply_skew_ps=41.0, lock_drops=0),
             record("supply_ramp_rising_n16_26", ["lock fell"], supply_skew_ps=157.5, lock_drops=2)]
    for order in (1, -1):
        assert cocotb_run.report("supply", ramps[::order])
        assert printed(capsys) == {"failures": "1", "supply_skew_ps": "157.5", "lock_drops": "2"}
    ramps[0] = record("supply_ramp_falling_n8_10", ["no lock"], supply_skew_ps_unmeasured=1)
    assert not cocotb_run.report("supply", ramps)
    assert "supply_skew_ps" not in printed(capsys)


def test_model_figures_need_every_case():
    # without the reference-loss cases (the plain one and the phase relocks) lor is not measured
    records = [r for r in model_records() if not r["case"].startswith(("loss", "phase_relock"))]
    assert not cocotb_run.report("model", records)


def test_model_figures_need_four_seeds(capsys):
    records = [r for r in model_records() if r["case"] != "cold_n16_seed316"]
    assert not cocotb_run.report("model", records)
    assert printed(capsys)["seeds"] == "3"


def test_model_figures_fail_on_an_unmeasured_seed(capsys):
    records = model_records()
    records[1] = record("cold_n8_seed108", ["no lock"], lock_us_unmeasured=1)
    assert not cocotb_run.report("model", records)
    assert "cold_lock_us" not in printed(capsys)


def test_model_case_without_a_seed_fails():
    records = model_records() + [record("cold_n12", lock_us=19.0)]
    with pytest.raises(cocotb_run.RunError):
        cocotb_run.report("model", records)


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
