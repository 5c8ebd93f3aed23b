"""Loss of reference before the loop runs: in the bias wait, in align, and a reference absent at en.

Each case runs on the tt, ss and ff parameter sets, N = 8 and 16, the reference stopped high or low,
and asks for lor within 8 reference periods: of the last reference edge when the reference stops, or
of the ring's start (dco_en) when there was none, since the watchdog's clock comes from the divider
and there is none before the ring runs. Once the reference returns, the start goes on to lock.
"""

import cocotb

from harness import parameter_set, run_case
from model.plant import lor_periods
from sequences import WATCH_S, enable, lose_reference, return_reference

CORNERS = ["tt", "ss", "ff"]
RATIOS = [8, 16]
BIAS_WAIT_S = 0.6e-6     # into the 100-cycle bias wait after bias_ok
ALIGN_PERIODS = 1.5      # into the four align cycles
RING_START_S = 3e-6      # en to the ring's start: bias_ok, 1 us in the plant
SEARCH_S = 30e-6         # en to align


def record(bench, name, periods):
    for figure in ("lor_periods", name):
        bench.figure(figure, max(periods, bench.figures.get(figure, 0.0)))


async def lock_after_return(bench, phase):
    """Bring the reference back and check that the start goes on to lock."""
    back = return_reference(bench, phase)
    locked = await bench.until(lambda s: s["lock"], WATCH_S)
    bench.check(locked is not None, f"no lock within {WATCH_S * 1e6:.0f} us of the reference's return")
    bench.check(not bench.changes("cal_fail", back), "cal_fail after the reference returned")
    bench.check(not bench.state["lor"], "lor still high in lock")


async def ring_started(bench, n):
    """Enable at ratio n; the ring's start (dco_en), or None, with a failed check, if it did not start."""
    await enable(bench, n)
    started = await bench.until(lambda s: s["dco_en"], RING_START_S)
    bench.check(started is not None, "the ring did not start")
    return started


async def run_start_case(dut, kind, corner, n, level, body, seed):
    name = f"lor_{kind}_{corner}_n{n}_{'high' if level else 'low'}"
    await run_case(dut, name, body, parameter_set(corner), seed=seed + 32 * CORNERS.index(corner) + 2 * n + level)


async def stop_and_return(bench, level, name):
    """Stop the reference here, check lor, then bring it back and check the lock."""
    last, flagged = await lose_reference(bench, level)
    if flagged is None:
        bench.figure(name + "_unmeasured", 1)
    else:
        record(bench, name, lor_periods(last, flagged, bench.plant.reference.period))
    bench.check(not bench.state["cal_fail"], "cal_fail while the reference was away")
    await bench.wait(4 * bench.plant.reference.period)
    await lock_after_return(bench, 0.25)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n=RATIOS, level=[1, 0])
async def lor_in_bias_wait(dut, corner, n, level):
    async def body(bench):
        if await ring_started(bench, n) is None:
            return
        await bench.wait(BIAS_WAIT_S)
        bench.check(not bench.changes("win"), "the search began within the bias wait")
        await stop_and_return(bench, level, "lor_start_periods")

    await run_start_case(dut, "in_bias_wait", corner, n, level, body, 400)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n=RATIOS, level=[1, 0])
async def lor_in_align(dut, corner, n, level):
    async def body(bench):
        await enable(bench, n)
        searching = await bench.until(lambda s: s["win"], SEARCH_S)
        if not bench.check(searching is not None, "no search"):
            return
        # align holds div_rst_n low from the reference edge that ends the search
        aligning = await bench.until(lambda s: not s["div_rst_n"] and not s["cal"], SEARCH_S)
        if not bench.check(aligning is not None, "the search did not end"):
            return
        await bench.wait(ALIGN_PERIODS * bench.plant.reference.period)
        bench.check(not bench.state["div_rst_n"], "the divider left its reset within the four align cycles")
        await stop_and_return(bench, level, "lor_start_periods")

    await run_start_case(dut, "in_align", corner, n, level, body, 500)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n=RATIOS, level=[1, 0])
async def lor_absent_at_en(dut, corner, n, level):
    async def body(bench):
        plant = bench.plant
        period = plant.reference.period
        plant.stop_reference(level)
        await bench.wait(2 * period)
        started = await ring_started(bench, n)
        if started is None:
            return
        flagged = await bench.until(lambda s: s["lor"], 40 * period)
        if not bench.check(flagged is not None, "lor not raised within 40 periods of the ring's start "
                           f"with the reference absent {'high' if level else 'low'} at en"):
            bench.figure("lor_periods_unmeasured", 1)
            bench.figure("lor_absent_periods_unmeasured", 1)
        else:
            periods = (flagged - started) / period
            record(bench, "lor_absent_periods", periods)
            bench.check(periods <= 8, f"lor {periods:.2f} periods after the ring started")
        bench.check(not bench.changes("lock") and not bench.changes("cal_fail"),
                    "lock or cal_fail rose with no reference")
        await lock_after_return(bench, 0.5)

    await run_start_case(dut, "absent_at_en", corner, n, level, body, 600)
