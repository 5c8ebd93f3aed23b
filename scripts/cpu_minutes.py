"""Minutes of each bench and corner in the last signoff runs under a build folder.

A command bench records its children's CPU time in cpu_seconds.txt. A deck's
ngspice prints no timing when the deck quits from .control, so a deck's row
gives the wall time from its deck file to the last line of its log; each run is
one ngspice thread, so that is close to its CPU time on an idle core.
"""

import os
import sys


def run_minutes(folder):
    cpu = os.path.join(folder, "cpu_seconds.txt")
    if os.path.exists(cpu):
        with open(cpu) as f:
            return float(f.read().split()[0]) / 60, "cpu"
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    if os.path.exists(deck) and os.path.exists(log):
        return (os.path.getmtime(log) - os.path.getmtime(deck)) / 60, "wall"
    return None, "not recorded"


def main(top):
    print("== minutes by bench and corner (cpu: measured CPU; wall: one-thread deck, wall time)")
    totals = {"cpu": 0.0, "wall": 0.0}
    for config in sorted(os.listdir(top)):
        spec = os.path.join(top, config, "spec")
        if ".sim." in config or not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            for corner in sorted(os.listdir(os.path.join(spec, bench))):
                folder = os.path.join(spec, bench, corner)
                if not os.path.isdir(folder):
                    continue
                minutes, how = run_minutes(folder)
                if minutes is None:
                    print(f"{config:8s} {bench:14s} {corner:14s} {how}")
                else:
                    totals[how] += minutes
                    print(f"{config:8s} {bench:14s} {corner:14s} {minutes:7.2f} {how}")
    print(f"total: {totals['cpu']:.1f} CPU minutes measured, {totals['wall']:.1f} deck minutes of wall time")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
