"""The loop's parameters at one corner, from short decks on the corner's netlists.

Each deck includes the corner's header and netlist ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST under signoff). A failed simulation or an unreadable result
raises CharacteriseError or spice.SimulationError; nothing falls back to a
stand-in value.
"""

import math
import os
import re
import sys

import numpy as np

from spice import Runner, read_wrdata

from .loop import KP_DEFAULT
from .params import BANDS, UNITS, Params, check

F_TARGET = 800e6
BOLTZMANN = 1.380649e-23

RING_CURRENTS_UA = (200, 480, 720, 870, 1050, 1650)
RING_STOP = 20e-9
RING_FROM = 10e-9
RING_TMAX = "25p"

# dt_p: the first pulse after the drawn sink mirror's ~100 ns of settling from the ring's start,
# 11 ns from a pulse to the next for vring's 2 ns pole, and each later kp set 30 ns before its
# pulse (a kp bit's turn moves the edges for some 20 ns, and the sink mirror's gate for some 200 ns:
# only the first slot reads a kp held from the start; design notes, DCO noise budget)
DTP_START = 150e-9
DTP_GAP = 11e-9
DTP_KP_SETTLE = 30e-9
DTP_TMAX = "20p"
DTP_EDGE = 200e-12       # the pulse and kp sources' edges, ahead of their kit-device buffers: with 50 ps
                         # the first pulse after a kp turn stopped at ss with "timestep too small"

KICKS = 20
KICK_CHARGE = 5e-15
RECOVERY_CYCLES = (0.3, 0.5, 0.8, 1.2)
KICK_WIDTH = 10e-12
KICK_CYCLES = 3
SNAPSHOTS = 24

BENCH_CELLS = """
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv
.subckt bench_buf a y vdd vss
x1 a m vdd vss bench_inv
x2 m y vdd vss bench_inv
.ends bench_buf
"""


class CharacteriseError(RuntimeError):
    pass


# the project root, for the schematic ring that a drawn core's noise deck includes
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def log(*args):
    print(*args, file=sys.stderr, flush=True)


class Corner:
    """The corner's decks: header, netlist, supply and a runner in one work folder."""

    def __init__(self, work=None, header=None, netlist=None, vdd=None, corner=None):
        env = os.environ
        try:
            self.work = work or os.path.join(env["SIGNOFF_DIR"], "characterise")
            self.header = header or env["SIGNOFF_HEADER"]
            self.netlist = netlist or env["SIGNOFF_NETLIST"]
            self.vdd = float(vdd if vdd is not None else env["SIGNOFF_VDD"])
            self.corner = corner or env.get("SIGNOFF_CORNER", "unnamed")
        except KeyError as err:
            raise CharacteriseError(f"{err} is not set; run through signoff or pass it") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise CharacteriseError(f"missing {path}")
        self.runner = Runner(self.work)
        self.flat = flat_core(self.netlist)

    def deck(self, title, body, klu=True):
        text = f"{title}\n.include {self.header}\n.include {self.netlist}\n"
        if klu:
            text += ".options klu\n"
        return text + BENCH_CELLS + f"vsup vdd 0 {self.vdd}\n" + body + ".end\n"

    def start(self, name, body, outputs, klu=True):
        return self.runner.start(name, self.deck(f"pundex model {name}", body, klu), outputs)

    def finish(self, job):
        return self.runner.finish(job)

    def cpu_seconds(self):
        return self.runner.cpu_seconds()


def ring_guess(current_a):
    return 0.85 + 0.28 * current_a * 1e3


def enable_lines():
    return ("ven en_src 0 pwl(0 0 0.2n 0 0.3n {vdd})\n"
            "xen en_src dco_en vdd 0 bench_buf\n"
            "xbias vdd pb pcas nb bias_ok vdd 0 bias_gen\n"
            "cbias_ok bias_ok 0 2f\n")


def core_lines(tag, up="0", dn="0", kp=(0, 0, 0), feed=None):
    """A dco_core fed by a bench current into vring, the level restorer and its load on its outputs;
    kp as three bits, or as the names of its three nodes."""
    kp_nodes = " ".join(kp) if all(isinstance(bit, str) for bit in kp) else " ".join("vdd" if bit else "0" for bit in kp)
    text = f"xdco_{tag} vring_{tag} dco_en {up} {dn} {kp_nodes} pb nb php_{tag} phn_{tag} vdd 0 dco_core\n"
    text += f"xres_{tag} php_{tag} phn_{tag} ck_{tag} ckb_{tag} vdd 0 level_restore\n"
    text += f"cck_{tag} ck_{tag} 0 8f\ncckb_{tag} ckb_{tag} 0 8f\n"
    if feed is not None:
        text += f"ifeed_{tag} 0 vring_{tag} {feed:.6e}\n"
        text += f".ic v(vring_{tag})={ring_guess(feed):.3f}\n"
    return text


def crossings(time, wave, level):
    above = wave >= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = wave[hits], wave[hits + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency_of(data, tag, t_from):
    """Frequency from every crossing of the differential output, rising and falling, over whole cycles."""
    t = data["time"]
    wave = data[f"php_{tag}"] - data[f"phn_{tag}"]
    both = np.sort(np.concatenate([crossings(t, wave, 0.0), crossings(t, -wave, 0.0)]))
    both = both[both > t_from]
    if both.size % 2 == 0:
        both = both[:-1]
    if both.size < 3:
        raise CharacteriseError(f"{tag}: {both.size} output crossings after {t_from:.2e} s")
    return (both.size - 1) / 2 / (both[-1] - both[0])


def crossings_cubic(time, wave, level):
    """Rising crossings, each from a cubic through the two samples either side: on a 20 ps
    grid a straight line between samples reads an edge up to 0.07 ps off, by the edge's
    place on the grid, so two cores whose edges sit apart beat against each other."""
    above = wave >= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    hits = hits[(hits >= 1) & (hits + 2 < wave.size)]
    out = np.empty(hits.size)
    for n, k in enumerate(hits):
        t0, span = time[k], time[k + 1] - time[k]
        x = (time[k - 1:k + 3] - t0) / span
        roots = np.roots(np.polyfit(x, wave[k - 1:k + 3] - level, 3))
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if len(inside) != 1:
            linear = (level - wave[k]) / (wave[k + 1] - wave[k])
            inside = [linear]
        out[n] = t0 + inside[0] * span
    return out


def differential_edges(data, tag, t_from, t_to=math.inf):
    t = data["time"]
    edges = crossings(t, data[f"php_{tag}"] - data[f"phn_{tag}"], 0.0)
    return edges[(edges > t_from) & (edges < t_to)]


# ring frequency against its current

def ring_deck(currents_a):
    body = enable_lines()
    for k, current in enumerate(currents_a):
        body += core_lines(f"r{k}", feed=current)
    vectors = " ".join(f"v(php_r{k}) v(phn_r{k}) v(vring_r{k})" for k in range(len(currents_a)))
    body += f"""
.control
set wr_vecnames
set wr_singlescale
tran 1p {RING_STOP:.4e} 0 {RING_TMAX}
wrdata ring.dat {vectors}
quit
.endc
"""
    return body


def ring_table(corner, currents_a=None):
    """Frequency and vring of dco_core against the current into vring."""
    currents = [c * 1e-6 for c in RING_CURRENTS_UA] if currents_a is None else list(currents_a)
    return read_ring(corner.finish(corner.start("ring", ring_deck(currents), ["ring.dat"])), currents)


def read_ring(paths, currents):
    names = []
    for k in range(len(currents)):
        names += [f"v(php_r{k})", f"v(phn_r{k})", f"v(vring_r{k})"]
    data = read_wrdata(paths[0], names)
    data = {key.replace("v(", "").replace(")", ""): value for key, value in data.items()}
    rows = []
    for k, current in enumerate(currents):
        freq = frequency_of(data, f"r{k}", RING_FROM)
        late = data["time"] > RING_FROM
        vring = float(np.mean(data[f"vring_r{k}"][late]))
        rows.append((current, freq, vring))
        log(f"ring {current * 1e6:6.0f} uA: {freq / 1e6:8.2f} MHz, vring {vring:.4f} V")
    rows.sort()
    if any(b[1] <= a[1] for a, b in zip(rows, rows[1:])):
        raise CharacteriseError("ring frequency does not rise with current")
    return rows


def current_for(rows, freq):
    currents, freqs = [r[0] for r in rows], [r[1] for r in rows]
    if not freqs[0] <= freq <= freqs[-1]:
        raise CharacteriseError(f"{freq / 1e6:.0f} MHz is outside the ring table")
    return float(np.interp(freq, freqs, currents))


# dac currents by .dc at the ring's supply voltage

def dac_deck(vring, vdd):
    t_nodes = " ".join(["t_all"] * 127)
    return f"""ven en 0 {{vdd}}
xbias en pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 2f
vband band 0 0
xband band band band band band band 0 pb pcas vring vdd 0 dac_band
vt t_all 0 0
vsd sd 0 0
* the integral dac's supply comes through its own net: ngspice replaces a node named
* like a parameter on an instance line of about 98 nodes or more
vdd_int vdd vdd_int 0
xint {t_nodes} sd 0 pb pcas vring vdd_int 0 dac_int
vring vring 0 {vring:.5f}
.control
op
let i_zero = i(vring)
echo i_zero = $&i_zero
alter vband dc = {vdd}
op
let i_band = i(vring)
echo i_band = $&i_band
alter vband dc = 0
alter vt dc = {vdd}
alter vsd dc = {vdd}
op
let i_int = i(vring)
echo i_int = $&i_int
quit
.endc
"""


def read_dac(text):
    values = parse_echo(text, ("i_zero", "i_band", "i_int"))
    zero = values["i_zero"]
    band = (values["i_band"] - zero) / (BANDS - 1)
    unit = (values["i_int"] - zero) / UNITS
    if not (zero > 0 and band > 0 and unit > 0):
        raise CharacteriseError(f"dac currents: base {zero:.3e}, band {band:.3e}, unit {unit:.3e} A")
    return float(zero), float(band), float(unit)


# proportional step: one core at 800 MHz stepped through the kps, against a core with no pulses

def dtp_order(kps, first=KP_DEFAULT):
    """The kps in Gray-code order, so that each change turns one kp bit, from `first`: a kp bit's
    turn leaves the sink mirror's gate off for some 200 ns, so only the first slot reads a kp held
    from the start (design notes, DCO noise budget). The cyclic code runs downwards, so that from
    kp 1 the next is kp 0, one unit off, and kp 4 and 2, not kp 0, follow the turns of four units."""
    gray = [k ^ (k >> 1) for k in range(8)][::-1]
    if first in gray:
        at = gray.index(first)
        gray = gray[at:] + gray[:at]
    wanted = set(kps)
    return [k for k in gray if k in wanted]


def dtp_slots(kps):
    """Up-pulse time of each kp's slot: the first after the bias has settled from the ring's
    start, each later one DTP_KP_SETTLE after its kp was set."""
    return [DTP_START + k * (DTP_KP_SETTLE + 2 * DTP_GAP) for k in range(len(kps))]


def kp_source(bit, kps, slots, vdd_text="{vdd}"):
    """kp bit from a kit-device buffer: each slot's value from DTP_KP_SETTLE before its up pulse."""
    level = [vdd_text if (kp >> bit) & 1 else "0" for kp in kps]
    points = [f"0 {level[0]}"]
    for k in range(1, len(kps)):
        if level[k] != level[k - 1]:
            at = slots[k] - DTP_KP_SETTLE
            points += [f"{at:.4e} {level[k - 1]}", f"{at + DTP_EDGE:.4e} {level[k]}"]
    return f"vkp{bit} kp{bit}_src 0 pwl({' '.join(points)})\nxkp{bit} kp{bit}_src kp{bit} vdd 0 bench_buf\n"


def pulse_source(name, starts, width, vdd_text="{vdd}"):
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.4e} 0", f"{start + DTP_EDGE:.4e} {vdd_text}", f"{start + width:.4e} {vdd_text}",
                   f"{start + width + DTP_EDGE:.4e} 0"]
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nx{name} {name}_src {name} vdd 0 bench_buf\n"


def dtp_deck(kps, current_a, width_s):
    """One core stepped through the kps, against an unpulsed core on the same bias_gen, as a
    core is on the chip. Eight cores pulsed side by side on one bias line read no step, and
    with a bias_gen each they cost 8 CPU-minutes a corner (design notes)."""
    kps = dtp_order(kps)
    slots = dtp_slots(kps)
    body = enable_lines()
    body += pulse_source("up", slots, width_s) + pulse_source("dn", [t + DTP_GAP for t in slots], width_s)
    body += "".join(kp_source(bit, kps, slots) for bit in range(3))
    body += core_lines("ref", feed=current_a)
    body += core_lines("dut", "up", "dn", ("kp0", "kp1", "kp2"), feed=current_a)
    vectors = " ".join(f"v(php_{tag}) v(phn_{tag})" for tag in ("ref", "dut"))
    body += f"""
.control
set wr_vecnames
set wr_singlescale
save {vectors}
tran 1p {slots[-1] + 2 * DTP_GAP:.4e} 0 {DTP_TMAX}
wrdata dtp.dat {vectors}
quit
.endc
"""
    return body


def read_dtp(path, kps, width_s):
    """{kp: (up, dn)} and the reference's frequency from the deck's output, edges read by cubics."""
    kps = dtp_order(kps)
    slots = dtp_slots(kps)
    data = read_wrdata(path, [f"v({p}_{tag})" for tag in ("ref", "dut") for p in ("php", "phn")])
    data = {key.replace("v(", "").replace(")", ""): value for key, value in data.items()}

    def edges(tag, t0, t1):
        found = crossings_cubic(data["time"], data[f"php_{tag}"] - data[f"phn_{tag}"], 0.0)
        return found[(found > t0) & (found < t1)]

    def lag(t0, t1, kp, pulse_end=None):
        """Edge time of the pulsed core minus the reference core's over a window; after a pulse,
        the settled value of a fit s + b exp(-(t - pulse_end) / tau) (vring's pole)."""
        ref = edges("ref", t0, t1)
        own = edges("dut", t0 - 0.6e-9, t1 + 0.6e-9)
        if ref.size < 3 or own.size < 3:
            raise CharacteriseError(f"dt_p kp {kp}: {ref.size} and {own.size} edges in {t0:.3e} to {t1:.3e}")
        shifts = np.array([own[np.argmin(np.abs(own - e))] - e for e in ref])
        if pulse_end is None:
            if np.ptp(shifts) > 0.05e-12:
                raise CharacteriseError(f"dt_p kp {kp}: edges drift before the pulses, {np.round(shifts * 1e12, 3)} ps")
            return float(np.mean(shifts))
        best = None
        for tau in np.linspace(1e-9, 4e-9, 13):
            design = np.column_stack([np.ones(ref.size), np.exp(-(ref - pulse_end) / tau)])
            solution, *_ = np.linalg.lstsq(design, shifts, rcond=None)
            residual = float(np.sum((shifts - design @ solution) ** 2))
            if best is None or residual < best[0]:
                best = (residual, solution[0])
        if math.sqrt(best[0] / ref.size) > max(0.05e-12, 0.03 * abs(best[1])):
            raise CharacteriseError(f"dt_p kp {kp}: the step does not settle as one pole, {np.round(shifts * 1e12, 3)} ps")
        return float(best[1])

    ref = edges("ref", slots[0] - 2e-9, slots[-1] + 2 * DTP_GAP)
    if ref.size < 3:
        raise CharacteriseError(f"dt_p: {ref.size} reference edges")
    steps = {"frequency": (ref.size - 1) / (ref[-1] - ref[0])}
    for kp, t_up in zip(kps, slots):
        t_dn = t_up + DTP_GAP
        up_end, dn_end = t_up + width_s + 0.1e-9, t_dn + width_s + 0.1e-9
        before = lag(t_up - 4.5e-9, t_up - 0.3e-9, kp)
        after_up = lag(up_end + 1.5e-9, t_dn - 0.8e-9, kp, up_end)
        after_dn = lag(dn_end + 1.5e-9, t_dn + DTP_GAP - 0.8e-9, kp, dn_end)
        up = before - after_up
        dn = after_dn - after_up
        if not (up > 0 and dn > 0):
            raise CharacteriseError(f"dt_p at kp {kp}: up {up * 1e12:.3f} ps, dn {dn * 1e12:.3f} ps, wrong sign")
        steps[kp] = (up, dn)
        log(f"dt_p kp {kp}: up {up * 1e12:.3f} ps, dn {dn * 1e12:.3f} ps ({width_s * 1e9:.2f} ns pulses,"
            f" up at {t_up * 1e9:.0f} ns)")
    return steps


def measure_dtp(kps=range(8), current_a=None, width_s=None, corner=None, **where):
    """dt_p up and down (seconds) of dco_core at 800 MHz at the corner, at each kp given.

    One core, stepped through the kps, and an unpulsed reference core are fed by a bench
    current into vring (current_a; found from a ring table at the corner when not given)
    and pulsed by kit-device drivers for width_s (the detector's own up or dn width at the
    corner when not given), the first pulse at DTP_START (150 ns) after the bias has settled.
    Returns {kp: (up, down)} and, under "frequency", the unpulsed core's frequency;
    where: work, header, netlist, vdd, as Corner takes them.
    """
    corner = corner or Corner(**where)
    if width_s is None:
        width_s = detector(corner)[1]
    if current_a is None:
        current_a = current_for(ring_table(corner), F_TARGET)
    kps = sorted(set(int(k) for k in kps))
    job = corner.start("dtp", dtp_deck(kps, current_a, width_s), ["dtp.dat"])
    return read_dtp(corner.finish(job)[0], kps, width_s)


# detector: offset by bisection on the skew, noise from .noise at the flops' trip point

DETECTOR_SKEWS = (-2e-12, -0.3e-12, 0.3e-12, 2e-12)


def detector_deck(skews):
    """One detector a trial skew, each after a clear fb-first decision, each with its own drivers."""
    body = "vrst rst_n_src 0 pwl(0 0 0.3n 0 0.4n {vdd})\nxrst rst_n_src rst_n vdd 0 bench_buf\n"
    body += "vref ref_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0)\n"
    vectors = []
    for k, skew in enumerate(skews):
        body += (f"vfb{k} fb_src{k} 0 pwl(0 0 1.4n 0 1.5n {{vdd}} 4n {{vdd}} 4.1n 0 {6.5e-9 + skew:.5e} 0"
                 f" {6.6e-9 + skew:.5e} {{vdd}} 8.5n {{vdd}} 8.6n 0)\n"
                 f"xref{k} ref_src ref{k} vdd 0 bench_buf\nxfb{k} fb_src{k} fb{k} vdd 0 bench_buf\n"
                 f"xdut{k} ref{k} fb{k} rst_n up{k} dn{k} dec{k} vdd 0 bbpd\n"
                 f"cup{k} up{k} 0 10f\ncdn{k} dn{k} 0 10f\ncdec{k} dec{k} 0 5f\n")
        vectors += [f"v(ref{k})", f"v(fb{k})", f"v(up{k})", f"v(dn{k})", f"v(dec{k})"]
    body += f"""
.control
set wr_vecnames
set wr_singlescale
tran 1p 9.2n 0 5p
wrdata det.dat {" ".join(vectors)}
quit
.endc
"""
    return body, vectors


def read_detector(path, vdd, skews, vectors):
    data = read_wrdata(path, vectors)
    t = data["time"]
    half = vdd / 2
    decisions, widths, pins = [], [], []
    for k in range(len(skews)):
        ref = crossings(t, data[f"v(ref{k})"], half)
        fb = crossings(t, data[f"v(fb{k})"], half)
        if ref.size < 2 or fb.size < 2:
            raise CharacteriseError(f"detector {k}: missing input edges")
        pins.append(fb[1] - ref[1])
        decisions.append(float(np.mean(data[f"v(dec{k})"][t > 8.8e-9])) > half)
        wave = data[f"v(up{k})"] if decisions[-1] else data[f"v(dn{k})"]
        rise = crossings(t, wave, half)
        fall = crossings(t, -wave, -half)
        rise, fall = rise[rise > 6.3e-9], fall[fall > 6.3e-9]
        if not (rise.size and fall.size):
            raise CharacteriseError(f"detector {k}: no pulse in the trial cycle")
        widths.append(fall[0] - rise[0])
    order = np.argsort(pins)
    return np.array(pins)[order], np.array(decisions)[order], float(np.mean(widths))


def detector(corner):
    """Offset (the skew at which decisions turn from dn to up; fb later than ref reads as
    balanced when positive), and the mean up or dn pulse width."""
    return detector_from(corner, corner.start("detector", detector_deck(DETECTOR_SKEWS)[0], ["det.dat"]))


def offset_from(skews, decisions, width):
    """The skew at the pins halfway between the last dn and the first up decision."""
    if decisions.all() or not decisions.any() or np.any(np.diff(decisions.astype(int)) < 0):
        raise CharacteriseError(f"detector: decisions {decisions.astype(int).tolist()} at skews"
                                f" {np.round(skews * 1e12, 2).tolist()} ps do not turn once within the sweep")
    flip = int(np.argmax(decisions))
    offset = 0.5 * (skews[flip - 1] + skews[flip])
    log(f"detector: decisions {decisions.astype(int).tolist()} at {np.round(skews * 1e12, 2).tolist()} ps,"
        f" offset {offset * 1e12:+.2f} ps (within {0.5 * (skews[flip] - skews[flip - 1]) * 1e12:.2f}),"
        f" pulse {width * 1e9:.3f} ns")
    return float(offset), width


def detector_noise_deck(vdd):
    half = vdd / 2
    return f"""vdut vdd_dut 0 {vdd}
vclk clk 0 {half} ac 1
xflop clk vdd_dut q vdd_dut 0 bbpd_flop
cq q 0 2f
.control
dc vclk 0 {vdd} 0.01
meas dc trip_v when v(xflop.n2)={half:.4f} fall=1
alter vclk dc = $&trip_v
noise v(xflop.n2) vclk dec 10 1e3 2e10
setplot noise2
echo inoise_total = $&inoise_total
echo onoise_total = $&onoise_total
echo trip_v = $&dc1.trip_v
quit
.endc
"""


def detector_noise(corner, edge_slope_v_s):
    job = corner.start("det_noise", detector_noise_deck(corner.vdd), [], klu=False)
    corner.finish(job)
    text = job.log.read_text(errors="replace")
    values = parse_echo(text, ("inoise_total", "onoise_total", "trip_v"))
    # two flops, each with its clock edge's voltage noise turned into time by the edge's slope
    sigma = math.sqrt(2.0) * values["inoise_total"] / edge_slope_v_s
    log(f"detector noise: {values['inoise_total'] * 1e6:.1f} uV rms at the clock input (trip {values['trip_v']:.3f} V),"
        f" slope {edge_slope_v_s * 1e-9:.2f} V/ns: {sigma * 1e15:.1f} fs rms")
    return sigma


def parse_echo(text, names):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise CharacteriseError(f"unparsed line: {line.strip()}") from None
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise CharacteriseError(f"no value for {missing}")
    return values


# divider: ck rise to fb, and clk_div's rise after fb, at 800 MHz; N = 8 reaches fb's first
# terminal count in half the time, and clk_div's place after fb is floor(N/2) + the same extra
DIVIDER_N = 8

def divider_deck():
    tck = 1 / F_TARGET
    bits = "".join(f"vn{b} n{b} 0 {'{vdd}' if (DIVIDER_N >> b) & 1 else '0'}\n" for b in range(5))
    return f"""vdut vdd_div 0 {{vdd}}
vck ckp 0 pulse(0 {{vdd}} 0.3n 40p 40p {tck / 2 - 40e-12:.5e} {tck:.5e})
xck ckp ck vdd 0 bench_buf
{bits}vwin win 0 0
vrst rst_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
xdut ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vdd_div 0 div_prog
* detector flop clock and wire
cfb fb 0 12f
cdiv clk_div 0 20f
csd ck_sd 0 20f
.control
set wr_vecnames
set wr_singlescale
tran 1p {2e-9 + (DIVIDER_N * 1.5 + 1) * tck:.4e} 0 {tck / 50:.4e}
wrdata div.dat v(ck) v(fb) v(clk_div)
quit
.endc
"""


def divider(corner):
    return divider_from(corner, corner.start("divider", divider_deck(), ["div.dat"]))


def divider_from(corner, job):
    paths = corner.finish(job)
    data = read_wrdata(paths[0], ["v(ck)", "v(fb)", "v(clk_div)"])
    t, half = data["time"], corner.vdd / 2
    ck = crossings(t, data["v(ck)"], half)
    fb = crossings(t, data["v(fb)"], half)
    div = crossings(t, data["v(clk_div)"], half)
    fb = fb[fb > 3e-9]
    if fb.size < 1 or div.size < 1:
        raise CharacteriseError(f"divider: {fb.size} fb and {div.size} clk_div edges")
    period = float(np.median(np.diff(ck)))
    edge = fb[0]
    delay = edge - ck[ck < edge][-1]
    after = div[div > edge][0] - edge
    extra = after / period - DIVIDER_N // 2
    if not 0 < delay < period or not -1 < extra < 2:
        raise CharacteriseError(f"divider: fb delay {delay:.3e} s, clk_div {after / period:.2f} ck after fb")
    fb_wave = data["v(fb)"]
    k = np.searchsorted(t, edge)
    slope = float((fb_wave[k + 1] - fb_wave[k - 1]) / (t[k + 1] - t[k - 1]))
    log(f"divider: fb {delay * 1e12:.1f} ps after ck, clk_div {after / period:.3f} ck after fb,"
        f" fb slope {slope * 1e-9:.2f} V/ns")
    return delay, extra, slope


# ring phase noise: impulse sensitivity from charge kicks, device noise from .noise at the cycle's bias points

RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "p0s", "n0s", "n0s_p", "n0s_n")
NOISE_FREQS = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)


def ring_node(name, flat=False):
    """The kicked core's ring node: chain nodes are dco_core's nets, stage 0's series nodes dco_ring's,
    which a drawn core's flat extracted netlist names xring_NODE."""
    if len(name) == 2:
        return f"xdco_isf.{name}"
    return f"xdco_isf.xring_{name}" if flat else f"xdco_isf.xring.{name}"


def flat_core(netlist):
    """True when dco_core comes as a flat extracted netlist, with no dco_ring inside."""
    with open(netlist) as handle:
        return not any([w.lower() for w in line.split()[:2]] == [".subckt", "dco_ring"] for line in handle)


def kick_deck(current_a, vring, period, flat=False):
    # the ring's period settles to 0.1 ps some 12 ns after the enable
    settle = 12e-9
    # a golden-ratio step spreads the kicks over the cycle whatever the small error in period
    times = [settle + j * (KICK_CYCLES + 0.381966) * period for j in range(KICKS)]
    amplitude = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        # trapezoid of 4 ps edges: a sharper kick stalls the step control
        points += [f"{t:.5e} 0", f"{t + 4e-12:.5e} {amplitude:.4e}", f"{t + KICK_WIDTH:.5e} {amplitude:.4e}",
                   f"{t + KICK_WIDTH + 4e-12:.5e} 0"]
    body = enable_lines()
    body += core_lines("isf", feed=current_a).replace(f"{ring_guess(current_a):.3f}", f"{vring:.4f}")
    body += "* charge kicks into one stage's output\n"
    body += "ikick 0 xdco_isf.p1 pwl(" + " ".join(points) + ")\n"
    nodes = " ".join(f"v({ring_node(n, flat)})" for n in RING_NODES)
    stop = times[-1] + (KICK_CYCLES + 1) * period
    step = period / 200
    body += f"""
.control
set wr_vecnames
set wr_singlescale
tran 1p {stop:.5e} 0 {step:.4e}
wrdata kick.dat v(php_isf) v(phn_isf) v(vring_isf) {nodes}
quit
.endc
"""
    return body, times


def read_kicks(path, times, period, flat=False):
    """Kick phases (fraction of a cycle after the output's rising crossing), time shifts, and one clean cycle."""
    names = ["v(php_isf)", "v(phn_isf)", "v(vring_isf)"] + [f"v({ring_node(n, flat)})" for n in RING_NODES]
    data = read_wrdata(path, names)
    t = data["time"]
    diff = data["v(php_isf)"] - data["v(phn_isf)"]
    rising = crossings(t, diff, 0.0)
    falling = crossings(t, -diff, 0.0)
    first = times[0]
    rising_all = rising
    rising = rising[rising > first - 1.2 * period]
    falling = falling[falling > first - 1.2 * period]
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 2 * KICK_CYCLES * KICKS:
        raise CharacteriseError(f"kicks: {edges.size} output crossings")

    # edge m = t0 + m T/2 + a slow drift of the period (vring still settling, a polynomial)
    # + the half-cycle asymmetry + for each kick before it, its lasting shift and a decaying
    # term while the ring's common mode recovers (time constant by the least residual)
    edges_m = np.arange(edges.size)
    m = edges_m / edges.size
    best = None
    for tau in RECOVERY_CYCLES:
        design = np.zeros((edges.size, 6 + 2 * KICKS))
        design[:, :6] = np.column_stack([np.ones(edges.size), 0.5 * edges_m, m ** 2, m ** 3, m ** 4, edges_m % 2])
        keep = np.ones(edges.size, dtype=bool)
        for j, tk in enumerate(times):
            after = edges > tk
            design[:, 6 + j] = after
            design[:, 6 + KICKS + j] = np.where(after, np.exp(-(edges - tk) / (tau * period)), 0.0)
            keep &= ~(after & (edges < tk + 0.15 * period))
        solution, *_ = np.linalg.lstsq(design[keep], edges[keep], rcond=None)
        residual = float(np.sqrt(np.mean((edges[keep] - design[keep] @ solution) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, solution, tau)
    residual, solution, tau = best
    fitted_period = solution[1]
    shifts = solution[6:6 + KICKS]
    if residual > 0.1 * np.sqrt(np.mean(shifts ** 2)):
        raise CharacteriseError(f"kicks: fit residual {residual * 1e15:.1f} fs rms against shifts"
                                f" of {np.sqrt(np.mean(shifts ** 2)) * 1e15:.1f} fs rms")
    log(f"kicks: recovery {tau} cycles, fit residual {residual * 1e15:.1f} fs rms,"
        f" shifts {np.sqrt(np.mean(shifts ** 2)) * 1e15:.0f} fs rms")
    phases = []
    for tk in times:
        before = rising_all[rising_all <= tk]
        if before.size == 0:
            raise CharacteriseError("kicks: no output edge before a kick")
        phases.append(((tk + KICK_WIDTH / 2 - before[-1]) / fitted_period) % 1.0)

    # a clean cycle before the first kick, for the bias points
    start = rising_all[rising_all < first - 0.2 * period][-1]
    clean = {"time": t, "start": start, "period": fitted_period}
    clean["vring_isf"] = data["v(vring_isf)"]
    for n in RING_NODES:
        clean[n] = data[f"v({ring_node(n, flat)})"]
    return np.array(phases), shifts, clean


def bias_points(clean, count):
    """Node voltages at count evenly spaced points of the clean cycle."""
    phases = (np.arange(count) + 0.5) / count
    at = clean["start"] + phases * clean["period"]
    points = []
    for instant in at:
        points.append({n: float(np.interp(instant, clean["time"], clean[n])) for n in RING_NODES + ("vring_isf",)})
    return phases, points


def noise_deck(points, vdd, flat=False):
    held = "".join(f"vs_{n} s_{n} 0 0.5\nrh_{n} {n} s_{n} 0.1 noisy=0\n" for n in RING_NODES)
    lines = [f"venable en 0 {vdd}", "vsupply vr 0 1.0", held.rstrip(),
             "xr vr en ph_p ph_n p0 p1 p2 p3 n0 n1 n2 n3 0 dco_ring",
             "* the ring's stage-0 series nodes are reached by name to hold them too",
             "vdummy din 0 0 ac 1", "rdummy din 0 1k", ".control", "set wr_vecnames", "set wr_singlescale"]
    for k, point in enumerate(points):
        lines.append(f"alter vsupply dc = {point['vring_isf']:.5f}")
        for n in RING_NODES:
            lines.append(f"alter vs_{n} dc = {point[n]:.5f}")
        # every device's part too: the devices' flicker is independent, so it adds device by device
        lines.append(f"noise v(p1, s_p1) vdummy dec 1 {NOISE_FREQS[0]:.0e} {NOISE_FREQS[-1]:.0e} 1")
        lines.append(f"setplot noise{2 * k + 1}")
        lines.append(f"wrdata noise_{k}.dat all")
    lines += ["quit", ".endc"]
    body = "\n".join(lines) + "\n"
    # the stage-0 series nodes are inside dco_ring: hold them through their hierarchical names
    for n in ("p0s", "n0s", "n0s_p", "n0s_n"):
        body = body.replace(f"rh_{n} {n} s_{n}", f"rh_{n} xr.{n} s_{n}")
    if flat:
        # a drawn core's extracted netlist has no dco_ring: with every ring node held, its wiring
        # capacitance does not enter the noise currents, so the schematic ring stands in
        body = f".include {os.path.join(ROOT, 'analog', 'dco_ring.spice')}\n" + body
    return body


def read_noise(paths):
    """White current density (A^2/Hz) into p1 at each bias point, and each device's flicker coefficient K
    (A^2, density K/f) there: an array of whites and a (devices, points) array of flickers.

    W is the density at the top frequency, where the flicker has gone; K the median of
    (S - W) f over the three lowest, device by device. A spectrum that falls towards low
    frequencies is no device's current noise (a swapped or garbled file) and fails.
    """
    white, flicker = [], []
    for path in paths:
        freq, density, devices = read_device_noise(path)
        if freq.size < 5:
            raise CharacteriseError(f"{path}: {freq.size} noise frequencies")
        w = float(density[-1])
        if np.any(density[:3] < 0.9 * w):
            raise CharacteriseError(f"{path}: the density falls towards low frequencies"
                                    f" ({density[0]:.3e} at {freq[0]:.0e} Hz, {w:.3e} A^2/Hz at {freq[-1]:.0e} Hz)")
        white.append(w)
        flicker.append({name: float(max(np.median((s[:3] - s[-1]) * freq[:3]), 0.0)) for name, s in devices.items()})
    names = sorted(set().union(*flicker))
    return np.array(white), np.array([[point.get(name, 0.0) for point in flicker] for name in names])


COMPONENT_SUFFIXES = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
                      ".rd", ".rg", ".rs", "_1overf", "_thermal")


def read_device_noise(path, output_ohm=0.1):
    """Frequencies, the output's current density (A^2/Hz) and {device path: its part}, from a noise
    spectrum plot written whole by wrdata (with wr_vecnames and wr_singlescale, summary points on).

    The output is the voltage over a noiseless output_ohm. The device parts must add up to the
    output within 1 %, or a device was lost; frequencies must rise and every value be finite."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise CharacteriseError(f"missing simulator output {path}: {err}") from None
    if len(rows) < 3:
        raise CharacteriseError(f"{path}: {len(rows)} lines")
    names = rows[0]
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path}: a field that is not a number, or rows of unequal length") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CharacteriseError(f"{path}: {data.shape} values for {len(names)} names")
    # a device's parts (.id, .1overf, ...) may be nan where ngspice gives a switch at zero vds no noise;
    # its total, the output and the frequencies must be finite
    wanted = [k for k, n in enumerate(names) if not n.endswith(COMPONENT_SUFFIXES)]
    if not np.all(np.isfinite(data[:, wanted])):
        raise CharacteriseError(f"{path}: values not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise CharacteriseError(f"{path}: frequencies not rising from above 0 Hz")
    column = {n: k for k, n in enumerate(names)}
    if "onoise_spectrum" not in column:
        raise CharacteriseError(f"{path}: no onoise_spectrum")
    total = (data[:, column["onoise_spectrum"]] / output_ohm) ** 2
    devices = {}
    for name, k in column.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or name.endswith(COMPONENT_SUFFIXES):
            continue
        if name.startswith("onoise.m."):
            where = name[len("onoise.m."):].rsplit(".", 1)[0]
        elif name.startswith("onoise_r."):
            where = name[len("onoise_r."):].rsplit(".", 1)[0]
        else:
            where = name[len("onoise_"):]
        devices[where] = devices.get(where, 0.0) + (data[:, k] / output_ohm) ** 2
    added = sum(devices.values())
    if not (np.all(total > 0) and np.allclose(added, total, rtol=0.01, atol=0.0)):
        raise CharacteriseError(f"{path}: the device parts add up to {np.sqrt(added[0]) * 1e12:.2f} pA/rtHz"
                                f" against {np.sqrt(total[0]) * 1e12:.2f} at {freq[0]:.0e} Hz")
    return freq, total, devices


def ring_noise_sums(gamma, white, flicker, nodes=8, offset=1e6):
    """L at the offset of the 1/f^2 part (dBc/Hz) and the 1/f^3 corner (Hz), Hajimiri's method.

    gamma: the node's ISF (rad/C) at bias points evenly spread over a cycle; white (A^2/Hz) and
    flicker K (A^2, density K/f) of the current noise into the node at the same points, one-sided,
    the flicker one row a device (a 1-D flicker is one device). The white part diffuses the phase
    by the mean of gamma^2 S, L = that / (2 (2 pi f)^2). A device's flicker, modulated by its bias
    over the cycle, reaches the phase through the cycle's mean of gamma sqrt(K) alone; the devices'
    flickers are independent, so those means add squared, and the 1/f^3 corner is their sum over
    the white sum. Each of the ring's nodes adds alike.
    """
    gamma, white, flicker = (np.asarray(x, dtype=float) for x in (gamma, white, flicker))
    flicker = flicker.reshape(1, -1) if flicker.ndim == 1 else flicker
    if not (gamma.ndim == 1 and gamma.size >= 4 and gamma.shape == white.shape
            and flicker.ndim == 2 and flicker.shape[1] == gamma.size):
        raise CharacteriseError(f"ring noise: {gamma.shape}, {white.shape} and {flicker.shape} points do not match")
    if not (np.all(np.isfinite(gamma)) and np.all(white > 0) and np.all(flicker >= 0)):
        raise CharacteriseError("ring noise: an ISF not finite, a white density not positive or a negative flicker")
    white_sum = nodes * float(np.mean(gamma ** 2 * white))
    flicker_sum = nodes * float(np.sum(np.mean(gamma * np.sqrt(flicker), axis=1) ** 2))
    level = white_sum / (2 * (2 * math.pi * offset) ** 2)
    return 10 * math.log10(level), flicker_sum / white_sum


def phase_noise(corner, current_a, vring, freq):
    """L(1 MHz) of the 1/f^2 part at the ring's frequency, and the 1/f^3 corner (Hajimiri's method).

    Charge kicks into p1 give its sensitivity (radians per coulomb) around the cycle;
    .noise with every ring node held at its voltage at each bias point gives the current
    noise into p1 there. The eight chain nodes are taken alike, so p1's part counts eight times.
    """
    period = 1.0 / freq
    body, times = kick_deck(current_a, vring, period, corner.flat)
    return phase_noise_from(corner, corner.start("kicks", body, ["kick.dat"]), times, period)


def phase_noise_from(corner, job, times, period):
    freq = 1.0 / period
    paths = corner.finish(job)
    phases, shifts, clean = read_kicks(paths[0], times, period, corner.flat)
    gamma = -2 * math.pi * shifts / clean["period"] / KICK_CHARGE
    order = np.argsort(phases)
    log("isf of p1 (rad/fC) by phase: " + " ".join(f"{p:.2f}:{g * 1e-15:+.4f}"
                                                    for p, g in zip(phases[order], gamma[order])))

    snapshot_phases, points = bias_points(clean, SNAPSHOTS)
    job = corner.start("ring_noise", noise_deck(points, corner.vdd, corner.flat),
                       [f"noise_{k}.dat" for k in range(SNAPSHOTS)],
                       klu=False)
    white, flicker = read_noise(corner.finish(job))
    wrapped = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    at_points = np.interp(snapshot_phases, wrapped, np.tile(gamma[order], 3))

    l_1mhz, corner_hz = ring_noise_sums(at_points, white, flicker)
    rms = math.sqrt(np.mean(gamma ** 2))
    mean = float(np.mean(gamma))
    log(f"ring noise at {freq / 1e6:.1f} MHz: isf rms {rms * 1e-15:.4f} rad/fC, dc {mean * 1e-15:+.4f} rad/fC;"
        f" white {np.mean(white):.3e} A^2/Hz, flicker K {np.mean(np.sum(flicker, axis=0)):.3e} A^2 into p1;"
        f" L(1 MHz) {l_1mhz:.1f} dBc/Hz, 1/f^3 corner {corner_hz / 1e3:.1f} kHz")
    return l_1mhz, corner_hz, {"gamma_rms_rad_per_c": rms, "gamma_dc_rad_per_c": mean}


# spot check: the ring fed through the real dacs at chosen codes, against the composition

SPOT_STOP = 18e-9
SPOT_FROM = 10e-9


def spot_deck(band, units, vring_guess):
    on = ["hi"] * units + ["lo"] * (127 - units)
    bits = " ".join("hi" if (band >> b) & 1 else "lo" for b in range(6))
    return f"""vhi hi 0 {{vdd}}
vlo lo 0 0
ven en_src 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
xen en_src dco_en vdd 0 bench_buf
xbias vdd pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 2f
xband {bits} lo pb pcas vring vdd 0 dac_band
* the integral dac's supply comes through its own net (see the dac deck)
vdd_int vdd vdd_int 0
xint {" ".join(on)} lo lo pb pcas vring vdd_int 0 dac_int
{core_lines("spot").replace("vring_spot", "vring")}.ic v(vring)={vring_guess:.4f}
.control
set wr_vecnames
set wr_singlescale
tran 1p {SPOT_STOP:.4e} 0 {RING_TMAX}
wrdata spot.dat v(php_spot) v(phn_spot) v(vring)
quit
.endc
"""


def read_spot(path):
    data = read_wrdata(path, ["v(php_spot)", "v(phn_spot)", "v(vring)"])
    data = {key.replace("v(", "").replace(")", ""): value for key, value in data.items()}
    return frequency_of(data, "spot", SPOT_FROM), float(np.mean(data["vring"][data["time"] > SPOT_FROM]))


# the feed's noise: bias and both dacs at the lock codes into vring held at its 800 MHz value

# the fit's band: from 100 kHz, a decade and more under the loop's bandwidth, where the band filters'
# 1/f^2 tails (a few-kHz pole) have fallen near the flicker, to the model's Nyquist at ck_sd (100 MHz),
# above which the feed's white floor shows (design notes, "DCO noise budget")
FEED_BAND = (1e5, 1e8)
FEED_PER_DECADE = 5


def feed_noise_deck(band, units, vring, vdd, netlist=None):
    """.noise of the current into vring from bias_gen and both dacs at the lock codes.

    ngspice gives the kit's xhigh_po resistor body no noise. With the corner's netlist given, each
    xhigh_po resistor in the three blocks gets its 4kT/R back: across it, a plain resistor of its
    value (noisy) beside one of minus that value (noiseless), so the pair adds noise and no
    conductance; the value comes from .op of a copy of the resistor at the same node voltage.
    """
    on = ["hi"] * units + ["lo"] * (127 - units)
    bits = " ".join("hi" if (band >> b) & 1 else "lo" for b in range(6))
    circuit = f"""vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}
xbias en pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 2f
xband {bits} lo pb pcas vring vdd 0 dac_band
vdd_int vdd vdd_int 0
xint {" ".join(on)} lo lo pb pcas vring vdd_int 0 dac_int
* vring held through a noiseless 0.1 ohm, whose voltage is the feed's noise current
vring vr_src 0 {vring:.5f}
rhold vring vr_src 0.1 noisy=0
vdummy din 0 0 ac 1
rdummy din 0 1k
"""
    steps = []
    if netlist is not None:
        with open(netlist) as handle:
            resistors = poly_resistors(handle.read(), feed_nets(circuit))
        circuit += "* each xhigh_po resistor's 4kT/R, and a copy of it that reads its value\nvbody_probe body_probe 0 0.01\n"
        steps.append("op")
        for k, (path, a, b, model, params) in enumerate(resistors):
            circuit += (f"rbody{k} {a} {b} 1e6\nrbody{k}_neg {a} {b} -1e6 noisy=0\n"
                        f"ebody{k} body{k}_base 0 {b} 0 1\nebody{k}_top body{k}_top body{k}_base body_probe 0 1\n"
                        f"vbody{k} body{k}_top body{k}_meas 0\n"
                        f"xbody{k} body{k}_meas body{k}_base 0 {model} {params}\n")
            steps += [f"let body{k} = 0.01 / i(vbody{k})", f"let body{k}_neg = -body{k}",
                      f"echo body{k} = $&body{k} ohm, {path}",
                      f"alter rbody{k} = $&body{k}", f"alter rbody{k}_neg = $&body{k}_neg"]
    steps += [f"noise v(vring, vr_src) vdummy dec {FEED_PER_DECADE} {FEED_BAND[0]:.0e} {FEED_BAND[1]:.0e}",
              "setplot noise1", "wrdata feed_noise.dat onoise_spectrum", "quit"]
    return circuit + ".control\n" + "\n".join(steps) + "\n.endc\n"


# the feed's xhigh_po resistors, found by walking the corner's netlist from the deck's instances

FEED_BLOCKS = {"xbias": "bias_gen", "xband": "dac_band", "xint": "dac_int"}


def subcircuits(text):
    """{name: (ports, instance lines as words)} of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            found[current][1].append(words)
    return found


def feed_nets(deck):
    """Top-level nets of each feed instance, in the order of its ports, from the deck's own lines."""
    nets = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() in FEED_BLOCKS:
            if words[-1].lower() != FEED_BLOCKS[words[0].lower()]:
                raise CharacteriseError(f"the feed deck's {words[0]} is a {words[-1]}")
            nets[words[0].lower()] = [w.lower() for w in words[1:-1]]
    missing = [name for name in FEED_BLOCKS if name not in nets]
    if missing:
        raise CharacteriseError(f"the feed deck has no {missing}")
    return nets


def poly_resistors(text, top_nets):
    """Every xhigh_po resistor inside the feed's blocks: (path, node_a, node_b, model, parameters), nodes
    named as the top deck sees them (a subcircuit's port becomes its parent's net). The kit's xhigh_po body
    is a resistor whose value depends on its voltage, which ngspice gives no noise; its heads, and the
    high_po and generic_po bodies, are plain resistors that ngspice counts itself."""
    subs = subcircuits(text)
    found = []

    def walk(sub, path, nets):
        for words in subs[sub][1]:
            name = words[0].lower()
            args = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            model, pins = args[-1].lower(), args[:-1]

            def net(node):
                return nets.get(node.lower(), f"{path}.{node.lower()}")

            if model.startswith("sky130_fd_pr__res_xhigh_po"):
                found.append((f"{path}.{name}", net(pins[0]), net(pins[1]), model, " ".join(params)))
            elif model in subs:
                ports = subs[model][0]
                if len(ports) != len(pins):
                    raise CharacteriseError(f"{path}.{name}: {len(pins)} pins for {model}'s {len(ports)} ports")
                walk(model, f"{path}.{name}", {p: net(n) for p, n in zip(ports, pins)})

    for instance, sub in FEED_BLOCKS.items():
        if sub not in subs:
            raise CharacteriseError(f"the netlist has no {sub}")
        walk(sub, instance, dict(zip(subs[sub][0], top_nets[instance])))
    return found


def read_feed_noise(path):
    """White floor W (A^2/Hz) and flicker K (density K / f) of the feed's current, fitted over FEED_BAND."""
    data = read_wrdata(path, ["onoise_spectrum"])
    freq = data[list(data)[0]]
    density = (data["onoise_spectrum"] / 0.1) ** 2
    white, flicker, worst = fit_white_flicker(freq, density, f"feed noise ({path})")
    log(f"feed noise fit over {freq[0]:.0e} to {freq[-1]:.0e} Hz: {math.sqrt(white) * 1e12:.2f} pA/rtHz white,"
        f" 1/f corner {flicker / white / 1e3:.1f} kHz; the spectrum within {worst:.1f} dB of the fit")
    return white, flicker


def fit_white_flicker(freq, density, what="spectrum"):
    """W and K of S(f) = W + K / f = W (1 + fc / f) with fc = K / W, by least squares on S's relative
    error (each frequency weighs alike); and the spectrum's worst distance from the fit in dB.

    W is the white floor, not S at any one offset (with a corner of 9.5 MHz, S(1 MHz) is 10 dB
    over W). Fewer than four points, frequencies not rising, a density not positive, or a fit
    whose corner lies below minus a tenth of the lowest frequency (a spectrum that rises with
    frequency: swapped or garbled) fail.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 4 or freq.shape != density.shape:
        raise CharacteriseError(f"{what}: {freq.size} points, {density.size} densities")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise CharacteriseError(f"{what}: values not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(density <= 0):
        raise CharacteriseError(f"{what}: frequencies not rising from above 0 Hz, or a density not positive")
    design = np.column_stack([np.ones(freq.size), 1 / freq]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(freq.size), rcond=None)
    if not white > 0:
        raise CharacteriseError(f"{what}: white part {white:.3e} A^2/Hz")
    if flicker < -0.1 * white * freq[0]:
        raise CharacteriseError(f"{what}: the density rises with frequency (1/f corner {flicker / white:.3e} Hz)")
    flicker = max(float(flicker), 0.0)
    worst = float(np.max(np.abs(10 * np.log10((white + flicker / freq) / density))))
    return float(white), flicker, worst


# the whole parameter set

def characterise(corner, kps=tuple(range(8))):
    """Every block measurement at the corner, composed into a Params; prints each figure."""
    figures = {}

    ring_job = corner.start("ring", ring_deck([c * 1e-6 for c in RING_CURRENTS_UA]), ["ring.dat"])
    det_job = corner.start("detector", detector_deck(DETECTOR_SKEWS)[0], ["det.dat"])
    offset, width = detector_from(corner, det_job)
    div_job = corner.start("divider", divider_deck(), ["div.dat"])
    fb_delay, extra, slope = divider_from(corner, div_job)
    noise_s = detector_noise(corner, slope)
    rows = read_ring(corner.finish(ring_job), [c * 1e-6 for c in RING_CURRENTS_UA])

    current = current_for(rows, F_TARGET)
    vring = float(np.interp(current, [r[0] for r in rows], [r[2] for r in rows]))
    dac_job = corner.start("dac", dac_deck(vring, corner.vdd), [])
    dtp_job = corner.start("dtp", dtp_deck(list(kps), current, width), ["dtp.dat"])
    corner.finish(dac_job)
    base, band_step, unit = read_dac(dac_job.log.read_text(errors="replace"))
    ring_i = [r[0] for r in rows]
    ring_f = [float(r[1]) for r in rows]

    def compose(band, units):
        return float(np.interp(base + band * band_step + units * unit, ring_i, ring_f))

    band = int(np.argmin([abs(compose(b, 64) - F_TARGET) for b in range(BANDS)]))
    spot_current = base + band * band_step + 64 * unit
    spot_job = corner.start("spot", spot_deck(band, 64, float(np.interp(spot_current, ring_i, [r[2] for r in rows]))),
                            ["spot.dat"])
    steps = read_dtp(corner.finish(dtp_job)[0], list(kps), width)
    f_dtp = steps.pop("frequency")
    pn_body, times = kick_deck(current, vring, 1.0 / f_dtp, corner.flat)
    kick_job = corner.start("kicks", pn_body, ["kick.dat"])
    f_spot, vring_spot = read_spot(corner.finish(spot_job)[0])
    feed_job = corner.start("feed_noise", feed_noise_deck(band, 64, vring, corner.vdd, corner.netlist),
                            ["feed_noise.dat"], klu=False)
    feed_white, feed_flicker = read_feed_noise(corner.finish(feed_job)[0])
    l_1mhz, flicker, isf = phase_noise_from(corner, kick_job, times, 1.0 / f_dtp)

    spot_error = 100 * (compose(band, 64) - f_spot) / f_spot
    log(f"dac at vring {vring:.4f} V: base {base * 1e6:.2f} uA, band step {band_step * 1e6:.3f} uA,"
        f" unit {unit * 1e6:.4f} uA; band {band} for 800 MHz at mid-code")
    log(f"spot check band {band}, 64 units: {f_spot / 1e6:.2f} MHz through the dacs (vring {vring_spot:.4f} V),"
        f" composed {compose(band, 64) / 1e6:.2f} MHz, error {spot_error:+.2f} %")

    # every kp the logic uses is simulated: none comes from a line through others
    missing = [k for k in range(8) if k not in steps]
    if missing:
        raise CharacteriseError(f"dt_p: kp {missing} not simulated")
    dtp_up = [float(steps[k][0]) for k in range(8)]
    dtp_dn = [float(steps[k][1]) for k in range(8)]

    # the ring's noise was found a few MHz off 800 MHz: at one offset L scales as f0 squared
    l_800 = l_1mhz + 20 * math.log10(F_TARGET / f_dtp)
    # the feed's current noise moves the frequency by df/dI: L = (df/dI)^2 S_I / (2 f^2)
    gain = float(np.interp(F_TARGET, 0.5 * (np.array(ring_f[1:]) + ring_f[:-1]),
                           np.diff(ring_f) / np.diff(ring_i)))
    feed_l = 10 * math.log10(gain ** 2 * feed_white / 2 / 1e12)
    feed_corner = feed_flicker / feed_white
    log(f"feed noise at band {band}, 64 units: {math.sqrt(feed_white) * 1e12:.2f} pA/rtHz white,"
        f" 1/f corner {feed_corner / 1e3:.1f} kHz; at {gain * 1e-12:.3f} MHz/uA: L(1 MHz) {feed_l:.1f} dBc/Hz")
    params = Params(corner=corner.corner, i_base_a=base, i_band_a=band_step, i_unit_a=unit,
                    ring_i_a=ring_i, ring_f_hz=ring_f, dtp_up_s=dtp_up, dtp_dn_s=dtp_dn,
                    offset_s=offset, detector_noise_s=noise_s, fb_delay_s=fb_delay, clk_div_extra_ck=extra,
                    l_1mhz_dbc=l_800, flicker_corner_hz=flicker, dac_l_1mhz_dbc=feed_l,
                    dac_flicker_corner_hz=feed_corner)
    check(params, "characterisation")
    figures.update({
        "f_spot_mhz": f_spot / 1e6, "spot_error_pct": spot_error, "band_800": band,
        "unit_khz": (compose(band, 65) - compose(band, 64)) / 1e3,
        **{f"dtp_{way}_kp{k}_ps": steps[k][i] * 1e12 for k in range(8) for i, way in enumerate(("up", "dn"))},
        "band_over_unit": band_step / unit,
        "detector_offset_ps": offset * 1e12, "detector_noise_ps": noise_s * 1e12, "pulse_ns": width * 1e9,
        "fb_delay_ps": fb_delay * 1e12, "clk_div_extra_ck": extra,
        "l_1mhz_dbc": l_800, "flicker_corner_khz": flicker / 1e3,
        "feed_l_1mhz_dbc": feed_l, "feed_flicker_corner_khz": feed_corner / 1e3,
        "dco_l_1mhz_dbc": params.dco_noise()[0], "dco_flicker_corner_khz": params.dco_noise()[1] / 1e3,
        "isf_rms_rad_per_fc": isf["gamma_rms_rad_per_c"] * 1e-15, "isf_dc_rad_per_fc": isf["gamma_dc_rad_per_c"] * 1e-15,
    })
    return params, figures


def detector_from(corner, job):
    body, vectors = detector_deck(DETECTOR_SKEWS)
    return offset_from(*read_detector(corner.finish(job)[0], corner.vdd, DETECTOR_SKEWS, vectors))
