"""Detector decision against the divided clock (review R4), on div_prog and bbpd alone."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from spice import Runner, SimulationError, read_wrdata  # noqa: E402
from spice.kit import kit_cells  # noqa: E402
from loop_deck import BenchError as LoadError, wire_loads  # noqa: E402

# dco frequency for each ratio: the ends of the output range
RATIOS = {16: 800e6, 8: 400e6}
CK_DELAY = 1.2e-9
CK_EDGE = 40e-12
RELEASE = 0.5e-9
# fb follows the first ck rise after the release by the reset synchroniser's two flops
# and ceil(N/2) Johnson stages; ck source to fb is 0.21 ns at tt (first fb edges in this bench)
CK_TO_FB = 0.21e-9
# ref against fb at the detector's pins: an up decision, then a down one, each a change of dec;
# fb lands within 45 ps of its tt place at ss and ff, so 0.1 ns keeps both signs
SKEWS = (0.1e-9, -0.1e-9)
SKEW_SPREAD = 75e-12
REF_EDGE = 60e-12
# the reference's two kit inverters and the analog top's ref stage (56 ps at tt)
DRIVER = 136e-12
STEPS_PER_CYCLE = 50
KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
WAVES = ("fb", "ref", "dec", "clk_div")


class BenchError(RuntimeError):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def case_params(ratio, fdco, ref_edges):
    """Deck parameters of one ratio: ck period, ratio bits and the reference's rising edges."""
    params = {"tck": 1 / fdco, "high": ratio / fdco / 2}
    params.update({f"bit{k}": (ratio >> k) & 1 for k in range(5)})
    params.update({f"ref{k}": at for k, at in enumerate(ref_edges)})
    return params


def ref_source(count):
    """PWL of the reference before its driver: a pulse half an fb period long from each edge."""
    points = ["0 0"]
    for k in range(count):
        points.append(f"{{ref{k}}} 0 {{ref{k}+{REF_EDGE:g}}} {{vdd}} {{ref{k}+high}} {{vdd}} {{ref{k}+high+{REF_EDGE:g}}} 0")
    return "vref ref_src 0 pwl(" + "\n+ ".join(points) + ")\n"


def run_lines(ratio, params, stop, first):
    step = params["tck"] / STEPS_PER_CYCLE
    waves = " ".join(f"v({w})" for w in WAVES)
    lines = [] if first else [f"alterparam {name}={value:.9e}" for name, value in params.items()] + ["reset"]
    lines += [f"save {waves}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata waves_n{ratio}.txt {waves}"]
    return "\n".join(lines) + "\n"


def deck(header, netlist, cells, cases):
    """One deck for every ratio: the first sets the parameters, the others alter them."""
    first = cases[0][1]
    params = "\n".join(f".param {name}={value:.9e}" for name, value in first.items())
    runs = "".join(run_lines(ratio, values, stop, k == 0) for k, (ratio, values, stop) in enumerate(cases))
    return f"""r4 timing
.include {header}
.include {netlist}
.include {ROOT / "analog" / "pundex_analog.spice"}
{cells}
{params}
vdd vdd 0 {{vdd}}

* ck at the dco frequency through kit inverters, as from the level restorer
vck ck_src 0 pulse(0 {{vdd}} {CK_DELAY:.4e} {CK_EDGE:.4e} {CK_EDGE:.4e} {{tck/2-{CK_EDGE:g}}} {{tck}})
xck1 ck_src 0 0 vdd vdd ck_b sky130_fd_sc_hd__inv_2
xck2 ck_b 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4
* out_buf's clock pins (two flops, a latch, a nand and an inverter gate) and 12.3 fF of wire
cck ck 0 21f

vn0 n0 0 {{vdd*bit0}}
vn1 n1 0 {{vdd*bit1}}
vn2 n2 0 {{vdd*bit2}}
vn3 n3 0 {{vdd*bit3}}
vn4 n4 0 {{vdd*bit4}}
vwin win 0 0
vrst rst_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {{vdd}})
xrst1 rst_src 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
xrst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2

* the reference through kit inverters to the analog top's ref stage, and its wire to the detector
{ref_source(len(SKEWS))}xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
xref2 ref_b 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_2
xref_stage ref_in ref vdd 0 ref_stage

xdiv ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vdd 0 div_prog
xpd ref fb rst_n up dn dec vdd 0 bbpd

* wires as in the analog top, from its netlist
{wire_loads(("ref", "fb", "up", "dn", "dec"))}* prop_pulse's inverter gates, 2 fF, and the drawn dco_core's own up and dn nets, 14.5 and 13.7 fF
cup up 0 16.5f
cdn dn 0 15.7f
* the logic's synchroniser flop, 1.7 fF
cdec dec 0 1.7f
* clock roots of the logic, and 4.4 fF of wire each
cdiv clk_div 0 24.4f
csd ck_sd 0 24.4f
ccnt0 cnt0 0 4f
ccnt1 cnt1 0 4f
ccnt2 cnt2 0 4f
ccnt3 cnt3 0 4f
ccnt4 cnt4 0 4f
ccnt5 cnt5 0 4f
ccnt6 cnt6 0 4f
ccnt7 cnt7 0 4f
ccnt8 cnt8 0 4f
ccnt9 cnt9 0 4f

.control
option method=trap
* the window counter idles: skip devices whose terminals have not moved
option bypass=1
{runs}.endc
.end
"""


def decision_margins(time, dec, clk_div, level, start):
    """Least time from a change of dec to clk_div's next rise, and from a rise to the next change.

    Changes of both signs must occur after start, and each must have a later
    clk_div rise; a change with no earlier rise counts toward the first figure only.
    """
    rising = measure.edges(time, dec, level, rising=True)
    falling = measure.edges(time, dec, level, rising=False)
    rising, falling = rising[rising > start], falling[falling > start]
    if rising.size == 0 or falling.size == 0:
        raise measure.MeasureError(f"dec changed {rising.size} times up and {falling.size} times down")
    clocks = measure.edges(time, clk_div, level, rising=True)
    before, after = [], []
    for change in np.sort(np.concatenate((rising, falling))):
        later = clocks[clocks > change]
        if later.size == 0:
            raise measure.MeasureError(f"no clk_div rise after the change of dec at {change:.4e} s")
        after.append(later[0] - change)
        earlier = clocks[(clocks < change) & (clocks > start)]
        if earlier.size:
            before.append(change - earlier[-1])
    if not before:
        raise measure.MeasureError("no clk_div rise before any change of dec")
    return min(after), min(before), int(rising.size), int(falling.size)


def wrong_decisions(time, dec, level, ref_edges, fb_edges, period, settle):
    """Decisions that disagree with the skew at the pins: ref first must leave dec high."""
    skew = measure.skews(ref_edges, fb_edges, period)
    wrong = 0
    for edge, lag in zip(ref_edges, skew):
        at = np.searchsorted(time, max(edge, edge + lag) + settle)
        if at >= time.size:
            raise measure.MeasureError(f"run ends before the decision of the edge at {edge:.4e} s")
        wrong += int((dec[at] > level) != (lag > 0))
    return wrong, skew


def first_fb(ratio, fdco):
    """Expected first rise of fb: the release's first ck edge, two synchroniser edges, ceil(N/2) stages."""
    tck = 1 / fdco
    edge = math.floor((RELEASE - CK_DELAY) / tck) + 1
    count = edge + 2 + math.ceil(ratio / 2)
    return CK_DELAY + CK_EDGE / 2 + count * tck + CK_TO_FB


def plan(ratio, fdco):
    """Reference edges beside fb's first edges, and the run's length."""
    fb_period = ratio / fdco
    first = first_fb(ratio, fdco)
    edges = [first + k * fb_period - skew - DRIVER - REF_EDGE / 2 for k, skew in enumerate(SKEWS)]
    # the last decision, then clk_div's next rise half a period on
    stop = first + (len(SKEWS) - 1) * fb_period + 0.55 * fb_period
    return case_params(ratio, fdco, edges), stop


def judge(path, ratio, fdco, vdd):
    tck = 1 / fdco
    fb_period = ratio * tck
    level = vdd / 2
    data = read_wrdata(path, list(WAVES))
    time = data["time"]
    fb = measure.edges(time, data["fb"], level)
    if fb.size < len(SKEWS) or np.max(np.abs(np.diff(fb) - fb_period)) > 0.02 * tck:
        raise BenchError(f"N = {ratio}: fb is not {ratio} ck periods")
    refs = measure.edges(time, data["ref"], level)
    if refs.size != len(SKEWS):
        raise BenchError(f"N = {ratio}: {refs.size} reference edges, expected {len(SKEWS)}")
    wrong, skew = wrong_decisions(time, data["dec"], level, refs, fb, fb_period, 3e-9)
    log(f"N = {ratio}: skews at the pins {np.round(skew * 1e12).tolist()} ps, {wrong} wrong decisions")
    if np.any(np.abs(skew - np.array(SKEWS)) > SKEW_SPREAD):
        raise BenchError(f"N = {ratio}: fb came {np.round((np.array(SKEWS) - skew) * 1e12).tolist()} ps "
                         "away from where the reference was placed")
    to_clk, from_clk, ups, downs = decision_margins(time, data["dec"], data["clk_div"], level, RELEASE)
    log(f"N = {ratio}: dec rose {ups} and fell {downs} times")
    return to_clk, from_clk, wrong


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    status = 0
    try:
        runner = Runner(work)
        cells = kit_cells(Path(netlist).read_text(), KIT_CELLS)
        cases = [(ratio, *plan(ratio, fdco)) for ratio, fdco in RATIOS.items()]
        outputs = [f"waves_n{ratio}.txt" for ratio in RATIOS]
        paths = runner.run("r4_timing", deck(header, netlist, cells, cases), outputs)
        figures = {}
        for path, (ratio, fdco) in zip(paths, RATIOS.items()):
            to_clk, from_clk, wrong = judge(path, ratio, fdco, vdd)
            figures[f"dec_to_clkdiv_n{ratio}_ns"] = to_clk * 1e9
            figures[f"clkdiv_to_dec_n{ratio}_ns"] = from_clk * 1e9
            figures[f"wrong_decisions_n{ratio}"] = wrong
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    except (SimulationError, BenchError, LoadError, measure.MeasureError, KeyError, OSError) as error:
        log(f"r4_timing: {error}")
        status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
