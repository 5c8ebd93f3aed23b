"""The DCO at fixed codes: its drift over the temperature range and its move with the supply.

At the corner's process, supply and passives the bench finds the lock codes for 800 MHz (the band
whose mid-code frequency lies nearest, and the integral word within it), then holds those codes and
moves the temperature to -40 and 105 C, and the supply to 5 % below the corner's. At each case the
feed (bias_gen, dac_band and dac_int on transistors) gives its current into vring by .dc at set vring,
and the drawn ring fed from a bench current gives vring and frequency by short transients near that
current; a case's frequency is where the two meet. It prints

    drift_band_steps      |f(105 C) - f(-40 C)| over the band step at the lock codes at the corner
    supply_pct_per_100mv  |f(vdd) - f(0.95 vdd)| / f(vdd), in % per 100 mV

and the figures they come from. `--full` also runs each case's transient through the real DACs at the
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
ENDS_C = (-40.0, 105.0)
SUPPLY_DROP = 0.05                      # the low-supply case: 5 % below the corner's
BANDS = 64
UNITS = 127                             # thermometer units; the modulator unit stays off
MID_UNITS = 64                          # the band search runs at the integral mid-code
START_800 = bench.START_800             # 800 MHz at 930 to 990 uA of the bench feed over the corners
RING_SPREAD = 0.04                      # the corner's two ring runs at START_800 -+ 4 %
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


def feed_body(configs, vrings, out, vdd):
    """bias_gen and one dac_band and dac_int into vring forced by a swept source: for each
    (band, units) in configs the bit and unit-group sources are altered and the sweep run again,
    into out with the config's index. A copy of the pb diode, its drain held at pb so that it
    sees the diode's own vds, meters bias_gen's output current."""
    start, stop, step = sweep_points(vrings)
    for band, units in configs:
        code_lines(band, units)
    groups = unit_groups(configs)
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
    body += f"vforce vring 0 {start:.5f}\n"
    control = ".control\nsave i(vforce) i(vpb_meter)\n"
    on = set()
    for k, (band, units) in enumerate(configs):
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


def run_feed(runner, env, name, configs, vrings):
    outputs = [f"{name}{k}.dat" for k in range(len(configs))]
    text = bench.deck(env, f"dco_fixed_codes {name}", feed_body(configs, vrings, name, env["vdd"]), cells=())
    return runner.start(name, text, outputs), (configs, vrings)


def finish_feed(runner, job, layout):
    configs, vrings = layout
    paths = runner.finish(job)
    dacs, pb = read_feed(paths, vrings)
    return {"vring": np.array(vrings), "dacs": dict(zip(configs, dacs)), "pb": pb}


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


def ring_times(freq_guess):
    """Stop, window start and largest step of a ring run: the window holds RING_CYCLES at the guessed
    frequency, and the step is a 60th of a period at the guess or at the target, whichever is faster
    (trap reads a ring 0.06 % low at 60 steps a cycle and 0.3 % low at 30)."""
    t_stop, t_from, tmax = bench.timing(freq_guess, RING_CYCLES)
    return t_stop, t_from, min(tmax, 1 / (F_TARGET * bench.STEPS_A_CYCLE))


def start_ring(runner, env, name, current, vring_guess, freq_guess):
    times = ring_times(freq_guess)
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


def ring_runs(runner, env, label, currents, vring_guess, freq_guess):
    """Ring runs at the given currents, two at a time, sorted by their metered current."""
    points = []
    for start in range(0, len(currents), PARALLEL):
        jobs = []
        for current in currents[start:start + PARALLEL]:
            name = f"{label}_{current * 1e6:.0f}ua"
            jobs.append((name,) + start_ring(runner, env, name, current, vring_guess, freq_guess))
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

def find_codes(runner, env):
    """The corner's ring near 800 MHz and the lock codes there."""
    currents = [START_800 * (1 - RING_SPREAD), START_800 * (1 + RING_SPREAD)]
    vring_guess = bench.VRING_START + bench.VRING_PER_AMP * START_800
    points = ring_runs(runner, env, "ring_corner", currents, vring_guess, F_TARGET)
    rising(points)
    target = current_for(points, F_TARGET)
    nearest = min(abs(p["current"] / target - 1) for p in points)
    if nearest > REACH:
        points += ring_runs(runner, env, "ring_corner_reach", [target], line_through(points, "vring", target),
                            F_TARGET)
        points.sort(key=lambda p: p["current"])
        rising(points)
        target = current_for(points, F_TARGET)
    vring_800 = line_through(points, "vring", target)
    configs = [(0, 0)] + [(1 << k, 0) for k in range(6)] + [(0, MID_UNITS)]
    names = ["zero"] + [f"bit{k}" for k in range(6)] + ["mid"]
    vrings = [vring_800 + dv for dv in CODES_VRING]
    job, layout = run_feed(runner, env, "codes", configs, vrings)
    feed = finish_feed(runner, job, layout)
    at_800 = {name: float(np.interp(vring_800, feed["vring"], feed["dacs"][config]))
              for name, config in zip(names, configs)}
    band, units = lock_codes(at_800, target)
    log(f"codes: 800 MHz at {target * 1e6:.1f} uA, vring {vring_800:.4f} V: band {band}, {units:.3f} units, "
        f"{runner.cpu['codes']:.1f} s CPU")
    return points, vring_800, band, units


def case_configs(band, units, corner):
    whole = math.floor(units)
    configs = [(band, whole), (band, whole + 1)]
    if corner:
        configs.append((band + 1, whole) if band + 1 < BANDS else (band - 1, whole))
    return configs


def main():
    full = "--full" in sys.argv[1:]
    env = bench.environment()
    figures = {}
    try:
        envs, corner_temp = case_envs(env, env["header"])
        runner = Runner(env["work"])
        points, vring_800, band, units = find_codes(runner, envs["corner"])

        # each case's feed at the codes, two decks at a time
        feeds, names = {}, list(envs)
        for start in range(0, len(names), PARALLEL):
            jobs = [(name,) + run_feed(runner, envs[name], f"feed_{name}",
                                       case_configs(band, units, name == "corner"),
                                       [vring_800 + dv for dv in CASE_VRING[name]])
                    for name in names[start:start + PARALLEL]]
            for name, job, layout in jobs:
                feeds[name] = finish_feed(runner, job, layout)
                log(f"feed {name}: {runner.cpu[f'feed_{name}']:.1f} s CPU")

        # each other case's ring about its feed's current at the corner's lock vring
        rings = {"corner": points}
        for name in names[1:]:
            feed = feeds[name]
            low, high = (feed["dacs"][config] for config in case_configs(band, units, False))
            current = float(np.interp(vring_800, feed["vring"], at_word((low, high), units)))
            ring = ring_runs(runner, envs[name], f"ring_{name}",
                             [current * (1 - CASE_SPREAD), current * (1 + CASE_SPREAD)], vring_800,
                             CASE_FREQ * F_TARGET)
            rising(ring)
            rings[name] = ring

        results = {}
        for name in names:
            feed = feeds[name]
            low, high = (feed["dacs"][config] for config in case_configs(band, units, False))
            results[name] = compose(rings[name], feed["vring"], at_word((low, high), units))
            pb = float(np.interp(results[name][1], feed["vring"], feed["pb"]))
            log(f"{name} ({envs[name]['temp']:g} C, {envs[name]['vdd']:g} V): {results[name][0] / 1e6:.3f} MHz, "
                f"vring {results[name][1]:.4f} V, feed {results[name][2] * 1e6:.1f} uA, pb {pb * 1e6:.3f} uA")
            figures[f"f_{name}_mhz"] = results[name][0] / 1e6
            figures[f"feed_{name}_ua"] = results[name][2] * 1e6
            figures[f"pb_{name}_ua"] = pb * 1e6

        corner_feed = feeds["corner"]
        other = case_configs(band, units, True)[2]
        f_other, _, _ = compose(points, corner_feed["vring"], corner_feed["dacs"][other])
        f_whole, _, _ = compose(points, corner_feed["vring"], corner_feed["dacs"][(band, math.floor(units))])
        f_band, f_next = (f_whole, f_other) if other[0] > band else (f_other, f_whole)
        step = f_next - f_band
        ends = {temp: results["corner"][0] for temp in ENDS_C if math.isclose(temp, corner_temp)}
        ends.update({temp: results[name][0] for name, temp in zip(("cold", "hot"), ENDS_C) if name in results})
        figures["lock_band"] = band
        figures["lock_units"] = units
        figures["band_step_mhz"] = step / 1e6
        figures["drift_mhz"] = (ends[ENDS_C[1]] - ends[ENDS_C[0]]) / 1e6
        figures["drift_band_steps"] = drift_steps(ends[ENDS_C[0]], ends[ENDS_C[1]], f_band, f_next)
        slope = supply_pct_per_100mv(results["corner"][0], results["low_supply"][0], envs["corner"]["vdd"],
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
            figures.update(full_check(runner, envs, band, units, rings, feeds))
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
