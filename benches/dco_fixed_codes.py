"""The DCO at fixed codes: its drift over the temperature range and its move with the supply.

At the corner's process, supply and passives the bench finds the lock codes for 800 MHz (the band
whose mid-code frequency lies nearest, and the integral word within it), then holds those codes and
moves the temperature to -40 and 105 C, and the supply to 5 % below the corner's. At each case the
feed (bias_gen, dac_band and dac_int on transistors) gives its current into vring by .dc at set vring,
and the drawn ring fed from a bench current gives vring and frequency by short transients near that
current; a case's frequency is where the two meet. It prints

    drift_band_steps      |f(105 C) - f(-40 C)| over the band step at the lock codes at the corner
    supply_pct_per_100mv  |f(vdd) - f(0.95 vdd)| / f(vdd), in % per 100 mV
    n8_drift_band_steps   the same drift at the lock codes for 400 MHz (N = 8), where the ring's own
                          temperature coefficient at a fixed current is larger

and the figures they come from. The 400 MHz codes are found and held as the 800 MHz ones are, without
the low-supply case. `--full` also runs each case's transient through the real DACs at the
lock band and the whole unit count below the word and prints the composition's error against it.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_buffer as bench  # noqa: E402
from ring_buffer import BenchError, log  # noqa: E402
from spice import Runner, SimulationError, read_wrdata  # noqa: E402

F_TARGET = 800e6
F_LOW = 400e6                           # N = 8: the plan holds the ramps at N = 8 and 16
ENDS_C = (-40.0, 105.0)
SUPPLY_DROP = 0.05                      # the low-supply case: 5 % below the corner's
BANDS = 64
UNITS = 127                             # thermometer units; the modulator unit stays off
MID_UNITS = 64                          # the band search runs at the integral mid-code
START_800 = bench.START_800             # 800 MHz at 930 to 990 uA of the bench feed over the corners
START_LOW_SHARE = 0.43                  # 400 MHz at 0.41 to 0.45 of the 800 MHz current (ring tables of the
                                        # committed parameter sets: the ring's current has an offset)
RING_SPREAD = 0.04                      # the corner's two ring runs at START_800 -+ 4 %
LOW_SPREAD = 0.06                       # and at the 400 MHz guess -+ 6 %
CASE_SPREAD = 0.02                      # a case's two ring runs at its feed current -+ 2 %
REACH = 0.06                            # a third ring run where the target lies further out than this
RING_CYCLES = (8, 6)                    # settling and measured cycles of a ring run (about 18 ns at 800 MHz)
SETTLE_LIMIT = 3e-3                     # frequency change across the window that passes as settled
CODES_VRING = (-0.03, 0.0, 0.03)        # the codes deck's vring points about the 800 MHz run's
# a case's feed points about the corner's lock vring: the ring needs a higher vring cold and a lower one
# hot, by up to 0.17 V over the range (ff, schematic feed). Every point of a case away from the corner
# costs a gmin stepping, so three points a case: the feed's current is nearly linear in vring
CASE_VRING = {"corner": (-0.06, 0.0, 0.06),
              "low_supply": (-0.06, 0.0, 0.06),
              "cold": (0.0, 0.1, 0.2),
              "hot": (-0.2, -0.1, 0.0)}
# the same about the 400 MHz lock vring, where the ring's coefficient is larger (cold ring at the
# corner's codes about 15 % slow at tt, the feed nearly flat in vring)
CASE_VRING_LOW = {"corner": (-0.06, 0.0, 0.06),
                  "cold": (-0.05, 0.1, 0.25),
                  "hot": (-0.25, -0.1, 0.05)}
CASE_FREQ = 0.75                        # a case's first guess of its frequency, against the target: the
                                        # measured window must hold four periods where a cold ring runs slow
PARALLEL = 2
PB_MAX = 50e-6                          # bias_gen's pb current is 10 uA +-25 % at every corner
FEED_MAX = 3e-3                         # both DACs at full code draw about 1.3 mA


# the corner's header at another temperature or supply

TEMP_LINE = r"^\.temp[ \t]+(\S+)[ \t]*$"
VDD_LINE = r"^\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$"

def header_text(text, temp=None, vdd=None):
    """The header with its one .temp line and its one vdd parameter replaced where given."""
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
        if count != 1:
            raise BenchError(f"header: expected one .temp line, found {count}")
    if vdd is not None:
        text, count = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:.6g}", text)
        if count != 1:
            raise BenchError(f"header: expected one '.param vdd=' line, found {count}")
    return text


def header_value(text, pattern, what):
    found = re.findall(pattern, text, re.I | re.M)
    if len(found) != 1:
        raise BenchError(f"header: expected one {what}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"header: {what} '{found[0]}' is not a number") from None


def cases(temp, vdd):
    """(name, temperature, supply) of every case; the corner first."""
    out = [("corner", temp, vdd), ("low_supply", temp, round(vdd * (1 - SUPPLY_DROP), 6))]
    out += [(name, end, vdd) for name, end in zip(("cold", "hot"), ENDS_C) if not math.isclose(end, temp)]
    return out


def case_envs(env, header):
    """Each case's run environment: a header of its own in a folder of its own."""
    with open(header) as handle:
        text = handle.read()
    temp = header_value(text, TEMP_LINE, ".temp line")
    vdd = header_value(text, VDD_LINE, "'.param vdd=' line")
    if not math.isclose(vdd, env["vdd"], rel_tol=1e-6):
        raise BenchError(f"header: vdd {vdd} differs from SIGNOFF_VDD {env['vdd']}")
    envs = {}
    for name, case_temp, case_vdd in cases(temp, vdd):
        path = os.path.join(env["work"], f"header_{name}.spice")
        with open(path, "w") as handle:
            handle.write(header_text(text, case_temp, case_vdd))
        envs[name] = dict(env, header=path, vdd=case_vdd, temp=case_temp)
    return envs, temp


# the feed's current into vring, by .dc

def code_lines(band, units):
    """dac_band's six bit levels and dac_int's 127 unit levels and modulator unit, as nets."""
    if not 0 <= band < BANDS or not 0 <= units <= UNITS:
        raise BenchError(f"code out of range: band {band}, {units} units")
    bits = ["high" if band >> k & 1 else "low" for k in range(6)]
    lines = ["high" if k < units else "low" for k in range(UNITS)] + ["low"]
    return bits, lines


def sweep_points(vrings):
    """start, stop and step of an evenly spaced, rising list of vring points."""
    vrings = np.asarray(vrings, dtype=float)
    steps = np.diff(vrings)
    if vrings.size < 2 or np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-6):
        raise BenchError("feed: vring points must rise in equal steps")
    return float(vrings[0]), float(vrings[-1]), float(steps[0])


def unit_groups(configs):
    """dac_int's unit lines in groups that each config turns wholly on or off: the bounds
    between groups are the configs' unit counts."""
    bounds = sorted({units for _, units in configs} | {0, UNITS})
    return [(lo, hi) for lo, hi in zip(bounds, bounds[1:])]


def feed_body(groups, out, vdd):
    """bias_gen and one dac_band and dac_int into vring forced by a swept source: groups holds
    (configs, vrings) pairs, and for each (band, units) in a group's configs the bit and unit-group
    sources are altered and the group's sweep run again, into out with the config's index counted
    over all groups. A copy of the pb diode, its drain held at pb so that it sees the diode's own
    vds, meters bias_gen's output current."""
    sweeps = [(config, sweep_points(vrings)) for configs, vrings in groups for config in configs]
    if not sweeps:
        raise BenchError("feed: no configs")
    for (band, units), _ in sweeps:
        code_lines(band, units)
    groups = unit_groups([config for config, _ in sweeps])
    lines = [f"g{k}" for k, (lo, hi) in enumerate(groups) for _ in range(lo, hi)] + ["low"]
    body = ("vsup vdd 0 {vdd}\n"
            "vlow low 0 0\n"
            "xbias vdd pb pcas nb bias_ok vdd 0 bias_gen\n"
            "xpb_copy pb_copy pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "vpb_meter pb_copy pb_hold 0\n"
            "epb_hold pb_hold 0 pb 0 1\n")
    body += "".join(f"vb{k} b{k} 0 0\n" for k in range(6))
    body += "".join(f"vg{k} g{k} 0 0\n" for k in range(len(groups)))
    body += "xband b0 b1 b2 b3 b4 b5 0 pb pcas vring vdd 0 dac_band\n"
    # a node named like a parameter is replaced on instance lines past about 98 nodes
    body += "vdd_int vdd vdd_int 0\n"
    body += f"xint {' '.join(lines)} 0 pb pcas vring vdd_int 0 dac_int\n"
    body += f"vforce vring 0 {sweeps[0][1][0]:.5f}\n"
    control = ".control\nsave i(vforce) i(vpb_meter)\n"
    on = set()
    for k, ((band, units), (start, stop, step)) in enumerate(sweeps):
        wanted = {f"vb{b}" for b in range(6) if band >> b & 1}
        wanted |= {f"vg{g}" for g, (_, hi) in enumerate(groups) if hi <= units}
        for source in sorted(on - wanted):
            control += f"alter {source} dc = 0\n"
        for source in sorted(wanted - on):
            control += f"alter {source} dc = {vdd:.6g}\n"
        on = wanted
        control += f"dc vforce {start:.5f} {stop + step / 4:.5f} {step:.5f}\n"
        control += f"wrdata {out}{k}.dat i(vforce) i(vpb_meter)\n"
    return body + control + "quit\n.endc\n"


def read_feed(paths, vrings):
    """Each config's current out of the DACs into vring and the pb copy's current, at each vring point."""
    dacs, pbs = [], []
    for path in paths:
        data = read_wrdata(path, ["force", "pb"])
        if data["time"].size != len(vrings) or not np.allclose(data["time"], vrings, atol=1e-6):
            raise BenchError(f"feed: {path} holds other vring points than the sweep's")
        # the forcing source takes the DACs' current in at its positive node
        dacs.append(data["force"])
        pbs.append(data["pb"])
    dacs = np.array(dacs)
    if np.any(dacs <= 0) or np.any(np.array(pbs) <= 0):
        raise BenchError("feed: a current into vring or out of the pb copy is not positive")
    # gmin stepping can end on a non-solution of the self-biased reference (milliamperes in the pb copy)
    if np.any(np.array(pbs) > PB_MAX) or np.any(dacs > FEED_MAX):
        raise BenchError(f"feed: pb copy up to {np.max(pbs) * 1e6:.1f} uA, DACs up to {np.max(dacs) * 1e3:.2f} mA: "
                         "not an operating point of the feed")
    return dacs, np.mean(pbs, axis=0)


def run_feed(runner, env, name, groups):
    """One feed deck for groups of (configs, vrings)."""
    outputs = [f"{name}{k}.dat" for k in range(sum(len(configs) for configs, _ in groups))]
    text = bench.deck(env, f"dco_fixed_codes {name}", feed_body(groups, name, env["vdd"]), cells=())
    return runner.start(name, text, outputs), groups


def finish_feed(runner, job, groups):
    """Each group's feed: its vring points, each config's DAC current and the pb copy's current."""
    paths = runner.finish(job)
    feeds, first = [], 0
    for configs, vrings in groups:
        dacs, pb = read_feed(paths[first:first + len(configs)], vrings)
        feeds.append({"vring": np.array(vrings), "dacs": dict(zip(configs, dacs)), "pb": pb})
        first += len(configs)
    return feeds


# the ring at set currents

def ring_body(current, vring_guess, times, out):
    t_stop, _, tmax = times
    body = bench.supplies()
    body += bench.release("dco_en", bench.T_RELEASE)
    body += bench.feed(current)
    body += bench.ring("caps")
    body += f".ic v(vring)={vring_guess - bench.DIP_PER_AMP * current:.4f}\n"
    vectors = "v(ph_p) v(ph_n) v(vring) i(vmeter)"
    return body + f"""
.control
save {vectors}
tran 1p {t_stop:.4e} 0 {tmax:.4e}
wrdata {out} {vectors}
quit
.endc
"""


def ring_times(freq_guess, target=F_TARGET):
    """Stop, window start and largest step of a ring run: the window holds RING_CYCLES at the guessed
    frequency, and the step is a 60th of a period at the guess or at the target, whichever is faster
    (trap reads a ring 0.06 % low at 60 steps a cycle and 0.3 % low at 30)."""
    t_stop, t_from, tmax = bench.timing(freq_guess, RING_CYCLES)
    return t_stop, t_from, min(tmax, 1 / (target * bench.STEPS_A_CYCLE))


def start_ring(runner, env, name, current, vring_guess, freq_guess, target):
    times = ring_times(freq_guess, target)
    text = bench.deck(env, f"dco_fixed_codes {name}", ring_body(current, vring_guess, times, f"{name}.dat"))
    return runner.start(name, text, [f"{name}.dat"]), times


def read_ring(path, times):
    data = read_wrdata(path, ["ph_p", "ph_n", "vring", "current"])
    t = data["time"]
    t_stop, t_from, _ = times
    freq, drift, (a, b) = bench.ring_frequency(t, data["ph_p"], data["ph_n"], t_from, t_stop)
    if abs(drift) > SETTLE_LIMIT:
        raise BenchError(f"ring: not settled in {path} (frequency moved {drift * 100:.3f} %)")
    span = (t >= a) & (t <= b)
    return {"freq": freq, "vring": float(np.mean(data["vring"][span])),
            "current": float(np.mean(data["current"][span]))}


def ring_runs(runner, env, label, currents, vring_guess, freq_guess, target=F_TARGET):
    """Ring runs at the given currents, two at a time, sorted by their metered current."""
    points = []
    for start in range(0, len(currents), PARALLEL):
        jobs = []
        for current in currents[start:start + PARALLEL]:
            name = f"{label}_{current * 1e6:.0f}ua"
            jobs.append((name,) + start_ring(runner, env, name, current, vring_guess, freq_guess, target))
        paths = bench.finish_all(runner, [job for _, job, _ in jobs])
        for (name, _, times), (path,) in zip(jobs, paths):
            point = read_ring(path, times)
            log(f"{label}: {point['current'] * 1e6:.1f} uA, vring {point['vring']:.4f} V, "
                f"{point['freq'] / 1e6:.3f} MHz, {runner.cpu[name]:.1f} s CPU")
            points.append(point)
    points.sort(key=lambda p: p["current"])
    return points


# the arithmetic

def line_through(points, key, current):
    """key (vring or freq) at a current: the line through the two points nearest in current."""
    if len(points) < 2:
        raise BenchError("ring: fewer than two points")
    near = sorted(points, key=lambda p: abs(p["current"] - current))[:2]
    (i0, y0), (i1, y1) = [(p["current"], p[key]) for p in near]
    if i1 == i0:
        raise BenchError("ring: two points at one current")
    return y0 + (current - i0) * (y1 - y0) / (i1 - i0)


def rising(points):
    for a, b in zip(points, points[1:]):
        if not (b["vring"] > a["vring"] and b["freq"] > a["freq"]):
            raise BenchError("ring: vring or frequency does not rise with the current")


def current_for(points, freq):
    """The ring's current for a frequency, on the line through the two points nearest to it."""
    near = sorted(points, key=lambda p: abs(p["freq"] - freq))[:2]
    (i0, f0), (i1, f1) = [(p["current"], p["freq"]) for p in near]
    if f1 == f0:
        raise BenchError("ring: frequency does not move with the current")
    return i0 + (freq - f0) * (i1 - i0) / (f1 - f0)


def compose(points, vrings, feed):
    """Frequency, vring and current where the feed's current at vring (np.interp over the swept
    points) meets the ring's current at that vring (the ring's local lines)."""
    vrings = np.asarray(vrings, dtype=float)
    feed = np.asarray(feed, dtype=float)
    if vrings.size < 2 or vrings.size != feed.size or np.any(np.diff(vrings) <= 0):
        raise BenchError("compose: the feed needs two or more rising vring points")

    def excess(current):
        vring = line_through(points, "vring", current)
        if not vrings[0] <= vring <= vrings[-1]:
            raise BenchError(f"compose: vring {vring:.4f} V outside the feed's points "
                             f"{vrings[0]:.3f} to {vrings[-1]:.3f} V")
        return float(np.interp(vring, vrings, feed)) - current

    def inside(vring):
        """The ring's current at a vring, on the line through its two lowest or highest points."""
        ends = points[:2] if vring <= points[0]["vring"] else points[-2:]
        (i0, v0), (i1, v1) = [(p["current"], p["vring"]) for p in ends]
        return i0 + (vring - v0) * (i1 - i0) / (v1 - v0)

    centre = float(np.mean(feed))
    low = max(0.8 * centre, inside(vrings[0]) * (1 + 1e-9))
    high = min(1.2 * centre, inside(vrings[-1]) * (1 - 1e-9))
    if not low < high:
        raise BenchError("compose: the ring's points and the feed's vring points do not overlap")
    if not excess(low) > 0 > excess(high):
        raise BenchError("compose: the feed and the ring do not meet within 20 % of the feed's current")
    for _ in range(60):
        mid = 0.5 * (low + high)
        if excess(mid) > 0:
            low = mid
        else:
            high = mid
    current = 0.5 * (low + high)
    return line_through(points, "freq", current), line_through(points, "vring", current), current


def lock_codes(currents, target):
    """Band whose current at the mid-code lies nearest the target current, and the units (a
    fraction) that reach it. currents holds each config's current at one vring: 'zero',
    'bit0' to 'bit5' and 'mid' (MID_UNITS units on at band 0)."""
    zero = currents["zero"]
    bits = [currents[f"bit{k}"] - zero for k in range(6)]
    unit = (currents["mid"] - zero) / MID_UNITS
    if unit <= 0 or any(bit <= 0 for bit in bits):
        raise BenchError("codes: a bit or the units add no current")
    band_current = [zero + sum(bits[k] for k in range(6) if band >> k & 1) for band in range(BANDS)]
    mids = [current + MID_UNITS * unit for current in band_current]
    band = int(np.argmin([abs(current - target) for current in mids]))
    units = (target - band_current[band]) / unit
    if not 0 <= units <= UNITS - 1:
        raise BenchError(f"codes: {units:.2f} units at band {band} lie outside the integral span")
    return band, units


def at_word(currents, word):
    """The current at a fractional unit count, between its two whole neighbours (floor, floor + 1)."""
    low, high = currents
    share = word - math.floor(word)
    return low + share * (high - low)


def drift_steps(f_cold, f_hot, f_band, f_next):
    step = f_next - f_band
    if not step > 0:
        raise BenchError(f"band step is not positive: {step / 1e6:.4f} MHz")
    return abs(f_hot - f_cold) / step


def supply_pct_per_100mv(f_corner, f_low, vdd, vdd_low):
    """Signed change from the low supply to the corner's, in % of the corner's frequency per 100 mV."""
    drop = vdd - vdd_low
    if not drop > 0 or not f_corner > 0:
        raise BenchError("supply: the low case must lie below the corner's supply")
    return 100 * (f_corner - f_low) / f_corner / (drop / 0.1)


# the bench

def corner_ring(runner, env, freq, start, spread, prefix):
    """The corner's ring near freq from two runs at start -+ spread (a third where the target lies
    beyond REACH): its points, the current for freq and the vring there."""
    currents = [start * (1 - spread), start * (1 + spread)]
    vring_guess = bench.VRING_START + bench.VRING_PER_AMP * start
    points = ring_runs(runner, env, f"{prefix}ring_corner", currents, vring_guess, freq, freq)
    rising(points)
    target = current_for(points, freq)
    nearest = min(abs(p["current"] / target - 1) for p in points)
    if nearest > REACH:
        points += ring_runs(runner, env, f"{prefix}ring_corner_reach", [target],
                            line_through(points, "vring", target), freq, freq)
        points.sort(key=lambda p: p["current"])
        rising(points)
        target = current_for(points, freq)
    return points, target, line_through(points, "vring", target)


CODE_CONFIGS = [(0, 0)] + [(1 << k, 0) for k in range(6)] + [(0, MID_UNITS)]
CODE_NAMES = ["zero"] + [f"bit{k}" for k in range(6)] + ["mid"]


def codes_at(feed, vring_lock, target):
    """The lock codes for a target current from a codes feed (CODE_CONFIGS) about vring_lock."""
    at_lock = {name: float(np.interp(vring_lock, feed["vring"], feed["dacs"][config]))
               for name, config in zip(CODE_NAMES, CODE_CONFIGS)}
    return lock_codes(at_lock, target)


def case_configs(band, units, corner):
    whole = math.floor(units)
    configs = [(band, whole), (band, whole + 1)]
    if corner:
        configs.append((band + 1, whole) if band + 1 < BANDS else (band - 1, whole))
    return configs


def with_slopes(point, reference, spread=CASE_SPREAD):
    """A single ring run made a line: a second point spread above it in current, on the slopes in
    vring and frequency of the two reference points nearest it in frequency (the corner's runs at
    the same target)."""
    if len(reference) < 2:
        raise BenchError("ring: a single run needs two reference points for its slopes")
    (a, b) = sorted(sorted(reference, key=lambda p: abs(p["freq"] - point["freq"]))[:2], key=lambda p: p["current"])
    span = b["current"] - a["current"]
    if not span > 0:
        raise BenchError("ring: the reference points lie at one current")
    step = point["current"] * spread
    return [point, {"current": point["current"] + step,
                    "vring": point["vring"] + (b["vring"] - a["vring"]) / span * step,
                    "freq": point["freq"] + (b["freq"] - a["freq"]) / span * step}]


class Target:
    """One lock frequency: the corner's ring and codes, each case's feed, ring and frequency."""

    def __init__(self, freq, names, case_vring, prefix, single):
        self.freq, self.names, self.case_vring, self.prefix, self.single = freq, names, case_vring, prefix, single
        self.points = self.target = self.vring = self.band = self.units = None
        self.feeds, self.rings, self.results = {}, {}, {}

    def groups(self, name):
        return [(case_configs(self.band, self.units, name == "corner"),
                 [self.vring + dv for dv in self.case_vring[name]])]

    def ring_current(self, name):
        """The case's feed current at the vring its ring is expected at: the middle of its points."""
        feed = self.feeds[name]
        low, high = (feed["dacs"][config] for config in case_configs(self.band, self.units, False))
        middle = self.vring + self.case_vring[name][len(self.case_vring[name]) // 2] if self.single else self.vring
        return float(np.interp(middle, feed["vring"], at_word((low, high), self.units))), middle

    def compose_all(self, envs):
        for name in self.names:
            feed = self.feeds[name]
            low, high = (feed["dacs"][config] for config in case_configs(self.band, self.units, False))
            freq, vring, current = compose(self.rings[name], feed["vring"], at_word((low, high), self.units))
            pb = float(np.interp(vring, feed["vring"], feed["pb"]))
            # the ring's own current for the target at the case's temperature and supply, on its line:
            # what the feed would have to give there (a record for the design, not a figure)
            need = current_for(self.rings[name], self.freq)
            log(f"{self.prefix}{name} ({envs[name]['temp']:g} C, {envs[name]['vdd']:g} V): {freq / 1e6:.3f} MHz, "
                f"vring {vring:.4f} V, feed {current * 1e6:.1f} uA, pb {pb * 1e6:.3f} uA, "
                f"ring at {self.freq / 1e6:.0f} MHz {need * 1e6:.1f} uA")
            self.results[name] = (freq, vring, current, pb)

    def band_step(self):
        """Frequencies at the lock band and the next band up, both at the corner and the whole units."""
        feed = self.feeds["corner"]
        other = case_configs(self.band, self.units, True)[2]
        f_other, _, _ = compose(self.points, feed["vring"], feed["dacs"][other])
        f_whole, _, _ = compose(self.points, feed["vring"], feed["dacs"][(self.band, math.floor(self.units))])
        return (f_whole, f_other) if other[0] > self.band else (f_other, f_whole)


def measure(runner, envs, targets):
    """Both targets through shared decks: the corner's rings, one codes deck, one feed deck a case,
    then each case's rings (two runs, or one on the corner's slopes where the target is single)."""
    corner = envs["corner"]
    for t, start, spread in targets:
        t.points, t.target, t.vring = corner_ring(runner, corner, t.freq, start, spread, t.prefix)
    codes_groups = [(CODE_CONFIGS, [t.vring + dv for dv in CODES_VRING]) for t, _, _ in targets]
    job, groups = run_feed(runner, corner, "codes", codes_groups)
    for (t, _, _), feed in zip(targets, finish_feed(runner, job, groups)):
        t.band, t.units = codes_at(feed, t.vring, t.target)
        log(f"{t.prefix}codes: {t.freq / 1e6:.0f} MHz at {t.target * 1e6:.1f} uA, vring {t.vring:.4f} V: "
            f"band {t.band}, {t.units:.3f} units")
    log(f"codes: {runner.cpu['codes']:.1f} s CPU")

    names = list(envs)
    for start in range(0, len(names), PARALLEL):
        jobs = []
        for name in names[start:start + PARALLEL]:
            owners = [t for t, _, _ in targets if name in t.names]
            job, groups = run_feed(runner, envs[name], f"feed_{name}", sum((t.groups(name) for t in owners), []))
            jobs.append((name, owners, job, groups))
        for name, owners, job, groups in jobs:
            for t, feed in zip(owners, finish_feed(runner, job, groups)):
                t.feeds[name] = feed
            log(f"feed {name}: {runner.cpu[f'feed_{name}']:.1f} s CPU")

    for t, _, _ in targets:
        t.rings["corner"] = t.points
        for name in t.names[1:]:
            current, middle = t.ring_current(name)
            if t.single:
                (point,) = ring_runs(runner, envs[name], f"{t.prefix}ring_{name}", [current], middle,
                                     CASE_FREQ * t.freq, t.freq)
                t.rings[name] = with_slopes(point, t.points)
            else:
                ring = ring_runs(runner, envs[name], f"{t.prefix}ring_{name}",
                                 [current * (1 - CASE_SPREAD), current * (1 + CASE_SPREAD)], middle,
                                 CASE_FREQ * t.freq, t.freq)
                rising(ring)
                t.rings[name] = ring
        t.compose_all(envs)


def end_frequencies(results, corner_temp):
    """{-40: f, 105: f} from the corner and the cold or hot case."""
    ends = {temp: results["corner"][0] for temp in ENDS_C if math.isclose(temp, corner_temp)}
    ends.update({temp: results[name][0] for name, temp in zip(("cold", "hot"), ENDS_C) if name in results})
    if sorted(ends) != sorted(ENDS_C):
        raise BenchError(f"drift: frequencies at {sorted(ends)} C, not at both ends")
    return ends


def main():
    full = "--full" in sys.argv[1:]
    env = bench.environment()
    figures = {}
    try:
        envs, corner_temp = case_envs(env, env["header"])
        runner = Runner(env["work"])
        names = list(envs)
        # 800 MHz (N = 16) at every case, two ring runs a case; 400 MHz (N = 8) at the corner and the
        # other end of the range, one ring run a case on the corner's slopes
        high = Target(F_TARGET, names, CASE_VRING, "", single=False)
        low = Target(F_LOW, [name for name in names if name != "low_supply"], CASE_VRING_LOW, "n8_", single=True)
        measure(runner, envs, [(high, START_800, RING_SPREAD), (low, START_LOW_SHARE * START_800, LOW_SPREAD)])

        for name in names:
            freq, _, current, pb = high.results[name]
            figures[f"f_{name}_mhz"] = freq / 1e6
            figures[f"feed_{name}_ua"] = current * 1e6
            figures[f"pb_{name}_ua"] = pb * 1e6
        for t in (high, low):
            ends = end_frequencies(t.results, corner_temp)
            f_band, f_next = t.band_step()
            figures[f"{t.prefix}lock_band"] = t.band
            figures[f"{t.prefix}lock_units"] = t.units
            figures[f"{t.prefix}band_step_mhz"] = (f_next - f_band) / 1e6
            figures[f"{t.prefix}drift_mhz"] = (ends[ENDS_C[1]] - ends[ENDS_C[0]]) / 1e6
            figures[f"{t.prefix}drift_band_steps"] = drift_steps(ends[ENDS_C[0]], ends[ENDS_C[1]], f_band, f_next)
        for name in low.names:
            figures[f"n8_f_{name}_mhz"] = low.results[name][0] / 1e6
        slope = supply_pct_per_100mv(high.results["corner"][0], high.results["low_supply"][0], envs["corner"]["vdd"],
                                     envs["low_supply"]["vdd"])
        figures["supply_signed_pct_per_100mv"] = slope
        figures["supply_pct_per_100mv"] = abs(slope)
        pb_slope = supply_pct_per_100mv(figures["pb_corner_ua"], figures["pb_low_supply_ua"], envs["corner"]["vdd"],
                                        envs["low_supply"]["vdd"])
        figures["pb_supply_pct_per_100mv"] = pb_slope
        feed_slope = supply_pct_per_100mv(figures["feed_corner_ua"], figures["feed_low_supply_ua"],
                                          envs["corner"]["vdd"], envs["low_supply"]["vdd"])
        figures["feed_supply_pct_per_100mv"] = feed_slope
        if full:
            figures.update(full_check(runner, envs, high.band, high.units, high.rings, high.feeds))
    except (BenchError, SimulationError) as err:
        log(f"dco_fixed_codes: {err}")
        sys.exit(1)
    finally:
        bench.record_cpu(env["work"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# the composition against transients through the real DACs

def full_body(band, units, vring_guess, current, times, out):
    t_stop, _, tmax = times
    bits, lines = code_lines(band, units)
    body = bench.supplies()
    body += bench.release("dco_en", bench.T_RELEASE)
    body += "vhigh high 0 {vdd}\nvlow low 0 0\n"
    body += f"xband {' '.join(bits)} 0 pb pcas vring vdd 0 dac_band\n"
    body += "vdd_int vdd vdd_int 0\n"
    body += f"xint {' '.join(lines)} 0 pb pcas vring vdd_int 0 dac_int\n"
    body += bench.ring("caps")
    body += f".ic v(vring)={vring_guess - bench.DIP_PER_AMP * current:.4f}\n"
    vectors = "v(ph_p) v(ph_n) v(vring)"
    return body + f"""
.control
save {vectors}
tran 1p {t_stop:.4e} 0 {tmax:.4e}
wrdata {out} {vectors}
quit
.endc
"""


def full_check(runner, envs, band, units, rings, feeds):
    whole = math.floor(units)
    out = {}
    for name in envs:
        feed = feeds[name]
        f_comp, v_comp, i_comp = compose(rings[name], feed["vring"], feed["dacs"][(band, whole)])
        times = ring_times(f_comp)
        label = f"full_{name}"
        text = bench.deck(envs[name], f"dco_fixed_codes {label}",
                          full_body(band, whole, v_comp, i_comp, times, f"{label}.dat"))
        (path,) = runner.run(label, text, [f"{label}.dat"])
        data = read_wrdata(path, ["ph_p", "ph_n", "vring"])
        freq, drift, _ = bench.ring_frequency(data["time"], data["ph_p"], data["ph_n"], times[1], times[0])
        log(f"{label}: {freq / 1e6:.3f} MHz through the DACs, composed {f_comp / 1e6:.3f} MHz, "
            f"settling {drift * 100:+.3f} %, {runner.cpu[label]:.1f} s CPU")
        out[f"full_{name}_mhz"] = freq / 1e6
        out[f"full_{name}_err_pct"] = 100 * (f_comp / freq - 1)
    return out


if __name__ == "__main__":
    main()
