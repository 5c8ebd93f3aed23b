import dataclasses

import cocotb
import numpy as np

from harness import MAX_STEP_S, parameter_set, run_case
from model.params import F_REF
from model.plant import Reference, ideal_band
from sequences import cold_lock, enable, no_alarm

CAL_FAIL_WATCH_S = 150e-6
LONG_LOCK_PERIODS = 10000


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[8, 9, 12, 16])
async def cold_start(dut, corner, n):
    async def body(bench):
        lock_s = await cold_lock(bench, n)
        if lock_s is not None:
            bench.figure("lock_us", lock_s * 1e6)
            await bench.wait(2e-6)
            bench.check(bench.state["lock"], "lock fell within 2 us")
        no_alarm(bench)

    await run_case(dut, f"cold_start_{corner}_n{n}", body, parameter_set(corner), seed=n)


@cocotb.test()
async def enable_disable_enable(dut):
    # no clk_div until dco_en and bias_ok, bias_ok 1 us after bias_en (R1)
    async def body(bench):
        for round_ in range(2):
            since = bench.plant.now
            lock_s = await cold_lock(bench, 16)
            if lock_s is not None:
                bench.figure(f"lock_us_{round_}", lock_s * 1e6)
            bias = bench.first("bias_en", 1, since)
            bias_ok = bench.first("bias_ok", 1, since)
            dco = bench.first("dco_en", 1, since)
            bench.check(bias is not None and bias - bench.en_time < 50e-9, "bias_en did not follow en")
            bench.check(dco is not None and bias_ok is not None and dco >= bias_ok,
                        f"dco_en at {dco}, before bias_ok at {bias_ok}")
            no_alarm(bench, since)
            await bench.until(lambda s: s["gate_en"], 2e-6)
            await bench.wait(100e-9)

            bench.set_en(0)
            off = await bench.until(lambda s: not s["dco_en"], 2e-6)
            bench.check(off is not None, "dco_en still high 2 us after en fell")
            gate_off = bench.first("gate_on", 0, since)
            bench.check(bench.first("gate_on", 1, since) is not None, "the gate never opened")
            bench.check(gate_off is not None and off is not None and off >= gate_off,
                        "dco_en fell before the gate had closed")
            bench.check(not bench.state["bias_en"] and not bench.state["lock"],
                        "bias_en or lock still high after the gate closed")
            bench.check(not bench.plant.gate_resets, "the gate was cleared by reset while open")
            await bench.wait(2e-6)

    await run_case(dut, "enable_disable_enable", body, parameter_set("tt"), seed=21)


@cocotb.test()
@cocotb.parametrize(n=[8, 16], sign=[-1, 1])
async def worst_residual(dut, n, sign):
    # the band DAC shifted half a step, so N x 50 MHz sits between two bands (C1)
    params = parameter_set("tt")
    ideal = ideal_band(params, n * F_REF)
    current = float(np.interp(n * F_REF, params.ring_f_hz, params.ring_i_a))
    base = current - (ideal + 0.5 * sign) * params.i_band_a - 64 * params.i_unit_a
    shifted = dataclasses.replace(params, i_base_a=base)

    async def body(bench):
        lock_s = await cold_lock(bench, n)
        if lock_s is not None:
            bench.figure("lock_us", lock_s * 1e6)
        no_alarm(bench)

    await run_case(dut, f"worst_residual_n{n}_{'high' if sign > 0 else 'low'}", body, shifted,
                   seed=30 + n + sign, reference=Reference(phase=0.37))


@cocotb.test()
async def disable_with_gate_open(dut):
    # fast corner, 400 MHz: the codes hold until the gate has closed (C2)
    async def body(bench):
        if await cold_lock(bench, 8) is None:
            return
        await bench.wait(200e-9)
        if not bench.check(bench.plant.gate_on, "the gate is not open 200 ns after lock"):
            return
        held = {k: bench.state[k] for k in ("band", "kp", "ndiv", "ones")}
        frequency = bench.plant.frequency
        since = bench.plant.now
        bench.set_en(0)
        spans = []
        while bench.plant.gate_on and bench.plant.now - since < 1e-6:
            await bench.wait(0.2e-9)
            spans.append(({k: bench.state[k] for k in held}, bench.plant.frequency))
        closed = bench.first("gate_on", 0, since)
        bench.check(closed is not None, "the gate did not close within 1 us of en falling")
        for key in ("band", "kp", "ndiv"):
            moved = [codes[key] for codes, _ in spans if codes[key] != held[key]]
            bench.check(not moved, f"{key} moved from {held[key]} to {moved[:1]} before the gate closed")
        drift = max((abs(f / frequency - 1) for _, f in spans), default=0.0)
        bench.check(drift < 0.01, f"the ring moved {drift * 100:.1f} % before the gate closed")
        stopped = bench.first("dco_en", 0, since)
        bench.check(closed is None or stopped is None or stopped >= closed, "dco_en fell before the gate closed")
        bench.check(not bench.plant.gate_resets, "the gate was cleared by reset while open")
        gate_en_off = bench.first("gate_en", 0, since)
        bench.check(gate_en_off is not None and gate_en_off - since < 50e-9, "gate_en did not fall with en")

    await run_case(dut, "disable_with_gate_open", body, parameter_set("ff"), seed=41)


async def expect_cal_fail(bench, n):
    await enable(bench, n)
    flagged = await bench.until(lambda s: s["cal_fail"], CAL_FAIL_WATCH_S)
    bench.check(flagged is not None, f"no cal_fail within {CAL_FAIL_WATCH_S * 1e6:.0f} us")
    bench.figure("cal_fail_flagged", int(flagged is not None))
    if flagged is not None:
        bench.figure("cal_fail_us", (flagged - bench.en_time) * 1e6)
    bench.figure("lor_rose", int(bool(bench.changes("lor"))))
    if flagged is not None:
        await bench.wait(MAX_STEP_S)
        bench.check(not bench.state["cal"], "cal still high after the search failed")
    bench.check(not bench.changes("lock"), "lock rose on a reference no band can reach")
    bench.check(not bench.changes("gate_en"), "the gate opened on a reference no band can reach")


def watchdog_threshold(params):
    """The slowest reference that never leaves three clk_div samples in a row without an edge.

    This is the plan's watchdog, 4 equal samples of the count on clk_div. clk_div is fastest
    at the search's first band, /16, and the search only goes down from there. Which side
    of its own threshold the logic's watchdog put the case on is the figure lor_rose.
    """
    return params.frequency(32, 64) / 16 / 3


@cocotb.test()
@cocotb.parametrize(speed=["10mhz", "below_watchdog", "above_watchdog"])
async def slow_reference(dut, speed):
    # too slow for any band at N = 8, on both sides of the watchdog's threshold (C5, R6)
    params = parameter_set("ff")
    f_ref = {"10mhz": 10e6, "below_watchdog": 0.8 * watchdog_threshold(params),
             "above_watchdog": 1.25 * watchdog_threshold(params)}[speed]

    async def body(bench):
        bench.check(8 * f_ref < params.frequency(0, 0), "the case's reference is within reach of band 0")
        bench.figure("reference_mhz", f_ref / 1e6)
        await expect_cal_fail(bench, 8)

    await run_case(dut, f"slow_reference_ff_{speed}", body, params, seed=51,
                   reference=Reference(frequency=f_ref))


@cocotb.test()
async def fast_reference(dut):
    # 20 % above what band 63 with the integral full reaches at N = 16, slow corner
    params = parameter_set("ss")
    f_ref = 1.2 * params.frequency(63, 128) / 16

    async def body(bench):
        bench.figure("reference_mhz", f_ref / 1e6)
        await expect_cal_fail(bench, 16)

    await run_case(dut, "fast_reference_ss", body, params, seed=52, reference=Reference(frequency=f_ref))


@cocotb.test()
async def long_lock(dut):
    # 200 us locked at 800 MHz with the ring's noise: lock never drops (C4)
    async def body(bench):
        if await cold_lock(bench, 16) is None:
            return
        since = bench.plant.now
        await bench.wait(LONG_LOCK_PERIODS / F_REF)
        drops = [t for t, v in bench.changes("lock", since) if not v]
        bench.figure("lock_drops", len(drops))
        bench.check(not drops, f"lock fell {len(drops)} times in {LONG_LOCK_PERIODS} periods, "
                    f"first at {drops[:1]}")
        no_alarm(bench)
        skews = np.array([s for t, s, _ in bench.plant.decisions if t >= since])
        bench.check(len(skews) > 0.9 * LONG_LOCK_PERIODS, f"only {len(skews)} decisions in the window")
        if len(skews):
            bench.figure("skew_rms_ps", float(np.sqrt(np.mean(skews ** 2))) * 1e12)
            bench.figure("skew_peak_ps", float(np.max(np.abs(skews))) * 1e12)

    await run_case(dut, "long_lock", body, parameter_set("tt"), seed=70)
