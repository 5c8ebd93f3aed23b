#!/usr/bin/env python3
import argparse
import copy
import glob
import json
import os
import re
import resource
import sys
import threading
import xml.etree.ElementTree as ElementTree

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, ROOT)

from cocotb_tools.runner import get_runner  # noqa: E402

from model import params as model_params  # noqa: E402

TOP = "pundex_logic_bench"
SUITES = {
    "logic": [["test_lock", "test_start_loss"], ["test_reference_loss"]],
    "model": [["test_model_suite"], ["test_phases"]],
    "phases": [["test_phases"]],
    "supply": [["test_supply_ramp"]],
}
# RTL parameters a suite builds with: the supply ramps run with pundex_logic's slew gear on
BUILD_PARAMETERS = {"supply": {"SlewKi": 3}}
# the set of start and return phases each suite runs (tests/cocotb/test_phases.py)
PHASE_SETS = {"model": "ci", "phases": "full"}
# figures of the phase cases alone: (printed name, case figure, case name prefix)
PHASE_FIGURES = [("cold_lock_phases_us", "lock_us", "phase_cold_start_"),
                 ("relock_phases_us", "relock_us", "phase_relock_")]
PHASE_CASE = re.compile(r"^phase_(cold_start|relock)_n(\d+)(?:_p(\d+))?$")
# the search sweep (tests/cocotb/test_phases.py): one run a point, so its figure has no spread over seeds
SWEEP_FIGURE = ("cold_lock_search_us", "lock_us", "search_sweep_")
SWEEP_CASE = re.compile(r"^search_sweep_n(\d+)_q(\d+)_b(\d+)$")
# the model suite reads every figure over at least this many noise seeds of each case
MODEL_SEEDS = 4
SEEDED = re.compile(r"^(\w+)_seed(\d+)$")
LOGIC_PARAMS = ["tests/cases/params_tt_027C_1v80.toml", "tests/cases/params_ss_105C_1v71.toml",
                "tests/cases/params_ff_n40C_1v89.toml"]


class RunError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def build(build_dir, parameters=None):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "pundex_*.sv")))
    sources.append(os.path.join(HERE, "pundex_logic_bench.sv"))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], parameters=parameters or {},
                     log_file=os.path.join(build_dir, "build.log"))
    except (SystemExit, Exception) as err:
        raise RunError(f"the RTL did not build ({err}); see {build_dir}/build.log") from None
    return runner


def run_group(runner, build_dir, modules, test_dir, env, outcome):
    try:
        runner.test(test_module=modules, hdl_toplevel=TOP, build_dir=build_dir, test_dir=test_dir,
                    extra_env=env, timescale=("1ps", "1ps"), seed=1,
                    log_file=os.path.join(test_dir, "sim.log"))
    except SystemExit as err:
        outcome["exit"] = err.code
    except Exception as err:
        outcome["exit"] = repr(err)


def collect(test_dir):
    """The cases' own records; a test that left none, or a garbled one, crashed."""
    records = []
    path = os.path.join(test_dir, "cases.jsonl")
    try:
        if os.path.exists(path):
            with open(path) as handle:
                records = [json.loads(line) for line in handle]
        tests = [case.get("name") for case in
                 ElementTree.parse(os.path.join(test_dir, "results.xml")).getroot().iter("testcase")]
    except (OSError, ValueError, ElementTree.ParseError) as err:
        raise RunError(f"{test_dir}: no readable results ({err})") from None
    for r in records:
        if not isinstance(r, dict) or not {"case", "checks", "failures", "figures"} <= set(r):
            raise RunError(f"{test_dir}: a garbled case record {r!r}")
        if "crash" in r:
            raise RunError(f"case {r['case']} crashed:\n{r['crash']}")
    if len(records) != len(tests):
        raise RunError(f"{test_dir}: {len(tests)} tests ran but {len(records)} cases recorded "
                       f"({sorted(r['case'] for r in records)}); see {test_dir}/sim.log")
    return records


def run_suite(suite, params, build_dir, jobs, cases):
    os.makedirs(build_dir, exist_ok=True)
    for path in params:
        model_params.load(path)
    runner = build(os.path.join(build_dir, "sim_build"), BUILD_PARAMETERS.get(suite))

    groups = SUITES[suite]
    if jobs < 2:
        groups = [[m for group in groups for m in group]]
    threads, outcomes, dirs = [], [], []
    for k, modules in enumerate(groups):
        test_dir = os.path.join(build_dir, f"run{k}")
        os.makedirs(test_dir, exist_ok=True)
        for stale in ("cases.jsonl", "results.xml"):
            if os.path.exists(os.path.join(test_dir, stale)):
                os.remove(os.path.join(test_dir, stale))
        env = {"PUNDEX_PARAMS": os.pathsep.join(os.path.abspath(p) for p in params),
               "PUNDEX_RESULTS": os.path.join(test_dir, "cases.jsonl"),
               "PYTHONPATH": os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")])}
        if suite in PHASE_SETS:
            env["PUNDEX_PHASES"] = PHASE_SETS[suite]
        if cases:
            env["COCOTB_TEST_FILTER"] = cases
        if os.environ.get("PUNDEX_TRACE"):
            env["PUNDEX_TRACE"] = os.environ["PUNDEX_TRACE"]
        outcome = {}
        thread = threading.Thread(target=run_group,
                                  args=(copy.copy(runner), os.path.join(build_dir, "sim_build"), modules, test_dir, env, outcome))
        threads.append(thread)
        outcomes.append(outcome)
        dirs.append(test_dir)
    for start in range(0, len(threads), jobs):
        batch = threads[start:start + jobs]
        for thread in batch:
            thread.start()
        for thread in batch:
            thread.join()

    records = []
    for test_dir, outcome in zip(dirs, outcomes):
        if "exit" in outcome:
            log(f"{test_dir}: the simulator ended with {outcome['exit']}")
        records += collect(test_dir)
    if not records:
        raise RunError("no case ran")
    return records


def worst(records, name):
    values = [r["figures"][name] for r in records if name in r["figures"]]
    return max(values) if values else None


def seeded_cases(records):
    """The model suite's records by case, each case run over its seeds (names CASE_seedK)."""
    cases = {}
    for r in records:
        found = SEEDED.match(r["case"])
        if not found:
            raise RunError(f"model suite case {r['case']!r} names no seed")
        cases.setdefault(found.group(1), []).append(r)
    return cases


def spread(cases, name):
    """The largest spread (worst less best) over one case's seeds, among the cases that measured name."""
    spreads = [max(v) - min(v) for v in
               ([r["figures"][name] for r in runs if name in r["figures"]] for runs in cases.values()) if v]
    return max(spreads) if spreads else None


def phase_table(cases):
    """Lines of the phase cases' worst figures over their seeds, by ratio and phase (sixteenths)."""
    lines = []
    for case in sorted(cases):
        found = PHASE_CASE.match(case)
        if not found:
            continue
        runs = cases[case]
        if found.group(1) == "cold_start":
            values = [r["figures"].get("lock_us") for r in runs]
            late = [v for v in values if v is not None]
            lines.append(f"cold start N = {found.group(2)}, fb at {int(found.group(3))} / 16: "
                         f"worst {max(late) if late else float('nan'):.2f} us over {len(late)} of {len(runs)} seeds"
                         f" ({', '.join('none' if v is None else f'{v:.2f}' for v in values)})")
        else:
            keys = sorted({k for r in runs for k in r["figures"] if k.startswith("relock_us_p")})
            for key in keys:
                values = [r["figures"].get(key) for r in runs]
                got = [v for v in values if v is not None]
                lines.append(f"relock N = {found.group(2)}, return {int(key[-2:])} / 16: worst "
                             f"{max(got) if got else float('nan'):.2f} us over {len(got)} of {len(runs)} seeds")
    return lines


def sweep_table(cases):
    """Lines of the search sweep: for each ratio and band shift, the worst over the count's phases."""
    points = {}
    for case, runs in cases.items():
        found = SWEEP_CASE.match(case)
        if found:
            key = (int(found.group(1)), int(found.group(3)))
            points.setdefault(key, []).extend((int(found.group(2)), r["figures"].get("lock_us"),
                                               r["figures"].get("residual_units", float("nan"))) for r in runs)
    lines = []
    for (n, m), values in sorted(points.items()):
        values.sort()
        late = [v for _, v, _ in values if v is not None]
        residuals = [u for _, _, u in values]
        lines.append(f"search sweep N = {n}, bands {m} / 8 of a step lower: worst "
                     f"{max(late) if late else float('nan'):.2f} us, {len(values) - len(late)} of {len(values)}"
                     f" count phases unlocked, residual {min(residuals):+.1f} to {max(residuals):+.1f} units ("
                     + ", ".join(f"{j}: " + ("none" if v is None else f"{v:.2f}") + f" {u:+.1f}" for j, v, u in values)
                     + ")")
    return lines


def print_worst(records, printed, name):
    """Print the worst of a figure over the records as printed; False, with the reason logged, when a record could
    not measure it or none has it."""
    value = worst(records, name)
    unmeasured = [r["case"] for r in records if name + "_unmeasured" in r["figures"]]
    if value is None or unmeasured:
        log(f"{printed} could not be measured in {unmeasured or 'any case'}")
        return False
    print(f"{printed} = {value:.4g}")
    return True


def report(suite, records):
    """Print the suite's figures; False when one of them could not be measured."""
    failures = sum(len(r["failures"]) for r in records)
    for r in records:
        for message in r["failures"]:
            log(f"FAIL {r['case']}: {message}")
        log(f"{'ok  ' if not r['failures'] else 'miss'} {r['case']}: {r['checks']} checks, "
            f"{len(r['failures'])} failed {json.dumps(r['figures'])}")
    measured = True
    if suite == "supply":
        print(f"failures = {failures}")
        names = []
        ramps = [r for r in records if r["case"].startswith("supply_ramp")]
        if not ramps or not all("supply_skew_ps" in r["figures"] for r in ramps):
            log("supply_skew_ps could not be measured in every ramp case")
            measured = False
        else:
            print(f"supply_skew_ps = {worst(ramps, 'supply_skew_ps'):.4g}")
        print(f"lock_drops = {sum(int(r['figures'].get('lock_drops', 0)) for r in records)}")
    elif suite == "logic":
        print(f"failures = {failures}")
        print(f"cases = {len(records)}")
        calfail = [r["figures"]["cal_fail_flagged"] for r in records if "cal_fail_flagged" in r["figures"]]
        if not calfail:
            log("no cal_fail case ran")
            measured = False
        else:
            print(f"calfail_flagged = {int(all(calfail))}")
        names = [("lor_periods", "lor_periods")]
        # before the loop runs (test_start_loss): stopped in the bias wait or in align, and absent at en
        for printed, prefix in (("lor_start_periods", "lor_in_"), ("lor_absent_periods", "lor_absent_at_en_")):
            if not print_worst([r for r in records if r["case"].startswith(prefix)], printed, printed):
                measured = False
        # figures beside the rows: printed only when every case measured them
        for name, marker in (("lor_lock_periods", "lor_periods_unmeasured"),
                             ("relock_us", "relock_us_unmeasured")):
            value = worst(records, name)
            missed = [r["case"] for r in records if marker in r["figures"]]
            if missed:
                log(f"{name} not printed: {missed} did not measure it")
            elif value is not None:
                print(f"{name} = {value:.4g}")
        locks = [r["figures"]["lock_us"] for r in records if r["case"].startswith("cold_start")
                 and "lock_us" in r["figures"]]
        if locks:
            print(f"cold_lock_us = {max(locks):.4g}")

    else:
        # each figure is the worst over the cases and their seeds, its spread the largest over one case's seeds
        names = [("cold_lock_us", "lock_us"), ("lor_periods", "lor_periods"), ("relock_us", "relock_us")]
        cases = seeded_cases(records)
        few = {case: len(runs) for case, runs in cases.items()
               if len(runs) < MODEL_SEEDS and not case.startswith(SWEEP_FIGURE[2])}
        if few:
            log(f"cases run over fewer than {MODEL_SEEDS} seeds: {few}")
            measured = False
        print(f"seeds = {min((len(runs) for case, runs in cases.items() if not case.startswith(SWEEP_FIGURE[2])), default=0)}")
        for line in phase_table(cases) + sweep_table(cases):
            log(line)
        # the phase cases' own worst and spread, beside the suite's
        for printed, name, prefix in PHASE_FIGURES:
            own = {case: runs for case, runs in cases.items() if case.startswith(prefix)}
            if print_worst([r for group in own.values() for r in group], printed, name):
                print(f"{printed.removesuffix('_us')}_spread_us = {spread(own, name):.4g}")
            else:
                measured = False
        printed, name, prefix = SWEEP_FIGURE
        if not print_worst([r for case, group in cases.items() if case.startswith(prefix) for r in group],
                           printed, name):
            measured = False
    for printed, name in names:
        if not print_worst(records, printed, name):
            measured = False
        elif suite != "logic":
            print(f"{printed.removesuffix('_us')}_spread{'_us' if printed.endswith('_us') else ''} = "
                  f"{spread(cases, name):.4g}")
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(description="pundex_logic's cocotb cases around the plant")
    parser.add_argument("--suite", choices=sorted(SUITES), default="logic")
    parser.add_argument("--params", nargs="+", help="parameter sets (the logic suite's default: tests/cases)")
    parser.add_argument("--build", help="work folder (default $SIGNOFF_DIR/cocotb_SUITE, else build/cocotb/SUITE)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cases", help="regular expression of the case names to run")
    args = parser.parse_args(argv)

    params = args.params or [os.path.join(ROOT, p) for p in LOGIC_PARAMS]
    if args.suite in PHASE_SETS and len(params) != 1:
        log(f"the {args.suite} suite takes one parameter set")
        return 2
    default = os.path.join(os.environ["SIGNOFF_DIR"], f"cocotb_{args.suite}") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "cocotb", args.suite)
    build_dir = os.path.abspath(args.build or default)
    try:
        records = run_suite(args.suite, params, build_dir, max(1, min(args.jobs, 2)), args.cases)
        ok = report(args.suite, records)
    except (RunError, model_params.ParamsError) as err:
        log(f"run.py: {err}")
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        log(f"cocotb cpu_seconds {usage.ru_utime + usage.ru_stime:.1f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
