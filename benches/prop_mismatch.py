"""dt_p of prop_pulse, up and down, read from the phase of the running ring (review L6)."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spice import Runner, SimulationError, read_wrdata  # noqa: E402
from spice.kit import kit_cells  # noqa: E402

F_TARGET = 800e6
# the detector's up and dn width at tt (bbpd_tb), through kit drivers from 50 ps source edges
PULSE = 1.4e-9
SOURCE_EDGE = 50e-12
# pulses start at one phase of the ring, as in lock where fb comes from the ring, so that up
# and dn meet one ripple phase of vring; a quarter cycle later moved the responses' ratio by
# under 0.2 % at tt. mismatch samples: kp 0 alone, the worst of the nominal runs, for the CPU
KP_CODES = (0, 1, 7)
QUARTERS = (0,)
SAMPLE_KP_CODES = (0,)
SAMPLE_QUARTERS = (0,)
MEMORY_KP = 7
FIRST_PULSE = 10e-9
MEMORY_CYCLES_APART = 4
MEMORY_UPS = 10
TAIL = 8e-9
# edges before a core's pulse must agree between its reference and pulsed runs: the other
# cores' pulses move the shared time grid by a few fs, other devices would move it by ps
FIT_START = 2e-9
AGREE = 0.02e-12
# the fit leaves out edges from a pulse's start to this long after its end
GUARD = 0.3e-9
TAUS = np.linspace(0.8e-9, 5e-9, 43)
SHARES = np.linspace(0.2, 2.0, 37)
# the one-pole fit leaves 0.3 to 1 % of the advance at tt and about 5 % at ss; the worst prints.
# It is judged against the mean of the up and dn advances that the asymmetry compares: a
# mismatch sample whose dn step was a fifth of its up step (0.1 against 0.52 ps, the sink pair's
# common node swinging by the switches' threshold difference) left the usual 12 fs of residual,
# 12 % of its own dn advance but 4 % of the figure's scale (design notes, DCO core)
FIT_RMS_LIMIT = 0.10
# calibration: a coarse run from a first guess, then one step on an assumed gain
CAL_CURRENT = 850e-6
CAL_GAIN = 0.75e12
CAL_STOP = 12e-9
CAL_WINDOW = 5e-9
CAL_STEP = "25p"
# 5 ps steps; the memory runs end once their dn pulse is read, which pays for them. Each pulsed
# run's time grid differs from its reference run's, and the ring's numerical phase error with it,
# by the same sign for up and dn: ideal, equal 0.4 uA pulses into the drawn core's vring (prop_pulse
# quiet) read +8.3 % at kp 0 with 10 ps steps and +2.3 % with 5 ps (tt)
STEP = "5p"
F_TOLERANCE = 0.02
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
FIT_RMS = []


class BenchError(RuntimeError):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def on_edges(edges, signs, first, cycles_apart, quarter=0):
    """Pulses as (start, sign): the first a number of quarter cycles after the first edge
    after first, the rest every cycles_apart cycles, so that each starts at one phase."""
    edges = np.asarray(edges, dtype=float)
    k = int(np.searchsorted(edges, first))
    needed = k + cycles_apart * (len(signs) - 1) + 1
    if needed >= edges.size:
        raise BenchError(f"the reference run has {edges.size} ring edges, {needed + 1} are needed")
    out = []
    for j, sign in enumerate(signs):
        edge = k + cycles_apart * j
        out.append((float(edges[edge] + quarter / 4 * (edges[edge + 1] - edges[edge])), sign))
    return out


def pulse_pwl(starts):
    points = ["0 0"]
    for t in sorted(starts):
        points.append(f"{t:.6e} 0 {t + SOURCE_EDGE:.6e} {{vdd}} {t + PULSE:.6e} {{vdd}} "
                      f"{t + PULSE + SOURCE_EDGE:.6e} 0")
    return "pwl(" + "\n+ ".join(points) + ")"


def deck(header, netlist, cells, current, vring, cores, stop, step, out):
    """Cores as {name: (kp code, pulses)}; a core with no pulses has its up and dn held low
    by its drivers."""
    body = ""
    vectors = []
    for name, (code, pulses) in cores.items():
        ups = [t for t, sign in pulses if sign > 0]
        dns = [t for t, sign in pulses if sign < 0]
        kp = ["vdd" if (code >> bit) & 1 else "0" for bit in range(3)]
        body += f"""
vup_{name} up_src_{name} 0 {pulse_pwl(ups)}
xup1_{name} up_src_{name} 0 0 vdd vdd up_b_{name} sky130_fd_sc_hd__inv_1
xup2_{name} up_b_{name} 0 0 vdd vdd up_{name} sky130_fd_sc_hd__inv_2
vdn_{name} dn_src_{name} 0 {pulse_pwl(dns)}
xdn1_{name} dn_src_{name} 0 0 vdd vdd dn_b_{name} sky130_fd_sc_hd__inv_1
xdn2_{name} dn_b_{name} 0 0 vdd vdd dn_{name} sky130_fd_sc_hd__inv_2
* bias as in dco_tb, one for each core, so that no core's pulses kick another's pb and nb
ipb_{name} pb_{name} 0 10u
xpb_{name} pb_{name} pb_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
inb_{name} vdd nb_{name} 10u
xnb_{name} nb_{name} nb_{name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ring current through a wide pmos mirror, as behind the dacs
iref_{name} gate_{name} 0 {current:.6e}
xdiode_{name} gate_{name} gate_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmirror_{name} vring_{name} gate_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xdut_{name} vring_{name} en up_{name} dn_{name} {kp[0]} {kp[1]} {kp[2]} pb_{name} nb_{name} ph_p_{name} ph_n_{name} vdd 0 dco_core
xrestore_{name} ph_p_{name} ph_n_{name} ck_{name} ckb_{name} vdd 0 level_restore
cck_{name} ck_{name} 0 5f
cckb_{name} ckb_{name} 0 5f
.ic v(vring_{name})={vring:.5f}
"""
        vectors += [f"d_{name}", f"v(vring_{name})"]
    lets = "\n".join(f"let d_{name} = v(ph_p_{name}) - v(ph_n_{name})" for name in cores)
    return f"""prop_mismatch
.include {header}
.include {netlist}
{cells}
vdd vdd 0 {{vdd}}


* the rings are released at 0.2 ns from the held state
ven en_src 0 pwl(0 0 0.2n 0 0.25n {{vdd}})
xen1 en_src 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xen2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_4
{body}
.control
tran {step} {stop:.6e}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {out} {" ".join(vectors)}
.endc
.end
"""


def rising_crossings(time, wave):
    """Times at which wave rises through zero, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise BenchError("crossings: empty or mismatched waveform")
    above = wave >= 0
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = wave[hits], wave[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 - v0 / (v1 - v0) * (t1 - t0)


def frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise BenchError(f"fewer than three ring edges between {start:.3e} and {stop:.3e} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def advance(reference, pulsed, first_pulse):
    """Edge times of the reference run less those of the pulsed run, edge by edge, as
    (times, advance): positive where the pulses have moved the ring's edges earlier."""
    reference = np.asarray(reference, dtype=float)
    pulsed = np.asarray(pulsed, dtype=float)
    count = min(reference.size, pulsed.size)
    if count < 4 or abs(reference.size - pulsed.size) > 1:
        raise BenchError(f"the runs have {reference.size} and {pulsed.size} ring edges")
    reference, pulsed = reference[:count], pulsed[:count]
    before = (reference >= FIT_START) & (reference < first_pulse)
    if not np.any(before):
        raise BenchError("no ring edge before the first pulse to compare the runs on")
    apart = float(np.max(np.abs(reference[before] - pulsed[before])))
    if apart > AGREE:
        raise BenchError(f"the runs differ by {apart * 1e12:.4f} ps before the first pulse, so their"
                         " devices or time grids differ")
    return reference, reference - pulsed


def fit_pulses(times, advances, pulses, width=PULSE, taus=TAUS, shares=SHARES):
    """Each pulse's share of the ring's phase advance in seconds, and the fit's tau, share and rms.

    After pulse j ends, its part of the advance is q_j (1 - a exp(-(t - end_j) / tau)): the
    charge leaves vring through one pole, and a is the part still to come at the pulse's end.
    Edges from a pulse's start to GUARD after its end are left out; tau and a are found on
    grids and the q_j by least squares.
    """
    times = np.asarray(times, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if times.size != advances.size:
        raise BenchError("fit: times and advances differ in length")
    keep = times >= pulses[0][0]
    for start, _ in pulses:
        keep &= ~((times >= start) & (times < start + width + GUARD))
    t = times[keep]
    y = advances[keep]
    for start, _ in pulses:
        if not np.any((t > start + width) & (t < start + width + 2 * TAIL)):
            raise BenchError(f"no ring edge after the pulse at {start:.3e} s")
    if t.size < len(pulses) + 3:
        raise BenchError(f"only {t.size} ring edges to fit {len(pulses)} pulses")
    best = None
    for tau in taus:
        for share in shares:
            columns = []
            for start, _ in pulses:
                end = start + width
                columns.append(np.where(t >= end, 1 - share * np.exp(-np.clip(t - end, 0, None) / tau), 0.0))
            matrix = np.column_stack(columns)
            solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
            if rank < matrix.shape[1]:
                continue
            rms = float(np.sqrt(np.mean((y - matrix @ solution) ** 2)))
            if best is None or rms < best[0]:
                best = (rms, tau, share, solution)
    if best is None:
        raise BenchError("the pulse fit is singular at every tau")
    rms, tau, share, solution = best
    return solution, tau, share, rms


def asymmetry_pct(up, dn):
    """(up - dn) against their mean, in %."""
    if up <= 0 or dn <= 0:
        raise BenchError(f"dt_p up {up:.3e} s and dn {dn:.3e} s must both be positive")
    return 100.0 * (up - dn) / ((up + dn) / 2)


def worst(values):
    """The value furthest from zero, sign kept."""
    values = list(values)
    if not values:
        raise BenchError("nothing to take the worst of")
    return max(values, key=abs)


def calibrate(runner, header, netlist, cells):
    """Ring current for 800 MHz and vring there: a coarse run at a first guess, then one
    step on an assumed gain, which the main runs check."""
    cal = deck(header, netlist, cells, CAL_CURRENT, 1.07, {"cal": (0, [])}, CAL_STOP, CAL_STEP, "cal.txt")
    (path,) = runner.run("calibrate", cal, ["cal.txt"])
    data = read_wrdata(path, ["d_cal", "v(vring_cal)"])
    f0 = frequency(rising_crossings(data["time"], data["d_cal"]), CAL_STOP - CAL_WINDOW, CAL_STOP)
    vring = float(np.mean(data["v(vring_cal)"][data["time"] >= CAL_STOP - CAL_WINDOW]))
    current = CAL_CURRENT + (F_TARGET - f0) / (CAL_GAIN * f0 / F_TARGET)
    log(f"calibration: {f0 / 1e6:.2f} MHz at {CAL_CURRENT * 1e6:.0f} uA, vring {vring:.4f} V;"
        f" {current * 1e6:.1f} uA for the main runs")
    return current, vring


def ring_edges(path, cores):
    data = read_wrdata(path, [f"d_{core}" for core in cores])
    return {core: rising_crossings(data["time"], data[f"d_{core}"]) for core in cores}


def quiet_run(runner, setup, cores, stop, name):
    """Ring edges of a run with no pulses, which place the pulses and are the baseline."""
    quiet = {core: (code, []) for core, (code, _) in cores.items()}
    (path,) = runner.run(f"{name}_reference", deck(*setup, quiet, stop, STEP, f"{name}_reference.txt"),
                         [f"{name}_reference.txt"])
    return ring_edges(path, quiet)


def pulsed_run(runner, setup, cores, pulses, stop, name):
    """Ring edges of one run with {core: pulses} on its cores."""
    loaded = {core: (code, pulses[core]) for core, (code, _) in cores.items()}
    (path,) = runner.run(name, deck(*setup, loaded, stop, STEP, f"{name}.txt"), [f"{name}.txt"])
    return ring_edges(path, loaded)


def extended(edges, stop):
    """Ring edges continued to stop at the period of their last four."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 5:
        raise BenchError("too few ring edges to continue")
    period = (edges[-1] - edges[-5]) / 4
    more = edges[-1] + period * np.arange(1, int((stop - edges[-1]) / period) + 2)
    return np.concatenate([edges, more])


def total_advance(pulses, times, moved, label, taus=TAUS):
    """Each pulse's whole advance, from the one-pole fit, signed so that each is positive, and
    the fit's rms residual."""
    shares, tau, share, rms = fit_pulses(times, moved, pulses, taus=taus)
    log(f"{label}: tau {tau * 1e9:.2f} ns, share {share:.2f}, rms {rms * 1e15:.2f} fs")
    return [sign * q for (_, sign), q in zip(pulses, shares)], rms


def fit_residual(label, residuals, advances):
    """The worst fit residual against the mean size of the advances that one figure compares:
    up against dn is read against their mean, so a residual of a tenth of that mean is a tenth
    of the figure's scale, however small one of the two is."""
    sizes = np.abs(np.asarray(advances, dtype=float))
    if sizes.size == 0 or not np.all(np.isfinite(sizes)) or not np.all(np.isfinite(residuals)):
        raise BenchError(f"{label}: no finite advance or residual to judge the fit on")
    scale = float(np.mean(sizes))
    if scale <= 0:
        raise BenchError(f"{label}: the pulses moved the ring by nothing")
    relative = float(np.max(residuals)) / scale
    if relative > FIT_RMS_LIMIT:
        raise BenchError(f"{label}: pulse fit residual {np.max(residuals) * 1e15:.1f} fs rms, {relative * 100:.1f} %"
                         f" of the pulses' mean advance {scale * 1e12:.3f} ps, over {FIT_RMS_LIMIT * 100:.0f} %")
    return relative


def shared_pole(fits):
    """The tau that fits every (times, advance, pulses) best together: one vring pole."""
    best = None
    for tau in TAUS:
        total = 0.0
        for times, moved, pulses in fits:
            rms = fit_pulses(times, moved, pulses, taus=[tau])[3]
            total += rms ** 2
        if best is None or total < best[0]:
            best = (total, tau)
    return best[1]


def after_pulse(times, moved, start, count):
    """The response's first count values from GUARD after the pulse's end, edge by edge."""
    times = np.asarray(times, dtype=float)
    index = np.nonzero(times >= start + PULSE + GUARD)[0]
    if index.size < count:
        raise BenchError(f"only {index.size} ring edges after the pulse at {start:.3e} s, {count} needed")
    return np.asarray(moved, dtype=float)[index[:count]]


def response_ratio(one, other):
    """Size of one response against another by least squares: both come from one pulse on a
    rising edge of one ring, so they share a shape."""
    one = np.asarray(one, dtype=float)
    other = np.asarray(other, dtype=float)
    if one.size != other.size or one.size < 3:
        raise BenchError(f"ratio: responses of {one.size} and {other.size} edges")
    # the first edges after the guard may still carry a switch's kick of either sign; a
    # response of the wrong sign as a whole is garbled
    if np.mean(one) <= 0 or np.mean(other) <= 0:
        raise BenchError("ratio: a response of the wrong sign")
    return float(np.dot(one, other) / np.dot(other, other))


def pair(runner, setup, cores):
    """Per core {name: (kp code, quarter)}: dt_p up and dn, the asymmetry in % and the dn
    response, from one up run and one dn run with the pulse at the same phase of the ring,
    against a run without pulses. Also the reference run's edges and the ring's frequency."""
    stop = FIRST_PULSE + 2 / F_TARGET + PULSE + TAIL
    reference = quiet_run(runner, setup, cores, stop, "pair")
    runs = {}
    for sign, name in ((+1, "pair_up"), (-1, "pair_dn")):
        pulses = {core: on_edges(reference[core], [sign], FIRST_PULSE, 1, quarter)
                  for core, (_, quarter) in cores.items()}
        runs[sign] = (pulses, pulsed_run(runner, setup, cores, pulses, stop, name))
    count = int((TAIL - GUARD) * F_TARGET) - 1
    out = {}
    for core in cores:
        response = {}
        fits = {}
        for sign, (pulses, edges) in runs.items():
            start = pulses[core][0][0]
            times, moved = advance(reference[core], edges[core], start)
            fits[sign] = (times, moved, pulses[core])
            response[2 * sign] = after_pulse(times, sign * moved, start, count)
        # up and dn charge one node, so their fits share its pole
        tau = shared_pole(fits.values())
        residuals = []
        for sign, (times, moved, pulses) in fits.items():
            (response[sign],), rms = total_advance(pulses, times, moved, f"{core} {'up' if sign > 0 else 'dn'}", [tau])
            residuals.append(rms)
        FIT_RMS.append(fit_residual(core, residuals, [response[1], response[-1]]))
        ratio = response_ratio(response[2], response[-2])
        out[core] = (response[1], response[-1], 200.0 * (ratio - 1) / (ratio + 1), response[-2])
    first = reference[next(iter(cores))]
    return out, reference, frequency(first, stop - CAL_WINDOW, stop)


def memory(runner, setup, lone, reference):
    """Response of a dn pulse four cycles after a run of ten up pulses, four cycles apart,
    against that of a lone dn pulse on the same ring: the run with it less the run without.
    Each pulse starts on a rising edge."""
    # the dn pulse comes MEMORY_CYCLES_APART after the last up, and its response is read for TAIL
    stop = FIRST_PULSE + (MEMORY_UPS * MEMORY_CYCLES_APART + 2) / F_TARGET + PULSE + TAIL
    core = f"kp{MEMORY_KP}_q0"
    cores = {core: (MEMORY_KP, 0)}
    ups = on_edges(extended(reference, stop), [+1] * MEMORY_UPS, FIRST_PULSE, MEMORY_CYCLES_APART)
    edges_ups = pulsed_run(runner, setup, cores, {core: ups}, stop, "memory_up")[core]
    # the dn pulse goes on the edge of the ring as the up pulses have left it
    last = int(np.argmin(np.abs(edges_ups - ups[-1][0])))
    if last + MEMORY_CYCLES_APART >= edges_ups.size:
        raise BenchError("the memory run ends before its dn pulse")
    start = float(edges_ups[last + MEMORY_CYCLES_APART])
    both = ups + [(start, -1)]
    edges_both = pulsed_run(runner, setup, cores, {core: both}, stop, "memory_up_dn")[core]
    times, moved = advance(edges_ups, edges_both, start)
    return response_ratio(after_pulse(times, -moved, start, lone.size), lone)


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        raise SystemExit(f"prop_mismatch: {err} is not set; run through signoff")
    figures = {}
    try:
        sampled = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", Path(header).read_text(), re.M | re.I)
        cells = kit_cells(Path(netlist).read_text(), KIT_CELLS)
        runner = Runner(work)
        current, vring = calibrate(runner, header, netlist, cells)
        setup = (header, netlist, cells, current, vring)

        codes, quarters = (SAMPLE_KP_CODES, SAMPLE_QUARTERS) if sampled else (KP_CODES, QUARTERS)
        cores = {f"kp{code}_q{quarter}": (code, quarter) for code in codes for quarter in quarters}
        results, reference, f_run = pair(runner, setup, cores)
        figures["f_mhz"] = f_run / 1e6
        figures["ring_current_ua"] = current * 1e6
        if abs(f_run / F_TARGET - 1) > F_TOLERANCE:
            raise BenchError(f"the ring ran at {f_run / 1e6:.1f} MHz, not within {F_TOLERANCE * 100:.0f} %"
                             f" of {F_TARGET / 1e6:.0f} MHz")
        for core, (up, dn, early, _) in results.items():
            figures[f"dtp_up_{core}_ps"] = up * 1e12
            figures[f"dtp_dn_{core}_ps"] = dn * 1e12
            figures[f"asymmetry_{core}_pct"] = asymmetry_pct(up, dn)
            # the same from the responses' first 8 ns alone, which the switches' kicks still sway
            figures[f"asymmetry_early_{core}_pct"] = early
        for code in codes:
            figures[f"asymmetry_kp{code}_pct"] = worst(figures[f"asymmetry_kp{code}_q{q}_pct"] for q in quarters)
        figures["asymmetry_pct"] = worst(figures[f"asymmetry_kp{code}_pct"] for code in codes)

        # memory: nominal devices only, since it comes from the circuit's own time constants
        if not sampled:
            core = f"kp{MEMORY_KP}_q0"
            figures["memory_pct"] = 100.0 * (memory(runner, setup, results[core][3], reference[core]) - 1)
        figures["fit_rms_pct"] = max(FIT_RMS) * 100
    except (BenchError, SimulationError, OSError) as err:
        log(f"prop_mismatch: {err}")
        sys.exit(1)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        (Path(os.environ["SIGNOFF_DIR"]) / "cpu_seconds.txt").write_text(
            f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
