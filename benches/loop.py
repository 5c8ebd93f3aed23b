"""Lock run of the whole loop at one corner, in the two runs of the plan.

A transistor run of 4 us would take well over 20 minutes a corner, so:
- the settling run keeps bias, both DACs, prop_pulse with the vring decap and the
  detector on transistors, with the integral path and modulator acting (Icarus
  through d_cosim), and replaces the ring and dividers by stand-ins fitted to
  dco_core at the corner. It starts from preset codes with the reference well off
  and gives start_err_ps, hold_err_ps and spur_dbc;
- the transistor run is the whole analog top on transistors for ten reference
  cycles, started in lock. It gives count_ok (every fb period is N ck periods),
  sign_ok (each decision and proportional pulse has the sign that cuts the error),
  power_mw and the decision timing against clk_div.
"""

import argparse
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

F_REF = 50e6
N_DIV = 16
F_TARGET = F_REF * N_DIV
T_REF = 1 / F_REF
KP_ACQUIRE = 7          # (kp + 1) x 0.5 ps: 4 ps
KI_ACQUIRE = 1          # 2**ki LSBs of the 8 fractional bits a cycle
START_SKEW = 400e-12    # reference ahead of fb at its first edge, settling run
LOCK_SKEW = 15e-12      # the same, transistor run
T_RELEASE = 4e-9        # rst_n rises
T_ENABLE = 1e-9         # dco_en rises
T_ALIGN = 150e-9        # the preset reaches tcode some 65 ns after release and settles by 150 ns at ss
T_CHAR = 210e-9
T_FIT = 50e-9
FIT_CURRENTS_UA = (300, 500, 650, 800, 950, 1100, 1300, 1600, 2000)
HOLD_CYCLES = 20
LOCK_CYCLES = 10
SPUR_OFFSETS = (25e6, 50e6)
SPUR_WINDOW = 1.0e-6
TMAX = "20p"            # transistor decks: 50 steps a DCO cycle
TMAX_SETTLE = "100p"    # settling deck: the fastest edges are the dividers'
STAND_INS = ("dco_ring", "level_restore", "div_prog", "out_buf")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


class Runner:
    def __init__(self, work, header, netlist, root, vdd, stiff=False):
        self.tmax = TMAX_SETTLE if stiff else TMAX
        self.work = work
        self.header = header
        self.netlist = netlist
        self.root = root
        self.vdd = vdd
        self.stiff = stiff
        self.cpu = {}
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)

    def start(self, name, body, outputs, top=True):
        """Write the deck and start ngspice; finish() waits for it."""
        body = body.replace("@TMAX@", self.tmax)
        deck = os.path.join(self.work, name + ".sp")
        with open(deck, "w") as f:
            f.write(f"pundex {name}\n")
            f.write(f".include {self.header}\n")
            f.write(f".include {self.netlist}\n")
            if top:
                f.write(f".include {self.root}/analog/pundex_analog.spice\n")
            f.write(".options klu\n")
            if self.stiff:
                # the stand-ins' phase node stalls trap's step control; gear damps it
                f.write(".options method=gear\n")
            f.write(body)
            f.write(".end\n")
        for out in outputs:
            path = os.path.join(self.work, out)
            if os.path.exists(path):
                os.remove(path)
        logfile = os.path.join(self.work, name + ".log")
        with open(logfile, "w") as log_handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.work, stdout=log_handle,
                                       stderr=subprocess.STDOUT)
        return (name, process, outputs, logfile)

    def finish(self, job):
        name, process, outputs, logfile = job
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        with open(logfile, errors="replace") as f:
            text = f.read()
        bad = [line for line in text.splitlines()
               if line.lower().startswith("error") or "timestep too small" in line.lower()
               or "could not find a valid modelname" in line.lower()]
        if code != 0 or bad:
            raise BenchError(f"{name}: ngspice failed (exit {code}): {bad[:3]}; see {logfile}")
        for out in outputs:
            if not os.path.exists(os.path.join(self.work, out)):
                raise BenchError(f"{name}: no {out}; see {logfile}")
        log(f"{name}: {self.cpu[name]:.0f} s CPU")
        return os.path.join(self.work, outputs[0]) if outputs else None

    def run(self, name, body, outputs, top=True):
        return self.finish(self.start(name, body, outputs, top))


def mixed_netlist(netlist, work, stand_ins, name):
    """The corner's netlist with the named blocks replaced by the given stand-in files."""
    with open(netlist) as f:
        lines = f.read().splitlines()
    found, kept, skipping = set(), [], None
    for line in lines:
        words = line.split()
        if not skipping and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in stand_ins:
            skipping = words[1]
            found.add(words[1])
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = None
            continue
        kept.append(line)
    missing = set(stand_ins) - found
    if missing:
        raise BenchError(f"stand-ins for blocks that are not in the netlist: {sorted(missing)}")
    for block in sorted(stand_ins):
        kept.append(f".include {stand_ins[block]}")
    path = os.path.join(work, name)
    with open(path, "w") as f:
        f.write("\n".join(kept) + "\n")
    return path


def bus(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count))


def tie(name, high):
    return f"v{name} {name} 0 {'{vdd}' if high else '0'}\n"


BENCH_CELLS = """
* bench drivers: real edges from kit devices on the bench supply
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv
.subckt bench_buf a y vdd vss
x1 a m vdd vss bench_inv
x2 m y vdd vss bench_inv
.ends bench_buf
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
"""


def top_line():
    return (f"xtop vdd 0 ref en rst_n n0 n1 n2 n3 n4 kp0 kp1 kp2 b0 b1 b2 b3 b4 b5\n"
            f"+ {bus('t', 127)}\n"
            f"+ sd win gate_en dco_en clk_out gate_on bias_ok dec clk_div ck_sd fb up dn\n"
            f"+ {bus('cnt', 10)}\n"
            f"+ vring pundex_analog\n")


def static_controls(band, kp):
    text = ""
    for bit in range(5):
        text += tie(f"n{bit}", (N_DIV >> bit) & 1)
    for bit in range(3):
        text += tie(f"kp{bit}", (kp >> bit) & 1)
    for bit in range(6):
        text += tie(f"b{bit}", (band >> bit) & 1)
    text += tie("en", True) + tie("win", False) + tie("gate_en", True)
    text += (f"vdcoen dcoen_src 0 pwl(0 0 {T_ENABLE:.4e} 0 {T_ENABLE + 100e-12:.4e} {{vdd}})\n"
             "xdcoen dcoen_src dco_en vddb 0 bench_buf\n")
    return text


# ring fit: dco_core on transistors, fed by an ideal current, restorer as its load

def fit_body(current_ua, vring_guess):
    return BENCH_CELLS + f"""
xbias vdd pb pcas nb bias_ok vdd 0 bias_gen
vup up 0 0
vdn dn 0 0
vkp0 kp0 0 0
vkp1 kp1 0 0
vkp2 kp2 0 0
vdcoen dcoen_src 0 pwl(0 0 {T_ENABLE:.4e} 0 {T_ENABLE + 100e-12:.4e} {{vdd}})
xdcoen dcoen_src dco_en vddb 0 bench_buf
ifeed 0 vring {current_ua}u
xdco vring dco_en up dn kp0 kp1 kp2 pb nb ph_p ph_n vdd 0 dco_core
xrestore ph_p ph_n ck ckb vdd 0 level_restore
* divider clock input and the output buffer
cck ck 0 8f
cckb ckb 0 8f
.ic v(vring)={vring_guess:.3f}
.control
save v(ph_p) v(vring)
tran 1p {T_FIT:.4e} 0 {TMAX}
wrdata fit.dat v(ph_p) v(vring)
quit
.endc
"""


def fit_ring(runner):
    """vring and frequency against the ring's current, for the stand-in."""
    table = []
    for current in FIT_CURRENTS_UA:
        guess = 0.85 + 0.28 * current / 1000
        path = runner.run(f"fit_{current}ua", fit_body(current, guess), ["fit.dat"], top=False)
        data = measure.read_wrdata(path, ["ph_p", "vring"])
        t = data["time"]
        late = t > 0.4 * T_FIT
        vring = float(np.mean(data["vring"][late]))
        level = 0.5 * (np.max(data["ph_p"][late]) + np.min(data["ph_p"][late]))
        rising = measure.edges(t, data["ph_p"], level)
        rising = rising[rising > 0.4 * T_FIT]
        if rising.size < 5:
            raise BenchError(f"ring fit: {rising.size} edges at {current} uA")
        freq = (rising.size - 1) / (rising[-1] - rising[0])
        table.append((current * 1e-6, vring, freq))
        log(f"fit {current} uA: vring {vring:.4f} V, {freq / 1e6:.2f} MHz")
    table.sort(key=lambda row: row[1])
    if any(b[1] <= a[1] or b[2] <= a[2] for a, b in zip(table, table[1:])):
        raise BenchError("ring fit: vring or frequency does not rise with current")
    return table


def write_stand_in_ring(work, table):
    """The fitted ring, with the table extended linearly past both ends."""
    (i0, v0, f0), (i1, v1, f1) = table[0], table[1]
    (ia, va, fa), (ib, vb, fb) = table[-2], table[-1]
    low = (v0 - 0.3, i0 - 0.3 * (i1 - i0) / (v1 - v0), f0 - 0.3 * (f1 - f0) / (v1 - v0))
    high = (vb + 0.5, ib + 0.5 * (ib - ia) / (vb - va), fb + 0.5 * (fb - fa) / (vb - va))
    rows = [(low[0], max(low[1], 0.0), max(low[2], 0.0))] + [(v, i, f) for i, v, f in table]
    rows.append(high)
    load = ", ".join(f"{v:.5f},{i:.5e}" for v, i, _ in rows)
    freq = ", ".join(f"{v:.5f},{f:.6e}" for v, _, f in rows)
    here = os.path.dirname(os.path.abspath(__file__))
    with open(os.path.join(here, "behavioural", "dco_ring.spice")) as f:
        text = f.read()
    text = text.replace("@LOAD_TABLE@", load).replace("@FREQ_TABLE@", freq)
    path = os.path.join(work, "dco_ring_fitted.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


# codes for 800 MHz on the settling deck, frequency from the stand-in ring's phase

def char_body(band, word, vring_ic):
    text = BENCH_CELLS + static_controls(band, KP_ACQUIRE)
    text += tie("ref", False) + release_lines()
    text += top_line()
    text += logic_lines(int(round(word * 256)), 0, frozen=True)
    # without a start for vring the operating point fails gmin and source stepping at ss
    text += f".ic v(vring)={vring_ic:.4f}\n"
    text += f"""
.control
save v(dco_phase) v(vring)
tran 1p {T_CHAR:.4e} 0 @TMAX@
wrdata char.dat v(dco_phase) v(vring)
quit
.endc
"""
    return text


def measure_char(path, vdd):
    data = measure.read_wrdata(path, ["phase", "vring"])
    t = data["time"]
    late = t > T_ALIGN
    if np.count_nonzero(late) < 10:
        raise BenchError("characterisation: too few points in the window")
    slope = np.polyfit(t[late], data["phase"][late], 1)[0]
    if not slope > 0:
        raise BenchError("characterisation: the ring's phase does not advance")
    return float(slope), float(np.mean(data["vring"][late]))


def characterise(runner, vring_ic):
    """Band with the integral at mid-code, then the integral word for F_TARGET."""
    cache = {}

    def freq_at(band, word):
        if (band, word) not in cache:
            name = f"char_b{band}_w{int(round(word * 256))}"
            path = runner.run(name, char_body(band, word, vring_ic), ["char.dat"])
            cache[(band, word)] = measure_char(path, runner.vdd)
            log(f"char band {band} word {word:.3f}: {cache[(band, word)][0] / 1e6:.3f} MHz,"
                f" vring {cache[(band, word)][1]:.4f} V")
        return cache[(band, word)]

    # words carry a fraction, so the modulator unit toggles as it will in lock
    mid = 64.5
    lo, hi = 16, 48
    f_lo, f_hi = freq_at(lo, mid)[0], freq_at(hi, mid)[0]
    if not f_lo < f_hi:
        raise BenchError("characterisation: frequency does not rise with band")
    band = int(round(lo + (F_TARGET - f_lo) * (hi - lo) / (f_hi - f_lo)))
    band = min(max(band, 0), 63)

    # the band whose mid-code lies nearest the target keeps the preset step from mid-code small
    per_band = (f_hi - f_lo) / (hi - lo)
    for _ in range(4):
        f_band = freq_at(band, mid)[0]
        miss = (F_TARGET - f_band) / per_band
        if abs(miss) <= 0.6:
            break
        band = min(max(band + int(round(miss)), 0), 63)
    if abs(miss) > 3:
        raise BenchError("characterisation: no band within reach of the target")

    w0, w1 = mid, mid + 32 if F_TARGET > f_band else mid - 32
    f0, f1 = freq_at(band, w0)[0], freq_at(band, w1)[0]
    per_unit = (f1 - f0) / (w1 - w0)
    if per_unit <= 0:
        raise BenchError("characterisation: frequency does not rise with the integral code")
    word = w0 + (F_TARGET - f0) / per_unit
    for _ in range(2):
        word = round(word * 256) / 256
        if not 4 <= word <= 122:
            raise BenchError(f"characterisation: integral code {word:.2f} outside its span at band {band}")
        f_w, vring = freq_at(band, word)
        if abs(f_w - F_TARGET) < 0.05 * per_unit:
            break
        word += (F_TARGET - f_w) / per_unit
    return {"band": band, "word": word, "per_unit_hz": per_unit, "vring": vring, "f_word": f_w}


# lock decks

def release_lines():
    return (f"vrst rst_src 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 100e-12:.4e} {{vdd}})\n"
            "xrst rst_src rst_n vddb 0 bench_buf\n")


def logic_lines(preset, ki, frozen=False):
    vvp = os.path.join(ROOT, "build", "rtl", "pundex_loop_cosim.vvp")
    if not os.path.exists(vvp):
        raise BenchError(f"{vvp} is missing: make rtl-cosim")
    d_t = bus("dt", 127)
    return f"""
* integral path and modulator: Icarus through d_cosim
alogic_in [rst_n clk_div ck_sd dec] [drst ddiv dcksd ddec] to_logic
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
alogic [drst ddiv dcksd ddec] [{d_t} dsd] pundex_logic
.model pundex_logic d_cosim simulation="ivlng"
+ sim_args=["{vvp}" "+preset={preset:x}" "+ki={ki}"{' "+freeze_cycles=1000000"' if frozen else ''}]
alogic_out [{d_t} dsd] [{bus('t', 127)} sd] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p)
"""


def lock_body(char, skew, t_stop, vectors, out, vdd, ki=KI_ACQUIRE, kp=KP_ACQUIRE):
    """The lock deck: the reference starts after T_ALIGN, skew ahead of fb's next edge.

    The run stops at T_ALIGN, predicts fb's next edge from its last two, moves
    the reference source there and resumes. The detector has held fb's first
    edge since the release, so its first decision is a stale one (fb first).
    """
    text = BENCH_CELLS + static_controls(char["band"], kp)
    width = T_REF / 2 - 100e-12
    text += (f"vref ref_src 0 pulse(0 {{vdd}} 1 100p 100p {width:.6e} {T_REF:.6e})\n"
             "xref ref_src ref vddb 0 bench_buf\n")
    text += release_lines()
    text += top_line()
    text += logic_lines(int(round(char["word"] * 256)), ki)
    text += f".ic v(vring)={char['vring']:.4f}\n"
    names = " ".join(vectors)
    text += f"""
.control
save {names}
stop when time = {T_ALIGN:.4e}
tran 1p {t_stop:.4e} 0 @TMAX@
meas tran fb_last when v(fb)={vdd / 2:.4f} rise=LAST
let from = fb_last - 1.25 * {T_REF:.4e}
meas tran fb_prev when v(fb)={vdd / 2:.4f} rise=1 td=$&from
let period = fb_last - fb_prev
let delay = fb_last + period - {skew:.4e} - 50p
if delay < {T_ALIGN + 1e-9:.4e}
  let delay = delay + period
end
echo aligned $&fb_prev $&fb_last $&delay
alter @vref[pulse] = [ 0 {vdd:.4f} $&delay 100p 100p {width:.6e} {T_REF:.6e} ]
resume
wrdata {out} {names}
quit
.endc
"""
    return text


SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(dco_phase)", "v(vring)"]


def analyse_settling(path, vdd, t_stop):
    data = measure.read_wrdata(path, ["ref", "fb", "phase", "vring"])
    t = data["time"]
    ref = measure.edges(t, data["ref"], vdd / 2)
    fb = measure.edges(t, data["fb"], vdd / 2)
    ref = ref[ref < t_stop - 2e-9]
    skew = measure.skews(ref, fb, T_REF)
    if skew.size < HOLD_CYCLES + 10:
        raise BenchError(f"only {skew.size} reference cycles compared")
    t_end = t_stop - 1e-9
    figures = {
        "start_err_ps": abs(skew[0]) * 1e12,
        "hold_err_ps": float(np.max(np.abs(skew[-HOLD_CYCLES:]))) * 1e12,
        "spur_dbc": measure.spur_from_phase(t, data["phase"], F_TARGET, SPUR_OFFSETS, t_end - SPUR_WINDOW, t_end),
    }
    trace = np.column_stack([ref[:skew.size], skew * 1e12, np.interp(ref[:skew.size], t, data["vring"])])
    return figures, trace


LOCK_VECTORS = ["v(ref)", "v(fb)", "v(xtop.ck)", "v(dec)", "v(clk_div)", "v(up)", "v(dn)", "v(vring)", "i(vsup)"]


def analyse_transistors(path, vdd, t_stop):
    names = ["ref", "fb", "ck", "dec", "clk_div", "up", "dn", "vring", "isup"]
    data = measure.read_wrdata(path, names)
    t = data["time"]
    half = vdd / 2
    ref = measure.edges(t, data["ref"], half)
    fb = measure.edges(t, data["fb"], half)
    ck = measure.edges(t, data["ck"], half)
    ref = ref[ref < t_stop - 3e-9]
    fb = fb[fb > T_ALIGN - T_REF]
    if ref.size < LOCK_CYCLES or fb.size < LOCK_CYCLES:
        raise BenchError(f"transistor run: {ref.size} reference and {fb.size} fb edges")
    skew = measure.skews(ref, fb, T_REF)

    # the count: ck edges in each fb period
    counts = [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fb, fb[1:])]
    count_ok = int(all(c == N_DIV for c in counts))

    # the sign: decision against skew, and vring against each pulse
    dec_after = np.interp(ref + 4e-9, t, data["dec"]) > half
    # the first decision is stale: fb's first edge was held since the release
    judged = np.abs(skew) > 3e-12
    judged[0] = False
    dec_ok = bool(np.all(dec_after[judged] == (skew[judged] > 0)))
    period = 1 / F_TARGET

    def mean_v(a, b):
        mask = (t >= a) & (t <= b)
        return float(np.mean(data["vring"][mask]))

    def pulse_steps(wave):
        starts = measure.edges(t, wave, half, True)
        ends = measure.edges(t, wave, half, False)
        steps = []
        for a in starts[starts > ref[0] + T_REF / 2]:
            later = ends[ends > a]
            if later.size and later[0] + 2 * period < t_stop:
                steps.append(mean_v(later[0] + 0.2e-9, later[0] + 0.2e-9 + period)
                             - mean_v(a - 0.2e-9 - period, a - 0.2e-9))
        return steps

    up_steps, dn_steps = pulse_steps(data["up"]), pulse_steps(data["dn"])
    quiet = [mean_v(r + 8e-9 + 1.4e-9, r + 8e-9 + 1.4e-9 + period) - mean_v(r + 8e-9 - period, r + 8e-9)
             for r in ref if r + 12e-9 < t_stop]
    base = float(np.mean(quiet)) if quiet else 0.0
    pulse_ok = (not up_steps or np.mean(up_steps) > base) and (not dn_steps or np.mean(dn_steps) < base)
    sign_ok = int(dec_ok and pulse_ok and bool(up_steps or dn_steps))

    t0 = ref[0] + T_REF / 2
    figures = {
        "count_ok": count_ok,
        "sign_ok": sign_ok,
        "lock_skew_ps": float(np.max(np.abs(skew))) * 1e12,
        "power_mw": measure.mean_power_mw(t, data["isup"], vdd, t0, ref[-1]),
    }
    # each cycle's decision instant: its up or dn pulse starts as the arbiter resolves, and dec
    # changes then too when the decision flips
    decisions = np.sort(np.concatenate([measure.edges(t, data["up"], half, True),
                                        measure.edges(t, data["dn"], half, True),
                                        measure.edges(t, data["dec"], half, True),
                                        measure.edges(t, data["dec"], half, False)]))
    div_rise = measure.edges(t, data["clk_div"], half)
    before, after = [], []
    for edge in div_rise[div_rise > t0]:
        prior, later = decisions[decisions < edge], decisions[decisions > edge]
        if prior.size and prior[-1] > t0:
            before.append(edge - prior[-1])
        if later.size:
            after.append(later[0] - edge)
    if not before or not after:
        raise BenchError("transistor run: no decision on both sides of a clk_div edge")
    figures["dec_to_clkdiv_ns"] = min(before) * 1e9
    figures["clkdiv_to_dec_ns"] = min(after) * 1e9
    log(f"fb periods in ck edges: {counts}; skew ps: {np.round(skew * 1e12, 1).tolist()}")
    log(f"vring steps: up {np.round(np.array(up_steps) * 1e3, 3).tolist()} mV,"
        f" dn {np.round(np.array(dn_steps) * 1e3, 3).tolist()} mV, quiet {base * 1e3:.3f} mV")
    return figures


# signoff starts a command in the project's root
ROOT = os.getcwd()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=4e-6, help="length of the settling run (s)")
    args = parser.parse_args()
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as err:
        raise SystemExit(f"loop: {err} is not set; run through signoff")
    here = os.path.dirname(os.path.abspath(__file__))
    figures = {}
    try:
        transistors = Runner(work, header, netlist, ROOT, vdd)
        table = fit_ring(transistors)
        np.savetxt(os.path.join(work, "ring_fit.csv"), np.array(table), delimiter=",",
                   header="i_ring_a,vring_v,f_hz", comments="")
        stand_ins = {"dco_ring": write_stand_in_ring(work, table)}
        for block in STAND_INS[1:]:
            stand_ins[block] = os.path.join(here, "behavioural", block + ".spice")
        mixed = Runner(work, header, mixed_netlist(netlist, work, stand_ins, "netlist_settling.spice"),
                       ROOT, vdd, stiff=True)

        vring_800 = float(np.interp(F_TARGET, [row[2] for row in table], [row[1] for row in table]))
        char = characterise(mixed, vring_800)
        log(f"codes for {F_TARGET / 1e6:.0f} MHz: band {char['band']}, integral {char['word']:.3f},"
            f" {char['per_unit_hz'] / 1e3:.1f} kHz a unit, vring {char['vring']:.4f} V")

        # the two runs need only the codes, so they run side by side, one thread each
        t_stop = T_ALIGN + (LOCK_CYCLES + 1) * T_REF
        settle_job = mixed.start("settle", lock_body(char, START_SKEW, args.stop, SETTLE_VECTORS,
                                                     "settle.dat", vdd), ["settle.dat"])
        lock_job = transistors.start("lock", lock_body(char, LOCK_SKEW, t_stop, LOCK_VECTORS, "lock.dat", vdd),
                                     ["lock.dat"])
        try:
            settle_path = mixed.finish(settle_job)
        finally:
            lock_path = transistors.finish(lock_job)
        settled, trace = analyse_settling(settle_path, vdd, args.stop)
        figures.update(settled)
        np.savetxt(os.path.join(work, "lock_trace.csv"), trace, delimiter=",",
                   header="t_ref_s,skew_ps,vring_v", comments="")
        figures.update(analyse_transistors(lock_path, vdd, t_stop))
        log(f"transistor run: {transistors.cpu['lock']:.0f} s CPU for {t_stop * 1e9:.0f} ns,"
            f" {transistors.cpu['lock'] / (t_stop * 1e9) * 4000 / 60:.0f} min extrapolated to 4 us")
    except (BenchError, measure.MeasureError) as err:
        log(f"loop: {err}")
        sys.exit(1)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(work, "cpu_seconds.txt"), "w") as f:
            f.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    figures["band"] = char["band"]
    figures["integral_code"] = char["word"]
    figures["unit_khz"] = char["per_unit_hz"] / 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
