"""The logic's cocotb cases around the plant, with the committed parameter sets in tests/cases."""

import os
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_tb"))
    os.makedirs(work, exist_ok=True)
    command = [sys.executable, os.path.join(ROOT, "tests", "cocotb", "run.py"), "--suite", "logic",
               "--jobs", "2", "--build", os.path.join(work, "cocotb")] + sys.argv[1:]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(work, "cpu_seconds.txt"), "w") as handle:
        handle.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    if result.returncode:
        print(f"logic_tb: the cocotb run ended with {result.returncode}", file=sys.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
