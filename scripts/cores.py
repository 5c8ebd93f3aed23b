"""Print signoff's job count for the test command: physical cores, or half of them (at least 2) with --half.

Two hardware threads of one core share its arithmetic units and caches, so a simulation on
each runs slower and the same work is counted as more CPU time. The benches' transistor decks
also share the caches and memory of the whole machine: on this project's 8-core machine one
transistor deck took 432 s of CPU in a CI run and 632 s when rerun beside another CI run, and the
whole test command took 164 CPU-minutes on a quiet machine and 215 beside other simulations. With --half (what `make test` uses) the jobs, and the loop bench's
second simulation beside each of its corners, leave cores free; at least two jobs run, so that
a 2-core machine still finishes the test command within CI's time. Where the topology cannot be
read, every allowed CPU counts as a core.
"""

import os
import sys


def physical_cores():
    allowed = sorted(os.sched_getaffinity(0))
    cores = set()
    for cpu in allowed:
        base = f"/sys/devices/system/cpu/cpu{cpu}/topology"
        try:
            with open(f"{base}/physical_package_id") as package, open(f"{base}/core_id") as core:
                cores.add((package.read().strip(), core.read().strip()))
        except OSError:
            return len(allowed)
    return max(1, len(cores))


def main(argv):
    if argv not in ([], ["--half"]):
        print("usage: cores.py [--half]", file=sys.stderr)
        return 2
    cores = physical_cores()
    jobs = max(2, cores // 2) if argv else cores
    print(f"cores.py: {cores} physical cores of {len(os.sched_getaffinity(0))} CPUs; {jobs} jobs", file=sys.stderr)
    print(jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
