"""Icarus reset test of pundex_logic: prints unknown_outputs, the output bits left x or z."""

import glob
import os
import re
import resource
import subprocess
import sys

BENCH = "tests/rtl/pundex_logic_reset_tb.sv"
TOP = "pundex_logic_reset_tb"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def run(command, folder):
    print("+ " + " ".join(command), file=sys.stderr)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    sys.stderr.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}")
    return done.stdout


def unknown_outputs(log):
    """The bench's count from its log; exactly one well-formed line must be there."""
    lines = [line for line in log.splitlines() if line.startswith("unknown_outputs")]
    if len(lines) != 1:
        raise RuntimeError(f"the bench printed {len(lines)} unknown_outputs lines, not one")
    found = FIGURE.match(lines[0])
    if not found:
        raise RuntimeError(f"unreadable line: {lines[0]!r}")
    return int(found.group(1))


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic_reset")
    os.makedirs(folder, exist_ok=True)
    sources = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    if not sources:
        raise RuntimeError("no RTL sources under rtl/")
    image = os.path.join(folder, TOP + ".vvp")
    try:
        run(["iverilog", "-g2012", "-Wall", "-Wno-sensitivity-entire-vector", "-Wno-timescale",
             "-I", os.path.join(root, "tests", "rtl"), "-s", TOP, "-o", image,
             *sources, os.path.join(root, BENCH)], folder)
        log = run(["vvp", "-N", image], folder)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(folder, "cpu_seconds.txt"), "w") as handle:
            handle.write(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    print(f"unknown_outputs = {unknown_outputs(log)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as err:
        print(f"logic_reset: {err}", file=sys.stderr)
        sys.exit(1)
