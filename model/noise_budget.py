"""The DCO's phase noise by source at 800 MHz, at one corner, and the table over the corners.

At the corner's lock codes (the band whose mid-code is nearest 800 MHz, 64 integral units,
vring held at its 800 MHz voltage) one .noise of bias_gen, dac_band and dac_int into vring
gives each device's share of the feed's current noise S_i(f); the ring's measured gain
K = df/dI turns it into L_i(f) = K^2 S_i(f) / (2 f^2). The kit's xhigh_po resistor body is
noiseless in ngspice, so each xhigh_po resistor's 4kT/R is counted by hand: a current source
across it gives its transfer H to vring, and L = K^2 (4kT/R) |H|^2 / (2 f^2), with R read
from a copy of the resistor at the same voltage. The ring's own noise is the model bench's:
ISF from charge kicks and .noise at the cycle's bias points, L(f) = L1 (1 MHz / f)^2 (1 + fc / f).

Run through signoff at one corner (`signoff sim model/noise_budget.toml noise_budget --corner C`),
outside CI; it writes build/noise_budget/CORNER.json. `--table OUT.md` then writes the table of
every corner found there. `make noise-budget` does both.
"""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from model import characterise  # noqa: E402
from model.params import BANDS  # noqa: E402
from spice import SimulationError  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSETS = (1e5, 1e6)
CORNERS = ("tt_027C_1v80", "ss_105C_1v71", "ff_n40C_1v89")
OUT_DIR = os.path.join(ROOT, "build", "noise_budget")
UNITS_AT_LOCK = 64

# a device's source, by its instance path; the first match counts
GROUPS = (
    ("ring (dco_core's own)", None),
    ("bias_gen", r"^xbias\."),
    ("dac_band: local feed", r"^xband\.x(feed|feed_diode|feed_sink|diode|diode_cascode)$"),
    ("dac_band: filters (switches, resistor heads)", r"^xband\.x(gate|pcas|cal)_"),
    ("dac_band: cells", r"^xband\.x(base|b\d)_"),
    ("dac_band: start-up timer", r"^xband\.x(alive|hold|keep|byp)"),
    ("dac_band: other", r"^xband\."),
    ("dac_int: units and the modulator unit", r"^xint\.(xunit\d+\.|xsd_)"),
    ("dac_int: filter (switches, resistor heads)", r"^xint\.x(gate|cal)_"),
    ("dac_int: local feed and bias", r"^xint\."),
    ("bias_gen: resistor bodies, 4kT/R by hand", r"^body:xbias\."),
    ("dac_band: filter resistor bodies, 4kT/R by hand", r"^body:xband\."),
    ("dac_int: filter resistor bodies, 4kT/R by hand", r"^body:xint\."),
)

class BudgetError(RuntimeError):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def held_inputs(nets):
    """dac_int's pins on bias_gen's nets: held at their voltage in the second .noise, so that what
    bias_gen then sends to vring goes through the other blocks, and the rest through dac_int."""
    bias = set(nets["xbias"]) - {"vdd", "0", "vss", "en"}
    held = [n for n in dict.fromkeys(nets["xint"]) if n in bias]
    if not held:
        raise BudgetError("dac_int takes no net from bias_gen")
    return held


def budget_deck(deck, resistors):
    """The model bench's feed noise deck, with every device's part; again with dac_int's bias inputs
    held by noiseless sources; each xhigh_po resistor's transfer to vring; and a copy of each resistor at
    its own node voltage that reads its resistance."""
    head, control = deck.split(".control\n")
    held = held_inputs(characterise.feed_nets(deck))
    freq = f"dec {characterise.FEED_PER_DECADE} {characterise.FEED_BAND[0]:.0e} {characterise.FEED_BAND[1]:.0e}"
    lines = []
    for line in head.splitlines():
        if line.split() and line.split()[0].lower() == "xint":
            words = line.split()
            line = " ".join([words[0]] + [f"{w}_int" if w.lower() in held else w for w in words[1:]])
        lines.append(line)
    extra = ["* dac_int's bias inputs: on their nets through 1 mohm, or, for the second .noise, on a noiseless",
             "* source at the operating point through 1 mohm (each link noiseless, the other 1 Tohm)"]
    for net in held:
        extra += [f"rlink_{net} {net} {net}_int 1e-3 noisy=0", f"rhold_{net} {net}_int {net}_dc 1e12 noisy=0",
                  f"vhold_{net} {net}_dc 0 0"]
    extra += ["vprobe probe 0 0.01", "* a current source across each xhigh_po resistor, and copies that read R"]
    steps = ["op"]
    for k, (path, a, b, model, params) in enumerate(resistors):
        extra += [f"iac{k} {a} {b} dc 0 ac 0",
                  f"ecopy{k} base{k} 0 {b} 0 1",
                  f"ecopy{k}_top top{k} base{k} probe 0 1",
                  f"vcopy{k} top{k} meas{k} 0",
                  f"xcopy{k} meas{k} base{k} 0 {model} {params}"]
        steps += [f"let r_{k} = 0.01 / i(vcopy{k})", f"echo r_{k} = $&r_{k}"]
    for net in held:
        steps += [f"let dc_{net} = v({net})", f"set dc_{net} = $&dc_{net}", f"echo dc_{net} = $dc_{net}"]
    steps += [f"noise v(vring, vr_src) vdummy {freq} 1",
              "setplot noise1", "set wr_vecnames", "set wr_singlescale",
              "wrdata budget_noise.dat all"]
    for k in range(len(resistors)):
        steps += [f"alter @iac{k}[acmag] = 1", f"ac {freq}", f"let h_{k} = mag(v(vring, vr_src)) / 0.1",
                  f"wrdata budget_ac{k}.dat h_{k}", f"alter @iac{k}[acmag] = 0"]
    for net in held:
        steps += [f"alter rlink_{net} = 1e12", f"alter rhold_{net} = 1e-3", f"alter vhold_{net} dc = $dc_{net}"]
    # the spectrum is the plot before the integrated noise (plot numbers run across analyses)
    steps += ["op", f"noise v(vring, vr_src) vdummy {freq} 1", "setplot previous", "wrdata budget_held.dat all"]
    rest = control.split("wrdata feed_noise.dat onoise_spectrum\n")
    if len(rest) != 2:
        raise BudgetError("the feed deck does not end as the model bench writes it")
    return "\n".join(lines + extra) + "\n.control\n" + "\n".join(steps) + "\n" + rest[1]


def read_transfer(path, k):
    from spice import read_wrdata
    data = read_wrdata(path, [f"h_{k}"])
    return data[list(data)[0]], data[f"h_{k}"]


def group_of(where):
    for label, pattern in GROUPS:
        if pattern and re.search(pattern, where):
            return label
    return "outside the feed"


def measure(corner, temp_c):
    """Every source's L(f) at OFFSETS, and the four budget figures, at one corner."""
    currents = [c * 1e-6 for c in characterise.RING_CURRENTS_UA]
    rows = characterise.ring_table(corner, currents)
    current = characterise.current_for(rows, characterise.F_TARGET)
    ring_i, ring_f, ring_v = ([r[k] for r in rows] for k in range(3))
    vring = float(np.interp(current, ring_i, ring_v))
    job = corner.start("dac", characterise.dac_deck(vring, corner.vdd), [])
    corner.finish(job)
    base, band_step, unit = characterise.read_dac(job.log.read_text(errors="replace"))
    band = int(np.argmin([abs(np.interp(base + b * band_step + UNITS_AT_LOCK * unit, ring_i, ring_f)
                              - characterise.F_TARGET) for b in range(BANDS)]))
    gain = float(np.interp(characterise.F_TARGET, 0.5 * (np.array(ring_f[1:]) + ring_f[:-1]),
                           np.diff(ring_f) / np.diff(ring_i)))
    log(f"lock codes: band {band}, {UNITS_AT_LOCK} units; vring {vring:.4f} V; gain {gain * 1e-12:.4f} MHz/uA")

    # the ring's own: the model bench's method at the unpulsed core's frequency (the dt_p deck reads it
    # beside one pulsed core, whose steps are not used here)
    steps = characterise.read_dtp(corner.finish(corner.start("dtp", characterise.dtp_deck([0], current, 1e-9),
                                                             ["dtp.dat"]))[0], [0], 1e-9)
    f_ring = steps["frequency"]
    l_ring, ring_corner, _ = characterise.phase_noise(corner, current, vring, f_ring)
    l_ring += 20 * math.log10(characterise.F_TARGET / f_ring)

    # the feed: every device's part, and the xhigh_po resistors' bodies by hand
    # the model bench's deck without its resistor bodies, which are counted here one by one
    deck = characterise.feed_noise_deck(band, UNITS_AT_LOCK, vring, corner.vdd)
    with open(corner.netlist) as handle:
        resistors = characterise.poly_resistors(handle.read(), characterise.feed_nets(deck))
    outputs = ["budget_noise.dat", "budget_held.dat"] + [f"budget_ac{k}.dat" for k in range(len(resistors))]
    job = corner.start("budget", budget_deck(deck, resistors), outputs, klu=False)
    paths = corner.finish(job)
    freq, total, devices = characterise.read_device_noise(paths[0])
    held_freq, _, held_devices = characterise.read_device_noise(paths[1])
    if not np.allclose(held_freq, freq, rtol=1e-6):
        raise BudgetError("the two .noise runs' frequencies differ")
    values = characterise.parse_echo(job.log.read_text(errors="replace"), [f"r_{k}" for k in range(len(resistors))])
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    for k, (path, *_rest) in enumerate(resistors):
        resistance = values[f"r_{k}"]
        if not resistance > 0:
            raise BudgetError(f"{path}: resistance {resistance:.3e} ohm")
        f_ac, h = read_transfer(paths[2 + k], k)
        if not np.allclose(f_ac, freq, rtol=1e-6):
            raise BudgetError(f"{path}: the ac and noise frequencies differ")
        devices[f"body:{path}"] = kt4 / resistance * h ** 2
        log(f"{path}: {resistance / 1e3:.1f} kohm, 4kT/R reaches vring at {np.sqrt(devices[f'body:{path}'][0]) * 1e12:.3f}"
            f" pA/rtHz at {freq[0]:.0e} Hz and {np.sqrt(np.interp(1e6, freq, devices[f'body:{path}'])) * 1e12:.3f} at 1 MHz")
    feed_total = total + sum(v for k, v in devices.items() if k.startswith("body:"))

    # the budget's figures: the model bench's fit, with the bodies counted as it counts them, and without
    white, flicker, worst = characterise.fit_white_flicker(freq, feed_total, "feed with the resistor bodies")
    feed_l = 10 * math.log10(gain ** 2 * white / 2 / 1e12)
    bare_white, bare_flicker, _ = characterise.fit_white_flicker(freq, total, "feed without the resistor bodies")

    def level(density, offset):
        return 10 * math.log10(gain ** 2 * float(np.interp(offset, freq, density)) / 2 / offset ** 2)

    sources = {label: [] for label, _ in GROUPS}
    bias_through_band = [level(sum(v for where, v in held_devices.items() if group_of(where) == "bias_gen"), offset)
                         for offset in OFFSETS]
    by_device = {}
    for offset in OFFSETS:
        if not any(abs(f / offset - 1) < 1e-6 for f in freq):
            raise BudgetError(f"no noise point at {offset:.0e} Hz")
        ring = l_ring + 20 * math.log10(1e6 / offset) + 10 * math.log10(1 + ring_corner / offset)
        parts = {label: 0.0 for label, _ in GROUPS}
        parts[GROUPS[0][0]] = 10 ** (ring / 10)
        for where, density in devices.items():
            power = 10 ** (level(density, offset) / 10) if np.interp(offset, freq, density) > 0 else 0.0
            label = group_of(where)
            if label == "outside the feed":
                # the deck's own parts (the ac input's resistor, the copies that read R) reach no node
                if power > 1e-6 * 10 ** (level(feed_total, offset) / 10):
                    raise BudgetError(f"{where} adds noise but is outside the feed")
                continue
            parts[label] += power
            by_device.setdefault(where, []).append(power)
        for label in parts:
            sources[label].append(parts[label])
    return {
        "corner": corner.corner, "band": band, "units": UNITS_AT_LOCK, "vring_v": vring,
        "gain_hz_per_a": gain, "f_ring_hz": f_ring, "offsets_hz": list(OFFSETS),
        "sources": sources, "devices": by_device, "bias_gen_through_dac_band_dbc": bias_through_band,
        "ring_l_1mhz_dbc": l_ring, "ring_corner_khz": ring_corner / 1e3,
        "feed_white_over_ring_db": feed_l - l_ring, "feed_corner_khz": flicker / white / 1e3,
        "feed_fit_worst_db": worst,
        "bare_feed_white_over_ring_db": 10 * math.log10(gain ** 2 * bare_white / 2 / 1e12) - l_ring,
        "bare_feed_corner_khz": bare_flicker / bare_white / 1e3,
        "resistors": [r[0] for r in resistors],
    }


def table(results, source):
    """Markdown: each source's L and share at each offset, a column pair a corner, and the top devices."""
    corners = [r["corner"] for r in results]
    for r in results:
        if set(r["sources"]) != {label for label, _ in GROUPS} or "bare_feed_corner_khz" not in r:
            raise BudgetError(f"{r['corner']}: its sources are not this script's groups; run the corner again")
    head = "| source | " + " | ".join(f"{c} {o / 1e3:g} kHz" if o < 1e6 else f"{c} {o / 1e6:g} MHz"
                                      for c in corners for o in OFFSETS) + " |"
    lines = [f"Made by {source}. Each cell: L in dBc/Hz at 800 MHz (share of the DCO's total).", "", head,
             "|---|" + "---|" * (len(corners) * len(OFFSETS))]
    labels = [label for label, _ in GROUPS
              if any(max(r["sources"][label]) > 0 for r in results)]
    totals = [[sum(r["sources"][label][j] for label, _ in GROUPS) for j in range(len(OFFSETS))] for r in results]
    for label in labels:
        cells = []
        for r, total in zip(results, totals):
            for j in range(len(OFFSETS)):
                power = r["sources"][label][j]
                cells.append(f"{10 * math.log10(power):.1f} ({100 * power / total[j]:.0f} %)" if power > 0 else "-")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| the whole DCO | " + " | ".join(f"{10 * math.log10(t):.1f}" for total in totals for t in total)
                 + " |")
    if all("bias_gen_through_dac_band_dbc" in r for r in results):
        lines.append("| bias_gen with dac_int's bias inputs held (its path through dac_band) | " + " | ".join(
            f"{level:.1f} ({100 * 10 ** (level / 10) / t:.0f} %)"
            for r, total in zip(results, totals) for level, t in zip(r["bias_gen_through_dac_band_dbc"], total))
            + " |")
    lines += ["", "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key, label in (("ring_l_1mhz_dbc", "ring L(1 MHz), dBc/Hz (budget <= -103)"),
                       ("ring_corner_khz", "ring 1/f^3 corner, kHz (<= 200)"),
                       ("feed_white_over_ring_db", "feed white floor over the ring's, dB (<= 3)"),
                       ("feed_corner_khz", "feed 1/f corner, kHz (<= 200)"),
                       ("bare_feed_white_over_ring_db", "the same without the xhigh_po bodies, dB"),
                       ("bare_feed_corner_khz", "the same without the xhigh_po bodies, kHz"),
                       ("feed_fit_worst_db", "feed spectrum's worst distance from its fit, dB")):
        lines.append(f"| {label} | " + " | ".join(f"{r[key]:.1f}" for r in results) + " |")
    lines += ["", "Largest devices (share of the DCO's total at 100 kHz / 1 MHz):", ""]
    for r, total in zip(results, totals):
        ranked = sorted(r["devices"].items(), key=lambda item: -max(p / t for p, t in zip(item[1], total)))[:6]
        lines.append(f"- {r['corner']} (band {r['band']}, {r['units']} units, {r['gain_hz_per_a'] * 1e-12:.3f} MHz/uA): "
                     + "; ".join(f"{name.replace('body:', '')}{' body' if name.startswith('body:') else ''}"
                                 f" {100 * p[0] / total[0]:.0f} / {100 * p[1] / total[1]:.0f} %"
                                 for name, p in ranked))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", metavar="OUT", help="write the table of the corners measured so far")
    parser.add_argument("--source", default="`make noise-budget` (signoff sim model/noise_budget.toml noise_budget at"
                        " each corner; bias_gen, dac_band and dac_int as schematics, dco_core extracted)",
                        help="the run to name in the table")
    args = parser.parse_args()
    if args.table:
        results = []
        for name in CORNERS:
            path = os.path.join(OUT_DIR, f"{name}.json")
            if not os.path.isfile(path):
                raise SystemExit(f"noise_budget: {path} is missing; run the corner first")
            with open(path) as handle:
                results.append(json.load(handle))
        try:
            text = table(results, args.source)
        except BudgetError as err:
            raise SystemExit(f"noise_budget: {err}") from None
        with open(args.table, "w") as handle:
            handle.write(f"<!-- generated by model/noise_budget.py --table -->\n{text}")
        print(text)
        return
    try:
        work = os.environ["SIGNOFF_DIR"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        raise SystemExit(f"noise_budget: {err}; run through signoff")
    status = 0
    try:
        corner = characterise.Corner(work=os.path.join(work, "budget"))
        result = measure(corner, temp)
        os.makedirs(OUT_DIR, exist_ok=True)
        with open(os.path.join(OUT_DIR, f"{corner.corner}.json"), "w") as handle:
            json.dump(result, handle, indent=1)
        for key in ("ring_l_1mhz_dbc", "ring_corner_khz", "feed_white_over_ring_db", "feed_corner_khz",
                    "bare_feed_white_over_ring_db", "bare_feed_corner_khz", "feed_fit_worst_db"):
            print(f"{key} = {result[key]:.6g}")
    except (characterise.CharacteriseError, SimulationError, BudgetError, OSError, ValueError) as err:
        log(f"noise_budget: {err}")
        status = 1
    finally:
        own = os.times()
        log(f"cpu: {own.user + own.system + own.children_user + own.children_system:.1f} s")
    sys.exit(status)


if __name__ == "__main__":
    main()
