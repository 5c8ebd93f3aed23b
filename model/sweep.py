"""kp and ki by a sweep at every corner, over the seeds, and the chosen pair's margins.

For each parameter set (one a corner) and each kp 0 to 7 and ki in KIS, the model runs
the mismatch cases, the DCO's noise 3 dB higher and the DCO alone at 0 and -5 dB, over
analysis.SEEDS. A pair is admitted when at every corner the loop gain (worst over the
seeds) is at most analysis.GAIN_LIMIT and the bandwidth with the DCO's noise 5 dB lower
(worst over the seeds) is at most BANDWIDTH_LIMIT_MHZ; of those the pair with the least
jitter (the jitter row's figure at its worst corner) is chosen. At the chosen pair the
step is then moved by +-25 % and the DCO's noise by +-5 dB at every corner.

Usage: python3 model/sweep.py [--bounds CONFIG] [--out FILE.md] PARAMS.toml ...
Outside CI (make kp-sweep); the tables go to stdout and to --out.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import analysis, params  # noqa: E402
from model.loop import LoopError  # noqa: E402
from model.spectrum import SpectrumError  # noqa: E402

KPS = tuple(range(8))
KIS = (0, 1, 2, 3, 4)
BANDWIDTH_LIMIT_MHZ = 5.0
STEP_SCALES = (0.75, 1.0, 1.25)
DCO_SHIFTS_DB = (-5.0, 0.0, 5.0)


class SweepError(RuntimeError):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def sweep_corner(loaded, bounds, kps=KPS, kis=KIS, seeds=analysis.SEEDS):
    """{(kp, ki): figures} at one corner; a pair whose corner cannot be read keeps its error."""
    table = {}
    for kp in kps:
        members, labels, owner = [], None, []
        for ki in kis:
            more, labels = analysis.members_for(loaded, bounds, kp, ki, seeds, ring=False)
            members += more
            owner += [ki] * len(more)
        results, _, _ = analysis.simulate(loaded, members)
        for ki in kis:
            mine = [(m, r) for m, r, o in zip(members, results, owner) if o == ki]
            figures, failures = analysis.figures_of([m for m, _ in mine], [r for _, r in mine], labels)
            figures["failures"] = failures
            table[(kp, ki)] = figures
            log(f"{loaded.corner} kp {kp} ki {ki}: jitter {figures['jitter_ps']:.2f} ps"
                f" (nominal mean {figures['jitter_mean_ps']:.2f}), gain {figures['loop_gain']:.3f},"
                f" bandwidth at -5 dB {figures.get('bandwidth_dco_minus5_mhz', math.nan):.2f} MHz"
                + (f"; {failures}" if failures else ""))
    return table


def admitted(figures):
    """Loop gain and bandwidth within their bounds. A corner below the lowest offset read
    (the loop does not hold the DCO's noise down anywhere) is a bandwidth under 10 kHz,
    within the bound; any other unread corner refuses the pair."""
    if figures["loop_gain"] > analysis.GAIN_LIMIT:
        return False
    if "bandwidth_dco_minus5_mhz" in figures:
        return figures["bandwidth_dco_minus5_mhz"] <= BANDWIDTH_LIMIT_MHZ
    return bool(figures["bandwidth_dco_minus5_below_range"])


def choose(tables):
    """The admitted pair with the least jitter at its worst corner: (kp, ki), or None."""
    pairs = sorted(set.intersection(*(set(t) for t in tables.values())))
    best = None
    for pair in pairs:
        if all(admitted(t[pair]) for t in tables.values()):
            worst = max(t[pair]["jitter_ps"] for t in tables.values())
            if best is None or worst < best[0]:
                best = (worst, pair)
    return None if best is None else best[1]


def margins(loaded, bounds, kp, ki, seeds=analysis.SEEDS):
    """Jitter, loop gain and bandwidth with the step x 0.75 / 1 / 1.25 and the DCO's noise -5 / 0 / +5 dB."""
    cases = analysis.mismatch_cases(loaded, kp, bounds)
    _, offset, up, dn = cases[0]
    members = []
    for scale in STEP_SCALES:
        for shift in DCO_SHIFTS_DB:
            for seed in seeds:
                members.append(analysis.Member(f"{scale} {shift}", seed, scale * up, scale * dn, offset, ki, shift))
                members.append(analysis.Member(f"{scale} {shift} alone", seed, scale * up, scale * dn, offset, ki,
                                               shift, others=False))
    results, _, _ = analysis.simulate(loaded, members)
    rows = {}
    for scale in STEP_SCALES:
        for shift in DCO_SHIFTS_DB:
            label = f"{scale} {shift}"
            mine = [r for m, r in zip(members, results) if m.label == label]
            alone = [r for m, r in zip(members, results) if m.label == label + " alone"]
            errors = [r["corner_error"] for r in alone if "corner_error" in r]
            rows[(scale, shift)] = {
                "jitter": analysis.over_seeds([r["jitter_s"] * 1e12 for r in mine]),
                "gain": analysis.over_seeds([r["gain"] for r in mine]),
                "bandwidth": None if errors else analysis.over_seeds([r["corner_hz"] / 1e6 for r in alone]),
                "errors": errors}
    return rows


def sweep_table(tables):
    corners = list(tables)
    lines = ["| kp | ki | " + " | ".join(f"{c}: jitter, gain, bandwidth at -5 dB, jitter at +3 dB" for c in corners)
             + " | admitted |", "|---|---|" + "---|" * len(corners) + "---|"]
    for pair in sorted(tables[corners[0]]):
        cells = []
        for c in corners:
            f = tables[c][pair]
            band = (f"{f['bandwidth_dco_minus5_mhz']:.2f} MHz" if "bandwidth_dco_minus5_mhz" in f
                    else "under 0.01 MHz" if f["bandwidth_dco_minus5_below_range"] else "no corner")
            cells.append(f"{f['jitter_ps']:.1f} ps ({f['jitter_mean_ps']:.1f} +- {f['jitter_spread_ps'] / 2:.1f}),"
                         f" {f['loop_gain']:.3f}, {band}, {f['jitter_dco_plus3_ps']:.1f} ps")
        ok = "yes" if all(admitted(tables[c][pair]) for c in corners) else "no"
        lines.append(f"| {pair[0]} | {pair[1]} | " + " | ".join(cells) + f" | {ok} |")
    return "\n".join(lines)


def margin_table(rows_by_corner, kp, ki):
    lines = [f"| corner | step | DCO noise | jitter, worst (mean +- half spread) | loop gain, worst |"
             f" bandwidth, worst (mean) |", "|---|---|---|---|---|---|"]
    for corner, rows in rows_by_corner.items():
        for (scale, shift), row in rows.items():
            j, g, b = row["jitter"], row["gain"], row["bandwidth"]
            band = f"{b[0]:.2f} MHz ({b[1]:.2f})" if b else "no corner: " + row["errors"][0]
            lines.append(f"| {corner} | x {scale:.2f} | {shift:+.0f} dB | {j[0]:.2f} ps ({j[1]:.2f} +- {j[2] / 2:.2f}) |"
                         f" {g[0]:.3f} | {band} |")
    return f"kp {kp}, ki {ki}:\n\n" + "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bounds", default="signoff/pundex.toml")
    parser.add_argument("--out", default=None)
    parser.add_argument("sets", nargs="+")
    args = parser.parse_args()
    try:
        bounds = analysis.read_bounds(args.bounds)
        loaded = [params.load(path) for path in args.sets]
        tables = {p.corner: sweep_corner(p, bounds) for p in loaded}
        pair = choose(tables)
        text = [f"Sweep of kp and ki over {len(analysis.SEEDS)} seeds on " + ", ".join(args.sets) + ":", "",
                sweep_table(tables), ""]
        if pair is None:
            text.append("No pair holds the loop gain and the bandwidth at every corner.")
        else:
            text.append(f"Chosen: kp {pair[0]}, ki {pair[1]}.")
            text += ["", margin_table({p.corner: margins(p, bounds, *pair) for p in loaded}, *pair)]
    except (params.ParamsError, analysis.AnalysisError, LoopError, SpectrumError, OSError) as err:
        raise SystemExit(f"sweep: {err}")
    text = "\n".join(text) + "\n"
    print(text)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(f"<!-- generated by model/sweep.py ({' '.join(sys.argv[1:])}) -->\n" + text)
    if pair is None:
        sys.exit(1)


if __name__ == "__main__":
    main()
