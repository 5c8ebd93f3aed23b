"""Transistor lock run of the whole loop at one corner.

Finds the band and integral codes for 800 MHz on the corner's transistors, then
runs the whole analog top with the integral path and modulator acting (Icarus
through d_cosim) from those preset codes and vring, the reference delayed so the
first comparison starts well off, and measures the lock.
"""

import argparse
import math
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
KI_ACQUIRE = 2          # 2**ki LSBs of the 8 fractional bits a cycle
START_SKEW = 400e-12    # reference ahead of the first fb edge
T_RELEASE = 4e-9        # rst_n rises
T_ENABLE = 1e-9         # dco_en rises
T_CHAR = 70e-9
HOLD_CYCLES = 20
SPUR_OFFSETS = (25e6, 50e6)
SPUR_WINDOW = 1.0e-6
TMAX = "20p"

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
    def __init__(self, work, header, netlist, root, vdd):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.root = root
        self.vdd = vdd
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)

    def run(self, name, body, outputs):
        deck = os.path.join(self.work, name + ".sp")
        with open(deck, "w") as f:
            f.write(f"pundex {name}\n")
            f.write(f".include {self.header}\n")
            f.write(f".include {self.netlist}\n")
            f.write(f".include {self.root}/analog/pundex_analog.spice\n")
            f.write(body)
            f.write(".end\n")
        for out in outputs:
            path = os.path.join(self.work, out)
            if os.path.exists(path):
                os.remove(path)
        logfile = os.path.join(self.work, name + ".log")
        with open(logfile, "w") as f:
            code = subprocess.call(["ngspice", "-b", deck], cwd=self.work, stdout=f, stderr=subprocess.STDOUT)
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
        return os.path.join(self.work, outputs[0]) if outputs else None


def mixed_netlist(netlist, work, behavioural):
    """The corner's netlist with the named blocks replaced by their behavioural stand-ins."""
    with open(netlist) as f:
        lines = f.read().splitlines()
    kept, skipping = [], None
    for line in lines:
        words = line.split()
        if not skipping and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in behavioural:
            skipping = words[1]
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = None
            continue
        kept.append(line)
    here = os.path.dirname(os.path.abspath(__file__))
    for name in sorted(behavioural):
        kept.append(f".include {here}/behavioural/{name}.spice")
    path = os.path.join(work, "netlist_mixed.spice")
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


def top_line(tcode_nodes):
    return (f"xtop vdd 0 ref en rst_n n0 n1 n2 n3 n4 kp0 kp1 kp2 b0 b1 b2 b3 b4 b5\n"
            f"+ {tcode_nodes}\n"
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
    text += tie("en", True) + tie("win", False)
    text += "vdcoen dcoen_src 0 pwl(0 0 {t} 0 {t2} {{vdd}})\nxdcoen dcoen_src dco_en vddb 0 bench_buf\n".format(
        t=T_ENABLE, t2=T_ENABLE + 100e-12)
    return text


def char_body(band, units, vring_ic=None):
    """Open loop at a fixed band and integral unit count: ring, restorer and loads only."""
    text = BENCH_CELLS + static_controls(band, 0)
    for i in range(127):
        text += tie(f"t{i}", i < units)
    text += tie("sd", False) + tie("ref", False) + tie("rst_n", False) + tie("gate_en", True)
    text += top_line(bus("t", 127))
    if vring_ic is not None:
        text += f".ic v(vring)={vring_ic:.4f}\n"
    text += f"""
.control
save v(xtop.ck) v(vring)
tran 1p {T_CHAR} 0 {TMAX}
wrdata char.dat v(xtop.ck) v(vring)
quit
.endc
"""
    return text


def measure_char(path, vdd):
    data = measure.read_wrdata(path, ["ck", "vring"])
    t = data["time"]
    rising = measure.edges(t, data["ck"], vdd / 2)
    late = rising[rising > 0.4 * T_CHAR]
    if late.size < 10:
        raise BenchError(f"characterisation: the ring gave {late.size} edges after {0.4 * T_CHAR * 1e9:.0f} ns")
    freq = (late.size - 1) / (late[-1] - late[0])
    mask = t > 0.4 * T_CHAR
    vring = float(np.mean(data["vring"][mask]))
    return freq, vring


def characterise(runner):
    """Band with the integral at mid-code, then the integral word for F_TARGET."""
    cache = {}

    def freq_at(band, units):
        if (band, units) not in cache:
            path = runner.run(f"char_b{band}_u{units}", char_body(band, units), ["char.dat"])
            cache[(band, units)] = measure_char(path, runner.vdd)
            log(f"char band {band} units {units}: {cache[(band, units)][0] / 1e6:.2f} MHz,"
                f" vring {cache[(band, units)][1]:.3f} V")
        return cache[(band, units)]

    # secant on the band with the integral at mid-code
    lo, hi = 16, 48
    f_lo, f_hi = freq_at(lo, 64)[0], freq_at(hi, 64)[0]
    if not f_lo < f_hi:
        raise BenchError("characterisation: frequency does not rise with band")
    band = int(round(lo + (F_TARGET - f_lo) * (hi - lo) / (f_hi - f_lo)))
    band = min(max(band, 0), 63)
    for _ in range(4):
        f_band = freq_at(band, 64)[0]
        step = 1 if f_band < F_TARGET else -1
        neighbour = min(max(band + step, 0), 63)
        if neighbour == band:
            break
        f_next = freq_at(neighbour, 64)[0]
        if (f_band - F_TARGET) * (f_next - F_TARGET) <= 0:
            band = band if abs(f_band - F_TARGET) <= abs(f_next - F_TARGET) else neighbour
            break
        per_band = abs(f_next - f_band)
        jump = int(round(abs(F_TARGET - f_next) / max(per_band, 1e3)))
        band = min(max(neighbour + step * max(jump, 0), 0), 63)

    # integral word: secant in units, 8 fractional bits
    u0, u1 = 64, 80
    f0, f1 = freq_at(band, u0)[0], freq_at(band, u1)[0]
    per_unit = (f1 - f0) / (u1 - u0)
    if per_unit <= 0:
        raise BenchError("characterisation: frequency does not rise with the integral code")
    word = u0 + (F_TARGET - f0) / per_unit
    units = int(math.floor(word))
    if not 4 <= units <= 122:
        raise BenchError(f"characterisation: integral code {word:.2f} outside its span at band {band}")
    f_u, vring = freq_at(band, units)
    word = units + (F_TARGET - f_u) / per_unit
    return {"band": band, "word": word, "units": units, "per_unit_hz": per_unit,
            "f_units": f_u, "vring": vring}


def first_fb_edge(runner, char):
    """A short run of the lock deck without a reference: when does fb first rise?"""
    body = loop_body(char, t_ref1=None, t_stop=40e-9)
    path = runner.run("loop_start", body, ["loop_start.dat"])
    data = measure.read_wrdata(path, LOOP_VECTORS)
    fb = measure.edges(data["time"], data["fb"], runner.vdd / 2)
    if fb.size == 0:
        raise BenchError("no fb edge within 40 ns of reset release")
    return float(fb[0])


LOOP_VECTORS = ["ref", "fb", "clk_out", "dec", "clk_div", "vring", "isup"]


def loop_body(char, t_ref1, t_stop, ki=KI_ACQUIRE, kp=KP_ACQUIRE, vdd_name="{vdd}"):
    text = BENCH_CELLS + static_controls(char["band"], kp)
    if t_ref1 is None:
        text += tie("ref", False)
    else:
        text += (f"vref ref_src 0 pulse(0 {vdd_name} {t_ref1 - 100e-12:.6e} 100p 100p "
                 f"{T_REF / 2 - 100e-12:.6e} {T_REF:.6e})\nxref ref_src ref vddb 0 bench_buf\n")
    text += (f"vrst rst_src 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 100e-12:.4e} {vdd_name})\n"
             "xrst rst_src rst_n vddb 0 bench_buf\n")
    text += tie("gate_en", True)
    text += top_line(bus("t", 127))
    preset = int(round(char["word"] * 256))
    text += logic_lines(preset, ki)
    text += f".ic v(vring)={char['vring']:.4f}\n"
    out = "loop_start.dat" if t_ref1 is None else "loop.dat"
    text += f"""
.control
save v(ref) v(fb) v(clk_out) v(dec) v(clk_div) v(vring) i(vsup)
tran 1p {t_stop:.4e} 0 {TMAX}
wrdata {out} v(ref) v(fb) v(clk_out) v(dec) v(clk_div) v(vring) i(vsup)
quit
.endc
"""
    return text


def logic_lines(preset, ki):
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
+ sim_args=["{vvp}" "+preset={preset:x}" "+ki={ki}"]
alogic_out [{d_t} dsd] [{bus('t', 127)} sd] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p)
"""


def analyse(path, vdd, t_ref1, t_stop):
    data = measure.read_wrdata(path, LOOP_VECTORS)
    t = data["time"]
    ref = measure.edges(t, data["ref"], vdd / 2)
    fb = measure.edges(t, data["fb"], vdd / 2)
    ref = ref[ref < t_stop - 2e-9]
    skew = measure.skews(ref, fb, T_REF)
    if skew.size < HOLD_CYCLES + 10:
        raise BenchError(f"only {skew.size} reference cycles compared")
    start_err = abs(skew[0])
    hold_err = float(np.max(np.abs(skew[-HOLD_CYCLES:])))
    t_stop_spur = t_stop - 1e-9
    spur = measure.spur_dbc(t, data["clk_out"], F_TARGET, SPUR_OFFSETS, t_stop_spur - SPUR_WINDOW, t_stop_spur)
    power = measure.mean_power_mw(t, data["isup"], vdd, t_stop_spur - SPUR_WINDOW, t_stop_spur)

    # detector decision against the divided clock, in the locked window
    dec_changes = np.sort(np.concatenate([measure.edges(t, data["dec"], vdd / 2, True),
                                          measure.edges(t, data["dec"], vdd / 2, False)]))
    div_rise = measure.edges(t, data["clk_div"], vdd / 2)
    window = t_stop_spur - SPUR_WINDOW
    before, after = [], []
    for edge in div_rise[div_rise > window]:
        prior = dec_changes[dec_changes < edge]
        later = dec_changes[dec_changes > edge]
        if prior.size:
            before.append(edge - prior[-1])
        if later.size:
            after.append(later[0] - edge)
    figures = {
        "start_err_ps": start_err * 1e12,
        "hold_err_ps": hold_err * 1e12,
        "spur_dbc": spur,
        "power_mw": power,
    }
    if before and after:
        figures["dec_to_clkdiv_ns"] = min(before) * 1e9
        figures["clkdiv_to_dec_ns"] = min(after) * 1e9
    trace = np.column_stack([ref[:skew.size], skew * 1e12,
                             np.interp(ref[:skew.size], t, data["vring"])])
    return figures, trace


ROOT = os.getcwd()


def main():
    global ROOT
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=4e-6, help="length of the lock run (s)")
    parser.add_argument("--behavioural", default="", help="blocks to replace by stand-ins, comma separated")
    args = parser.parse_args()
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as err:
        raise SystemExit(f"loop: {err} is not set; run through signoff")
    ROOT = os.getcwd()
    try:
        behavioural = [name for name in args.behavioural.split(",") if name]
        if behavioural:
            netlist = mixed_netlist(netlist, work, behavioural)
        runner = Runner(work, header, netlist, ROOT, vdd)
        char = characterise(runner)
        log(f"codes for {F_TARGET / 1e6:.0f} MHz: band {char['band']}, integral {char['word']:.3f},"
            f" {char['per_unit_hz'] / 1e3:.1f} kHz a unit, vring {char['vring']:.3f} V")
        t_fb1 = first_fb_edge(runner, char)
        t_ref1 = t_fb1 - START_SKEW
        log(f"first fb edge {t_fb1 * 1e9:.3f} ns; first reference edge {t_ref1 * 1e9:.3f} ns")
        path = runner.run("loop", loop_body(char, t_ref1, args.stop), ["loop.dat"])
        figures, trace = analyse(path, vdd, t_ref1, args.stop)
    except (BenchError, measure.MeasureError) as err:
        log(f"loop: {err}")
        sys.exit(1)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(work, "cpu_seconds.txt"), "w") as f:
            f.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    np.savetxt(os.path.join(work, "lock_trace.csv"), trace, delimiter=",",
               header="t_ref_s,skew_ps,vring_v", comments="")
    figures["band"] = char["band"]
    figures["integral_code"] = char["word"]
    figures["unit_khz"] = char["per_unit_hz"] / 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
