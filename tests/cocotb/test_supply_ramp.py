"""A 5 % supply ramp over 10 us in lock, around the tt parameter set.

The plant's ring runs at f (1 + shift(t)), shift being the DCO's supply sensitivity at fixed
codes times the supply's step (model/supply.py's frequency_shift): tt's measured sensitivity (the
row dco_supply's figure in tests/cases/dco_supply.toml) and the plan's 1 % per 100 mV. Falling: from 1.80 V to 1.71 V after lock. Rising: the loop
calibrates and locks at 1.71 V (the ring's table shifted), then the supply returns to 1.80 V. Lock must hold, lor must stay
low and the skew at every decision from the ramp's start must stay within 100 ps; the slew gear
of pundex_loop_control is what follows the ramp, so this suite (run.py --suite supply, make
supply) builds pundex_logic with it on.
"""

import dataclasses

import cocotb
import numpy as np

from harness import parameter_set, run_case
from model.supply import BUDGET, MEASURED, RAMP_S, frequency_shift, measured_sensitivity
from sequences import cold_lock, no_alarm

SENSITIVITY = measured_sensitivity(MEASURED, "tt_027C_1v80")   # percent per 100 mV
VDD = 1.8
SETTLE_S = 2e-6
AFTER_S = 5e-6
SKEW_LIMIT_PS = 100.0


def ramp(t0, start, end):
    def shift(t):
        return start + (end - start) * min(max((t - t0) / RAMP_S, 0.0), 1.0)
    return shift


@cocotb.test()
@cocotb.parametrize(n=[8, 16], direction=["falling", "rising"], sensitivity=[SENSITIVITY, BUDGET])
async def supply_ramp(dut, n, direction, sensitivity):
    # rising: the ring is calibrated and locked on the low supply's table, then returns to the nominal one
    low = frequency_shift(sensitivity, VDD, -1)
    params = parameter_set("tt")
    if direction == "falling":
        first, last = 0.0, low
    else:
        params = dataclasses.replace(params, ring_f_hz=[f * (1 + low) for f in params.ring_f_hz])
        first, last = 0.0, 1 / (1 + low) - 1

    async def body(bench):
        plant = bench.plant
        if await cold_lock(bench, n) is None:
            bench.figure("supply_skew_ps_unmeasured", 1)
            return
        await bench.wait(SETTLE_S)
        since = plant.now
        plant.supply = ramp(since, first, last)
        await bench.wait(RAMP_S + AFTER_S)
        drops = [t for t, v in bench.changes("lock", since) if not v]
        bench.figure("lock_drops", len(drops))
        bench.check(not drops, f"lock fell in the ramp at {[f'{(t - since) * 1e6:.2f} us' for t in drops[:3]]}")
        bench.check(bench.state["lock"], "no lock at the ramp's end")
        no_alarm(bench, since)
        skews = np.array([s for t, s, _ in plant.decisions if t >= since])
        if not bench.check(len(skews) > 0.9 * (RAMP_S + AFTER_S) * 50e6, f"only {len(skews)} decisions in the ramp"):
            bench.figure("supply_skew_ps_unmeasured", 1)
            return
        peak = float(np.max(np.abs(skews))) * 1e12
        bench.figure("supply_skew_ps", peak)
        bench.figure("supply_shift_pct", (last - first) * 100)
        bench.check(peak <= SKEW_LIMIT_PS, f"skew {peak:.1f} ps in the ramp, beyond {SKEW_LIMIT_PS:.0f}")

    await run_case(dut, f"supply_ramp_{direction}_n{n}_{round(sensitivity * 100):03d}", body, params, seed=90 + n)
