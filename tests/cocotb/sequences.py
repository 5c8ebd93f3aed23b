import math

from harness import MAX_STEP_S, REG_NDIV
from model.params import F_REF
from model.plant import ideal_band, lor_periods

LOCK_LIMIT_S = 25e-6
WATCH_S = 40e-6


async def enable(bench, n):
    if n != 16:
        await bench.write_register(REG_NDIV, n)
    bench.set_en(1)
    await bench.wait(10e-9)


async def cold_lock(bench, n, f_ref=F_REF, limit_s=LOCK_LIMIT_S):
    """Enable and wait for lock; the lock time after en, or None."""
    await enable(bench, n)
    start = bench.en_time
    locked = await bench.until(lambda s: s["lock"], WATCH_S)
    if not bench.check(locked is not None, f"no lock within {WATCH_S * 1e6:.0f} us of en"):
        return None
    check_cal(bench, start)
    lock_s = locked - start
    bench.check(lock_s <= limit_s, f"lock {lock_s * 1e6:.2f} us after en, beyond {limit_s * 1e6:.0f} us")
    ideal = ideal_band(bench.params, n * f_ref, band_shift=bench.plant.band_shift)
    band = bench.state["band"]
    bench.check(abs(band - ideal) <= 1, f"band {band}, ideal {ideal}")
    bench.check(bench.state["ndiv"] == n, f"ndiv {bench.state['ndiv']} in lock, not {n}")
    return lock_s


def check_cal(bench, since):
    """cal (the DAC filters' bypass) rose with en and fell once the search had ended, before acquisition."""
    rose = bench.first("cal", 1, since)
    fell = bench.first("cal", 0, since)
    windows = [t for t, v in bench.changes("win", since) if not v]
    acquiring = next((t for t, v in bench.changes("kp", since) if v), None)
    bench.check(rose is not None and rose - since <= MAX_STEP_S,
                f"cal rose at {rose}, not with en at {since}")
    bench.check(fell is not None and windows and acquiring is not None
                and windows[-1] <= fell <= acquiring,
                f"cal fell at {fell}, not between the last window's end "
                f"{windows[-1:]} and acquisition at {acquiring}")


def no_alarm(bench, since=0.0):
    bench.check(not bench.changes("lor", since), f"lor rose: {bench.changes('lor', since)[:4]}")
    bench.check(not bench.changes("cal_fail", since), "cal_fail rose on a good reference")


async def lose_reference(bench, level, watch_periods=40):
    """Stop the reference at level; (last edge, lor time), lor time None if lor never rose.

    While lor is high the integral must hold, kp must fall to 0 in lock, and the ring and
    the gate must keep running.
    """
    plant = bench.plant
    period = plant.reference.period
    plant.stop_reference(level)
    await bench.until(lambda s: plant.reference.next_time == math.inf, 2 * period)
    last = plant.reference.last_edge
    phase, time = plant.phase, plant.now
    ones, gate = bench.state["ones"], plant.gate_on
    locked = bench.state["lock"]
    flagged = await bench.until(lambda s: s["lor"], watch_periods * period)
    if not bench.check(flagged is not None, f"lor not raised within {watch_periods} periods "
                       f"of the reference stopping {'high' if level else 'low'}"):
        bench.figure("lor_periods_unmeasured", 1)
        return last, None
    periods = lor_periods(last, flagged, period)
    for name in ("lor_periods", "lor_lock_periods" if locked else "lor_search_periods"):
        bench.figure(name, max(periods, bench.figures.get(name, 0.0)))
    bench.check(periods <= 8, f"lor {periods:.2f} periods after the last reference edge")

    # held a while with lor up
    samples = []
    for _ in range(6):
        await bench.wait(period)
        samples.append((bench.state["ones"], bench.state["kp"], plant.gate_on))
    cycles = plant.phase - phase
    expected = plant.frequency * (plant.now - time)
    bench.check(plant.running and cycles > 0.95 * expected,
                f"the ring stopped with the reference: {cycles:.0f} cycles against {expected:.0f}")
    bench.check(all(g == gate for _, _, g in samples), "the gate changed while lor was high")
    codes = [o for o, _, _ in samples]
    if not locked:
        bench.check(all(o == ones for o in codes), f"tcode moved while lor was high: {ones} then {codes}")
        return last, flagged

    # The loop takes lor through its own synchroniser, and kp falls to 0 as it does: the
    # integral may take the held decision until then, and holds from there. No detector pulse
    # can come while the reference is away, so kp need only be 0 by its return.
    kps = [k for _, k, _ in samples]
    zero = kps.index(0) if 0 in kps else None
    bench.check(zero is not None and not any(kps[zero:]), f"kp {kps} in the periods after lor rose")
    if zero is not None:
        bench.figure("kp_zero_periods", max(zero + 1, bench.figures.get("kp_zero_periods", 0)))
        bench.check(all(o == codes[zero] for o in codes[zero:]) and abs(codes[zero] - ones) <= 1,
                    f"tcode moved while lor was high: {ones} then {codes}")
    return last, flagged


def return_reference(bench, phase):
    """Start the reference at phase; the time of its first rising edge."""
    plant = bench.plant
    plant.resume_reference(phase)
    first = plant.reference.next_time
    return first + plant.reference.period / 2 if plant.reference.level else first
