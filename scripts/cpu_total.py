"""Run a command and print the CPU it and all its children used; fail above the budget.

The budget holds the test command to what a 2-core machine finishes inside CI's
120 minutes.
"""

import resource
import subprocess
import sys
import time

BUDGET_MINUTES = 200.0


def main(argv):
    if not argv:
        print("usage: cpu_total.py COMMAND [ARG ...]", file=sys.stderr)
        return 2
    start = time.monotonic()
    status = subprocess.call(argv)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    user, system = usage.ru_utime / 60, usage.ru_stime / 60
    wall = (time.monotonic() - start) / 60
    total = user + system
    print(f"== total CPU of the test command: {total:.1f} CPU-minutes (user {user:.1f}, sys {system:.1f}),"
          f" {wall:.1f} minutes of wall time; budget {BUDGET_MINUTES:.0f}")
    if total > BUDGET_MINUTES:
        print(f"total CPU {total:.1f} minutes is over the budget of {BUDGET_MINUTES:.0f}")
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
