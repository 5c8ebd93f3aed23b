"""The sampled loop: one step a reference cycle, the modulator at fdco/4 inside it.

Time error x is the DCO's edge time minus its ideal edge time, in seconds, so a
late DCO has x > 0. The detector compares fb (a DCO edge) with the reference:
skew = x - r, and decides up (DCO late) when skew - offset + noise > 0. An up
pulse advances the DCO by dt_p, so x falls. The integral word counts up on an
up decision two clk_div edges later, the modulator picks the new word up three
ck_sd edges after that, and more units make the DCO faster.

Every member of an ensemble runs the same equations side by side, with its
own parameters and noise, so sweeps cost one run.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from .params import BANDS, F_REF, UNITS

T_REF = 1.0 / F_REF
WORD_BITS = 15
FRACTION_BITS = 8
WORD_FULL = (1 << WORD_BITS) - 1
SD_DIVIDE = 4

# tracking settings, the logic's reset values, chosen by the sweep (model/sweep.py, make kp-sweep) on the
# parameter sets of the drawn core with the redesigned prop_pulse (source units that follow pb) and the rebuilt
# dac_int: of the pairs whose loop gain is within 0.35 at every corner and whose bandwidth with the DCO's noise
# 5 dB lower is within 5 MHz, kp 1 (about 1 ps) and ki 0 (one LSB, 1/256 unit, a cycle) give the least jitter at
# the worst corner (3.8 ps at ff over four seeds); kp 2 holds a loop gain of 0.40 to 0.47 at tt and ss
KP_DEFAULT = 1
KI_TRACK = 0


class LoopError(ValueError):
    pass


@dataclass
class Noise:
    """Seeded noise sequences for an ensemble, in seconds.

    dco: the DCO's time error added over each ck_sd period, shape (members, sd_periods);
    detector: added to the skew at each decision, shape (members, cycles);
    reference: the reference edges' time error, shape (members, cycles).
    """
    dco: np.ndarray
    detector: np.ndarray
    reference: np.ndarray


@dataclass
class Record:
    skew: np.ndarray               # fb minus ref at each reference edge, (members, cycles)
    decision: np.ndarray           # 1 up (DCO late), 0 down
    word: np.ndarray               # integral word at each reference edge, LSBs of 1/256 unit
    x_sd: np.ndarray               # DCO time error at each ck_sd edge, (members, sd_edges)
    t_sd: np.ndarray               # ideal time of each ck_sd edge, (sd_edges,)
    rail: np.ndarray               # any clamp of the integral word, per member
    detector_input: np.ndarray = field(default=None)   # skew - offset + noise
    gear: np.ndarray = field(default=None)             # the slew gear in, (members, cycles)


@dataclass
class State:
    """The integrator's and the modulator's state at a reference edge, as the logic holds it.

    acc and word in LSBs of 1/256 unit (the accumulator less its guard bits), toggle and hold
    the hand-off's, sync0 and sync1 the decision synchroniser's (sync1 the one the step takes),
    tsync the modulator's toggle synchroniser newest first, units the integer captured, fraction
    and phase the first-order modulator's, sd its carry now on.
    """
    acc: object
    word: object
    toggle: object = False
    hold: object = False
    sync0: object = False
    sync1: object = False
    rail: object = False
    tsync: tuple = (False, False, False)
    units: object = None
    fraction: object = None
    phase: object = 0
    sd: object = 0

    @classmethod
    def preset(cls, word0):
        """word0 loaded and already captured, every synchroniser quiet."""
        word = np.rint(np.asarray(word0, dtype=float)).astype(np.int64)
        return cls(acc=word, word=word, units=word >> FRACTION_BITS, fraction=word & 0xff)


def lock_codes(params, n_div, band=None):
    """Band whose mid-code frequency lies nearest the target, and the word (LSBs) that reaches it.

    The modulator mixes whole units, so the word is found on the mean period of its
    two neighbouring whole units, not on the frequency at a fractional unit.
    """
    target = n_div * F_REF
    if band is None:
        mids = [params.frequency(b, UNITS / 2) for b in range(BANDS)]
        if not all(math.isfinite(f) for f in mids):
            raise LoopError(f"{params.source}: the ring table does not span every band's mid-code")
        band = int(np.argmin([abs(f - target) for f in mids]))
    periods = period_table(params, band)
    ideal = 1.0 / target
    below = np.nonzero(periods[:-2] >= ideal)[0]
    if below.size == 0 or periods[UNITS - 1] > ideal:
        raise LoopError(f"{target / 1e6:.0f} MHz is outside band {band}'s integral span")
    unit = int(below[-1])
    share = (periods[unit] - ideal) / (periods[unit] - periods[unit + 1])
    return band, (unit + share) * (1 << FRACTION_BITS)


def dtp_scale(params, n_div):
    """dt_p at n_div x 50 MHz against its 800 MHz value.

    A pulse's charge Q moves the frequency by (df/dI) Q / tau for about tau, so the
    edges move by (df/dI) Q / f: the step scales with the ring's gain over its frequency.
    """
    def gain_over_f(freq):
        currents, freqs = np.asarray(params.ring_i_a), np.asarray(params.ring_f_hz)
        slopes = np.diff(freqs) / np.diff(currents)
        middles = 0.5 * (freqs[1:] + freqs[:-1])
        return float(np.interp(freq, middles, slopes)) / freq

    return gain_over_f(n_div * F_REF) / gain_over_f(800e6)


def period_table(params, band, freq_offset_hz=0.0):
    """DCO period at each number of units on, 0 to 128."""
    freqs = np.array([params.frequency(band, u) for u in range(UNITS + 1)]) + freq_offset_hz
    if not (np.isfinite(freqs).all() and (freqs > 0).all()):
        raise LoopError(f"band {band} is outside the ring table")
    return 1.0 / freqs


# ---- the logic's tracking: the integrator's guard bits, the ratio's scaling and the slew gear

GUARD_BITS = 2


@dataclass
class SlewGear:
    """pundex_loop_control's slew gear, in tracking.

    Two counts, one for each direction, add one for each decision their way and take `back` for
    each decision the other way, never below 0; either reaching `run` enters the gear (`run_low`
    at N = 8 and 9, where the ratio's scaling quarters tracking's ki), and both restart at 0. In
    the gear the up decisions are counted over windows of `window` cycles from its entry, and it
    leaves at the end of a window whose count lies within `balance` of half. In it ki is the
    tracking ki plus `ki_add` (at most 7), over 2**min(fine, fine_max), and kp is the
    acquisition's; ki_add 0 turns the gear off.
    """
    run: int = 24
    run_low: int = 16
    back: int = 2
    ki_add: int = 3
    window: int = 64
    balance: int = 4
    fine_max: int = 1

    def check(self):
        if min(self.run, self.run_low) < 2 or self.back < 1 or not 0 <= self.ki_add <= 7 or self.window < 2 \
                or not 0 <= self.balance <= self.window // 2:
            raise LoopError(f"slew gear {self} is out of range")

    def run_for(self, fine):
        """The count that enters the gear at the ratio's tracking scale (fine 2 at N = 8 and 9)."""
        return self.run_low if fine == GUARD_BITS else self.run

    def start(self, members):
        """The gear's state: in or not, the two counts, the window's cycles and up decisions."""
        zeros = np.zeros(members, dtype=np.int64)
        return {"gear": np.zeros(members, dtype=bool), "ups_run": zeros, "downs_run": zeros.copy(),
                "held": zeros.copy(), "ups": zeros.copy()}

    def advance(self, state, going_up, fine):
        """The gear's state after a clk_div edge's synchronised decision; returns whether it is in."""
        gear, held, ups = state["gear"], state["held"], state["ups"]
        ups_run = np.maximum(state["ups_run"] + np.where(going_up, 1, -self.back), 0)
        downs_run = np.maximum(state["downs_run"] + np.where(going_up, -self.back, 1), 0)
        one_way = ~gear & (np.maximum(ups_run, downs_run) >= self.run_for(fine)) & (self.ki_add > 0)
        ups_next = ups + going_up
        ended = gear & (held == self.window - 1)
        leave = ended & (np.abs(2 * ups_next - self.window) <= 2 * self.balance)
        gear_next = (gear | one_way) & ~leave
        state.update(gear=gear_next,
                     ups_run=np.where(gear_next, 0, ups_run),
                     downs_run=np.where(gear_next, 0, downs_run),
                     held=np.where(~gear | ended, 0, held + 1),
                     ups=np.where(~gear | ended, 0, ups_next))
        return gear_next


NO_SLEW = SlewGear(ki_add=0)


def fine_shift(n_div):
    """The logic's tracking scale: ki's step over 2**fine, fine 0 from N = 15, 1 from 10, 2 below."""
    return 0 if n_div >= 15 else 1 if n_div >= 10 else 2


def run(tables, n_div, dtp_up, dtp_dn, offset, ki, word0, cycles, x0=0.0, noise=None, tables_end=None,
        ramp_schedule=None, freeze_from=None, keep_sd=True, start=None, sd_offset=0, fine=0, slew=None,
        slew_dtp=None):
    """Run an ensemble of loops for a number of reference cycles from lock-like reset state.

    tables: DCO periods per units on, (members, 129); tables_end, if given, is reached by
    a linear ramp over the run, or by ramp_schedule's weight (0 to 1) at each cycle (drift).
    dtp_up, dtp_dn, offset, ki, word0, x0: per member or scalar.
    The integrator, synchroniser and modulator start as the logic leaves them after a
    preset: word0 loaded and already captured. start, a State, starts them instead as the
    logic held them at the first reference edge (word0 is then unused); sd_offset is the
    number of DCO edges from fb's edge to the next ck_sd edge, 0 to 3.
    The accumulator carries pundex_integ's two guard bits: each clk_div edge adds or takes
    2**(ki + 2 - fine) quarter LSBs, fine being the ratio's scaling as the logic's tracking
    takes it (fine_shift(n_div); 0, whole LSBs, unless given). slew, a SlewGear, adds
    pundex_loop_control's slew gear on the same synchronised decision as the integrator; in
    it ki is ki plus ki_add (at most 7) over 2**min(fine, fine_max), and the proportional
    steps are slew_dtp (up, dn), the acquisition kp's. Record.gear is whether the gear was
    in at each reference edge.
    """
    tables = np.atleast_2d(np.asarray(tables, dtype=float))
    members = tables.shape[0]
    if tables.shape[1] != UNITS + 1:
        raise LoopError("a period table needs 129 entries")
    if not 8 <= n_div <= 16:
        raise LoopError(f"divide ratio {n_div} is outside 8 to 16")
    if not 0 <= fine <= GUARD_BITS:
        raise LoopError(f"fine {fine} is outside 0 to {GUARD_BITS}")
    slew = NO_SLEW if slew is None else slew
    slew.check()
    if slew.ki_add and slew_dtp is None:
        raise LoopError("the slew gear needs its proportional steps, slew_dtp")

    def each(value):
        return np.broadcast_to(np.asarray(value, dtype=float), (members,)).copy()

    dtp_up, dtp_dn, offset, x = each(dtp_up), each(dtp_dn), each(offset), each(x0)
    slew_up, slew_dn = (dtp_up, dtp_dn) if slew_dtp is None else (each(slew_dtp[0]), each(slew_dtp[1]))
    ideal = T_REF / n_div
    rows = np.arange(members)
    ki = each(ki)
    if np.any((ki < 0) | (ki > 7) | (ki != np.round(ki))):
        raise LoopError(f"ki must be a whole number 0 to 7, got {sorted(set(ki.tolist()))}")
    ki = ki.astype(np.int64)
    step_track = np.left_shift(1, ki + GUARD_BITS - fine)
    step_slew = np.left_shift(1, np.minimum(ki + slew.ki_add, 7) + GUARD_BITS - min(fine, slew.fine_max))

    # integrator: acc (with its guard bits), two-flop synchroniser, hand-off copy with its hold
    if start is None:
        start = State.preset(word0)
    if not 0 <= sd_offset < SD_DIVIDE:
        raise LoopError(f"sd_offset {sd_offset} is outside 0 to {SD_DIVIDE - 1}")

    def flag(value):
        return each(value).astype(bool)

    def count(value):
        return np.rint(each(value)).astype(np.int64)

    acc, word = count(start.acc), count(start.word)
    if np.any((acc < 0) | (acc > WORD_FULL) | (word < 0) | (word > WORD_FULL)):
        raise LoopError("start word outside 0 to 127 + 255/256")
    acc = acc << GUARD_BITS
    acc_full = ((WORD_FULL + 1) << GUARD_BITS) - 1
    toggle, hold = flag(start.toggle), flag(start.hold)
    sync0, sync1 = flag(start.sync0), flag(start.sync1)
    rail = flag(start.rail)

    # modulator: toggle synchroniser, captured integer and fraction, first-order phase
    tsync = np.stack([flag(bit) for bit in start.tsync])
    tcode = count(start.units)
    fraction = count(start.fraction)
    sd_phase = count(start.phase)
    sd = count(start.sd)
    if np.any((tcode < 0) | (tcode > UNITS - 1) | (fraction < 0) | (fraction > 255) | (sd_phase < 0)
              | (sd_phase > 255) | (sd < 0) | (sd > 1)):
        raise LoopError("modulator start state out of range")

    # the slew gear's state
    gearing = slew.start(members)
    gear = gearing["gear"]

    total_sd = (cycles * n_div) // SD_DIVIDE + 1
    if noise is not None:
        for name, shape in (("dco", (members, total_sd)), ("detector", (members, cycles)),
                            ("reference", (members, cycles))):
            got = getattr(noise, name).shape
            if got[0] != members or got[1] < shape[1]:
                raise LoopError(f"{name} noise is {got}, the run needs {shape}")

    skew_out = np.empty((members, cycles))
    dec_out = np.empty((members, cycles), dtype=np.int8)
    word_out = np.empty((members, cycles), dtype=np.int64)
    seen_out = np.empty((members, cycles))
    gear_out = np.empty((members, cycles), dtype=bool)
    x_sd = np.empty((members, total_sd)) if keep_sd else None
    t_sd = np.arange(total_sd) * SD_DIVIDE * ideal
    sd_count = 0
    clkdiv_at = n_div // 2
    table = tables
    ramp = None if tables_end is None else np.asarray(tables_end, dtype=float) - tables
    if ramp is not None and ramp_schedule is None:
        ramp_schedule = np.linspace(0.0, 1.0, cycles)

    for k in range(cycles):
        if ramp is not None:
            table = tables + ramp * ramp_schedule[k]
        period = table[rows, tcode + sd] - ideal

        # reference edge k: detector decision and proportional pulse (the gear's kp while in it)
        r = noise.reference[:, k] if noise is not None else 0.0
        skew = x - r
        seen = skew - offset + (noise.detector[:, k] if noise is not None else 0.0)
        up = seen > 0
        skew_out[:, k], dec_out[:, k], word_out[:, k], seen_out[:, k] = skew, up, acc >> GUARD_BITS, seen
        gear_out[:, k] = gear
        if freeze_from is None or k < freeze_from:
            x = x - np.where(up, np.where(gear, slew_up, dtp_up), -np.where(gear, slew_dn, dtp_dn))

        # the cycle's events by DCO edge: ck_sd every fourth, clk_div at floor(N/2)
        start_edge = k * n_div
        first_sd = start_edge + (sd_offset - start_edge) % SD_DIVIDE
        events = [(c - start_edge, "sd") for c in range(first_sd, start_edge + n_div, SD_DIVIDE)]
        events.append((clkdiv_at, "div"))
        events.sort(key=lambda e: (e[0], e[1] == "div"))
        position = 0
        for at, kind in events:
            x = x + (at - position) * period
            position = at
            if kind == "sd":
                if keep_sd:
                    x_sd[:, sd_count] = x
                if noise is not None:
                    x = x + noise.dco[:, sd_count]
                sd_count += 1
                capture = tsync[2] ^ tsync[1]
                total = sd_phase + fraction
                sd, sd_phase = total >> FRACTION_BITS, total & 0xff
                tcode = np.where(capture, word >> FRACTION_BITS, tcode)
                fraction = np.where(capture, word & 0xff, fraction)
                tsync = np.stack([toggle, tsync[0], tsync[1]])
                period = table[rows, tcode + sd] - ideal
            elif freeze_from is None or k < freeze_from:
                going_up = sync1
                step = np.where(gear, step_slew, step_track)
                after = np.where(going_up, acc + step, acc - step)
                rail = rail | (after > acc_full) | (after < 0)
                acc = np.clip(after, 0, acc_full)
                acc_word = acc >> GUARD_BITS
                publish = ~hold & (acc_word != word)
                word = np.where(publish, acc_word, word)
                toggle = toggle ^ publish
                hold = publish
                # the gear, on the same synchronised decision, after the step that used it
                gear = slew.advance(gearing, going_up, fine)
                sync1, sync0 = sync0, up
        x = x + (n_div - position) * period

    return Record(skew=skew_out, decision=dec_out, word=word_out,
                  x_sd=x_sd[:, :sd_count] if keep_sd else None, t_sd=t_sd[:sd_count], rail=rail,
                  detector_input=seen_out, gear=gear_out)


def phase_step(params, n_div, kp, skew0_s, cycles, freq_offset_hz=0.0, ki=KI_TRACK, word=None, band=None,
               offset_s=None, start=None, sd_offset=0):
    """Noiseless skew (fb minus ref, seconds) at each reference edge after a phase step of skew0_s.

    The DCO starts at params.frequency(band, word) + freq_offset_hz; band and word default
    to the codes that give n_div x 50 MHz (lock_codes), word in LSBs of 1/256 unit. The
    detector's offset defaults to the parameter set's; dt_p is the set's 800 MHz step,
    scaled to n_div by dtp_scale (1 at N = 16). start and sd_offset, where given, set the
    logic's state and the modulator's edges as run() takes them.
    """
    if not 0 <= kp <= 7:
        raise LoopError(f"kp {kp} is outside 0 to 7")
    default_band, locked = lock_codes(params, n_div, band)
    band = default_band if band is None else band
    word = locked if word is None else word
    tables = period_table(params, band, freq_offset_hz)[None, :]
    offset = params.offset_s if offset_s is None else offset_s
    scale = dtp_scale(params, n_div)
    record = run(tables, n_div, scale * params.dtp(kp, True), scale * params.dtp(kp, False), offset, ki, word, cycles,
                 x0=skew0_s, keep_sd=False, start=start, sd_offset=sd_offset)
    return record.skew[0]
