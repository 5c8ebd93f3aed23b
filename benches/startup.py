"""Start-up of bias_gen and both DACs with their filters, from en through the band search.

cal and the band code follow the logic (pundex_seq, pundex_band): cal high from en until the search has
ended, and the band stepping six reference cycles after each 64-cycle count, for 800 MHz at the corner.
The reference edge that first samples bias_ok comes at once, the earliest search the logic can make.
"""

import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import params as parameter_sets  # noqa: E402
from spice import SimulationError, kit_cells, read_wrdata  # noqa: E402
import loop_deck  # noqa: E402



class BenchError(Exception):
    pass


def rtl_default(module, name):
    """A parameter's default in one of the logic's modules."""
    path = os.path.join(ROOT, "rtl", f"{module}.sv")
    try:
        with open(path) as handle:
            found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", handle.read())
    except OSError as err:
        raise BenchError(f"logic: {err}") from None
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} defaults for {name}")
    return int(found[0])


# the logic's search (pundex_logic sets none of these parameters)
T_REF = 20e-9
N_DIV = 16
BIAS_CYCLES = rtl_default("pundex_seq", "BiasCycles")
EN_EDGES = 5 + BIAS_CYCLES      # en to the search: reset release 2, en's synchroniser 2, Off and Gate 2, bias wait
BIAS_EDGES = 1 + BIAS_CYCLES    # bias_ok to the search: its synchroniser 2, bias wait
SETTLE_CYCLES = rtl_default("pundex_band", "SettleCycles")
WINDOW_CYCLES = rtl_default("pundex_band", "WindowCycles")
READ_CYCLES = rtl_default("pundex_band", "ReadCycles")
SEARCH_OFFSET = rtl_default("pundex_band", "SearchOffset")
STEPS = 6
START_BAND = 32
UNITS_ON = 64           # the modulator in reset holds the integral word at mid-code

# the ring's vring at 800 MHz (model bench's ring table on the drawn core, design notes)
VRING = {"tt_027C_1v80": 1.07, "ss_105C_1v71": 1.105, "ff_n40C_1v89": 1.098}
RAMP = 10e-6
# en rising on a settled supply: the supply comes up with en low first, since bias_gen's operating point
# with en low is no solution (design notes, Start-up)
SUPPLY_UP = 1e-6
EN_AT = 3e-6
EDGE = 100e-12
AFTER_CAL = 0.5e-6      # run on after cal falls, for the filters' step
TMAX = "10n"
# at ngspice's default reltol of 1e-3 the settled currents read up to 0.11 band step off in the transient;
# at 1e-5 they agree within 0.001 band step of a run at 1e-6 (design notes, Start-up)
OPTIONS = "klu reltol=1e-5 abstol=1e-14 vntol=1e-9"
CASES = ("ramp", "en")
PROBES = ("i(vmband)", "i(vmint)", "v(bias_ok)", "v(vdd)", "v(cal)", "v(xband.gate_f)", "v(xint.gate_f)",
          "v(pb)", "v(xband.pcas_f)")
BUFFER = "sky130_fd_sc_hd__buf_2"
LOADED = ("pb", "pcas", "nb", "b0", "b1", "b2", "b3", "b4", "b5")


def log(*args):
    print(*args, file=sys.stderr, flush=True)


# the search's timing and codes

def first_edge(t, phase):
    """The first reference edge at or after t, edges falling at phase + k T_REF."""
    return phase + math.ceil((t - phase) / T_REF - 1e-6) * T_REF


def schedule(t_en, t_ok, phase):
    """Times of the search: its start, the six counts' ends, the band changes and cal's fall."""
    if not t_ok > t_en:
        raise BenchError(f"bias_ok at {t_ok:.4e} s does not follow en at {t_en:.4e} s")
    start = max(first_edge(t_en, phase) + EN_EDGES * T_REF, first_edge(t_ok, phase) + BIAS_EDGES * T_REF)
    step = SETTLE_CYCLES + WINDOW_CYCLES + READ_CYCLES
    ends = [start + (1 + SETTLE_CYCLES + WINDOW_CYCLES + j * step) * T_REF for j in range(STEPS)]
    changes = [end + READ_CYCLES * T_REF for end in ends]
    return {"start": start, "count_ends": ends, "changes": changes, "cal_fall": changes[-1] + T_REF}


def window_count(frequency):
    """ck_sd (fdco / 4) edges in one window."""
    return math.floor(frequency * WINDOW_CYCLES * T_REF / 4 + 1e-9)


def search_path(frequency_of, n_div=N_DIV):
    """pundex_band's trial codes, one a count, and the band it ends on."""
    target = 16 * n_div
    band, trial, trials = START_BAND, START_BAND, []
    for _ in range(STEPS):
        trials.append(band)
        frequency = frequency_of(band)
        if not math.isfinite(frequency):
            raise BenchError(f"band {band}: no frequency")
        decided = band if window_count(frequency) <= target + SEARCH_OFFSET else band & ~trial
        trial >>= 1
        band = decided | trial
    if decided in (0, 63):
        raise BenchError(f"the search ends on band {decided}, whose judging count this bench does not build")
    return trials, decided


def decisions(currents, ring_i, ring_f, n_div=N_DIV):
    """pundex_band's keep (True) or drop for each window's mean current, through the ring table."""
    keeps = []
    for current in currents:
        frequency = float(np.interp(current, ring_i, ring_f, left=math.nan, right=math.nan))
        if not math.isfinite(frequency):
            raise BenchError(f"{current * 1e6:.1f} uA lies outside the ring table")
        keeps.append(window_count(frequency) <= 16 * n_div + SEARCH_OFFSET)
    return keeps


def band_frequency(zero, bits, integral, ring_i, ring_f):
    """DCO frequency by band code: the band DAC composed from its bits, plus the integral DAC, through the ring table."""
    def frequency_of(band):
        current = zero + sum(bits[k] for k in range(6) if band >> k & 1) + integral
        return float(np.interp(current, ring_i, ring_f, left=math.nan, right=math.nan))
    return frequency_of


# waveform reading

def crossing(time, wave, level, after=0.0):
    """First rising crossing of level after a time, interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise BenchError("crossing: empty or mismatched waveform")
    level = np.broadcast_to(np.asarray(level, dtype=float), wave.shape)
    above = wave >= level
    hits = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if hits.size == 0:
        raise BenchError("crossing: the wave never rises through its level")
    k = hits[0]
    d0, d1 = wave[k] - level[k], wave[k + 1] - level[k + 1]
    return float(time[k] + (0 - d0) / (d1 - d0) * (time[k + 1] - time[k]))


def sample(time, wave, at):
    """wave at each time in at, interpolated; a time outside the run fails."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if time.size < 2 or time.size != wave.size:
        raise BenchError("sample: empty or mismatched waveform")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise BenchError(f"sample: {at.min():.4e} to {at.max():.4e} s lies outside the run")
    return np.interp(at, time, wave)


def window_mean(time, wave, start, stop):
    """Mean of wave from start to stop (trapezoids, ends interpolated)."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not stop > start:
        raise BenchError("window mean: an empty window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate((sample(time, wave, [start]), wave[inside], sample(time, wave, [stop])))
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (stop - start))


def errors(measured, settled, step):
    """Current errors against the settled values, in units of step."""
    if not step > 0:
        raise BenchError(f"the error's unit {step} is not positive")
    measured, settled = np.asarray(measured, dtype=float), np.asarray(settled, dtype=float)
    if measured.shape != settled.shape:
        raise BenchError("errors: measured and settled values differ in number")
    return (measured - settled) / step


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("worst: no values, or values that are not finite")
    return float(values[np.argmax(np.abs(values))])


# deck pieces

def pwl(points):
    if len(points) == 1:
        points = points + [(1.0, points[0][1])]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def level_changes(initial, changes):
    """A logic level's pwl points: initial (bool) and (time, bool) changes, 100 ps edges."""
    points, state = [(0.0, "{vdd}" if initial else "0")], initial
    for at, high in changes:
        if high != state:
            points += [(at, "{vdd}" if state else "0"), (at + EDGE, "{vdd}" if high else "0")]
            state = high
    return points


def driver(node, points):
    """A logic line through a kit buffer on the supply, as the logic drives it."""
    return (f"v{node}_src {node}_src 0 {pwl(points)}\n"
            f"x{node}_buf {node}_src 0 0 vdd vdd {node} {BUFFER}\n")


def blocks(vring_source):
    """bias_gen, both DACs and prop_pulse (pb's and nb's load), each DAC into its own meter at vring."""
    tie_on = " ".join("t_on" for _ in range(UNITS_ON))
    tie_off = " ".join("t_off" for _ in range(127 - UNITS_ON))
    return (f"xbias en pb pcas nb bias_ok vdd 0 bias_gen\n"
            f"xband b0 b1 b2 b3 b4 b5 cal pb pcas vr_band vdd 0 dac_band\n"
            f"* dac_int's supply has its own name: a node named like a parameter is replaced on long instance lines\n"
            f"vdd_int vdd vdd_int 0\n"
            f"xint {tie_on} {tie_off} t_off cal pb pcas vr_int vdd_int 0 dac_int\n"
            f"xprop 0 0 0 0 0 pb nb vr_prop vdd 0 prop_pulse\n"
            f"vmband vr_band 0 {vring_source}\n"
            f"vmint vr_int 0 {vring_source}\n"
            f"vmprop vr_prop 0 {vring_source}\n"
            f"vtoff t_off 0 0\n"
            f"* the logic's input and its wire\n"
            f"cbias_ok bias_ok 0 2f\n"
            f"{loop_deck.wire_loads(LOADED)}")


def merge_netlist(env):
    """The corner's netlist with dac_int's units merged, once for every deck of the run."""
    with open(env["netlist"]) as handle:
        netlist = handle.read()
    # no unit switches here: the UNITS_ON units below the window go on t0 as one instance and the
    # rest on t<UNITS_ON>, as the loop bench merges the units outside its window
    env["merged"] = loop_deck.merged_units(env["netlist"], env["work"], "netlist_merged.spice",
                                           (UNITS_ON, UNITS_ON))
    env["cells"] = kit_cells(netlist, [BUFFER])


def header(env, title):
    return (f"{title}\n.include {env['header']}\n.include {env['merged']}\n"
            f".include {os.path.join(ROOT, 'analog', 'prop_pulse.spice')}\n"
            f"{env['cells']}\n.options {OPTIONS}\n")


def settled_deck(env, codes):
    """Operating points with cal high at the full supply: (name, band, units on) each."""
    vring = env["vring"]
    body = ("vsup vdd 0 {vdd}\nven en 0 {vdd}\nvcal cal 0 {vdd}\nvton t_on 0 {vdd}\n"
            + "".join(f"vb{k} b{k} 0 0\n" for k in range(6)) + blocks(f"{vring:.4f}"))
    control = ".control\n"
    for name, band, units in codes:
        if units not in (0, UNITS_ON):
            raise BenchError(f"settled deck: {units} units; the merged netlist has 0 or {UNITS_ON}")
        for k in range(6):
            control += f"alter vb{k} dc = {env['vdd'] if band >> k & 1 else 0}\n"
        control += f"alter vton dc = {env['vdd'] if units else 0}\n"
        control += "op\nlet ib = i(vmband)\nlet ii = i(vmint)\n"
        control += f"echo settled {name} $&ib $&ii\n"
    control += "quit\n.endc\n"
    return header(env, "startup settled currents") + body + control + ".end\n"


def read_settled(text, names):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "settled":
            try:
                values[words[1]] = (float(words[2]), float(words[3]))
            except ValueError:
                raise BenchError(f"settled deck: unreadable line {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"settled deck: no currents for {missing}")
    return values


def start_deck(env, case, times=None, path=None):
    """The start-up transient of one case; without times it stops as bias_ok rises."""
    vdd, vring = env["vdd"], env["vring"]
    if case == "ramp":
        body = f"vsup vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})\n" + driver("en", [(0.0, "{vdd}")])
        vring_source = pwl([(0.0, 0), (RAMP, f"{vring:.4f}")])
        t_en = 0.0
    elif case == "en":
        body = (f"vsup vdd 0 pwl(0 0 {SUPPLY_UP:.4e} {{vdd}})\n"
                + driver("en", level_changes(False, [(EN_AT, True)])))
        vring_source = pwl([(0.0, 0), (SUPPLY_UP, f"{vring:.4f}")])
        t_en = EN_AT
    else:
        raise BenchError(f"no case {case}")
    body += "vton t_on vdd 0\n"
    band_changes, cal_changes = [], [(t_en, True)]
    if times is not None:
        codes = path[0][1:] + [path[1]]
        band_changes = list(zip(times["changes"], codes))
        cal_changes.append((times["cal_fall"], False))
        stop = times["cal_fall"] + AFTER_CAL + 20e-9
    else:
        stop = (RAMP if case == "ramp" else EN_AT) + 20e-6
    body += driver("cal", level_changes(case == "ramp", cal_changes))
    for k in range(6):
        body += driver(f"b{k}", level_changes(bool(START_BAND >> k & 1),
                                              [(at, bool(code >> k & 1)) for at, code in band_changes]))
    body += blocks(vring_source)
    control = ".control\nset wr_vecnames\nset wr_singlescale\n"
    if times is None:
        control += f"stop when v(bias_ok) > {0.5 * vdd:.4f}\n"
    control += f"tran 1n {stop:.6e} 0 {TMAX}\nwrdata {case}.dat {' '.join(PROBES)}\nquit\n.endc\n"
    return header(env, f"startup {case}") + body + control + ".end\n", t_en


def bias_ok_time(data):
    return crossing(data["time"], data["v(bias_ok)"], 0.5 * data["v(vdd)"], after=0.0)


# the bench

def environment():
    try:
        env = {
            "work": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as err:
        raise SystemExit(f"{err} is not set; run through signoff") from None
    if env["corner"] not in VRING:
        raise BenchError(f"no 800 MHz vring for corner {env['corner']}")
    env["vring"] = VRING[env["corner"]]
    return env


def ring_table(corner):
    path = os.path.join(ROOT, "tests", "cases", f"params_{corner}.toml")
    try:
        table = parameter_sets.load(path)
    except parameter_sets.ParamsError as err:
        raise BenchError(f"ring table: {err}") from None
    return np.asarray(table.ring_i_a), np.asarray(table.ring_f_hz)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(env):
    runner = loop_deck.Runner(env["work"])
    merge_netlist(env)
    composition = [("zero", 0, UNITS_ON)] + [(f"bit{k}", 1 << k, UNITS_ON) for k in range(6)] + [("units0", 0, 0)]
    jobs = {"compose": runner.start("compose", settled_deck(env, composition))}
    starts = {}
    for case in CASES:
        text, t_en = start_deck(env, case)
        starts[case] = t_en
        jobs[f"find_{case}"] = runner.start(f"find_{case}", text, [f"{case}.dat"])

    runner.finish(jobs["compose"])
    names = [name for name, _, _ in composition]
    settled = read_settled(jobs["compose"].log.read_text(errors="replace"), names)
    band = {name: value[0] for name, value in settled.items()}
    integral = {name: value[1] for name, value in settled.items()}
    if not all(value > 0 for value in band.values()) or not integral["zero"] > integral["units0"]:
        raise BenchError(f"settled deck: currents of the wrong sign or order {settled}")
    bits = [band[f"bit{k}"] - band["zero"] for k in range(6)]
    lsb = sum(bits) / 63
    unit = (integral["zero"] - integral["units0"]) / UNITS_ON
    ring_i, ring_f = ring_table(env["corner"])
    trials, final = search_path(band_frequency(band["zero"], bits, integral["zero"], ring_i, ring_f))
    log(f"{env['corner']}: band step {lsb * 1e6:.3f} uA, integral unit {unit * 1e6:.4f} uA, "
        f"trials {trials}, final band {final}, vring {env['vring']} V")
    path_codes = sorted(set(trials + [final]))
    jobs["path"] = runner.start("path", settled_deck(env, [(f"band{code}", code, UNITS_ON) for code in path_codes]))

    found = {}
    for case in CASES:
        (data_path,) = runner.finish(jobs[f"find_{case}"], stops=1)
        data = read_wrdata(data_path, list(PROBES))
        found[case] = bias_ok_time(data)
        log(f"{case}: bias_ok at {found[case] * 1e6:.4f} us")
    for case in CASES:
        times = schedule(starts[case], found[case], phase=found[case])
        text, _ = start_deck(env, case, times, (trials, final))
        jobs[case] = (runner.start(case, text, [f"{case}.dat"]), times)

    runner.finish(jobs["path"])
    settled_path = read_settled(jobs["path"].log.read_text(errors="replace"), [f"band{c}" for c in path_codes])
    results = {}
    for case in CASES:
        job, times = jobs[case]
        (data_path,) = runner.finish(job)
        data = read_wrdata(data_path, list(PROBES))
        results[case] = measure(data, times, trials, final, settled_path, lsb, unit, found[case], ring_i, ring_f)
    report(env, results, starts, lsb, unit, final)
    for name, seconds in runner.cpu.items():
        log(f"cpu {name}: {seconds:.1f} s")


def measure(data, times, trials, final, settled_path, lsb, unit, t_found, ring_i, ring_f):
    time = data["time"]
    t_ok = bias_ok_time(data)
    if abs(t_ok - t_found) > 2e-9:
        raise BenchError(f"bias_ok at {t_ok:.6e} s in the whole run against {t_found:.6e} s in the first")
    supply = data["v(vdd)"]
    t_up = crossing(time, supply, 0.9 * supply[-1]) if supply[0] < 0.9 * supply[-1] else math.nan
    ends = times["count_ends"]
    band_now = sample(time, data["i(vmband)"], ends)
    int_now = sample(time, data["i(vmint)"], ends)
    band_settled = [settled_path[f"band{code}"][0] for code in trials]
    int_settled = [settled_path[f"band{code}"][1] for code in trials]
    band_err = errors(band_now, band_settled, lsb)
    int_err = errors(int_now, int_settled, lsb)
    window = WINDOW_CYCLES * T_REF
    total = data["i(vmband)"] + data["i(vmint)"]
    means = [window_mean(time, total, end - window, end) for end in ends]
    window_err = errors(means, np.add(band_settled, int_settled), lsb)
    keeps = decisions(means, ring_i, ring_f)
    wrong = sum(k != s for k, s in zip(keeps, decisions(np.add(band_settled, int_settled), ring_i, ring_f)))
    before, after = times["cal_fall"] - 2e-9, times["cal_fall"] + AFTER_CAL
    band_cal = sample(time, data["i(vmband)"], [before, after])
    int_cal = sample(time, data["i(vmint)"], [before, after])
    final_band, final_int = settled_path[f"band{final}"]
    return {
        "t_ok": t_ok, "t_up": t_up, "band_err": band_err, "int_err": int_err, "sum_err": band_err + int_err,
        "window_err": window_err, "wrong": wrong,
        "band_cal_step": (band_cal[1] - band_cal[0]) / unit, "int_cal_step": (int_cal[1] - int_cal[0]) / unit,
        "band_after": (band_cal[1] - final_band) / unit, "int_after": (int_cal[1] - final_int) / unit,
        "cal_fall": times["cal_fall"],
    }


def report(env, results, starts, lsb, unit, final):
    figure("band_step_ua", lsb * 1e6)
    figure("unit_ua", unit * 1e6)
    figure("final_band", final)
    figure("vring_v", env["vring"])
    for case in CASES:
        r = results[case]
        for name in ("band", "int", "sum"):
            for j, value in enumerate(r[f"{name}_err"], start=1):
                figure(f"{name}_err_{case}_{j}", value)
        figure(f"window_err_{case}", worst(r["window_err"]))
        figure(f"wrong_decisions_{case}", r["wrong"])
        figure(f"bias_ok_from_en_{case}_us", (r["t_ok"] - starts[case]) * 1e6)
        figure(f"cal_fall_{case}_us", r["cal_fall"] * 1e6)
        figure(f"band_cal_step_{case}_units", r["band_cal_step"])
        figure(f"int_cal_step_{case}_units", r["int_cal_step"])
        figure(f"after_cal_err_{case}_units", r["band_after"] + r["int_after"])
        log(f"{case}: errors at the six counts in band steps: band {np.round(r['band_err'], 4)}, "
            f"int {np.round(r['int_err'], 4)}")
    figure("bias_ok_from_supply_ramp_us", (results["ramp"]["t_ok"] - results["ramp"]["t_up"]) * 1e6)
    figure("dac_settle_steps", abs(worst([results[c][f"{n}_err"] for c in CASES for n in ("band", "int", "sum")])))
    figure("bias_ok_us", max((results["en"]["t_ok"] - starts["en"]) * 1e6,
                             (results["ramp"]["t_ok"] - results["ramp"]["t_up"]) * 1e6))
    figure("cal_step_units", abs(worst([results[c]["band_cal_step"] + results[c]["int_cal_step"] for c in CASES])))


def main():
    env = environment()
    try:
        run(env)
    except (BenchError, loop_deck.BenchError, SimulationError) as err:
        log(f"startup: {err}")
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(env["work"], "cpu_seconds.txt"), "w") as handle:
            handle.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
