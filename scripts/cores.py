"""Print how many physical cores this process may run on: signoff's job count for the test command.

Two hardware threads of one core share its arithmetic units and caches, so a simulation on
each runs slower and the same work is counted as more CPU time; one job a core keeps the test
command's CPU close to the work itself. Where the topology cannot be read, every allowed CPU
counts as a core.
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


if __name__ == "__main__":
    count = physical_cores()
    print(f"cores.py: {count} physical cores of {len(os.sched_getaffinity(0))} CPUs", file=sys.stderr)
    print(count)
