"""dco_step_tb: prop_pulse's step dt_p, up and dn, at kp 0, the default kp and 7, on dco_core at
800 MHz, pulsed as long as the detector's own pulses last at the corner, each core's edges against a core without pulses on the same time grid. The run starts
from a settled operating point, and the pulses come once the ring has run 25 ns (design notes,
dco_core layout). The default kp is the loop model's KP_DEFAULT."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import KP_DEFAULT  # noqa: E402
from spice import Runner, SimulationError, read_wrdata  # noqa: E402
from spice.kit import kit_cells  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from prop_mismatch import BenchError, frequency, rising_crossings  # noqa: E402

F_TARGET = 800e6
UNIT_PS = 0.5  # dt_p = (kp + 1) x 0.5 ps at 800 MHz by design
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
# the cores are pulsed for as long as the detector's own up and dn pulses last at the corner (about
# 1.4 ns at tt, 2 ns at ss, 1.1 ns at ff), read from a run of the detector alone: fb 20 ps late
# at 21 ns (an up pulse) and 20 ps early at 41 ns (a dn pulse)
DETECTOR_SKEW = 20e-12
WIDTH_MIN = 0.5e-9
WIDTH_MAX = 3e-9
# the run starts from the operating point with vring held at its running value and the ring held,
# so that every bias has settled; the ring is released at once. From there the sink mirror's gate
# is within 0.1 mV of its final value 25 ns on, where starting from vring at 0 V left it 2.5 mV
# off after 160 ns (design notes, dco_core layout)
RELEASE = 0.2e-9
# up 25 ns after the release, dn 12.5 ns later; each read from 9.5 to 12 ns after its pulse
# starts, 5 vring poles (2.1 ns) on
UP_AT = RELEASE + 25e-9
EDGE_TAU = 15e-12
DN_AT = UP_AT + 12.5e-9
READ_FROM = 9.5e-9
READ_TO = 12e-9
PRE = 10e-9
STOP = DN_AT + READ_TO + 0.5e-9
# the phase against the reference may drift by at most this much over the 10 ns before the
# first pulse, a tenth of the kp 0 step, or the bias is not settled
DRIFT_LIMIT_PS = 0.05
# 10 ps steps: within 1 % of 5 ps steps at kp 0 and 7 on the drawn core, at two thirds of the CPU
STEP = "10p"
# calibration: the reference core alone from vring at a first guess, its frequency from 15 to
# 25 ns, then a step on an assumed gain and one on the measured gain
CAL_CURRENT = 930e-6
CAL_VRING = 1.09
CAL_GAIN = 0.75e12
CAL_STOP = 25e-9
CAL_FROM = 15e-9
F_TOLERANCE = 0.02


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def kp_codes(default=KP_DEFAULT):
    """kp 0, the default and 7, each once, in that order."""
    if not 0 <= default <= 7 or int(default) != default:
        raise BenchError(f"KP_DEFAULT {default} is not a 3-bit code")
    return sorted({0, int(default), 7})


def design_ps(kp):
    return (kp + 1) * UNIT_PS


def ring_node(netlist_text, core, node):
    """A ring node of core as the deck names it: the extracted dco_core is flat (p0), the
    schematic holds the ring as xring (xring.p0)."""
    found = re.search(r"^\.subckt\s+dco_core\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist has no dco_core")
    flat = any(line.split()[1:5].count(node) for line in found.group(1).splitlines()
               if line[:1] in "xXmM" and "sky130_fd_pr__" in line)
    return f"xdut_{core}.{node}" if flat else f"xdut_{core}.xring.{node}"


def held_nodesets(netlist_text, cores, vring):
    """The held ring's state (p0 low, n0 at vring) as a starting guess for each core's operating
    point: from the held ring, Newton may settle on a second solution (ss, kp 7 core: p0 0.76 V,
    n0 0.28 V), from which the ring starts half a period late and runs 0.05 % slow."""
    lines = []
    for core in cores:
        lines.append(f".nodeset v({ring_node(netlist_text, core, 'p0')})=0"
                     f" v({ring_node(netlist_text, core, 'n0')})={vring:.5f}")
    return "\n".join(lines)


def deck(header, netlist, cells, current, vring, codes, stop, step, start, out, pulses=True, widths=(1.5e-9, 1.5e-9)):
    """A reference core without pulses and one core for each kp code, each fed current into vring
    through a wide pmos mirror, with its own pb and nb diodes. The run starts from the operating
    point with vring held at its running value and the rings held, so that every bias has settled;
    the rings are released at 0.2 ns."""
    body = ""
    names = ["ref"] + [f"kp{code}" for code in codes]
    for name in names:
        code = None if name == "ref" else int(name[2:])
        kp = ["0"] * 3 if code is None else ["vdd" if (code >> bit) & 1 else "0" for bit in range(3)]
        pulsed = pulses and code is not None
        up, dn = (f"up_{name}", f"dn_{name}") if pulsed else ("0", "0")
        if pulsed:
            body += f"""
* this core's own up and dn drivers, as the detector's
xup1_{name} up_src 0 0 vdd vdd up_b_{name} sky130_fd_sc_hd__inv_1
xup2_{name} up_b_{name} 0 0 vdd vdd up_{name} sky130_fd_sc_hd__inv_2
xdn1_{name} dn_src 0 0 vdd vdd dn_b_{name} sky130_fd_sc_hd__inv_1
xdn2_{name} dn_b_{name} 0 0 vdd vdd dn_{name} sky130_fd_sc_hd__inv_2
"""
        body += f"""
ipb_{name} pb_{name} 0 10u
xpb_{name} pb_{name} pb_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
inb_{name} vdd nb_{name} 10u
xnb_{name} nb_{name} nb_{name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_{name} vring_{name} vdd feed
xdut_{name} vring_{name} en {up} {dn} {kp[0]} {kp[1]} {kp[2]} pb_{name} nb_{name} php_{name} phn_{name} vdd 0 dco_core
xload_{name} php_{name} phn_{name} vdd restorer_load
ed_{name} d_{name} 0 php_{name} phn_{name} 1
.ic v(vring_{name})={vring:.5f}
"""
    vectors = " ".join(f"v(d_{name})" for name in names) + f" v(vring_{names[0]})"
    held = held_nodesets(Path(netlist).read_text(), names, vring)
    edge = 0.05e-9
    return f"""dco_step_tb
.include {header}
.include {netlist}
{cells}
vdd vdd 0 {{vdd}}

* ring current: a reference into a wide pmos mirror, as behind the dacs
.subckt feed out vdd
iref gate 0 {current:.6e}
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmirror out gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
.ends feed

* the level restorer on every core
.subckt restorer_load ph_p ph_n vdd
xrestore ph_p ph_n ck ckb vdd 0 level_restore
cck ck 0 5f
cckb ckb 0 5f
.ends restorer_load

* en through kit inverters, as from the logic; up and dn sources for each core's drivers
ven en_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + edge:.4e} {{vdd}})
xen1 en_src 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xen2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
* up and dn sources without corners (tanh edges, about 35 ps): a pwl corner at the dn pulse's
* start stalled the ff run (timestep too small)
bup up_src 0 v = {{vdd}} * 0.5 * (tanh((time - {UP_AT:.6e}) / {EDGE_TAU:.3e}) - tanh((time - {UP_AT + widths[0]:.6e}) / {EDGE_TAU:.3e}))
bdn dn_src 0 v = {{vdd}} * 0.5 * (tanh((time - {DN_AT:.6e}) / {EDGE_TAU:.3e}) - tanh((time - {DN_AT + widths[1]:.6e}) / {EDGE_TAU:.3e}))
{body}
{held}
.control
tran {step} {stop:.6e} {start:.6e}
set wr_singlescale
set wr_vecnames
wrdata {out} {vectors}
.endc
.end
"""


def lead(reference, edges):
    """(times, lead) of a core's edges on the reference's: each reference edge less the core's
    nearest edge, positive where the core's edges come earlier."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 4 or edges.size < 4:
        raise BenchError(f"too few ring edges: {reference.size} and {edges.size}")
    index = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1)
    nearer = np.where(np.abs(edges[index - 1] - reference) < np.abs(edges[index] - reference), index - 1, index)
    gaps = reference - edges[nearer]
    period = np.median(np.diff(reference))
    if np.any(np.abs(gaps) > 0.25 * period):
        raise BenchError("a core's edges are more than a quarter period from the reference's")
    return reference, gaps


def in_phase(reference, rises, falls):
    """The core's rising or falling crossings of ph_p - ph_n, whichever pair with the reference's
    rising ones within a quarter period: a ring released from the held state may start in either
    sense (ss, kp 7 core: half a period from the reference), which moves every edge alike and
    not the step."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 4:
        raise BenchError(f"too few reference edges: {reference.size}")
    period = np.median(np.diff(reference))
    for edges in (np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)):
        if edges.size < 4:
            continue
        index = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1)
        gaps = np.minimum(np.abs(edges[index - 1] - reference), np.abs(edges[index] - reference))
        if np.median(gaps) < 0.25 * period:
            return edges
    raise BenchError("a core's edges pair with the reference's in neither sense")


def mean_in(times, values, start, stop):
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two ring edges between {start:.4e} and {stop:.4e} s")
    return float(np.mean(values[inside]))


def steps(times, gaps, up_at=UP_AT, dn_at=DN_AT):
    """dt_p up and dn in seconds and the drift before the up pulse: the lead's rise after the up
    pulse and its fall after the dn pulse, each read 9.5 to 12 ns after the pulse starts (a pulse
    lasts at most WIDTH_MAX)."""
    pre = mean_in(times, gaps, up_at - PRE, up_at)
    before = (times >= up_at - PRE) & (times < up_at)
    slope = np.polyfit(times[before], gaps[before], 1)[0]
    after_up = mean_in(times, gaps, up_at + READ_FROM, up_at + READ_TO)
    after_dn = mean_in(times, gaps, dn_at + READ_FROM, dn_at + READ_TO)
    return after_up - pre, after_up - after_dn, slope * PRE


def ring_at(runner, header, netlist, cells, current, vring, name):
    """Frequency and mean vring of the reference core alone at a feed current."""
    text = deck(header, netlist, cells, current, vring, [], CAL_STOP, "20p", 0, f"{name}.txt", pulses=False)
    (path,) = runner.run(name, text, [f"{name}.txt"])
    data = read_wrdata(path, ["v(d_ref)", "v(vring_ref)"])
    f = frequency(rising_crossings(data["time"], data["v(d_ref)"]), CAL_FROM, CAL_STOP)
    return f, float(np.mean(data["v(vring_ref)"][data["time"] >= CAL_FROM]))


def detector_deck(header, netlist, cells, out):
    """The detector alone, as in its own bench: kit drivers on ref and fb, released at 8 ns; fb
    20 ps late at 21 ns and 20 ps early at 41 ns."""
    late, early = 21e-9 + DETECTOR_SKEW, 41e-9 - DETECTOR_SKEW
    edge = 100e-12
    return f"""dco_step_tb detector
.include {header}
.include {netlist}
{cells}
vdd vdd 0 {{vdd}}
vrst rst_n 0 pwl(0 0 8n 0 8.1n {{vdd}})
vref ref_src 0 pulse(0 {{vdd}} 1n {edge:.3e} {edge:.3e} {10e-9 - edge:.4e} 20n)
vfb fb_src 0 pwl(0 0 1n 0 {1e-9 + edge:.4e} {{vdd}} 11n {{vdd}} {11e-9 + edge:.4e} 0
+ {late:.6e} 0 {late + edge:.6e} {{vdd}} {late + 10e-9:.6e} {{vdd}} {late + 10e-9 + edge:.6e} 0
+ {early:.6e} 0 {early + edge:.6e} {{vdd}} {early + 10e-9:.6e} {{vdd}} {early + 10e-9 + edge:.6e} 0)
xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1
xref2 ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfb1 fb_src 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
xfb2 fb_b 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
xdet ref fb rst_n up dn dec vdd 0 bbpd
* the prop_pulse input it drives
cup up 0 2f
cdn dn 0 2f
cdec dec 0 5f
.control
tran 5p 45n 18n
set wr_singlescale
set wr_vecnames
wrdata {out} v(up) v(dn) v(vdd)
.endc
.end
"""


def pulse_widths(time, wave, half):
    """Widths of the pulses of wave above half, from its rising to its falling crossing."""
    time = np.asarray(time, dtype=float)
    rises = rising_crossings(time, np.asarray(wave, dtype=float) - half)
    falls = rising_crossings(time, half - np.asarray(wave, dtype=float))
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(float(after[0] - rise))
    return widths


def detector_widths(runner, header, netlist, cells):
    """The detector's up pulse for a late fb and its dn pulse for an early fb, one each."""
    (path,) = runner.run("detector", detector_deck(header, netlist, cells, "detector.txt"), ["detector.txt"])
    data = read_wrdata(path, ["v(up)", "v(dn)", "v(vdd)"])
    half = float(data["v(vdd)"][0]) / 2
    out = []
    for name in ("v(up)", "v(dn)"):
        widths = pulse_widths(data["time"], data[name], half)
        if len(widths) != 1 or not WIDTH_MIN <= widths[0] <= WIDTH_MAX:
            raise BenchError(f"the detector gave {name} pulses of {[w * 1e9 for w in widths]} ns, not one"
                             f" of {WIDTH_MIN * 1e9} to {WIDTH_MAX * 1e9} ns")
        out.append(widths[0])
    return tuple(out)


def calibrate(runner, header, netlist, cells):
    """Ring current for 800 MHz and vring there: a run at a first guess, a step on an assumed
    gain, then a step on the gain the two runs show, which the main run checks."""
    current, vring = CAL_CURRENT, CAL_VRING
    f0, vring = ring_at(runner, header, netlist, cells, current, vring, "calibrate")
    step = (F_TARGET - f0) / (CAL_GAIN * f0 / F_TARGET)
    f1, vring1 = ring_at(runner, header, netlist, cells, current + step, vring, "calibrate2")
    if f1 == f0:
        raise BenchError("calibration: the ring's frequency does not move with its current")
    gain = (f1 - f0) / step
    current = current + step + (F_TARGET - f1) / gain
    vring = vring1 + (vring1 - vring) * (F_TARGET - f1) / (f1 - f0)
    log(f"calibration: {f0 / 1e6:.2f} and {f1 / 1e6:.2f} MHz; {current * 1e6:.1f} uA and vring {vring:.4f} V"
        " for the main run")
    return current, vring


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        raise SystemExit(f"dco_step_tb: {err} is not set; run through signoff")
    figures = {}
    runner = None
    try:
        codes = kp_codes()
        cells = kit_cells(Path(netlist).read_text(), KIT_CELLS)
        runner = Runner(work)
        widths = detector_widths(runner, header, netlist, cells)
        figures["width_up_ns"], figures["width_dn_ns"] = widths[0] * 1e9, widths[1] * 1e9
        current, vring = calibrate(runner, header, netlist, cells)
        start = round(UP_AT - PRE - 2e-9, 9)
        text = deck(header, netlist, cells, current, vring, codes, STOP, STEP, start, "steps.txt", widths=widths)
        (path,) = runner.run("steps", text, ["steps.txt"])
        names = ["ref"] + [f"kp{code}" for code in codes]
        data = read_wrdata(path, [f"v(d_{name})" for name in names])
        edges = {name: rising_crossings(data["time"], data[f"v(d_{name})"]) for name in names}
        for name in names[1:]:
            falls = rising_crossings(data["time"], -data[f"v(d_{name})"])
            edges[name] = in_phase(edges["ref"], edges[name], falls)
        f_run = frequency(edges["ref"], start, STOP)
        figures["f_mhz"] = f_run / 1e6
        figures["ring_current_ua"] = current * 1e6
        if abs(f_run / F_TARGET - 1) > F_TOLERANCE:
            raise BenchError(f"the ring ran at {f_run / 1e6:.1f} MHz, not within {F_TOLERANCE * 100:.0f} %"
                             f" of {F_TARGET / 1e6:.0f} MHz")
        for code in codes:
            times, gaps = lead(edges["ref"], edges[f"kp{code}"])
            up, dn, drift = steps(times, gaps)
            if abs(drift) * 1e12 > DRIFT_LIMIT_PS:
                raise BenchError(f"kp {code}: the lead drifts {drift * 1e12:.3f} ps in the 10 ns before the"
                                 f" up pulse, over {DRIFT_LIMIT_PS} ps: the bias has not settled")
            figures[f"dtp_up_kp{code}_ps"] = up * 1e12
            figures[f"dtp_dn_kp{code}_ps"] = dn * 1e12
            figures[f"drift_kp{code}_ps"] = drift * 1e12
        # prop_match: dn against up at kp 7, as (dn - up) / up
        up7, dn7 = figures["dtp_up_kp7_ps"], figures["dtp_dn_kp7_ps"]
        figures["dtp_mismatch_pct"] = 100.0 * (dn7 - up7) / up7
        mean = (figures[f"dtp_up_kp{KP_DEFAULT}_ps"] + figures[f"dtp_dn_kp{KP_DEFAULT}_ps"]) / 2
        figures["kp_default"] = KP_DEFAULT
        figures["dtp_mean_default_ps"] = mean
        figures["dtp_mean_default_err_pct"] = 100.0 * (mean / design_ps(KP_DEFAULT) - 1)
    except (BenchError, SimulationError, OSError, KeyError, ValueError) as err:
        log(f"dco_step_tb: {err}")
        sys.exit(1)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        (work / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
