"""Pull-in from any phase: cold starts over start phases of fb and over the band search's residual,
and relocks over return phases of the reference.

A cold start delays the divider's release after the band search so that fb's first edge falls
k / 16 of a reference period after a reference rise (the plant's start_phase). A relock case
locks once, then loses the reference and brings it back with its edges moved by k / 16 of a
period against fb, for each k in turn, relocking between them.

The search sweep sets the residual that the band search leaves: each point sets ck_sd's edges back
by a share of its period against the ring's start (the plant's search_phase), so that each window's
count rounds as with the ring at that phase against the reference, and moves every band down by a
share of a band step (band_shift), as the bands slide past the target over temperature and between
the corners. A parameter set places its bands at one spot against 16 N counts; the sweep reaches the
counts that keep a band above the target, or reject one below it, at every corner. Each point runs
once, its seed fixed by the point.

PUNDEX_PHASES chooses the set, by a rule fixed in advance:
- full (make phases): k = 0 to 15, N = 8 and 16, four seeds; the search sweep over sixteenths of
  ck_sd's period and eighths of a band step, N = 8 and 16;
- ci (the model suite): every fourth k (0, 4, 8, 12), N = 8 and 16, four seeds; the search sweep
  over eighths of ck_sd's period and quarters of a band step, N = 8 and 16.
Each case runs around the first parameter set in PUNDEX_PHASES's runner's list.
"""

import os

import cocotb

from harness import run_case
from model import params as model_params
from model.params import F_REF
from model.plant import lock_units
from sequences import WATCH_S, cold_lock, lose_reference, return_reference

SETS = {"full": list(range(16)), "ci": [0, 4, 8, 12]}
SEARCH_SETS = {"full": [j / 16 for j in range(16)], "ci": [j / 8 for j in range(8)]}
SHIFT_SETS = {"full": [m / 8 for m in range(8)], "ci": [m / 4 for m in range(4)]}
SEEDS = 4
RATIOS = [8, 16]
PHASES = SETS[os.environ.get("PUNDEX_PHASES", "ci")]
SEARCH_PHASES = SEARCH_SETS[os.environ.get("PUNDEX_PHASES", "ci")]
BAND_SHIFTS = SHIFT_SETS[os.environ.get("PUNDEX_PHASES", "ci")]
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
@cocotb.parametrize(n=RATIOS, q=SEARCH_PHASES, b=BAND_SHIFTS)
async def search_sweep_cold_start(dut, n, q, b):
    async def body(bench):
        lock_s = await cold_lock(bench, n)
        # the search's residual: the integral's lock point on the band it chose, against mid-code
        bench.figure("residual_units", lock_units(bench.params, bench.state["band"], n * F_REF, b) - 64)
        if lock_s is None:
            bench.figure("lock_us_unmeasured", 1)
        else:
            bench.figure("lock_us", lock_s * 1e6)

    j, m = round(q * 16), round(b * 8)
    seed = 900 + 256 * (n // 8) + 16 * m + j
    await run_case(dut, f"search_sweep_n{n}_q{j:02d}_b{m}_seed{seed}", body, the_parameter_set(), seed=seed,
                   search_phase=q, band_shift=b)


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
