"""The ten-cycle run: the whole analog top on transistors, started in lock with a known skew."""

import numpy as np

import measure
import spice
from loop_deck import (BENCH_CELLS, F_TARGET, KP, N_DIV, T_REF, BenchError, log, logic_lines, reference_alignment,
                       reference_lines, release_lines, static_controls, top_line, unit_window)

CYCLES = 10             # reference cycles compared
KI_RUN = 0              # one LSB a cycle, so the word's fraction stays near its quarter over the run
# the word is corrected twice on the run's own ck period: the first reading is taken
# while vring still recovers from the ring's start, the second on the corrected codes
T_MEASURE = ((11e-9, 33e-9), (42e-9, 64e-9))
MEASURE_PERIODS = 16    # four ck_sd periods: a quarter-unit modulator pattern repeats over each
T_ALIGN = 74.5e-9       # about 3 ns before an fb edge: the reference starts on it
ALIGN_PERIODS = 8
SPUR_CYCLES = 8         # last reference cycles in the spur window: 25 MHz on its fourth bin
STOPS = len(T_MEASURE) + 1
# The transistor ring's unit gain differs from the stand-in's where the DACs' headroom
# is small (about twice at ss), so the second correction takes it from the first two
# readings when the word moved by a few units between them, within a range.
SECANT_UNITS = 4
GAIN_RANGE = (0.7, 2.5)
# the bias network's lines and filtered nodes, whose drift over the run moves ck
BIAS_NODES = ["xtop.pb", "xtop.pcas", "xtop.nb", "xtop.xband.gate_f", "xtop.xband.pcas_f", "xtop.xint.nbias"]
VECTORS = ["v(ref)", "v(fb)", "v(xtop.ck)", "v(clk_out)", "v(dec)", "v(clk_div)", "v(up)", "v(dn)", "v(vring)",
           "i(vsup)", "i(vlogic)"] + [f"v({node})" for node in BIAS_NODES]
NAMES = ["ref", "fb", "ck", "clk_out", "dec", "clk_div", "up", "dn", "vring", "isup", "ilogic"] + BIAS_NODES


def stop_time():
    return T_ALIGN + 6e-9 + (CYCLES - 1) * T_REF + 2e-9


def body(char, skew, vdd, t_stop=None):
    """The deck; char carries band, word, vring and per_unit_hz from the characterisation.

    At the end of each window of T_MEASURE the run reads its own ck period and
    writes the word that puts the DCO on F_TARGET, which the logic takes before
    the reference starts. The word is kept to quarter units: with N_DIV a
    multiple of 4 the modulator's pattern then repeats every reference cycle, so
    its unit's phase wander is the same at every reference edge. At T_ALIGN it predicts fb's next edge from its last
    edge and the ck period, and starts the reference there less the skew, whose
    sign is chosen so that what is left of the DCO's frequency error carries it
    back through zero.
    """
    t_stop = t_stop or stop_time()
    text = BENCH_CELLS + static_controls(char["band"], KP)
    width = T_REF / 2 - 100e-12
    text += reference_lines(width)
    text += release_lines()
    text += top_line()
    text += logic_lines(64 * int(round(char["word"] * 4)), KI_RUN, code_cells=True,
                        correct_at=[end + 0.5e-9 for _, end in T_MEASURE], window=unit_window(char["word"]))
    # the restorer's latch sits on its trip point while the ring is held, a metastable
    # operating point on which the .op of the whole top fails at ff; it starts decided
    text += f".ic v(vring)={char['vring']:.4f} v(xtop.xrestore.a2p)=0 v(xtop.xrestore.a2n)={vdd:.4f}\n"
    half = vdd / 2
    names = " ".join(VECTORS)
    text += f"\n.control\nsave {names} v(refcopy_src) v(refcopy)\n"
    text += "".join(f"stop when time = {end:.4e}\n" for _, end in T_MEASURE)
    text += f"stop when time = {T_ALIGN:.4e}\ntran 1p {t_stop:.4e} 0 @TMAX@\nlet word = {round(char['word'] * 4) / 4:.4f}\n"
    gain = char["per_unit_hz"]
    for k, (start, end) in enumerate(T_MEASURE):
        periods = MEASURE_PERIODS
        text += f"""
* frequency on the codes so far, and the word for the target
meas tran ck_first when v(xtop.ck)={half:.4f} rise=1 td={start:.4e}
meas tran ck_last when v(xtop.ck)={half:.4f} rise={periods + 1} td={start:.4e}
let f_read = {periods}/(ck_last - ck_first)
"""
        if k:
            # the unit's gain from the last two readings, where the word moved enough to show it
            text += f"""let gain = {gain:.6e}
if abs(word - word_before) > {SECANT_UNITS - 0.1}
  let gain = (f_read - f_before)/(word - word_before)
end
if gain < {GAIN_RANGE[0] * gain:.6e}
  let gain = {GAIN_RANGE[0] * gain:.6e}
end
if gain > {GAIN_RANGE[1] * gain:.6e}
  let gain = {GAIN_RANGE[1] * gain:.6e}
end
"""
        else:
            text += f"let gain = {gain:.6e}\n"
        text += f"""let f_before = f_read
let word_before = word
let word = floor((word + ({F_TARGET:.6e} - f_read)/gain)*4 + 0.5)/4
let code = 256*word
echo measured {k} $&f_read corrected $&code
echo unit gain {k} $&gain
echo $&code > correction
resume
"""
    period_lines = (f"meas tran ck_a when v(xtop.ck)={half:.4f} rise=1 td={T_ALIGN - (ALIGN_PERIODS + 1.5) / F_TARGET:.4e}\n"
                    f"meas tran ck_b when v(xtop.ck)={half:.4f} rise={ALIGN_PERIODS + 1}"
                    f" td={T_ALIGN - (ALIGN_PERIODS + 1.5) / F_TARGET:.4e}\n"
                    f"let period = {N_DIV}*(ck_b - ck_a)/{ALIGN_PERIODS}\n")
    text += f"""
* the reference on fb's next edge less the skew
{reference_alignment(skew, half, T_ALIGN, period_lines, against_drift=True)}alter @vref[pulse] = [ 0 {vdd:.4f} $&delay 100p 100p {width:.6e} {T_REF:.6e} ]
resume
wrdata lock.dat {names}
quit
.endc
"""
    return text


def unit_gains(log_text, count=len(T_MEASURE)):
    """The unit gain (Hz a unit) that each correction used."""
    gains = [float(line.split()[3]) for line in log_text.splitlines()
             if line.startswith("unit gain ") and len(line.split()) == 4]
    if len(gains) != count or not all(g > 0 for g in gains):
        raise BenchError(f"transistor run: unit gains {gains} logged, {count} positive wanted")
    return gains


def corrections(log_text, count=len(T_MEASURE)):
    """The frequency read in each window and the word written after it, checked against the logic's reads."""
    readings, loaded = [], []
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "measured" and words[3] == "corrected":
            readings.append((float(words[2]), int(float(words[4]))))
        if line.startswith("pundex_loop_cosim: corrected word"):
            loaded.append(int(line.split()[3], 16))
        if line.startswith("pundex_loop_cosim: error"):
            raise BenchError(f"transistor run: {line}")
    if len(readings) != count or [code for _, code in readings] != loaded:
        raise BenchError(f"transistor run: corrections written {readings}, read by the logic {loaded}")
    return readings


def analyse(path, vdd, log_text):
    data = spice.read_wrdata(path, NAMES)
    t = data["time"]
    t_stop = stop_time()
    half = vdd / 2
    ref = measure.edges(t, data["ref"], half)
    fb = measure.edges(t, data["fb"], half)
    ck = measure.edges(t, data["ck"], half)
    out = measure.edges(t, data["clk_out"], half)
    ref = ref[ref < t_stop - 2e-9][:CYCLES]
    if ref.size < CYCLES:
        raise BenchError(f"transistor run: {ref.size} reference edges, {CYCLES} wanted")
    skew = measure.skews(ref, fb, T_REF)
    readings = corrections(log_text)
    gain = unit_gains(log_text)[-1]
    word = readings[-1][1]

    # frequency on the corrected codes before the reference starts
    before = ck[(ck > ref[0] - 12e-9) & (ck < ref[0])]
    if before.size < 6:
        raise BenchError("transistor run: too few ck edges before the reference")
    f_start = (before.size - 1) / (before[-1] - before[0])

    # the count: ck edges in each fb period
    fb_run = fb[fb > ref[0] - T_REF]
    counts = [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fb_run, fb_run[1:])]
    if len(counts) < CYCLES - 1:
        raise BenchError(f"transistor run: {len(counts)} fb periods")
    count_ok = int(all(c == N_DIV for c in counts))

    # the sign: each decision against its skew, and vring against each pulse
    dec_after = np.interp(ref + 4e-9, t, data["dec"]) > half
    # fb's first edge was held since the release: a stale decision. The detector in
    # the top decides about 6 ps of port skew off zero at tt, so the decisions are
    # judged on their order against the skew and the offset is printed
    offset = measure.decision_offset(skew[1:], dec_after[1:])
    period = 1 / F_TARGET

    def mean_v(a, b):
        return float(np.mean(data["vring"][(t >= a) & (t <= b)]))

    def pulses(wave):
        starts = measure.edges(t, wave, half, True)
        ends = measure.edges(t, wave, half, False)
        steps, widths = [], []
        for a in starts[starts > ref[0] + T_REF / 2]:
            later = ends[ends > a]
            if later.size and later[0] + 2 * period < t_stop:
                steps.append(mean_v(later[0] + 0.2e-9, later[0] + 0.2e-9 + period)
                             - mean_v(a - 0.2e-9 - period, a - 0.2e-9))
                widths.append(later[0] - a)
        return steps, widths

    (up_steps, up_widths), (dn_steps, dn_widths) = pulses(data["up"]), pulses(data["dn"])
    up_rise, dn_rise = measure.edges(t, data["up"], half, True), measure.edges(t, data["dn"], half, True)
    quiet = [mean_v(r + 8e-9 + 1.4e-9, r + 8e-9 + 1.4e-9 + period) - mean_v(r + 8e-9 - period, r + 8e-9)
             for r in ref if r + 12e-9 < t_stop]
    base = float(np.mean(quiet))
    pulse_ok = all(s > base for s in up_steps) and all(s < base for s in dn_steps)
    sign_ok = int(offset is not None and pulse_ok and bool(up_steps) and bool(dn_steps))

    # power over whole reference cycles: the analog top and the code lines' cells
    start, end = ref[1], ref[-1]
    analog = measure.mean_power_mw(t, data["isup"], vdd, start, end)
    codes = measure.mean_power_mw(t, data["ilogic"], vdd, start, end)

    # spur over the last SPUR_CYCLES reference cycles of clk_out
    # (a spur that cannot be measured leaves the other figures standing, and fails the bench)
    problems = []
    first = out[out > ref[-1] - SPUR_CYCLES * T_REF][:SPUR_CYCLES * N_DIV]
    try:
        spur = measure.spur_from_edges(first, (25e6, 50e6), N_DIV)
    except measure.MeasureError as err:
        problems.append(str(err))
        spur = None

    # each cycle's decision instant: its up or dn pulse starts as the arbiter resolves, and dec
    # changes then too when the decision flips
    decisions = np.sort(np.concatenate([measure.edges(t, data["up"], half, True),
                                        measure.edges(t, data["dn"], half, True),
                                        measure.edges(t, data["dec"], half, True),
                                        measure.edges(t, data["dec"], half, False)]))
    div_rise = measure.edges(t, data["clk_div"], half)
    t0 = ref[0] + T_REF / 2
    before_div, after_div = [], []
    for edge in div_rise[div_rise > t0]:
        prior, later = decisions[decisions < edge], decisions[decisions > edge]
        if prior.size and prior[-1] > t0:
            before_div.append(edge - prior[-1])
        if later.size:
            after_div.append(later[0] - edge)
    if not before_div or not after_div:
        raise BenchError("transistor run: no decision on both sides of a clk_div edge")

    figures = {
        "count_ok": count_ok,
        "sign_ok": sign_ok,
        "transistor_skew_ps": float(np.max(np.abs(skew))) * 1e12,
        "power_mw": analog + codes,
        "power_analog_mw": analog,
        "power_code_lines_mw": codes,
        "dec_to_clkdiv_ns": min(before_div) * 1e9,
        "clkdiv_to_dec_ns": min(after_div) * 1e9,
        "preset_offset_mhz": (readings[0][0] - F_TARGET) / 1e6,
        "corrected_offset_mhz": (readings[1][0] - F_TARGET) / 1e6,
        "start_offset_mhz": (f_start - F_TARGET) / 1e6,
        "up_pulses": len(up_steps),
        "dn_pulses": len(dn_steps),
        # E6: the word's error at the reference's start, in units of the gain the last correction used,
        # and the decisions judged (the first, on fb's held edge, is not)
        "start_word_err_units": abs(f_start - F_TARGET) / gain,
        "up_decisions": int(np.count_nonzero(dec_after[1:])),
        "dn_decisions": int(np.count_nonzero(~dec_after[1:])),
    }
    # the bias network over the compared cycles: a drift here moves ck during the run
    drifts = []
    for node in BIAS_NODES:
        a, b = (float(np.interp(x, t, data[node])) for x in (ref[0], ref[-1]))
        drifts.append(f"{node} {a:.5f} V {1e3 * (b - a):+.3f} mV")
    log("bias over the compared cycles: " + "; ".join(drifts))
    figures["bias_drift_mv"] = max(abs(float(np.interp(ref[-1], t, data[n]) - np.interp(ref[0], t, data[n])))
                                   for n in BIAS_NODES) * 1e3
    if spur is not None:
        figures["spur_dbc"] = spur
    if offset is not None:
        figures["decision_offset_ps"] = offset * 1e12
    # the DCO's mean frequency over the compared cycles, and the net count of proportional steps in them
    inside = ck[(ck > ref[1]) & (ck < ref[-1])]
    net_up = (np.count_nonzero((up_rise > ref[1]) & (up_rise < ref[-1]))
              - np.count_nonzero((dn_rise > ref[1]) & (dn_rise < ref[-1])))
    run = {"ref": ref, "skew": skew, "word": word, "decision_offset": offset, "f_start": f_start, "net_up": int(net_up),
           "f_mean": (inside.size - 1) / (inside[-1] - inside[0]), "cycles_mean": inside.size - 1,
           "pulse_width": float(np.mean(up_widths + dn_widths)) if up_widths or dn_widths else None}
    log(f"fb periods in ck edges: {counts}; skew ps: {np.round(skew * 1e12, 1).tolist()}")
    log(f"vring steps: up {np.round(np.array(up_steps) * 1e3, 3).tolist()} mV,"
        f" dn {np.round(np.array(dn_steps) * 1e3, 3).tolist()} mV, quiet {base * 1e3:.3f} mV")
    log(f"frequency and word after each reading: {[(round(f / 1e6, 3), round(w / 256, 3)) for f, w in readings]},"
        f" then {f_start / 1e6:.3f} MHz before the reference")
    return figures, run, problems
