import os

import cocotb

from harness import run_case
from model import params as model_params
from sequences import WATCH_S, cold_lock, lose_reference, return_reference

# Every figure is read over these noise seeds; run.py takes the worst and prints the spread.
SEEDS = 4


def the_parameter_set():
    return model_params.load(os.environ["PUNDEX_PARAMS"].split(os.pathsep)[0])


@cocotb.test()
@cocotb.parametrize(n=[8, 9, 12, 16], k=list(range(SEEDS)))
async def model_cold_start(dut, n, k):
    async def body(bench):
        lock_s = await cold_lock(bench, n)
        if lock_s is None:
            bench.figure("lock_us_unmeasured", 1)
        else:
            bench.figure("lock_us", lock_s * 1e6)

    seed = n + 100 * k
    await run_case(dut, f"model_cold_start_n{n}_seed{seed}", body, the_parameter_set(), seed=seed)


@cocotb.test()
@cocotb.parametrize(k=list(range(SEEDS)))
async def model_reference_loss(dut, k):
    # in lock at 800 MHz: stopped high, back half a period off after 10 periods
    async def body(bench):
        if await cold_lock(bench, 16) is None:
            bench.figure("lor_periods_unmeasured", 1)
            bench.figure("relock_us_unmeasured", 1)
            return
        await bench.until(lambda s: s["gate_en"], 2e-6)
        await bench.wait(1e-6)
        _, flagged = await lose_reference(bench, 1)
        if flagged is None:
            bench.figure("relock_us_unmeasured", 1)
            return
        await bench.wait(4 * bench.plant.reference.period)
        back = return_reference(bench, 0.5)
        relocked = await bench.until(lambda s: s["lock"], WATCH_S)
        if bench.check(relocked is not None, f"no relock within {WATCH_S * 1e6:.0f} us"):
            bench.figure("relock_us", (relocked - back) * 1e6)
        else:
            bench.figure("relock_us_unmeasured", 1)

    seed = 80 + k
    await run_case(dut, f"model_reference_loss_seed{seed}", body, the_parameter_set(), seed=seed)
