"""Duty of clk_out at 800 MHz through the ring, restorer and out_buf into 250 fF, fed from a bench current.

The runs of one mismatch sample draw the same devices, because their decks differ only in the
feed current and the start of vring.
"""

import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spice import Runner, SimulationError, read_wrdata  # noqa: E402

F_TARGET = 800e6
F_TOLERANCE = 0.01
START_800 = 952e-6          # 800 MHz at about 952 uA of this bench's feed at tt and ff and 999 uA at ss, drawn core
                            # with the floorplan's wire loads (945 uA gave 795.0 / 770.3 / 794.5 MHz)
GAIN_800 = 0.70e12          # Hz/A near 800 MHz on the drawn core, 0.62 at ss to 0.78 at ff (dco_tb)
VRING_START = 0.85          # vring near 0.85 V + 280 mV/mA
VRING_PER_AMP = 280
STEPS = 2
SETTLE_LIMIT = 3e-3
STEPS_A_CYCLE = 60          # trap: the frequency reads 0.06 % low at 60 and 0.3 % low at 30
DIP_PER_AMP = 15            # V/A: the ring draws little in its first cycles, so vring starts this far low
T_RELEASE = 10e-12          # an early release keeps vring from charging while the ring is held
T_GATE = 3e-9               # gate_en rises once the ring runs
DUTY_CYCLES = (14, 8)       # the restorer's coupling settles in 2.3 ns; the chains alternate, so 8
KIT_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


class BenchError(Exception):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


# run environment and deck assembly

def environment():
    try:
        return {
            "work": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as err:
        raise SystemExit(f"{err} is not set; run through signoff") from None


def kit_cells(netlist, names):
    """The kit cells that a bench drives with and that the corner's netlist lacks."""
    with open(netlist) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    wanted = [name for name in names if name not in defined]
    if not wanted:
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_CELLS)
    try:
        with open(path) as handle:
            library = handle.read()
    except OSError as err:
        raise BenchError(f"kit cells: {err}") from None
    text = ""
    for name in wanted:
        found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", library, re.M | re.S | re.I)
        if not found:
            raise BenchError(f"kit cells: {name} is not in {path}")
        text += found.group(0) + "\n"
    return text


def deck(env, title, body, cells=("sky130_fd_sc_hd__buf_2",), options="klu bypass=1"):
    return (f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"
            f"{kit_cells(env['netlist'], cells)}"
            f".options {options}\n{body}.end\n")


def finish_all(runner, jobs):
    """Wait for every job, then raise the first failure."""
    results, failure = [], None
    for job in jobs:
        try:
            results.append(runner.finish(job))
        except SimulationError as err:
            failure = failure or err
    if failure:
        raise failure
    return results


def record_cpu(work):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(work, "cpu_seconds.txt"), "w") as handle:
        handle.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")


# deck pieces

def supplies():
    return ("vsup vdd 0 {vdd}\n"
            "vbench vddb 0 {vdd}\n"
            "xbias vdd pb pcas nb bias_ok vdd 0 bias_gen\n")


def release(node, at, falls_at=None):
    """A logic level through a kit buffer on the bench supply, rising at `at`."""
    wave = f"0 0 {at:.4e} 0 {at + 100e-12:.4e} {{vdd}}"
    if falls_at is not None:
        wave += f" {falls_at:.4e} {{vdd}} {falls_at + 100e-12:.4e} 0"
    return (f"v{node} {node}_src 0 pwl({wave})\n"
            f"x{node} {node}_src 0 0 vddb vddb {node} sky130_fd_sc_hd__buf_2\n")


def feed(current):
    # the bench current reaches vring through a mirror, so it meets a real source impedance
    device = "sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58"
    return (f"ifeed feed_gate 0 {current:.6e}\n"
            f"xfeed_diode feed_gate feed_gate vdd vdd {device}\n"
            f"xfeed feed_out feed_gate vdd vdd {device}\n"
            "vmeter feed_out vring 0\n")


def wire_loads(nets, path=os.path.join(ROOT, "analog", "pundex_analog.spice")):
    """The analog top's wire loads on the given nets between blocks, from its floorplan."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise BenchError(f"wire loads: {err}") from None
    text = ""
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[1] in nets and words[2] == "vgnd":
            text += f"{words[0]} {words[1]} 0 {words[3]}\n"
    return text


def ring(load):
    """dco_core with its restorer and the top's wire loads between them; load is 'caps' (the
    divider input and out_buf as capacitors) or 'buffer' (out_buf into 250 fF, the divider
    input as a capacitor)."""
    text = ("xdco vring dco_en 0 0 0 0 0 pb nb ph_p ph_n vdd 0 dco_core\n"
            "xrestore ph_p ph_n ck ckb vdd 0 level_restore\n")
    text += wire_loads(("vring", "ph_p", "ph_n", "ck", "ckb"))
    if load == "caps":
        return text + "cck ck 0 8f\ncckb ckb 0 8f\n"
    return text + ("cdiv ck 0 8f\n"
                   "xout ck ckb gate_en rst_n clk_out gate_on vdd 0 out_buf\n"
                   "cout clk_out 0 250f\n"
                   "con gate_on 0 5f\n")


# measurements

def crossings(time, wave, level):
    """Every crossing of level, interpolated, with +1 for a rise and -1 for a fall."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise BenchError("crossings: empty or mismatched waveform")
    above = wave >= level
    hits = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1, v0, v1 = time[hits], time[hits + 1], wave[hits], wave[hits + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0), np.where(above[hits + 1], 1, -1)


def ring_frequency(time, ph_p, ph_n, t_from, t_to):
    """Mean frequency from the rising zero crossings of ph_p - ph_n over an even number of
    periods in the window (successive periods of the two chains differ slightly), and the
    relative change from the window's first half to its second."""
    times, signs = crossings(time, np.asarray(ph_p) - np.asarray(ph_n), 0.0)
    rises = times[(signs > 0) & (times >= t_from) & (times <= t_to)]
    periods = (rises.size - 1) // 2 * 2
    if periods < 4:
        raise BenchError(f"ring: {rises.size} rising crossings between {t_from:.3e} and {t_to:.3e} s")
    rises = rises[:periods + 1]
    freq = periods / (rises[-1] - rises[0])
    half = periods // 2
    if half % 2:
        half -= 1
    first = half / (rises[half] - rises[0])
    second = (periods - half) / (rises[-1] - rises[half])
    return freq, (second - first) / freq, (rises[0], rises[-1])


def duty_pct(time, wave, level, t_from, cycles):
    """Mean high time over mean period, as %, over the first `cycles` whole periods after
    t_from, from the rising and falling crossings of level."""
    times, signs = crossings(time, wave, level)
    keep = times >= t_from
    times, signs = times[keep], signs[keep]
    rises = np.nonzero(signs > 0)[0]
    if rises.size < cycles + 1:
        raise BenchError(f"duty: {rises.size} rising edges after {t_from:.3e} s, need {cycles + 1}")
    first, last = rises[0], rises[cycles]
    span = times[first:last + 1]
    kinds = signs[first:last + 1]
    if np.any(kinds[1:] == kinds[:-1]):
        raise BenchError("duty: edges out of order")
    period = (span[-1] - span[0]) / cycles
    high = np.sum(span[1::2] - span[0:-1:2])
    return 100 * high / (cycles * period), period


# search for a frequency and the duty there

def buffer_body(current, vring_guess, times, out, gate_wave=None, enable_wave=None):
    """The ring fed at a current, with its restorer and out_buf into 250 fF. gate_wave and
    enable_wave give gate_en and en as pwl points; by default gate_en rises at T_GATE and en
    rises at T_RELEASE. dco_en is en or gate_on, as the logic makes it; the bias is up, as in lock."""
    t_stop, _, tmax = times
    gate = gate_wave or f"0 0 {T_GATE:.4e} 0 {T_GATE + 100e-12:.4e} {{vdd}}"
    enable = enable_wave or f"0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 100e-12:.4e} {{vdd}}"
    body = ("vsup vdd 0 {vdd}\n"
            "vbench vddb 0 {vdd}\n"
            f"ven en_src 0 pwl({enable})\n"
            "xen en_src 0 0 vddb vddb en sky130_fd_sc_hd__buf_2\n"
            "xdco_en en gate_on 0 0 vddb vddb dco_en sky130_fd_sc_hd__or2_1\n"
            "xbias vdd pb pcas nb bias_ok vdd 0 bias_gen\n"
            f"vgate gate_en_src 0 pwl({gate})\n"
            "xgate gate_en_src 0 0 vddb vddb gate_en sky130_fd_sc_hd__buf_2\n")
    body += release("rst_n", T_RELEASE)
    body += feed(current)
    body += ring("buffer")
    body += f".ic v(vring)={vring_guess - DIP_PER_AMP * current:.4f}\n"
    vectors = "v(ph_p) v(ph_n) v(vring) v(clk_out) v(gate_on) v(dco_en) i(vmeter)"
    body += f"""
.control
save {vectors}
tran 1p {t_stop:.4e} 0 {tmax:.4e}
wrdata {out} {vectors}
quit
.endc
"""
    return body


BUFFER_VECTORS = ["ph_p", "ph_n", "vring", "clk_out", "gate_on", "dco_en", "current"]
BUFFER_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__or2_1")


def timing(freq_guess, cycles):
    """Stop time, start of the measured window and largest step for a run of cycles at a frequency."""
    period = 1 / freq_guess
    t_stop = T_RELEASE + sum(cycles) * period
    return t_stop, t_stop - cycles[1] * period, period / STEPS_A_CYCLE


def run_at(runner, env, name, current, vring_guess, freq_guess, cycles, waves=None):
    """Start a run; waves(times) may return the gate_en and en pwl points and a later stop."""
    times = timing(freq_guess, cycles)
    gate, enable, t_stop = waves(times) if waves else (None, None, times[0])
    body = buffer_body(current, vring_guess, (t_stop,) + times[1:], f"{name}.dat", gate, enable)
    # the operating point starts at gmin stepping: in some mismatch samples of the cascoded
    # prop_pulse the first plain Newton step overflowed a poly resistor's expression, and
    # ngspice printed an error before gmin stepping found the same point
    text = deck(env, f"ring_buffer {name}", body, BUFFER_CELLS, options="klu bypass=1 noopiter")
    return runner.start(name, text, [f"{name}.dat"]), times


def measure_run(path, times, vdd, with_duty=True):
    data = read_wrdata(path, BUFFER_VECTORS)
    t = data["time"]
    t_stop, t_from, _ = times
    freq, drift, (a, b) = ring_frequency(t, data["ph_p"], data["ph_n"], t_from, t_stop)
    span = (t >= a) & (t <= b)
    # clk_out lags the ring, so the window holds one period less of it; an even count evens the chains
    periods = int(round((b - a) * freq))
    duty = duty_pct(t, data["clk_out"], vdd / 2, a, periods - 2)[0] if with_duty else None
    return {"freq": freq, "drift": drift, "vring": float(np.mean(data["vring"][span])),
            "metered": float(np.mean(data["current"][span])), "duty": duty, "data": data}


def search(runner, env, target, start, gain, label, cycles=DUTY_CYCLES, waves=None, with_duty=True):
    """Runs from a start current until the ring is within F_TOLERANCE of target: one step by
    the expected gain (Hz/A), then secant steps, at most STEPS in all. Returns every run,
    nearest first."""
    runs = []
    current = start
    for step in range(STEPS + 1):
        if runs:
            vring = runs[-1]["vring"] + (current - runs[-1]["current"]) * VRING_PER_AMP
            freq = runs[-1]["freq"] + (current - runs[-1]["current"]) * gain
        else:
            vring, freq = VRING_START + VRING_PER_AMP * current, target
        name = f"{label}_{step}"
        job, times = run_at(runner, env, name, current, vring, freq, cycles, waves=waves)
        (path,) = runner.finish(job)
        result = measure_run(path, times, env["vdd"], with_duty)
        result.update(current=current, times=times)
        runs.append(result)
        duty = f", duty {result['duty']:.2f} %" if with_duty else ""
        log(f"{label}: {current * 1e6:.1f} uA, {result['freq'] / 1e6:.2f} MHz, vring {result['vring']:.4f} V"
            f"{duty}, {runner.cpu[name]:.1f} s CPU")
        if abs(result["freq"] / target - 1) <= F_TOLERANCE:
            break
        if len(runs) == 1:
            current += (target - result["freq"]) / gain
        else:
            (i0, f0), (i1, f1) = [(r["current"], r["freq"]) for r in runs[-2:]]
            if f1 == f0:
                raise BenchError(f"{label}: frequency does not move with the current")
            current = i1 + (target - f1) * (i1 - i0) / (f1 - f0)
    runs.sort(key=lambda r: abs(r["freq"] - target))
    if abs(runs[0]["freq"] / target - 1) > F_TOLERANCE:
        raise BenchError(f"{label}: nearest run at {runs[0]['freq'] / 1e6:.2f} MHz after {len(runs)} runs")
    return runs


def main():
    env = environment()
    figures = {}
    try:
        runner = Runner(env["work"])
        best = search(runner, env, F_TARGET, START_800, GAIN_800, "duty")[0]
        if abs(best["drift"]) > SETTLE_LIMIT:
            raise BenchError(f"ring not settled: frequency moved {best['drift'] * 100:.3f} % over the window")
        figures["duty_pct"] = best["duty"]
        figures["f_mhz"] = best["freq"] / 1e6
        figures["current_ua"] = best["metered"] * 1e6
        figures["runs"] = len(runner.cpu)
    except (BenchError, SimulationError) as err:
        log(f"ring_buffer: {err}")
        sys.exit(1)
    finally:
        record_cpu(env["work"])
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
