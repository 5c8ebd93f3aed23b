"""Characterisation at the corner: the ring and dividers for their stand-ins, out_buf's load, and the codes."""

import math
import os

import numpy as np

import measure
import spice
from loop_deck import (BENCH_CELLS, F_TARGET, HERE, KP, N_DIV, BenchError, bus, deck, enable_lines, logic_lines,
                       ratio_ties, release_lines, static_controls, tie, top_line, wire_loads)

# ring: one run at coarse currents, one around the target, each current held long enough for vring to settle;
# the drawn core runs near 450 MHz at 450 uA at ss and ff, too few edges for the read window, so the
# lowest coarse current is 650 uA (about 575 MHz there)
COARSE_UA = (650, 900, 1500)
FINE_STEPS = (-0.03, 0.0, 0.03)
HOLD = (14e-9, 18e-9)   # coarse, fine
READ = 6e-9             # the last part of each hold is read
FIT_LOADS = ("vring", "ph_p", "ph_n", "ck", "ckb")
DIVIDER_LOADS = ("fb", "clk_div", "ck_sd")
T_DIVIDER = 36e-9

# codes on the settling deck: the stand-in ring's phase read over this window
T_CODES = (15e-9, 40e-9)
MID = 64.5              # a half fraction toggles the modulator unit every cycle, so the window sees its mean


def fit_body(currents, hold, vring_guess, loads):
    """dco_core fed by a current stepped through the list, the restorer loaded as in the top."""
    steps = [f"0 {currents[0]}u"]
    for k, (before, after) in enumerate(zip(currents, currents[1:]), start=1):
        steps.append(f"{k * hold:.4e} {before}u {k * hold + 0.2e-9:.4e} {after}u")
    stop = len(currents) * hold
    return BENCH_CELLS + f"""
xbias vdd pb pcas nb bias_ok vdd 0 bias_gen
{tie("up", False)}{tie("dn", False)}{''.join(tie(f"kp{bit}", (KP >> bit) & 1) for bit in range(3))}
{enable_lines()}
ifeed 0 vring pwl({' '.join(steps)})
xdco vring dco_en up dn kp0 kp1 kp2 pb nb ph_p ph_n vdd 0 dco_core
xrestore ph_p ph_n ck ckb vdd 0 level_restore
* out_buf and div_prog as their input loads, and the top's wires
cout_ck ck 0 {loads['c_out_ck']:.4e}
cout_ckb ckb 0 {loads['c_out_ckb']:.4e}
cdiv_ck ck 0 {loads['c_div_ck']:.4e}
{wire_loads(set(FIT_LOADS))}
.ic v(vring)={vring_guess:.3f}
.control
save v(ck) v(vring)
tran 1p {stop:.4e} 0 @TMAX@
wrdata fit.dat v(ck) v(vring)
quit
.endc
"""


def read_fit(path, currents, hold, vdd):
    data = spice.read_wrdata(path, ["ck", "vring"])
    t = data["time"]
    ck = measure.edges(t, data["ck"], vdd / 2)
    rows = []
    for k, current in enumerate(currents):
        a, b = (k + 1) * hold - READ, (k + 1) * hold
        inside = ck[(ck > a) & (ck < b)]
        if inside.size < 3:
            raise BenchError(f"ring fit: {inside.size} ck edges at {current} uA")
        freq = (inside.size - 1) / (inside[-1] - inside[0])
        vring = float(np.mean(data["vring"][(t > a) & (t < b)]))
        rows.append((current * 1e-6, vring, freq))
    return rows


def divider_body():
    """div_prog and out_buf at 800 MHz, N_DIV, each clock input from its own metered driver.

    A third driver of the same kind drives nothing, so each block's input load is
    the extra charge its driver draws a cycle over the idle one's, over vdd.
    """
    period = 1 / F_TARGET
    drivers = ""
    for name, source in (("ck_div", "ckp"), ("ck_out", "ckp"), ("ckb_out", "ckn"), ("idle", "ckp")):
        drivers += f"xd_{name} {source} {name} vd_{name} 0 bench_buf\nvd_{name} vd_{name} 0 {{vdd}}\n"
    return BENCH_CELLS + f"""
vck ckp 0 pulse(0 {{vdd}} 0.3n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
vckb ckn 0 pulse({{vdd}} 0 0.3n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
{drivers}{ratio_ties()}{tie("win", False)}{tie("gate_en", True)}
vrst rst_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
xdiv ck_div n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd {bus('cnt', 10)} vdd 0 div_prog
xout ck_out ckb_out gate_en rst_n clk_out gate_on vdd 0 out_buf
cclk_out clk_out 0 250f
* the detector's flop clock and the logic's clock roots, with the top's wires
cfb_in fb 0 2f
cdiv_in clk_div 0 4f
csd_in ck_sd 0 4f
{wire_loads(set(DIVIDER_LOADS))}
.control
save v(ck_div) v(fb) v(clk_div) v(ck_sd) i(vd_ck_div) i(vd_ck_out) i(vd_ckb_out) i(vd_idle)
tran 1p {T_DIVIDER:.4e} 0 @TMAX@
wrdata divider.dat v(ck_div) v(fb) v(clk_div) v(ck_sd) i(vd_ck_div) i(vd_ck_out) i(vd_ckb_out) i(vd_idle)
quit
.endc
"""


def divider_delays(path, vdd):
    """fb after its ck edge, clk_div and ck_sd after fb, in ck periods, and the clock input loads."""
    names = ["ck", "fb", "clk_div", "ck_sd", "i_ck_div", "i_ck_out", "i_ckb_out", "i_idle"]
    data = spice.read_wrdata(path, names)
    t = data["time"]
    ck = measure.edges(t, data["ck"], vdd / 2)
    fb = measure.edges(t, data["fb"], vdd / 2)
    div = measure.edges(t, data["clk_div"], vdd / 2)
    sd = measure.edges(t, data["ck_sd"], vdd / 2)
    if fb.size < 1 or ck.size < 8:
        raise BenchError("divider fit: no fb edge")
    period = float(np.mean(np.diff(ck)))
    edge = fb[0]
    before = ck[ck < edge]
    later_div, later_sd = div[div > edge], sd[sd > edge]
    if not before.size or not later_div.size or not later_sd.size:
        raise BenchError("divider fit: clk_div or ck_sd missing after fb")
    fb_ck = (edge - before[-1]) / period
    div_ck = (later_div[0] - edge) / period
    sd_ck = ((later_sd[0] - edge) / period) % 4
    if not N_DIV // 2 <= div_ck < N_DIV // 2 + 2:
        raise BenchError(f"divider fit: clk_div rises {div_ck:.2f} ck periods after fb")

    # input loads over eight whole cycles at the end
    a = ck[ck > T_DIVIDER - 11.5e-9][0]
    b = a + 8 * period
    idle = measure.mean_power_mw(t, data["i_idle"], vdd, a, b)

    def load(name):
        extra = (measure.mean_power_mw(t, data[name], vdd, a, b) - idle) * 1e-3
        return extra * period / vdd ** 2

    loads = {"c_div_ck": load("i_ck_div"), "c_out_ck": load("i_ck_out"), "c_out_ckb": load("i_ckb_out")}
    if not all(0 < value < 200e-15 for value in loads.values()):
        raise BenchError(f"input loads out of reason: {loads}")
    return {"fb_ck": fb_ck, "clk_div_ck": div_ck, "ck_sd_ck": sd_ck}, loads


def fit_ring(runner, header, netlist, vdd):
    """Frequency and vring against the ring's current, with the dividers' delays and the clock loads."""
    path, = runner.run("divider", deck("divider", header, netlist, divider_body(), top=False), ["divider.dat"])
    delays, loads = divider_delays(path, vdd)
    coarse = list(COARSE_UA)
    path, = runner.run("fit_coarse", deck("fit_coarse", header, netlist,
                                          fit_body(coarse, HOLD[0], 0.8 + 0.25 * coarse[0] / 1000, loads),
                                          top=False), ["fit.dat"])
    rows = read_fit(path, coarse, HOLD[0], vdd)
    freqs = [row[2] for row in rows]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError("ring fit: frequency does not rise with current")
    if not freqs[0] < F_TARGET < freqs[-1]:
        raise BenchError(f"ring fit: {F_TARGET / 1e6:.0f} MHz outside {freqs[0] / 1e6:.0f} to {freqs[-1] / 1e6:.0f}")
    i_target = float(np.interp(F_TARGET, freqs, [row[0] for row in rows])) * 1e6
    v_target = float(np.interp(F_TARGET, freqs, [row[1] for row in rows]))

    fine = [round(i_target * (1 + step), 1) for step in FINE_STEPS]
    path, = runner.run("fit_fine", deck("fit_fine", header, netlist,
                                        fit_body(fine, HOLD[1], v_target - 0.03, loads), top=False), ["fit.dat"])
    table = sorted(rows + read_fit(path, fine, HOLD[1], vdd))
    if any(b[1] <= a[1] or b[2] <= a[2] for a, b in zip(table, table[1:])):
        raise BenchError("ring fit: vring or frequency does not rise with current")
    return table, delays, loads


def dense_table(table, points=40):
    """The fitted points resampled on a monotone cubic in vring, extended linearly past both ends."""
    v = np.array([row[1] for row in table])
    i = np.array([row[0] for row in table])
    f = np.array([row[2] for row in table])
    grid = np.linspace(v[0], v[-1], points)
    rows = [(float(x), float(_pchip(v, i, x)), float(_pchip(v, f, x))) for x in grid]
    low = (v[0] - 0.3, i[0] - 0.3 * (i[1] - i[0]) / (v[1] - v[0]), f[0] - 0.3 * (f[1] - f[0]) / (v[1] - v[0]))
    high = (v[-1] + 0.5, i[-1] + 0.5 * (i[-1] - i[-2]) / (v[-1] - v[-2]), f[-1] + 0.5 * (f[-1] - f[-2]) / (v[-1] - v[-2]))
    return [(low[0], max(low[1], 0.0), max(low[2], 0.0))] + rows + [high]


def _pchip(x, y, at):
    """Monotone piecewise cubic (Fritsch and Carlson) through rising x."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slope[0], slope[-1] = delta[0], delta[-1]
    k = int(np.clip(np.searchsorted(x, at) - 1, 0, len(h) - 1))
    s = (at - x[k]) / h[k]
    h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
    return h00 * y[k] + h10 * h[k] * slope[k] + h01 * y[k + 1] + h11 * h[k] * slope[k + 1]


def write_stand_ins(work, table, delays, loads):
    """The fitted stand-in files for the settling run's netlist."""
    rows = dense_table(table)
    values = {
        "@LOAD_TABLE@": ", ".join(f"{v:.5f},{i:.5e}" for v, i, _ in rows),
        "@FREQ_TABLE@": ", ".join(f"{v:.5f},{f:.6e}" for v, _, f in rows),
        "@FB_CK@": f"{delays['fb_ck']:.4f}",
        "@CLK_DIV_CK@": f"{delays['clk_div_ck']:.4f}",
        "@CK_SD_CK@": f"{delays['ck_sd_ck']:.4f}",
        "@C_CK@": f"{loads['c_out_ck']:.4e}",
        "@C_CKB@": f"{loads['c_out_ckb']:.4e}",
    }
    paths = {}
    for block in ("dco_ring", "level_restore", "div_prog", "out_buf"):
        with open(os.path.join(HERE, "behavioural", block + ".spice")) as handle:
            text = handle.read()
        for key, value in values.items():
            text = text.replace(key, value)
        if "@" in text:
            raise BenchError(f"stand-in {block}: a placeholder is left")
        paths[block] = os.path.join(work, f"{block}_fitted.spice")
        with open(paths[block], "w") as handle:
            handle.write(text)
    return paths


# codes for F_TARGET on the settling deck

def codes_body(band, word, vring_ic):
    text = BENCH_CELLS + static_controls(band, KP, enabled=True)
    text += tie("ref", False) + release_lines()
    text += top_line()
    text += logic_lines(int(round(word * 256)), 0, frozen=True)
    # without a start for vring the operating point fails gmin and source stepping at ss
    text += f".ic v(vring)={vring_ic:.4f}\n"
    text += f"""
.control
save v(dco_phase) v(vring)
tran 1p {T_CODES[1]:.4e} 0 @TMAX@
wrdata codes.dat v(dco_phase) v(vring)
quit
.endc
"""
    return text


def read_codes(path):
    data = spice.read_wrdata(path, ["phase", "vring"])
    t = data["time"]
    window = (t > T_CODES[0]) & (t <= T_CODES[1])
    if np.count_nonzero(window) < 10:
        raise BenchError("codes: too few points in the window")
    slope = np.polyfit(t[window], data["phase"][window], 1)[0]
    if not slope > 0:
        raise BenchError("codes: the ring's phase does not advance")
    return float(slope), float(np.mean(data["vring"][window]))


def find_codes(runner, header, netlist, vring_ic, log):
    """Band with the integral at mid-code, then the integral word for F_TARGET."""
    cache = {}

    def freq_at(band, word):
        if (band, word) not in cache:
            name = f"codes_b{band}_w{int(round(word * 256))}"
            # without device bypass, as the settling run: with it a reading at tt lay 0.2 MHz (a quarter
            # of a unit) above the same deck's without, and the settling run started that far off
            path, = runner.run(name, deck(name, header, netlist, codes_body(band, word, vring_ic), stand_ins=True,
                                          bypass=False), ["codes.dat"])
            cache[(band, word)] = read_codes(path)
            log(f"codes band {band} word {word:.3f}: {cache[(band, word)][0] / 1e6:.3f} MHz,"
                f" vring {cache[(band, word)][1]:.4f} V")
        return cache[(band, word)]

    lo, hi = 16, 48
    f_lo, f_hi = freq_at(lo, MID)[0], freq_at(hi, MID)[0]
    if not f_lo < f_hi:
        raise BenchError("codes: frequency does not rise with band")
    per_band = (f_hi - f_lo) / (hi - lo)
    band = min(max(int(round(lo + (F_TARGET - f_lo) / per_band)), 0), 63)

    # the band whose mid-code lies nearest the target keeps the integral near mid-span
    miss = math.inf
    for _ in range(3):
        f_band = freq_at(band, MID)[0]
        miss = (F_TARGET - f_band) / per_band
        if abs(miss) <= 0.6:
            break
        band = min(max(band + int(round(miss)), 0), 63)
    if abs(miss) > 3:
        raise BenchError("codes: no band within reach of the target")

    other = MID + 16 if F_TARGET > f_band else MID - 16
    f_other = freq_at(band, other)[0]
    per_unit = (f_other - f_band) / (other - MID)
    if per_unit <= 0:
        raise BenchError("codes: frequency does not rise with the integral code")
    word = round((MID + (F_TARGET - f_band) / per_unit) * 256) / 256
    if not 4 <= word <= 122:
        raise BenchError(f"codes: integral code {word:.2f} outside its span at band {band}")

    # the lock point: a quadratic through the band's three readings (the DAC's bow between
    # the two words), solved for the target near the secant's word
    f_word, vring = freq_at(band, word)
    word = lock_point([MID, other, word], [f_band, f_other, f_word], F_TARGET)
    return {"band": band, "word": round(word * 256) / 256, "per_unit_hz": per_unit, "vring": vring,
            "per_band_hz": per_band}


def lock_point(words, freqs, target):
    """The word at which a quadratic through three (word, frequency) readings reaches the target.

    The root taken is the one within the readings' span where the fit rises; none there is an error.
    """
    if len(words) != 3 or len(set(words)) != 3:
        raise BenchError(f"lock point: three distinct words wanted, got {words}")
    a, b, c = np.polyfit(np.asarray(words, dtype=float), np.asarray(freqs, dtype=float) - target, 2)
    roots = np.roots([a, b, c]) if abs(a) > 1e-12 * abs(b) else np.array([-c / b])
    low, high = min(words) - 1, max(words) + 1
    inside = [float(r.real) for r in np.atleast_1d(roots)
              if abs(r.imag) < 1e-9 and low <= r.real <= high and 2 * a * r.real + b > 0]
    if len(inside) != 1:
        raise BenchError(f"lock point: {len(inside)} rising roots within {low:.1f} to {high:.1f}")
    return inside[0]
