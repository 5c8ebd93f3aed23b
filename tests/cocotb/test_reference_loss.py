import cocotb

from harness import parameter_set, run_case
from model.params import F_REF
from model.plant import ideal_band
from sequences import WATCH_S, enable, lose_reference, return_reference

STEPS = 6


async def stop_in_search(bench, n, step, level, phase):
    """Stop the reference in a search step and check that the search starts again on its return."""
    period = bench.plant.reference.period
    for _ in range(step + 1):
        if await bench.rise("win", 5e-6) is None:
            bench.check(False, f"search step {step}: no window")
            return False
    await bench.wait((phase * 64 + 1) * period)
    _, flagged = await lose_reference(bench, level)
    if flagged is None:
        return False
    bench.check(not bench.state["cal_fail"], f"cal_fail while the reference was away in step {step}")
    back = return_reference(bench, phase)
    restarted = await bench.until(lambda s: s["win"] and s["band"] == 32 and not s["lor"], 10e-6)
    return bench.check(restarted is not None and restarted > back,
                       f"no search from band 32 after the reference returned in step {step}")


async def stop_in_lock(bench, n, level, phase):
    """Stop the reference in lock and check the relock without a search; the relock time."""
    plant = bench.plant
    period = plant.reference.period
    await bench.wait((10 + phase) * period)
    band = bench.state["band"]
    _, flagged = await lose_reference(bench, level)
    if flagged is None:
        return None
    bench.check(not bench.state["lock"], "lock held through the loss of reference")
    bench.check(bench.state["gate_en"], "the gate closed on the loss of reference")
    await bench.wait(4 * period)
    back = return_reference(bench, phase)
    relocked = await bench.until(lambda s: s["lock"], WATCH_S)
    windows = [t for t, v in bench.changes("win", back) if v]
    bench.check(not windows, "a search ran after the reference returned in lock")
    bench.check(not bench.state["cal"] and not bench.changes("cal", back - 20 * period),
                "cal rose with the reference away or on its return in lock")
    bench.check(bench.state["band"] == band, f"band moved from {band} to {bench.state['band']}")
    bench.check(not bench.state["lor"], "lor still high after the relock")
    if not bench.check(relocked is not None, f"no relock within {WATCH_S * 1e6:.0f} us"):
        bench.figure("relock_us_unmeasured", 1)
        return None
    relock_s = relocked - back
    bench.figure("relock_us", max(relock_s * 1e6, bench.figures.get("relock_us", 0.0)))
    return relock_s


@cocotb.test()
@cocotb.parametrize(level=[1, 0], phase=[k / 8 for k in range(8)])
async def reference_loss(dut, level, phase):
    # stopped in each search step (then a new enable) and in lock, returned at phase k / 8 (R2)
    n = 8 if round(phase * 8) % 2 == 0 else 16
    name = f"reference_loss_{'high' if level else 'low'}_{round(phase * 8)}_n{n}"

    async def body(bench):
        await enable(bench, n)
        for step in range(STEPS):
            if not await stop_in_search(bench, n, step, level, phase):
                return
            if step < STEPS - 1:
                bench.set_en(0)
                await bench.until(lambda s: not s["dco_en"], 2e-6)
                await bench.wait(0.5e-6)
                bench.set_en(1)
        locked = await bench.until(lambda s: s["lock"], WATCH_S)
        if not bench.check(locked is not None, "no lock after the last restarted search"):
            return
        ideal = ideal_band(bench.params, n * F_REF)
        bench.check(abs(bench.state["band"] - ideal) <= 1, f"band {bench.state['band']}, ideal {ideal}")
        await bench.until(lambda s: s["gate_en"], 2e-6)
        await stop_in_lock(bench, n, level, phase)

    await run_case(dut, name, body, parameter_set("tt"), seed=60 + round(phase * 8) + 8 * level)
