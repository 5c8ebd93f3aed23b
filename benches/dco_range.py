"""Tuning range of the DCO at one corner.

DAC currents come from .dc sweeps and the ring's vring and frequency from transients at set
currents; a code's frequency is where the two currents meet at the ring's vring. Transients
through the real DACs at the ends and the binary carries check that composition.
"""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_buffer as bench  # noqa: E402
from ring_buffer import BenchError, log  # noqa: E402
from spice import Runner, SimulationError, read_wrdata  # noqa: E402

F_TOP = 800e6
UNITS = 127
FULL = UNITS + 1                        # every unit and the modulator unit
GROUPS = ((0, 64), (64, 127))
VRING_SWEEP = (0.75, 1.35, 0.15)         # every point costs a gmin stepping at ss and ff
RING_POINTS = 12
RING_CYCLES = (8, 6)                    # settling and measured cycles of a ring run
SPOT_CYCLES = (6, 6)                    # the same through the DACs, started at the composed vring
SETTLE_LIMIT = 3e-3                     # frequency change across the window that passes as settled
CARRIES = (15, 31, 47)
PARALLEL = 2


# DAC currents by .dc

def dac_configs():
    """(name, band bits on, units on, modulator unit on): all off, each bit, then units by group."""
    configs = [("zero", (), 0, False)]
    configs += [(f"bit{k}", (k,), 0, False) for k in range(6)]
    configs += [(f"units{stop}", (), stop, False) for _, stop in GROUPS]
    configs.append(("full", (), UNITS, True))
    return configs


def dac_body(vdd):
    body = bench.supplies()
    body += "".join(f"vb{k} b{k} 0 0\n" for k in range(6))
    body += "".join(f"vg{k} g{k} 0 0\n" for k in range(len(GROUPS)))
    body += "vsd sd 0 0\n"
    lines = [f"g{k}" for k, (start, stop) in enumerate(GROUPS) for _ in range(start, stop)]
    body += "xband b0 b1 b2 b3 b4 b5 0 pb pcas vring vdd 0 dac_band\n"
    # a node named like a parameter is replaced on instance lines past about 98 nodes
    body += "vdd_int vdd vdd_int 0\n"
    body += f"xint {' '.join(lines)} sd 0 pb pcas vring vdd_int 0 dac_int\n"
    body += "vforce vring 0 0.9\n"
    control = ".control\nsave i(vforce)\n"
    on = set()
    for name, bits, units, modulator in dac_configs():
        wanted = {f"vb{k}" for k in bits}
        wanted |= {f"vg{k}" for k, (_, stop) in enumerate(GROUPS) if stop <= units}
        if modulator:
            wanted.add("vsd")
        for source in sorted(on - wanted):
            control += f"alter {source} dc = 0\n"
        for source in sorted(wanted - on):
            control += f"alter {source} dc = {vdd}\n"
        on = wanted
        control += f"dc vforce {VRING_SWEEP[0]} {VRING_SWEEP[1]} {VRING_SWEEP[2]}\n"
        control += f"wrdata dac_{name}.dat i(vforce)\n"
    control += "quit\n.endc\n"
    return body + control


def read_dacs(work):
    table = {}
    for name, _, _, _ in dac_configs():
        data = read_wrdata(os.path.join(work, f"dac_{name}.dat"), ["current"])
        table[name] = np.abs(data["current"])
        table["vring"] = data["time"]
    expected = np.arange(VRING_SWEEP[0], VRING_SWEEP[1] + VRING_SWEEP[2] / 2, VRING_SWEEP[2])
    if table["vring"].size != expected.size or not np.allclose(table["vring"], expected):
        raise BenchError("dac sweep: vring points differ from the sweep")
    if not np.all(table["zero"] > 0):
        raise BenchError("dac sweep: no current at code 0")
    return table


class Dacs:
    """Current into vring for any band and unit count, composed from the sweeps."""

    def __init__(self, table):
        self.vring = table["vring"]
        self.zero = table["zero"]
        self.bits = [table[f"bit{k}"] - self.zero for k in range(6)]
        counts = [0] + [stop for _, stop in GROUPS] + [FULL]
        curves = [np.zeros_like(self.zero)] + [table[f"units{stop}"] - self.zero for _, stop in GROUPS]
        curves.append(table["full"] - self.zero)
        self.counts = np.array(counts, dtype=float)
        self.units = np.array(curves)
        for k, bit in enumerate(self.bits):
            if not np.all(bit > 0):
                raise BenchError(f"dac sweep: band bit {k} adds no current")
        if not np.all(np.diff(self.units, axis=0) > 0):
            raise BenchError("dac sweep: integral current does not rise with the units")

    def curve(self, band, units):
        """Current against the swept vring at one code; units between groups interpolate."""
        if not 0 <= band <= 63 or not 0 <= units <= FULL:
            raise BenchError(f"code out of range: band {band}, units {units}")
        k = min(int(np.searchsorted(self.counts, units, side="right")) - 1, self.counts.size - 2)
        share = (units - self.counts[k]) / (self.counts[k + 1] - self.counts[k])
        unit_curve = self.units[k] + share * (self.units[k + 1] - self.units[k])
        return self.zero + sum(self.bits[b] for b in range(6) if band >> b & 1) + unit_curve

    def current(self, band, units, vring):
        return float(np.interp(vring, self.vring, self.curve(band, units)))


# the ring at set currents

def ring_body(current, vring_guess, freq_guess, out):
    body = bench.supplies()
    body += bench.release("dco_en", bench.T_RELEASE)
    body += bench.feed(current)
    body += bench.ring("caps")
    body += f".ic v(vring)={vring_guess - bench.DIP_PER_AMP * current:.4f}\n"
    return body + ring_control(bench.timing(freq_guess, RING_CYCLES), "v(ph_p) v(ph_n) v(vring) i(vmeter)", out)


def ring_control(times, vectors, out):
    t_stop, _, tmax = times
    return f"""
.control
save {vectors}
tran 1p {t_stop:.4e} 0 {tmax:.4e}
wrdata {out} {vectors}
quit
.endc
"""


def read_ring(path, times, metered):
    names = ["ph_p", "ph_n", "vring"] + (["current"] if metered else [])
    data = read_wrdata(path, names)
    t = data["time"]
    t_stop, t_from, _ = times
    freq, drift, (a, b) = bench.ring_frequency(t, data["ph_p"], data["ph_n"], t_from, t_stop)
    span = (t >= a) & (t <= b)
    point = {"freq": freq, "drift": drift, "vring": float(np.mean(data["vring"][span]))}
    if metered:
        point["current"] = float(np.mean(data["current"][span]))
    return point


def guess(points, current, key):
    """vring or frequency expected at a current: a line through the two nearest points, or a
    first guess near the typical ring's."""
    if len(points) < 2:
        return {"vring": 0.85 + 280 * current, "freq": 1e12 * current}[key]
    near = sorted(points, key=lambda p: abs(p["current"] - current))[:2]
    (i0, y0), (i1, y1) = [(p["current"], p[key]) for p in near]
    return y0 + (current - i0) * (y1 - y0) / (i1 - i0)


def ring_points(runner, env, low, high):
    """vring and frequency at RING_POINTS currents spaced evenly in log from low to high."""
    currents = np.geomspace(low, high, RING_POINTS)
    order = list(range(0, RING_POINTS, 2)) + list(range(RING_POINTS - 1, 0, -2))
    points = []
    for start in range(0, RING_POINTS, PARALLEL):
        batch = [currents[k] for k in order[start:start + PARALLEL]]
        jobs, runs = [], []
        for current in batch:
            name = f"ring_{current * 1e6:.0f}ua"
            freq = guess(points, current, "freq")
            body = ring_body(current, guess(points, current, "vring"), freq, f"{name}.dat")
            jobs.append(runner.start(name, bench.deck(env, f"dco_range {name}", body), [f"{name}.dat"]))
            runs.append(bench.timing(freq, RING_CYCLES))
        for (path,), times in zip(bench.finish_all(runner, jobs), runs):
            point = read_ring(path, times, metered=True)
            if abs(point["drift"]) > SETTLE_LIMIT:
                raise BenchError(f"ring: not settled in {path} (frequency moved {point['drift'] * 100:.3f} %)")
            log(f"ring {point['current'] * 1e6:.1f} uA: vring {point['vring']:.4f} V, "
                f"{point['freq'] / 1e6:.2f} MHz, {runner.cpu[os.path.basename(path)[:-4]]:.1f} s CPU")
            points.append(point)
    points.sort(key=lambda p: p["current"])
    for a, b in zip(points, points[1:]):
        if not (b["vring"] > a["vring"] and b["freq"] > a["freq"]):
            raise BenchError("ring: vring or frequency does not rise with current")
    return points


# composition

def pchip(x, y, xq):
    """Monotone piecewise-cubic Hermite interpolation (Fritsch and Carlson) at xq, inside x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or np.any(np.diff(x) <= 0):
        raise BenchError("pchip: needs three or more rising points")
    if not x[0] <= xq <= x[-1]:
        raise BenchError(f"pchip: {xq:.4g} outside {x[0]:.4g} to {x[-1]:.4g}")
    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slope[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    slope[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    k = min(int(np.searchsorted(x, xq, side="right")) - 1, x.size - 2)
    s = (xq - x[k]) / h[k]
    return float(y[k] * (2 * s**3 - 3 * s**2 + 1) + h[k] * slope[k] * (s**3 - 2 * s**2 + s)
                 + y[k + 1] * (-2 * s**3 + 3 * s**2) + h[k] * slope[k + 1] * (s**3 - s**2))


def _end_slope(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if np.sign(slope) != np.sign(d0):
        return 0.0
    if np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
        return 3 * d0
    return slope


def compose(dacs, points, band, units):
    """Frequency and vring at a code: the current where the DACs meet the ring."""
    currents = [p["current"] for p in points]
    vrings = [p["vring"] for p in points]
    freqs = [p["freq"] for p in points]

    curve = dacs.curve(band, units)

    def excess(current):
        vring = pchip(currents, vrings, current)
        if not dacs.vring[0] <= vring <= dacs.vring[-1]:
            raise BenchError(f"composition: vring {vring:.3f} V outside the dac sweep")
        return float(np.interp(vring, dacs.vring, curve)) - current

    low, high = currents[0], currents[-1]
    if excess(low) < 0 or excess(high) > 0:
        raise BenchError(f"composition: band {band}, {units} units lies outside the ring's points")
    for _ in range(60):
        mid = 0.5 * (low + high)
        if excess(mid) > 0:
            low = mid
        else:
            high = mid
    current = 0.5 * (low + high)
    return pchip(currents, freqs, current), pchip(currents, vrings, current), current


# spot checks through the real DACs

def spot_codes():
    """The ends of the range, and both sides of each binary carry, where the bands overlap least."""
    codes = [(0, 0), (63, FULL)]
    for band in CARRIES:
        codes += [(band, FULL), (band + 1, 0)]
    return codes


def spot_body(band, units, vring_guess, current, times, out):
    body = bench.supplies()
    body += bench.release("dco_en", bench.T_RELEASE)
    body += "vhigh high 0 {vdd}\nvlow low 0 0\n"
    bits = " ".join("high" if band >> k & 1 else "low" for k in range(6))
    body += f"xband {bits} 0 pb pcas vring vdd 0 dac_band\n"
    lines = ["high" if k < min(units, UNITS) else "low" for k in range(UNITS)]
    lines.append("high" if units == FULL else "low")
    body += "vdd_int vdd vdd_int 0\n"
    body += f"xint {' '.join(lines)} 0 pb pcas vring vdd_int 0 dac_int\n"
    body += bench.ring("caps")
    body += f".ic v(vring)={vring_guess - bench.DIP_PER_AMP * current:.4f}\n"
    return body + ring_control(times, "v(ph_p) v(ph_n) v(vring)", out)


def spot_checks(runner, env, dacs, points):
    codes = spot_codes()
    results = {}
    for start in range(0, len(codes), PARALLEL):
        jobs = []
        for band, units in codes[start:start + PARALLEL]:
            name = f"spot_b{band}_u{units}"
            f_comp, v_comp, i_comp = compose(dacs, points, band, units)
            times = bench.timing(f_comp, SPOT_CYCLES)
            body = spot_body(band, units, v_comp, i_comp, times, f"{name}.dat")
            jobs.append(((band, units, f_comp, times),
                         runner.start(name, bench.deck(env, f"dco_range {name}", body), [f"{name}.dat"])))
        paths = bench.finish_all(runner, [job for _, job in jobs])
        for ((band, units, f_comp, times), _), (path,) in zip(jobs, paths):
            spot = read_ring(path, times, metered=False)
            if abs(spot["drift"]) > SETTLE_LIMIT:
                raise BenchError(f"spot: not settled in {path} (frequency moved {spot['drift'] * 100:.3f} %)")
            spot["composed"] = f_comp
            spot["error_pct"] = 100 * (f_comp - spot["freq"]) / spot["freq"]
            log(f"spot band {band}, {units} units: {spot['freq'] / 1e6:.2f} MHz, vring {spot['vring']:.4f} V,"
                f" composed {f_comp / 1e6:.2f} MHz ({spot['error_pct']:+.3f} %),"
                f" {runner.cpu[os.path.basename(path)[:-4]]:.1f} s CPU")
            results[(band, units)] = spot
    return results


# figures

def overlaps(bands, spots):
    """Overlap of each band with the next, in % of the upper band's lowest frequency, from the
    spot transients where both ends were run and the composition elsewhere."""
    out = []
    for band in range(63):
        top = spots[(band, FULL)]["freq"] if (band, FULL) in spots else bands[band][1]
        bottom = spots[(band + 1, 0)]["freq"] if (band + 1, 0) in spots else bands[band + 1][0]
        out.append(100 * (top - bottom) / bottom)
    return out


def worst(values):
    """Index and value of the least entry."""
    k = int(np.argmin(values))
    return k, float(values[k])


def write_tables(work, bands, spots):
    with open(os.path.join(work, "bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_int0_hz", "f_full_hz", "vring_int0_v", "vring_full_v"])
        for band, (f0, f1, v0, v1) in enumerate(bands):
            writer.writerow([band, f"{f0:.6e}", f"{f1:.6e}", f"{v0:.5f}", f"{v1:.5f}"])
    with open(os.path.join(work, "spots.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "units", "f_hz", "f_composed_hz", "vring_v"])
        for (band, units), spot in sorted(spots.items()):
            writer.writerow([band, units, f"{spot['freq']:.6e}", f"{spot['composed']:.6e}", f"{spot['vring']:.5f}"])


def main():
    env = bench.environment()
    figures = {}
    try:
        runner = Runner(env["work"])
        runner.run("dac", bench.deck(env, "dco_range dac currents", dac_body(env["vdd"]), cells=()))
        dacs = Dacs(read_dacs(env["work"]))
        log(f"dac sweeps: {runner.cpu['dac']:.1f} s CPU")
        low = dacs.current(0, 0, 0.8)
        high = dacs.current(63, FULL, 1.2)
        log(f"dac: {low * 1e6:.1f} uA at code 0, {high * 1e6:.1f} uA at the top code")
        points = ring_points(runner, env, 0.9 * low, 1.1 * high)
        bands = []
        for band in range(64):
            f0, v0, _ = compose(dacs, points, band, 0)
            f1, v1, _ = compose(dacs, points, band, FULL)
            bands.append((f0, f1, v0, v1))
        spots = spot_checks(runner, env, dacs, points)
        write_tables(env["work"], bands, spots)

        gaps = overlaps(bands, spots)
        band, overlap = worst(gaps)
        spans = [(bands[b][1] - bands[b][0]) / (bands[b + 1][0] - bands[b][0]) for b in range(63)]
        top = spots[(63, FULL)]
        figures["f_low_mhz"] = spots[(0, 0)]["freq"] / 1e6
        figures["f_high_mhz"] = top["freq"] / 1e6
        figures["overlap_min_pct"] = overlap
        figures["overlap_min_band"] = band
        figures["vring_top_v"] = top["vring"]
        figures["top_margin_pct"] = 100 * (top["freq"] / F_TOP - 1)
        figures["composition_err_pct"] = max(abs(s["error_pct"]) for s in spots.values())
        figures["span_steps_min"] = min(spans)
    except (BenchError, SimulationError) as err:
        log(f"dco_range: {err}")
        sys.exit(1)
    finally:
        bench.record_cpu(env["work"])
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
