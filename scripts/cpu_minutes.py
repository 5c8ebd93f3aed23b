"""CPU minutes of each bench and corner of the last signoff runs under a build folder."""

import os
import re
import sys


def run_seconds(folder):
    total, found = 0.0, False
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if name == "cpu_seconds.txt":
            with open(path) as f:
                total += float(f.read().split()[0])
                found = True
        elif name.endswith(".log") and os.path.isfile(path):
            with open(path, errors="replace") as f:
                for line in f:
                    m = re.match(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", line.strip())
                    if m:
                        total += float(m.group(1))
                        found = True
    return total if found else None


def main(top):
    rows = []
    for config in sorted(os.listdir(top)):
        spec = os.path.join(top, config, "spec")
        if not os.path.isdir(spec) or ".sim." in config:
            continue
        for bench in sorted(os.listdir(spec)):
            bench_dir = os.path.join(spec, bench)
            if not os.path.isdir(bench_dir):
                continue
            for run in sorted(os.listdir(bench_dir)):
                run_dir = os.path.join(bench_dir, run)
                if os.path.isdir(run_dir):
                    rows.append((config, bench, run, run_seconds(run_dir)))
    print("== CPU minutes by bench and corner")
    total = 0.0
    for config, bench, run, seconds in rows:
        if seconds is None:
            print(f"{config:10s} {bench:16s} {run:24s} not recorded")
        else:
            total += seconds
            print(f"{config:10s} {bench:16s} {run:24s} {seconds / 60:8.2f}")
    print(f"total recorded: {total / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
