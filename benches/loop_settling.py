"""The settling run: the loop from a phase error to lock, with the ring and dividers as fitted stand-ins."""

import numpy as np

import measure
import spice
from loop_deck import (BENCH_CELLS, F_TARGET, KI, KP, N_DIV, T_REF, BenchError, logic_lines, reference_alignment,
                       reference_lines, release_lines, static_controls, top_line)

START_SKEW = -320e-12   # fb ahead of the reference at its first edge, so the stale first decision agrees
# the word is corrected twice on the stand-in's frequency: the first window still holds
# vring's recovery from the start, the second the corrected codes; 20 and 40 ns are four
# and eight ck_sd periods, over which a quarter-unit word's modulator pattern repeats.
# The logic takes each word at the first ck_sd edge after the window, up to 5 ns on.
T_CORRECT = ((12e-9, 32e-9), (40e-9, 80e-9))
T_ALIGN = 102e-9
STOPS = len(T_CORRECT) + 1
LENGTH = 2.8e-6         # within 100 ps after about 100 cycles from the start step, then the 20 cycles held
HOLD_CYCLES = 20
SPUR_OFFSETS = (25e6, 50e6)
SPUR_WINDOW = 1.0e-6
VECTORS = ["v(ref)", "v(fb)", "v(dco_phase)", "v(vring)"]


def stop_time():
    return T_ALIGN + LENGTH


def body(char, vdd, skew=START_SKEW):
    """From the characterised codes, the reference placed on fb's next edge less the skew.

    A frequency error of 0.15 MHz already holds the loop at ki 1 over 100 ps for
    most of the run, and the codes deck's reading carries some of vring's start,
    so the run corrects its word twice on its own frequency before the reference
    starts. The word is kept to quarter units, so that the windows read it whole.
    """
    text = BENCH_CELLS + static_controls(char["band"], KP, enabled=True)
    width = T_REF / 2 - 100e-12
    text += reference_lines(width)
    text += release_lines()
    text += top_line()
    text += logic_lines(64 * int(round(char["word"] * 4)), KI, correct_at=[end + 0.5e-9 for _, end in T_CORRECT])
    text += f".ic v(vring)={char['vring']:.4f}\n"
    half = vdd / 2
    names = " ".join(VECTORS)
    period_lines = (f"meas tran phase_a find v(dco_phase) at={T_ALIGN - 15e-9:.4e}\n"
                    f"meas tran phase_b find v(dco_phase) at={T_ALIGN:.4e}\n"
                    f"let period = {N_DIV}*{15e-9:.4e}/(phase_b - phase_a)\n")
    text += f"\n.control\nsave {names} v(refcopy_src) v(refcopy)\n"
    text += "".join(f"stop when time = {end:.4e}\n" for _, end in T_CORRECT)
    text += f"stop when time = {T_ALIGN:.4e}\ntran 1p {stop_time():.4e} 0 @TMAX@\n"
    text += f"let word = {round(char['word'] * 4) / 4:.4f}\n"
    for k, (start, end) in enumerate(T_CORRECT):
        text += f"""
* the word for the target from the stand-in's own frequency
meas tran phase_c find v(dco_phase) at={start:.4e}
meas tran phase_d find v(dco_phase) at={end:.4e}
let f_read = (phase_d - phase_c)/{end - start:.4e}
let word = floor((word + ({F_TARGET:.6e} - f_read)/{char['per_unit_hz']:.6e})*4 + 0.5)/4
let code = 256*word
echo measured {k} $&f_read corrected $&code
echo $&code > correction
resume
"""
    text += f"""
* fb's period from the stand-in's phase: its first edge comes as the phase leaves 0, too soon
{reference_alignment(skew, half, T_ALIGN, period_lines)}
alter @vref[pulse] = [ 0 {vdd:.4f} $&delay 100p 100p {width:.6e} {T_REF:.6e} ]
resume
wrdata settle.dat {names}
quit
.endc
"""
    return text


def analyse(path, vdd):
    data = spice.read_wrdata(path, ["ref", "fb", "phase", "vring"])
    t = data["time"]
    t_stop = stop_time()
    ref = measure.edges(t, data["ref"], vdd / 2)
    fb = measure.edges(t, data["fb"], vdd / 2)
    ref = ref[ref < t_stop - 2e-9]
    skew = measure.skews(ref, fb, T_REF)
    if skew.size < HOLD_CYCLES + 10:
        raise BenchError(f"settling run: only {skew.size} reference cycles compared")
    t_end = t_stop - 1e-9
    figures = {
        "start_err_ps": abs(skew[0]) * 1e12,
        "hold_err_ps": float(np.max(np.abs(skew[-HOLD_CYCLES:]))) * 1e12,
        "spur_settling_dbc": measure.spur_from_phase(t, data["phase"], F_TARGET, SPUR_OFFSETS,
                                                     t_end - SPUR_WINDOW, t_end),
    }
    before = (t > T_ALIGN - 15e-9) & (t < ref[0])
    f_start = float(np.polyfit(t[before], data["phase"][before], 1)[0])
    trace = np.column_stack([ref[:skew.size], skew * 1e12, np.interp(ref[:skew.size], t, data["vring"])])
    return figures, ref[:skew.size], skew, f_start, trace
