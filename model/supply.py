"""A supply ramp in lock: the DCO's supply sensitivity at fixed codes as a frequency shift.

From a parameter set, the loop settles in lock at N = 8 and 16 on the lock codes, then vdd
moves by 5 % over 10 us (down from the corner's vdd, or back up to it), and the DCO's
frequency at every code follows by S per 100 mV of vdd:

    f_end(code) = f(code) (1 + s 0.05 vdd / 0.1 V S),  s = -1 falling, +1 rising

S is the corner's measured sensitivity, the row dco_supply's figure as committed in
tests/cases/dco_supply.toml (printed as skew_ps, lock_drops), and the plan's budget, 1 % per
100 mV, as a second case (budget_skew_ps, budget_lock_drops); more values can be given with
--sensitivity (a value for every corner, or CORNER=S). Every seed also runs in lock with no
ramp, and the share of those cycles in the slew gear at N = 16 is printed
(slew_gear_quiet_share, the worst corner). The loop runs as the logic tracks (model.loop.run
with the integrator's guard bits and the ratio's ki scaling), once with the slew gear as
pundex_logic is built (LOGIC_SLEW_KI) and once with it on (SlewKi 3; the figures prefixed
slew_gear_). The model's gear does not wait for lock as the logic's does. Lock is judged on
the decisions by pundex_lockdet's rule (lock_drops counts its losses and rails over every
member); the skew is fb minus ref at each reference edge, from the middle of the settling on.

    python3 model/supply.py tests/cases/params_*.toml [--measured tests/cases/dco_supply.toml]
        [--sensitivity 1.0 tt_027C_1v80=2.6]
"""

import argparse
import dataclasses
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import params as model_params  # noqa: E402
from model.loop import (KI_TRACK, KP_DEFAULT, NO_SLEW, LoopError, SlewGear, dtp_scale, fine_shift,  # noqa: E402
                        lock_codes, period_table, run)
from model.noise import sequences  # noqa: E402

STEP = 0.05                # the supply's step, a fraction of vdd
RAMP_S = 10e-6
SETTLE_CYCLES = 2000
AFTER_CYCLES = 2500
SKEW_LIMIT_S = 100e-12
SEEDS = (4101, 4111, 4121, 4131)
RATIOS = (8, 16)
DIRECTIONS = (("falling", -1), ("rising", 1))
BUDGET = 1.0               # percent per 100 mV
MEASURED = os.path.join(ROOT, "tests", "cases", "dco_supply.toml")
QUIET_N = 16               # the ratio at which the gear's share of a quiet lock is judged
ACQUIRE_KP = 7             # pundex_loop_control's AcquireKp, the slew gear's kp
LOGIC_SLEW_KI = 0          # pundex_logic's SlewKi: the slew gear as the logic is built (0, off)

# pundex_lockdet
WINDOW = 64
HALF = 32
LOCK_LIMIT = 10
LOSS_LIMIT = 16
LOSS_WINDOWS = 4


class SupplyError(ValueError):
    pass


def corner_vdd(corner):
    """vdd from a corner's name (tt_027C_1v80: 1.80 V)."""
    found = re.search(r"_(\d)v(\d\d)(?:_|$)", corner or "")
    if not found:
        raise SupplyError(f"no supply in the corner name {corner!r}")
    return int(found.group(1)) + int(found.group(2)) / 100


def frequency_shift(sensitivity_pct, vdd, sign):
    """Fractional frequency shift of a 5 % supply step at S percent per 100 mV."""
    if not sensitivity_pct >= 0:
        raise SupplyError(f"sensitivity {sensitivity_pct} must be at least 0")
    return sign * sensitivity_pct / 100 * STEP * vdd / 0.1


def lockdet(decisions, locked=False, rail_cycle=None):
    """pundex_lockdet on a run of decisions: (lock at the end, cycles at which lock fell).

    decisions: 0 / 1 at each reference edge, from a window's start. Lock rises after two
    windows in a row whose up count is within LOCK_LIMIT of HALF, and falls after LOSS_WINDOWS
    windows in a row more than LOSS_LIMIT from it, or at once on a rail (rail_cycle; lock then
    stays down, since a railed integral is not a lock).
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size < WINDOW:
        raise SupplyError(f"lockdet needs at least {WINDOW} decisions in a row, got {decisions.shape}")
    if not np.isin(decisions, (0, 1)).all():
        raise SupplyError("decisions must be 0 or 1")
    falls = []
    good = False
    bad = 0
    for start in range(0, decisions.size - WINDOW + 1, WINDOW):
        if rail_cycle is not None and rail_cycle < start + WINDOW:
            if locked:
                falls.append(int(max(rail_cycle, 0)))
            return False, falls
        distance = abs(int(decisions[start:start + WINDOW].sum()) - HALF)
        balanced = distance <= LOCK_LIMIT
        if balanced and good:
            locked = True
        good = balanced
        if distance > LOSS_LIMIT:
            bad += 1
            if bad == LOSS_WINDOWS:
                bad = 0
                if locked:
                    falls.append(start + WINDOW - 1)
                locked = False
        else:
            bad = 0
    return locked, falls


def lock_drops(decisions, rail_cycle=None):
    """Cycles at which lock fell, for a loop in lock at the first decision (lockdet from lock)."""
    return lockdet(decisions, locked=True, rail_cycle=rail_cycle)[1]


def ramp_case(params, n_div, sensitivities, slew, kp=KP_DEFAULT, ki=KI_TRACK):
    """Every seed, sensitivity and direction as one ensemble; a result for each member."""
    vdd = corner_vdd(params.corner)
    band, word = lock_codes(params, n_div)
    table = period_table(params, band)
    ramp_cycles = int(round(RAMP_S * 50e6))
    cycles = SETTLE_CYCLES + ramp_cycles + AFTER_CYCLES
    schedule = np.concatenate([np.zeros(SETTLE_CYCLES), np.linspace(0, 1, ramp_cycles), np.ones(AFTER_CYCLES)])
    members = [(seed, s, name, sign) for s in sensitivities for name, sign in DIRECTIONS for seed in SEEDS]
    # rising: from 5 % below back to vdd, so the settled table is the low one
    starts, ends = [], []
    for _, s, _, sign in members:
        low = table / (1 + frequency_shift(s, vdd, -1))
        starts.append(table if sign < 0 else low)
        ends.append(low if sign < 0 else table)
    noise = [sequences(params, n_div, cycles, 1, seed + n_div) for seed, _, _, _ in members]
    stacked = dataclasses.replace(noise[0], dco=np.vstack([n.dco for n in noise]),
                                  detector=np.vstack([n.detector for n in noise]),
                                  reference=np.vstack([n.reference for n in noise]))
    scale = dtp_scale(params, n_div)
    # the lock word of each member's own start table
    words = [lock_word(params, n_div, band, start) for start in starts]
    record = run(np.array(starts), n_div, scale * params.dtp(kp, True), scale * params.dtp(kp, False), params.offset_s,
                 ki, np.array(words), cycles, noise=stacked, tables_end=np.array(ends), ramp_schedule=schedule,
                 keep_sd=False, fine=fine_shift(n_div), slew=slew,
                 slew_dtp=(scale * params.dtp(ACQUIRE_KP, True), scale * params.dtp(ACQUIRE_KP, False)))
    gears = record.gear
    results = []
    for m, (seed, s, name, sign) in enumerate(members):
        skew = record.skew[m, SETTLE_CYCLES // 2:]
        words_m = record.word[m] / 256
        rail_at = None
        if record.rail[m]:
            hits = np.nonzero((record.word[m] <= 0) | (record.word[m] >= 32767))[0]
            rail_at = int(hits[0]) - SETTLE_CYCLES if hits.size else 0
        locked, _ = lockdet(record.decision[m, :SETTLE_CYCLES])
        drops = lock_drops(record.decision[m, SETTLE_CYCLES:], rail_at)
        results.append({"seed": seed, "sensitivity": s, "direction": name, "n": n_div,
                        "skew_ps": float(np.max(np.abs(skew))) * 1e12, "locked": locked, "drops": len(drops),
                        "rail": bool(record.rail[m]), "gear_share": float(gears[m, SETTLE_CYCLES:].mean()),
                        "gear_before": float(gears[m, SETTLE_CYCLES // 2:SETTLE_CYCLES].mean()),
                        "word_low": float(words_m.min()), "word_high": float(words_m.max())})
    return results


def lock_word(params, n_div, band, periods):
    """The word (LSBs) at which a period table reaches n_div x 50 MHz, as lock_codes finds it."""
    ideal = 1.0 / (n_div * 50e6)
    below = np.nonzero(periods[:-2] >= ideal)[0]
    if below.size == 0 or periods[127] > ideal:
        raise SupplyError(f"{n_div * 50} MHz is outside band {band}'s span at this supply")
    unit = int(below[-1])
    share = (periods[unit] - ideal) / (periods[unit] - periods[unit + 1])
    return (unit + share) * 256


def measured_sensitivity(path, corner):
    """The row dco_supply's figure at a corner, from the committed file (percent per 100 mV)."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)["supply_pct_per_100mv"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as err:
        raise SupplyError(f"{path}: no supply_pct_per_100mv table ({err})") from None
    value = table.get(corner)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
        raise SupplyError(f"{path}: no measured sensitivity for {corner} (got {value!r})")
    return float(value)


def sensitivities_for(corner, given):
    """The sensitivities to run at a corner: plain values everywhere, CORNER=S at that corner."""
    plain, named = [], []
    for item in given:
        if "=" in item:
            name, _, value = item.partition("=")
            if name == corner:
                named.append(float(value))
        else:
            plain.append(float(item))
    return sorted(set(plain + named))


def main(argv=None):
    try:
        return ramps(argv)
    finally:
        usage = os.times()
        seconds = usage.user + usage.system + usage.children_user + usage.children_system
        print(f"supply: cpu {seconds:.1f} s", file=sys.stderr)
        if os.environ.get("SIGNOFF_DIR"):
            with open(os.path.join(os.environ["SIGNOFF_DIR"], "cpu_seconds.txt"), "w") as handle:
                handle.write(f"{seconds:.1f}\n")


def ramps(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", nargs="+", help="parameter sets (one a corner)")
    parser.add_argument("--measured", default=MEASURED, help="the row dco_supply's figure at each corner")
    parser.add_argument("--sensitivity", nargs="*", default=[],
                        help="further percent per 100 mV: a value for every corner, or CORNER=VALUE")
    args = parser.parse_args(argv)
    variants = (("logic", SlewGear(ki_add=LOGIC_SLEW_KI) if LOGIC_SLEW_KI else NO_SLEW), ("slew_gear", SlewGear()))
    # figures by (variant, case): case "measured", "budget" or "extra"
    worst, drops = {}, {}
    quiet = {label: 0.0 for label, _ in variants}
    unlocked = []
    try:
        for path in args.params:
            params = model_params.load(path)
            corner = params.corner
            measured = measured_sensitivity(args.measured, corner)
            cases = {"measured": [measured], "budget": [BUDGET],
                     "extra": sensitivities_for(corner, args.sensitivity) if args.sensitivity else []}
            sens = sorted({0.0, measured, BUDGET, *cases["extra"]})
            tag = corner.split("_")[0]
            corner_worst = {}
            for n_div in RATIOS:
                for label, slew in variants:
                    results = ramp_case(params, n_div, sens, slew)
                    for r in results:
                        print(f"{corner} N = {n_div} {r['sensitivity']:.4g} %/100 mV {r['direction']} seed {r['seed']}"
                              f" {label}: skew {r['skew_ps']:.1f} ps, lock drops {r['drops']}, rail {int(r['rail'])},"
                              f" locked before {int(r['locked'])}, in the gear {r['gear_before']:.3f} of the lock"
                              f" before and {r['gear_share']:.3f} from the ramp,"
                              f" word {r['word_low']:.2f} to {r['word_high']:.2f}", file=sys.stderr)
                        if not r["locked"]:
                            unlocked.append(f"{corner} N = {n_div} {label} seed {r['seed']}")
                    still = [r for r in results if r["sensitivity"] == 0.0]
                    if n_div == QUIET_N:
                        share = float(np.mean([r["gear_share"] for r in still]))
                        quiet[label] = max(quiet[label], share)
                        print(f"{corner} N = {n_div} {label}: in the gear {share:.4f} of a quiet lock", file=sys.stderr)
                    for case, values in cases.items():
                        for value in values:
                            picked = [r for r in results if r["sensitivity"] == value]
                            key = (label, case)
                            skew = max(r["skew_ps"] for r in picked)
                            corner_worst[key] = max(corner_worst.get(key, 0.0), skew)
                            worst[key] = max(worst.get(key, 0.0), skew)
                            drops[key] = drops.get(key, 0) + sum(r["drops"] + int(r["rail"]) for r in picked)
            for (label, case), skew in sorted(corner_worst.items()):
                prefix = ("" if label == "logic" else label + "_") + ("" if case == "measured" else case + "_")
                print(f"{prefix}skew_{tag}_ps = {skew:.4g}")
            print(f"measured_{tag}_pct_per_100mv = {measured:.4g}")
    except (SupplyError, LoopError, model_params.ParamsError, OSError) as err:
        print(f"supply: {err}", file=sys.stderr)
        return 1
    if unlocked:
        # a ramp that starts out of lock measures nothing
        print(f"supply: not in lock before the ramp: {unlocked}", file=sys.stderr)
        return 1
    for label, _ in variants:
        for case in ("measured", "budget", "extra"):
            if (label, case) not in worst:
                continue
            prefix = ("" if label == "logic" else label + "_") + ("" if case == "measured" else case + "_")
            print(f"{prefix}skew_ps = {worst[(label, case)]:.4g}")
            print(f"{prefix}lock_drops = {drops[(label, case)]}")
    print(f"slew_gear_quiet_share = {quiet['slew_gear']:.4f}")
    print(f"logic_quiet_share = {quiet['logic']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
