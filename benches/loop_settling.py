"""The settling run: the loop from a phase error to lock, with the ring and dividers as fitted stand-ins.

The run starts as the logic leaves the loop after calibration: the integral word at
the fitted oscillator's lock point, computed from the characterisation at the corner,
and the reference a phase step away. The logic's loop control then runs its
acquisition gears and tracking at the default kp and ki, and the run stops on the
control's settling criterion, or at a cap. lock_hold is judged on the reference
cycles that follow the criterion.
"""

import os
import re
import sys

import numpy as np

import measure
import spice
from loop_deck import (BENCH_CELLS, F_TARGET, N_DIV, T_REF, BenchError, logic_lines, reference_alignment,
                       reference_lines, release_lines, static_controls, top_line, window)

sys.path.insert(0, os.getcwd())
from model.loop import KI_TRACK, KP_DEFAULT  # noqa: E402  the tracking settings have one source

START_SKEW = -320e-12   # fb ahead of the reference at its first edge, so the stale first decision agrees
# the reference is aligned on fb at T_ALIGN, once vring and the DACs have settled from the operating point
T_ALIGN = 62e-9
HOLD_CYCLES = 20
# settling criterion: the decision, as the integrator takes it, has flipped SETTLE_FLIPS
# times in the last SETTLE_WINDOW reference cycles of tracking, so the skew is crossing
# zero at least every eight cycles; the hold window is the HOLD_CYCLES cycles after it
SETTLE_WINDOW = 16
SETTLE_FLIPS = 4
# The timed gears take 4 x 36 cycles and the last boosted gear's 96 (240 in all), plus up to 32 while that
# gear waits for a decision flip; the last gear then holds kp's acquisition step until the
# logic's lock detector has seen two balanced 64-cycle windows in a row, 128 cycles at the least.
# A record shorter than both cannot hold tracking. The cap allows one window more and 60 cycles
# of tracking.
LEAST_CYCLES = 5 * 48 + 2 * 64
GEAR_CYCLES = LEAST_CYCLES + 64
CAP = T_ALIGN + (GEAR_CYCLES + 4 + 60) * T_REF
TMAX_ALIGN = "100p"      # fb's last edge before the alignment is read from this deck's steps
STOPS = 1               # the criterion's done, or the cap
# Time points every COMB_STEP within COMB_HALF of each reference edge at the detector,
# where ref and fb race: elsewhere the deck steps up to TMAX_SETTLE, which would
# otherwise step over the edges and quantise both the detector's race and the
# measured skew by tens of ps. Each comb source puts four corners, COMB_STEP apart.
COMB_STEP = 100e-12
COMB_HALF = 0.2e-9
COMB_SOURCES = int(round(2 * COMB_HALF / (4 * COMB_STEP)))
# integral units kept switching each side of the lock point: the pull-in's boost of 24 units,
# and the integral's own excursion through the gears (within 1.1 units at ss) with room to spare;
# the wrapper fails a run whose code leaves them
UNIT_MARGIN = 28
SPUR_OFFSETS = (25e6, 50e6)
SPUR_WINDOW = 1.0e-6
# ref and fb at the detector's inputs: the top's ref pin reaches the detector through ref_stage
VECTORS = ["v(xtop.ref)", "v(fb)", "v(dco_phase)", "v(vring)"]


def gears():
    return {"run_after": T_ALIGN, "kp_track": KP_DEFAULT, "ki_track": KI_TRACK,
            "settle_window": SETTLE_WINDOW, "settle_flips": SETTLE_FLIPS, "hold_cycles": HOLD_CYCLES + 1}


def stop_time():
    return CAP


def _common(char):
    text = BENCH_CELLS + static_controls(char["band"], None, enabled=True)
    text += release_lines()
    text += top_line()
    text += logic_lines(int(round(char["word"] * 256)), KI_TRACK, gears=gears(), window=window(char, UNIT_MARGIN))
    text += f".ic v(vring)={char['vring']:.4f}\n"
    return text


def align_body(char, vdd, skew=START_SKEW):
    """The run's first T_ALIGN with the reference held low: fb's next edge, and the reference's start.

    The code lines carry the lock point's word from the operating point on, so the
    DACs start settled. The run itself repeats this part exactly, so the reference and
    the comb can be placed in its netlist, where they set their breakpoints from the start
    (a pulse altered at a stop sets none).
    """
    width = T_REF / 2 - 100e-12
    text = _common(char) + reference_lines(width)
    half = vdd / 2
    period_lines = (f"meas tran phase_a find v(dco_phase) at={T_ALIGN - 15e-9:.4e}\n"
                    f"meas tran phase_b find v(dco_phase) at={T_ALIGN:.4e}\n"
                    f"let period = {N_DIV}*{15e-9:.4e}/(phase_b - phase_a)\n")
    return text + f"""
.control
save v(fb) v(dco_phase) v(refcopy_src) v(refcopy)
tran 1p {T_ALIGN:.4e} 0 {TMAX_ALIGN}
* fb's period from the stand-in's phase: its first edge comes as the phase leaves 0, too soon
{reference_alignment(skew, half, T_ALIGN, period_lines)}
echo $&delay $&ref_delay > align.txt
quit
.endc
"""


def read_alignment(path):
    """The reference's start and its bench buffer's delay, written by the alignment deck."""
    try:
        words = open(path).read().split()
        delay, ref_delay = float(words[0]), float(words[1])
    except (OSError, ValueError, IndexError) as err:
        raise BenchError(f"settling run: no alignment in {path}: {err}") from None
    if not (T_ALIGN < delay < T_ALIGN + 2 * T_REF and 0 < ref_delay < 1e-9):
        raise BenchError(f"settling run: alignment {delay:.4e} s, buffer {ref_delay:.4e} s out of reason")
    return delay, ref_delay


def body(char, vdd, delay, ref_delay):
    """The run: the reference from delay on, the comb on its edges at the detector, gears, tracking, stop."""
    width = T_REF / 2 - 100e-12
    text = _common(char)
    text += (f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} 100p 100p {width:.6e} {T_REF:.6e})\n"
             "xref ref_src ref vddb 0 bench_buf\n")
    text += "* breakpoint comb around the reference edges at the detector\n"
    for k in range(COMB_SOURCES):
        at = delay + 50e-12 + ref_delay - COMB_HALF + 4 * k * COMB_STEP
        text += (f"vcomb{k} comb{k} 0 pulse(0 1m {at:.6e} {COMB_STEP:.3e} {COMB_STEP:.3e} {COMB_STEP:.3e}"
                 f" {T_REF:.6e})\nrcomb{k} comb{k} 0 1meg\n")
    half = vdd / 2
    names = " ".join(VECTORS)
    return text + f"""
.control
save {names} v(done)
stop when v(done) > {half:.4f}
stop when time = {CAP:.4e}
tran 1p {CAP + 1e-9:.4e} 0 @TMAX@
wrdata settle.dat {names}
quit
.endc
"""


def events(log_text):
    """The logic's gears, lock, tracking start (with its word), criterion and end, from the wrapper's messages."""
    found = {"gears": [], "lock": None, "tracking": None, "tracking_word": None, "settled": None, "done": None}
    for line in log_text.splitlines():
        if line.startswith("pundex_loop_cosim: error"):
            raise BenchError(f"settling run: {line}")
        match = re.match(r"pundex_loop_cosim: gear (\d+) kp (\d+) ki (\d+) boost (\d+) at (\d+)$", line.strip())
        if match:
            found["gears"].append(tuple(int(x) for x in match.groups()[:4]) + (int(match.group(5)) * 1e-12,))
            continue
        match = re.match(r"pundex_loop_cosim: tracking kp (\d+) ki (\d+) word ([0-9a-f]+) at (\d+)$", line.strip())
        if match:
            found["tracking"] = int(match.group(4)) * 1e-12
            found["tracking_word"] = int(match.group(3), 16)
            continue
        for key in ("lock", "settled", "done"):
            match = re.match(rf"pundex_loop_cosim: {key} at (\d+)$", line.strip())
            if match:
                found[key] = int(match.group(1)) * 1e-12
    if [g[0] for g in found["gears"]] != list(range(6)):
        raise BenchError(f"settling run: gears {[g[0] for g in found['gears']]} logged, 0 to 5 wanted")
    return found


TRACE_COLUMNS = ["time_ps", "acc", "word", "up", "ki", "boost", "kp"]


def read_trace(path):
    """The logic's state at each clk_div edge of the run (logic_trace.txt), as arrays; time in s."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise BenchError(f"settling run: no logic trace: {err}") from None
    if header != TRACE_COLUMNS or not rows or any(len(row) != len(header) for row in rows):
        raise BenchError(f"settling run: logic trace {path} is garbled")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"settling run: logic trace {path} holds a value that is not a number") from None
    trace = {name: table[:, k] for k, name in enumerate(header)}
    trace["time"] = trace.pop("time_ps") * 1e-12
    if np.any(np.diff(trace["time"]) <= 0):
        raise BenchError(f"settling run: logic trace {path} does not advance in time")
    return trace


def free_frequency(settle, first, last, steps):
    """The DCO's mean frequency from reference edge first to last, less what the proportional steps
    (up, dn in seconds at the tracking kp) added: each decision's pulse follows its reference edge,
    and the logic trace gives the decision that clk_div took two edges later."""
    t, phase = settle["phase"]
    ref = settle["ref"]
    if not 0 <= first < last < ref.size:
        raise BenchError(f"settling run: no cycles from edge {first} to {last}")
    inside = (t >= ref[first]) & (t <= ref[last])
    cycles = float(np.interp(ref[last], t, phase) - np.interp(ref[first], t, phase))
    f_mean = cycles / (ref[last] - ref[first])
    logic = settle["logic"]
    taken = (logic["time"] > ref[first] + 2 * T_REF) & (logic["time"] <= ref[last] + 2 * T_REF)
    if not np.any(inside) or np.count_nonzero(taken) != last - first:
        raise BenchError(f"settling run: {np.count_nonzero(taken)} decisions logged for {last - first} cycles")
    n_up = int(np.count_nonzero(logic["up"][taken] > 0.5))
    n_dn = last - first - n_up
    return cycles / (cycles / f_mean + n_up * steps[0] - n_dn * steps[1])


def analyse(path, vdd, log_text, per_unit_hz):
    """Figures of the settling run; a run that never met its criterion fails after printing them."""
    data = spice.read_wrdata(path, ["ref", "fb", "phase", "vring"])
    t = data["time"]
    found = events(log_text)
    logic = read_trace(os.path.join(os.path.dirname(str(path)), "logic_trace.txt"))
    problems = []
    ref = measure.edges(t, data["ref"], vdd / 2)
    fb = measure.edges(t, data["fb"], vdd / 2)
    ref = ref[ref < t[-1] - 2e-9]
    skew = measure.skews(ref, fb, T_REF)
    if skew.size < LEAST_CYCLES:
        raise BenchError(f"settling run: only {skew.size} reference cycles compared, {LEAST_CYCLES} at the least")
    if found["settled"] is None:
        problems.append(f"no settling within the cap of {CAP * 1e6:.2f} us; the hold window is the last"
                        f" {HOLD_CYCLES} cycles")
        hold = slice(skew.size - HOLD_CYCLES, skew.size)
    else:
        first = int(np.searchsorted(ref, found["settled"]))
        hold = slice(first, first + HOLD_CYCLES)
        if hold.stop > skew.size:
            raise BenchError(f"settling run: {skew.size - first} reference cycles after the criterion,"
                             f" {HOLD_CYCLES} wanted")
    if found["tracking"] is None:
        problems.append("the loop never reached tracking")
    held = skew[hold]
    t_end = ref[hold][-1] + T_REF / 2
    start = max(t_end - SPUR_WINDOW, found["tracking"] or 0.0)
    # the DCO's frequency on the lock point's word before the reference starts
    before = (t > T_ALIGN - 15e-9) & (t < ref[0])
    f_start = float(np.polyfit(t[before], data["phase"][before], 1)[0])
    figures = {
        "start_err_ps": abs(skew[0]) * 1e12,
        "hold_err_ps": float(np.max(np.abs(held))) * 1e12,
        "hold_mean_ps": float(np.mean(held)) * 1e12,
        # the sign is in start_offset_settling_mhz
        "settling_start_word_err_units": abs(f_start - F_TARGET) / per_unit_hz,
        "start_offset_settling_mhz": (f_start - F_TARGET) / 1e6,
        "settling_us": ((found["settled"] or t[-1]) - ref[0]) * 1e6,
        "tracking_cycles": int(np.count_nonzero(ref[:hold.stop] > found["tracking"])) if found["tracking"] else 0,
    }
    try:
        figures["spur_settling_dbc"] = measure.spur_from_phase(t, data["phase"], F_TARGET, SPUR_OFFSETS, start, t_end)
    except measure.MeasureError as err:
        problems.append(f"spur: {err}")
    trace = np.column_stack([ref[:skew.size], skew * 1e12, np.interp(ref[:skew.size], t, data["vring"])])
    return figures, {"ref": ref[:skew.size], "skew": skew, "f_start": f_start, "events": found, "hold": hold,
                     "phase": (t, data["phase"]), "logic": logic}, trace, problems
