"""The ten-cycle run: the whole analog top on transistors, started in lock with a known skew."""

import os

import numpy as np

import measure
import spice
from loop_deck import (BENCH_CELLS, F_TARGET, KP, N_DIV, T_REF, BenchError, log, logic_lines, reference_alignment,
                       reference_lines, reference_realignment, release_lines, static_controls, top_line, window)

CYCLES = 10             # reference cycles compared
KI_RUN = 0              # one LSB a cycle, so the word's fraction stays near its quarter over the run
# The run starts on its word from the operating point, so no code step disturbs the
# bias network before or during the run. The word comes from two probes of the same
# deck without a reference, at the stand-in's lock point and PROBE_UNITS above it:
# the transistor ring's unit gain differs from the stand-in's where the DACs'
# headroom is small (about twice at ss), so it is taken from the probes, within a range.
# Probes and run evaluate every device at every step (no device bypass): with bypass the
# same deck at tt read 0.8 MHz higher and crept by 0.1 MHz over 50 ns, and at ff fell by
# 0.4 MHz; without it ck holds within 0.05 MHz (tt, ss) and 0.07 MHz (ff) from 24 ns on.
PROBE_UNITS = 4
GAIN_RANGE = (0.7, 2.5)
T_PROBE = (24e-9, 46e-9)    # 16 ck periods from 24 ns, after the ring's start has settled
MEASURE_PERIODS = 16    # four ck_sd periods: a quarter-unit modulator pattern repeats over each
T_ALIGN = 45e-9         # the reference starts on fb's next edge after this
ALIGN_PERIODS = 16      # four ck_sd periods: whole modulator patterns for a quarter-unit word
# integral units kept switching each side of the lock point: the probe PROBE_UNITS above it and the
# run's word, which the probes put within a few units of it; the wrapper fails a run outside them
UNIT_MARGIN = 8
# LSBs the integrator takes down at the hand-over: its decision synchroniser's reset state and the
# stale dn of fb's held edge. The run's preset carries them, so the logic's word after them is the
# word the probes chose: from a whole unit (fraction 0) they wrapped the fraction and held the unit
# below for two ck_sd slots, fb 10 ps late at tt
HANDOVER_LSBS = 2
SPUR_CYCLES = 8         # last reference cycles in the spur window: 25 MHz on its fourth bin
STOPS = 2               # the alignment at T_ALIGN and the realignment after the reference's second edge
# the bias network's lines and filtered nodes, whose drift over the run moves ck
BIAS_NODES = ["xtop.pb", "xtop.pcas", "xtop.nb", "xtop.xband.gate_f", "xtop.xband.pcas_f", "xtop.xint.gate_f"]
# ref and fb at the detector's inputs: the top's ref pin reaches the detector through ref_stage
VECTORS = ["v(xtop.ref)", "v(fb)", "v(xtop.ck)", "v(clk_out)", "v(dec)", "v(clk_div)", "v(up)", "v(dn)", "v(vring)",
           "i(vsup)", "i(vlogic)"] + [f"v({node})" for node in BIAS_NODES]
NAMES = ["ref", "fb", "ck", "clk_out", "dec", "clk_div", "up", "dn", "vring", "isup", "ilogic"] + BIAS_NODES


def stop_time():
    return T_ALIGN + 21e-9 + (CYCLES - 1) * T_REF + 2e-9


def quarter(word):
    """The word kept to quarter units: with N_DIV a multiple of 4 the modulator's pattern
    then repeats every reference cycle, so its unit's phase wander is the same at every edge."""
    return round(word * 4) / 4


def _common(char, word, vdd, trace=False, lsbs=0):
    text = BENCH_CELLS + static_controls(char["band"], KP)
    text += release_lines()
    text += top_line()
    text += logic_lines(int(round(word * 256)) + lsbs, KI_RUN, code_cells=True, window=window(char, UNIT_MARGIN),
                        state_trace=trace)
    # the restorer's latch sits on its trip point while the ring is held, a metastable
    # operating point on which the .op of the whole top fails at ff; it starts decided
    text += f".ic v(vring)={char['vring']:.4f} v(xtop.xrestore.a2p)=0 v(xtop.xrestore.a2n)={vdd:.4f}\n"
    return text


def probe_words(char):
    return quarter(char["word"]), quarter(char["word"]) + PROBE_UNITS


def probe_body(char, word, vdd, name):
    """The run's deck up to T_PROBE's end at a trial word, the reference held low; ck to name.dat."""
    text = _common(char, word, vdd) + "vref ref 0 0\n"
    return text + f"""
.control
save v(xtop.ck)
tran 1p {T_PROBE[1]:.4e} 0 @TMAX@
wrdata {name}.dat v(xtop.ck)
quit
.endc
"""


def probe_frequency(path, vdd):
    """ck's frequency over MEASURE_PERIODS whole periods from T_PROBE's start."""
    data = spice.read_wrdata(path, ["ck"])
    ck = measure.edges(data["time"], data["ck"], vdd / 2)
    ck = ck[ck > T_PROBE[0]]
    if ck.size < MEASURE_PERIODS + 1:
        raise BenchError(f"transistor probe: {ck.size} ck edges after {T_PROBE[0]:.2e} s")
    return MEASURE_PERIODS / (ck[MEASURE_PERIODS] - ck[0])


def start_word(char, freqs):
    """The quarter-unit word for F_TARGET from the two probes' frequencies, and the unit gain used."""
    words = probe_words(char)
    gain = (freqs[1] - freqs[0]) / (words[1] - words[0])
    if not gain > 0:
        raise BenchError(f"transistor probes: {freqs[0] / 1e6:.3f} and {freqs[1] / 1e6:.3f} MHz at words {words}:"
                         " the frequency does not rise with the word")
    gain = min(max(gain, GAIN_RANGE[0] * char["per_unit_hz"]), GAIN_RANGE[1] * char["per_unit_hz"])
    return quarter(words[0] + (F_TARGET - freqs[0]) / gain), gain


def body(char, word, skew, vdd, steps, t_stop=None):
    """The run at its start word from the operating point; the reference on fb's next edge less the skew.

    At T_ALIGN it predicts fb's next edge from its last edge and the ck period, and
    starts the reference there so that the skew stands at the first compared edge,
    two edges on, with the sign that what is left of the DCO's frequency error carries
    back through zero; steps (dt_up, dt_dn) are the proportional steps of the two
    decisions before it. At a second stop after the reference's second edge it reads the drift
    again over fb's last two periods and moves the reference's edges from the third on, so that
    the skew and its sign stand there (reference_realignment). The logic's preset carries the
    LSBs it takes down at the hand-over.
    """
    t_stop = t_stop or stop_time()
    width = T_REF / 2 - 100e-12
    text = _common(char, word, vdd, trace=True, lsbs=HANDOVER_LSBS) + reference_lines(width)
    half = vdd / 2
    names = " ".join(VECTORS)
    text += f"\n.control\nsave {names} v(refcopy_src) v(refcopy)\n"
    text += f"stop when time = {T_ALIGN:.4e}\ntran 1p {t_stop:.4e} 0 @TMAX@\n"
    period_lines = (f"meas tran ck_a when v(xtop.ck)={half:.4f} rise=1 td={T_ALIGN - (ALIGN_PERIODS + 1.5) / F_TARGET:.4e}\n"
                    f"meas tran ck_b when v(xtop.ck)={half:.4f} rise={ALIGN_PERIODS + 1}"
                    f" td={T_ALIGN - (ALIGN_PERIODS + 1.5) / F_TARGET:.4e}\n"
                    f"let period = {N_DIV}*(ck_b - ck_a)/{ALIGN_PERIODS}\n")
    text += f"""
* the reference on fb's next edge less the skew
{reference_alignment(skew, half, T_ALIGN, period_lines, against_drift=True, lead=steps)}alter @vref[pulse] = [ 0 {vdd:.4f} $&delay 100p 100p {width:.6e} {T_REF:.6e} ]
* the drift read again over fb's last two periods, the skew placed at the third edge
{reference_realignment(skew, half, steps, width, vdd)}resume
wrdata lock.dat {names}
quit
.endc
"""
    return text


STATE_TRACE = "state_trace.txt"
STATE_COLUMNS = ("time_ps clock handed freeze acc guard word toggle hold dec0 dec1 rail tsync0 tsync1 tsync2 units"
                 " fraction phase sd").split()


def read_state_trace(path):
    """The wrapper's state lines as a dict of integer columns, time in seconds."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise BenchError(f"logic state trace: {err}") from None
    if not lines or lines[0].split() != STATE_COLUMNS:
        raise BenchError(f"logic state trace {path}: unexpected header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(STATE_COLUMNS) or not all(w.isdigit() for w in words):
            raise BenchError(f"logic state trace {path}, line {number}: {line!r}")
        rows.append([int(w) for w in words])
    if not rows:
        raise BenchError(f"logic state trace {path}: no lines")
    table = np.array(rows, dtype=np.int64)
    trace = {name: table[:, k] for k, name in enumerate(STATE_COLUMNS)}
    trace["time"] = trace.pop("time_ps") * 1e-12
    return trace


def logic_state(trace, fb_edge, f_ck):
    """The logic's state as fb's edge leaves it, for the model (model.loop.State), and sd_offset.

    The wrapper prints each clock edge's state before the edge: the first line later than
    half a DCO period before fb's edge (a ck_sd edge on fb's own DCO edge belongs to the
    cycle that fb starts) holds it. sd_offset counts DCO edges from fb's to ck_sd's next.
    Returns None where the bench still shows its own word or the integrator is frozen then
    or later, since the model has neither.
    """
    from model.loop import State

    after = np.nonzero(trace["time"] > fb_edge - 0.5 / f_ck)[0]
    sd_edges = after[trace["clock"][after] == 0]
    if after.size == 0 or sd_edges.size == 0:
        raise BenchError(f"logic state trace: no edge after fb's at {fb_edge:.4e} s")
    if not (np.all(trace["handed"][after] == 1) and np.all(trace["freeze"][after] == 0)):
        return None
    k = after[0]
    sd_offset = int(round((trace["time"][sd_edges[0]] - fb_edge) * f_ck))
    if not 0 <= sd_offset <= 3:
        raise BenchError(f"logic state trace: ck_sd {sd_offset} DCO edges after fb")

    def at(name):
        return int(trace[name][k])
    if at("guard"):
        raise BenchError(f"logic state trace: the accumulator's guard bits are {at('guard')}, which the model lacks")
    state = State(acc=at("acc"), word=at("word"), toggle=bool(at("toggle")), hold=bool(at("hold")),
                  sync0=bool(at("dec0")), sync1=bool(at("dec1")), rail=bool(at("rail")),
                  tsync=(bool(at("tsync0")), bool(at("tsync1")), bool(at("tsync2"))), units=at("units"),
                  fraction=at("fraction"), phase=at("phase"), sd=at("sd"))
    return state, sd_offset


def analyse(path, vdd, log_text, word, gain, probes):
    """The run's figures; word (units) and gain (Hz a unit) are the start word and the probes' gain."""
    for line in log_text.splitlines():
        if line.startswith("pundex_loop_cosim: error"):
            raise BenchError(f"transistor run: {line}")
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

    # the first edge from which the model can follow: fb's first edge was held since the release
    # (a stale decision), and the bench shows its own word until the logic has loaded and taken it
    trace = read_state_trace(os.path.join(os.path.dirname(path), STATE_TRACE))
    logic_start = None
    for first_edge in range(1, CYCLES - 2):
        logic_start = logic_state(trace, ref[first_edge] + skew[first_edge], F_TARGET)
        if logic_start is not None:
            break
    if logic_start is None:
        raise BenchError("transistor run: the logic never runs on its own word before the run's last cycles")

    # frequency on the start word before the reference: 16 ck periods up to fb's edge before the
    # reference's first, on which the detector raises dn and holds it until the reference comes
    held = fb[fb < ref[0] - T_REF / 2]
    before = ck[ck <= held[-1]][-(MEASURE_PERIODS + 1):] if held.size else np.array([])
    if before.size < MEASURE_PERIODS + 1:
        raise BenchError("transistor run: too few ck edges before the reference")
    f_start = MEASURE_PERIODS / (before[-1] - before[0])

    # the count: ck edges in each fb period
    fb_run = fb[fb > ref[0] - T_REF]
    counts = [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fb_run, fb_run[1:])]
    if len(counts) < CYCLES - 1:
        raise BenchError(f"transistor run: {len(counts)} fb periods")
    count_ok = int(all(c == N_DIV for c in counts))

    # the sign: each decision against its skew, and vring against each pulse
    dec_after = np.interp(ref + 4e-9, t, data["dec"]) > half
    # fb's first edge was held since the release: a stale decision. The decisions are
    # judged on their order against the skew at the detector's pins, and the skew that
    # parts them is printed as the detector's offset in the top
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
        "preset_offset_mhz": (probes[0] - F_TARGET) / 1e6,
        "probe_gain_khz": gain / 1e3,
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
    # each node's mean over the reference cycle before the first and before the last compared edge:
    # pcas carries steps of a few mV at each modulator step, which a sample would catch
    def cycle_mean(node, end):
        inside = (t > end - T_REF) & (t <= end)
        return float(np.trapezoid(data[node][inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    worst = 0.0
    for node in BIAS_NODES:
        a, b = cycle_mean(node, ref[0]), cycle_mean(node, ref[-1])
        drifts.append(f"{node} {a:.5f} V {1e3 * (b - a):+.3f} mV")
        worst = max(worst, abs(b - a))
    log("bias over the compared cycles: " + "; ".join(drifts))
    figures["bias_drift_mv"] = worst * 1e3
    if spur is not None:
        figures["spur_dbc"] = spur
    if offset is not None:
        figures["decision_offset_ps"] = offset * 1e12
    # the DCO's mean frequency over the compared cycles, and the net count of proportional steps in them
    inside = ck[(ck > ref[1]) & (ck < ref[-1])]
    n_up = int(np.count_nonzero((up_rise > ref[1]) & (up_rise < ref[-1])))
    n_dn = int(np.count_nonzero((dn_rise > ref[1]) & (dn_rise < ref[-1])))
    run = {"ref": ref, "skew": skew, "word": int(round(word * 256)), "decision_offset": offset, "f_start": f_start,
           "first": first_edge, "state": logic_start[0], "sd_offset": logic_start[1],
           "n_up": n_up, "n_dn": n_dn,
           "f_mean": (inside.size - 1) / (inside[-1] - inside[0]), "cycles_mean": inside.size - 1,
           "pulse_width": float(np.mean(up_widths + dn_widths)) if up_widths or dn_widths else None}
    log(f"fb periods in ck edges: {counts}; skew ps: {np.round(skew * 1e12, 1).tolist()}")
    log(f"vring steps: up {np.round(np.array(up_steps) * 1e3, 3).tolist()} mV,"
        f" dn {np.round(np.array(dn_steps) * 1e3, 3).tolist()} mV, quiet {base * 1e3:.3f} mV")
    log(f"probes: {probes[0] / 1e6:.3f} and {probes[1] / 1e6:.3f} MHz, {gain / 1e3:.1f} kHz a unit; word {word:.2f},"
        f" then {f_start / 1e6:.3f} MHz before the reference")
    return figures, run, problems
