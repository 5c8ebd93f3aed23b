"""Pull-in from any phase: cold starts over start phases of fb and relocks over return phases of the reference.

A cold start delays the divider's release after the band search so that fb's first edge falls
k / 16 of a reference period after a reference rise (the plant's start_phase). A relock case
locks once, then loses the reference and brings it back with its edges moved by k / 16 of a
period against fb, for each k in turn, relocking between them.

PUNDEX_PHASES chooses the set, by a rule fixed in advance:
- full (make phases): k = 0 to 15, N = 8 and 16, four seeds;
- ci (the model suite): every fourth k (0, 4, 8, 12), N = 8 and 16, four seeds.
Each case runs around the first parameter set in PUNDEX_PHASES's runner's list.
"""

import os

import cocotb

from harness import run_case
from model import params as model_params
from sequences import WATCH_S, cold_lock, lose_reference, return_reference

SETS = {"full": list(range(16)), "ci": [0, 4, 8, 12]}
SEEDS = 4
RATIOS = [8, 16]
PHASES = SETS[os.environ.get("PUNDEX_PHASES", "ci")]
HOLD_S = 1e-6


def the_parameter_set():
    return model_params.load(os.environ["PUNDEX_PARAMS"].split(os.pathsep)[0])


@cocotb.test()
@cocotb.parametrize(n=RATIOS, k=PHASES, s=list(range(SEEDS)))
async def phase_cold_start(dut, n, k, s):
    async def body(bench):
        lock_s = await cold_lock(bench, n)
        delays = bench.plant.release_delays
        bench.check(len(delays) == 1, f"the loop's release was delayed {len(delays)} times, not once")
        if lock_s is None:
            bench.figure("lock_us_unmeasured", 1)
        else:
            bench.figure("lock_us", lock_s * 1e6)

    seed = 300 + 100 * s + 16 * (n // 8) + k
    await run_case(dut, f"phase_cold_start_n{n}_p{k:02d}_seed{seed}", body, the_parameter_set(), seed=seed,
                   start_phase=k / 16)


@cocotb.test()
@cocotb.parametrize(n=RATIOS, s=list(range(SEEDS)))
async def phase_relock(dut, n, s):
    async def body(bench):
        if await cold_lock(bench, n) is None:
            bench.figure("relock_us_unmeasured", 1)
            return
        await bench.until(lambda st: st["gate_en"], 2e-6)
        await bench.wait(HOLD_S)
        period = bench.plant.reference.period
        grid = 0.0
        for k in PHASES:
            _, flagged = await lose_reference(bench, k % 2)
            if flagged is None:
                bench.figure("relock_us_unmeasured", 1)
                return
            await bench.wait(4 * period)
            grid = (grid + k / 16) % 1.0
            back = return_reference(bench, grid)
            relocked = await bench.until(lambda st: st["lock"], WATCH_S)
            if not bench.check(relocked is not None,
                               f"no relock within {WATCH_S * 1e6:.0f} us of a return {k} / 16 off"):
                bench.figure("relock_us_unmeasured", 1)
                return
            relock_us = (relocked - back) * 1e6
            bench.figure(f"relock_us_p{k:02d}", relock_us)
            bench.figure("relock_us", max(relock_us, bench.figures.get("relock_us", 0.0)))
            await bench.wait(HOLD_S)

    seed = 500 + 100 * s + n
    await run_case(dut, f"phase_relock_n{n}_seed{seed}", body, the_parameter_set(), seed=seed)
