"""Output phases while the clock gate opens and closes, through the ring, restorer and out_buf into 250 fF.

When en falls, gate_en falls with it and dco_en, which is en or gate_on, stops the ring only once
out_buf has dropped gate_on, as the logic sequences it.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_buffer as bench  # noqa: E402
from ring_buffer import BenchError, log  # noqa: E402
from spice import Runner, SimulationError, read_wrdata  # noqa: E402

TOGGLES = 20
OPEN_CYCLES = 4
START_400 = 412e-6                      # 400 MHz at about 412 / 391 / 454 uA at tt / ss / ff on the drawn core
                                        # with the floorplan's wire loads; no one start is within 1 % of all three
GAIN_400 = 0.86e12                      # Hz/A near 400 MHz: 0.86 / 0.83 / 0.89 at tt / ss / ff
AFTER_CYCLES = 8                        # run on after en falls: the gate closes and the ring stops
RAIL_SHARE = 0.25                       # a phase must reach within this share of vdd of its rail


def phases(time, wave, vdd, period, t_from, t_to):
    """Every output phase between t_from and t_to bounded by two crossings of vdd / 2, as
    (start, length, level), level 1 high and 0 low. A phase whose middle, a quarter period in
    from each end, strays past RAIL_SHARE of vdd from its rail has length 0: a runt. The
    phase that runs on to t_to is judged for runts but has no length."""
    times, signs = bench.crossings(time, wave, vdd / 2)
    keep = (times >= t_from) & (times <= t_to)
    times, signs = times[keep], signs[keep]
    if times.size < 2:
        raise BenchError(f"phases: {times.size} crossings of clk_out between {t_from:.3e} and {t_to:.3e} s")
    out = []
    bounds = list(zip(times[:-1], times[1:], signs[:-1])) + [(times[-1], t_to, signs[-1])]
    for k, (start, end, sign) in enumerate(bounds):
        level = 1 if sign > 0 else 0
        inner = (time >= start + period / 4) & (time <= end - period / 4)
        if level:
            broken = np.any(wave[inner] < (1 - RAIL_SHARE) * vdd)
        else:
            broken = np.any(wave[inner] > RAIL_SHARE * vdd)
        last = k == len(bounds) - 1
        if broken:
            out.append((start, 0.0, level))
        elif not last:
            out.append((start, end - start, level))
    return out


def shortest(phase_list, period):
    """The shortest phase as % of the period, and its start."""
    if not phase_list:
        raise BenchError("shortest: no phases")
    start, length, _ = min(phase_list, key=lambda p: p[1])
    return 100 * length / period, start


def count_openings(time, wave, vdd, period, t_from):
    """Rising crossings of vdd / 2 after t_from that follow a low phase of over 2.5 periods."""
    times, signs = bench.crossings(time, wave, vdd / 2)
    keep = times >= t_from
    times, signs = times[keep], signs[keep]
    count = 0
    for k in np.nonzero(signs > 0)[0]:
        if k == 0 or times[k] - times[k - 1] > 2.5 * period:
            count += 1
    return count


def toggle_waves(period, t_first):
    """gate_en pwl points: rises step TOGGLES-th of a period later each time, falls half a
    step past the period grid, so opening and closing meet 2 x TOGGLES distinct phases."""
    step = period / TOGGLES
    points = [(0.0, 0)]
    for k in range(TOGGLES):
        rise = t_first + k * (2 * OPEN_CYCLES * period + step)
        fall = rise + OPEN_CYCLES * period + step / 2
        points += [(rise, 0), (rise + 50e-12, 1), (fall, 1), (fall + 50e-12, 0)]
    t_stop = points[-1][0] + 2 * OPEN_CYCLES * period
    wave = " ".join(f"{t:.8e} {'{vdd}' if level else 0}" for t, level in points)
    return wave, t_stop


def en_fall_waves(times):
    """gate_en rises once the ring and restorer have settled, at the measured window's start,
    and falls with en at its end."""
    t_window_end, t_open = times[0], times[1]
    period = times[2] * bench.STEPS_A_CYCLE
    gate = (f"0 0 {t_open:.4e} 0 {t_open + 100e-12:.4e} {{vdd}} "
            f"{t_window_end:.4e} {{vdd}} {t_window_end + 100e-12:.4e} 0")
    enable = (f"0 0 {bench.T_RELEASE:.4e} 0 {bench.T_RELEASE + 100e-12:.4e} {{vdd}} "
              f"{t_window_end:.4e} {{vdd}} {t_window_end + 100e-12:.4e} 0")
    return gate, enable, t_window_end + AFTER_CYCLES * period


def toggle_run(runner, env, best):
    period = 1 / best["freq"]
    t_first = bench.T_RELEASE + 16 * period
    gate, t_stop = toggle_waves(period, t_first)
    times = (t_stop, t_first - 8 * period, period / bench.STEPS_A_CYCLE)
    body = bench.buffer_body(best["current"], best["vring"], times, "toggle.dat", gate_wave=gate)
    runner.run("toggle", bench.deck(env, "gate toggles at 800 MHz", body, bench.BUFFER_CELLS), ["toggle.dat"])
    data = read_wrdata(os.path.join(env["work"], "toggle.dat"), bench.BUFFER_VECTORS)
    freq, _, _ = bench.ring_frequency(data["time"], data["ph_p"], data["ph_n"], times[1], t_stop)
    found = phases(data["time"], data["clk_out"], env["vdd"], 1 / freq, t_first, t_stop)
    openings = count_openings(data["time"], data["clk_out"], env["vdd"], 1 / freq, t_first)
    log(f"toggle: {freq / 1e6:.2f} MHz, {len(found)} phases, {openings} openings,"
        f" {runner.cpu['toggle']:.1f} s CPU")
    if openings < TOGGLES:
        raise BenchError(f"toggle: the gate opened {openings} times for {TOGGLES} gate_en pulses")
    return found, freq


def en_fall_check(run, vdd):
    """Phases of an en-fall run, and whether the ring stopped only after gate_on fell."""
    data = run["data"]
    t = data["time"]
    period = 1 / run["freq"]
    t_stop = t[-1]
    # from the gate's opening on: the bench starts from an operating point, not a power-up
    t_open = run["times"][1]
    gate_off = bench.crossings(t, data["gate_on"], vdd / 2)
    dco_off = bench.crossings(t, data["dco_en"], vdd / 2)
    gate_falls = gate_off[0][(gate_off[1] < 0) & (gate_off[0] > t_open)]
    dco_falls = dco_off[0][(dco_off[1] < 0) & (dco_off[0] > t_open)]
    if gate_falls.size != 1 or dco_falls.size != 1:
        raise BenchError(f"en fall: gate_on fell {gate_falls.size} times and dco_en {dco_falls.size} times")
    if not dco_falls[0] > gate_falls[0]:
        raise BenchError("en fall: dco_en fell before gate_on")
    late = data["clk_out"][t > gate_falls[0]]
    if np.max(late) > RAIL_SHARE * vdd:
        raise BenchError("en fall: clk_out moved after gate_on fell")
    return phases(t, data["clk_out"], vdd, period, t_open, t_stop)


def main():
    env = bench.environment()
    figures = {}
    try:
        runner = Runner(env["work"])
        best = bench.search(runner, env, bench.F_TARGET, bench.START_800, bench.GAIN_800, "gate800",
                            cycles=(8, 6), with_duty=False)[0]
        toggled, freq = toggle_run(runner, env, best)
        figures["toggle_min_phase_pct"], at = shortest(toggled, 1 / freq)
        log(f"toggle: shortest phase {figures['toggle_min_phase_pct']:.2f} % at {at * 1e9:.3f} ns")

        runs = bench.search(runner, env, 400e6, START_400, GAIN_400, "enfall", cycles=(8, 6),
                            waves=en_fall_waves, with_duty=False)
        worst = None
        for run in runs:
            pct, at = shortest(en_fall_check(run, env["vdd"]), 1 / run["freq"])
            log(f"en fall at {run['freq'] / 1e6:.2f} MHz: shortest phase {pct:.2f} % at {at * 1e9:.3f} ns")
            worst = pct if worst is None else min(worst, pct)
        figures["en_fall_min_phase_pct"] = worst
        figures["min_phase_pct"] = min(figures["toggle_min_phase_pct"], worst)
        figures["f_toggle_mhz"] = freq / 1e6
        figures["f_en_fall_mhz"] = runs[0]["freq"] / 1e6
    except (BenchError, SimulationError) as err:
        log(f"gate: {err}")
        sys.exit(1)
    finally:
        bench.record_cpu(env["work"])
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
