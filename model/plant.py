"""The analog blocks as the logic sees them, in event time.

The ring runs at f = params.frequency(band, units), units being the ones of
tcode plus sd, with its phase (in cycles) integrated exactly between events.
Its noise is a random walk of timing error: a free-running ring with
L(f_off) = c f0^2 / f_off^2 gathers a timing variance of c per second, so one
period of 1 / f0 gathers

    sigma_dt^2 = L(f_off) f_off^2 / f0^3       (L linear, at f_off = 1 MHz, f0 = 800 MHz)

and each stretch dt between events adds a gaussian of variance c dt. L is the
ring's and its current feed's together (params.dco_noise); the 1/f^3 part below
the flicker corner is left out.

A proportional pulse moves the ring's phase by dtp(kp, up) of its own time at the
later of the two detector edges: forward (earlier edges) when fb was late.

Stresses of the loop's acquisition and tracking:
- search_phase (a fraction of a ck_sd period, or None): ck_sd's edges fall that share of its
  period (four ring cycles) later against the ring's start, so that the search's windows open at
  that phase of the counted clock: the ring's phase against the reference, which the plant
  otherwise draws the same in every case, sets each count's rounding;
  band_shift (a fraction of a band step, default 0): every band runs that share of a band step
  lower, the ring's current less by band_shift band LSBs, as the bands slide past a target
  between the corners and over temperature;
- start_phase (a fraction of a reference period, or None): the divider's release after the
  band search is delayed, by less than a reference period, so that fb's first edge falls at
  that phase after a reference rise (fb late by start_phase periods, or early by the rest);
  the release before the search is left as it is;
- supply (a function of time giving a fractional frequency shift, or None): the ring runs at
  f (1 + supply(t)), the DCO's supply sensitivity at fixed codes times the supply's step.
  The shift is read at each event, so it should move little between events.
"""

import math

import numpy as np

from model.params import F_REF

F_NOISE = 800e6
F_OFFSET = 1e6
DEC_DELAY_S = 1.5e-9
BIAS_DELAY_S = 1e-6
TIME_EPS = 1e-15
SD_HALF_CYCLES = 2      # ck_sd toggles every second ring cycle: fdco / 4, whenever the ring runs


class PlantError(RuntimeError):
    pass


def diffusion(params, f0=F_NOISE, f_offset=F_OFFSET):
    """Timing variance the ring gathers per second of running, s^2/s."""
    level = 10 ** (params.dco_noise()[0] / 10)
    return level * f_offset ** 2 / f0 ** 2


def period_jitter(params, f0=F_NOISE):
    """rms timing error one period of f0 adds, s."""
    return math.sqrt(diffusion(params, f0) / f0)


def ideal_band(params, target_hz, units=64, band_shift=0.0):
    """The band whose frequency at the given units is nearest the target, among those the ring table covers
    (every band band_shift of a band step lower, as the plant's band_shift)."""
    errors = np.array([abs(params.frequency(band - band_shift, units) - target_hz) for band in range(64)])
    if np.all(np.isnan(errors)):
        raise PlantError("the ring table covers no band at these units")
    return int(np.nanargmin(errors))


def lock_units(params, band, target_hz, band_shift=0.0):
    """Integral units (0 to 128, fractions) at which the band runs at the target, or nan outside the span."""
    units = np.linspace(0.0, 128.0, 1025)
    f = np.array([params.frequency(band - band_shift, u) for u in units])
    if not np.all(np.isfinite(f)) or not f[0] <= target_hz <= f[-1]:
        return math.nan
    return float(np.interp(target_hz, f, units))


def lor_periods(last_edge_s, lor_s, period_s):
    """Reference periods from the last reference edge to lor's rise."""
    if last_edge_s is None or lor_s is None:
        raise PlantError("lor_periods: no last edge or no lor")
    if not period_s > 0 or lor_s < last_edge_s:
        raise PlantError("lor_periods: lor before the last edge, or no period")
    return (lor_s - last_edge_s) / period_s


class Reference:
    """A reference clock that can stop high or low and come back at any phase."""

    def __init__(self, frequency=F_REF, phase=0.0):
        if not frequency > 0:
            raise PlantError("reference frequency must be positive")
        self.period = 1.0 / frequency
        self.origin = phase * self.period
        self.level = 0
        self.next_time = self.origin
        self.stop_level = None
        self.last_edge = None
        self.last_rise = None

    def stop(self, level):
        """Hold the clock at level from its next edge to that level (or now, if there)."""
        self.stop_level = level
        if self.level == level:
            self.next_time = math.inf

    def resume(self, t, phase):
        """Run again: rising edges at (k + phase) periods past the origin, the first at least a period after t."""
        self.stop_level = None
        k = math.ceil((t + self.period - self.origin) / self.period - phase)
        rise = self.origin + (k + phase) * self.period
        self.next_time = rise - 0.5 * self.period if self.level else rise

    def pop(self):
        t = self.next_time
        self.level ^= 1
        self.last_edge = t
        if self.level:
            self.last_rise = t
        if self.stop_level == self.level:
            self.next_time = math.inf
        else:
            self.next_time = t + 0.5 * self.period
        return t, self.level


class Plant:
    """DCO, divider, detector, bias and output gate around the logic.

    The harness hands the logic's outputs to apply() and drives what step()
    returns; both act at the plant's own time, now.
    """

    def __init__(self, params, seed=1, reference=None, bias_delay_s=BIAS_DELAY_S, noise=True,
                 start_phase=None, supply=None, search_phase=None, band_shift=0.0):
        if start_phase is not None and not 0.0 <= start_phase < 1.0:
            raise PlantError(f"start_phase {start_phase} is outside 0 to 1")
        if search_phase is not None and not 0.0 <= search_phase < 1.0:
            raise PlantError(f"search_phase {search_phase} is outside 0 to 1")
        self.params = params
        self.start_phase = start_phase
        self.search_phase = search_phase
        self.band_shift = band_shift
        self.supply = supply
        self.searched = False
        self.release_delays = []
        self.rng = np.random.default_rng(seed)
        self.reference = reference or Reference()
        self.bias_delay = bias_delay_s
        self.diffusion = diffusion(params) if noise else 0.0
        self.now = 0.0
        self.errors = []

        # logic outputs as last applied
        self.logic = dict(dco_en=0, bias_en=0, div_rst_n=0, gate_en=0, win=0,
                          band=0, kp=0, ndiv=16, ones=0, sd=0)

        # ring
        self.bias_ok = 0
        self.running = False
        self.frequency = 0.0
        self.phase = 0.0

        # divider: targets in ring cycles (its rising edges fall on whole phases)
        self.divider = "reset"
        self.ratio = 16
        self.ratio_next = 16
        self.release_at = math.inf
        self.terminal_at = math.inf
        self.clk_div_rise_at = math.inf
        self.ck_sd_at = math.inf
        self.ck_sd_next = 1
        self.count = 0

        # detector
        self.pending_ref = None
        self.pending_fb = None
        self.dec = 0
        self.decisions = []
        self.fb_times = []

        # output gate: two synchroniser flops on the ring's rising edges, latch open while it is low
        self.gate_sync = [0, 0]
        self.gate_latch = 0
        self.gate_on = 0
        self.gate_at = math.inf
        self.gate_resets = []

        # timed events (time, order, kind, value)
        self.queue = []
        self.order = 0
        self.bias_token = 0

    # ---- logic outputs

    def apply(self, outputs):
        """Take the logic's outputs at the plant's time."""
        old = self.logic
        new = dict(old)
        new.update(outputs)
        self.logic = new
        t = self.now

        if new["bias_en"] and not old["bias_en"]:
            self.bias_token += 1
            self._post(t + self.bias_delay, "bias_ok", self.bias_token)
        if not new["bias_en"] and old["bias_en"]:
            self.bias_token += 1
            if self.bias_ok:
                self.bias_ok = 0
                self._post(t, "drive", ("bias_ok", 0))

        if not new["div_rst_n"] and old["div_rst_n"]:
            self._divider_reset()
        if new["div_rst_n"] and not old["div_rst_n"]:
            self.divider = "releasing"
            self.release_at = math.floor(self.phase + TIME_EPS) + 2
            self.ratio = self.ratio_next = new["ndiv"]
            if self.searched and self.start_phase is not None and not self.release_delays:
                self._delay_release()
            self._gate_schedule()

        # the Johnson ring takes a lower ratio from its next terminal count, and can lock
        # into a wrong one if the ratio is raised while it runs
        if new["ndiv"] != old["ndiv"]:
            self._check_ratio(new["ndiv"])
            if self.divider == "running":
                if new["ndiv"] > old["ndiv"]:
                    self.errors.append(f"{t * 1e6:.3f} us: ndiv raised from {old['ndiv']} to "
                                       f"{new['ndiv']} outside the divider's reset")
                self.ratio_next = new["ndiv"]
            else:
                self.ratio = self.ratio_next = new["ndiv"]

        if new["win"] and not old["win"]:
            self.searched = True
            self.count = 0
            self._post(t, "drive", ("cnt", 0))

        if new["gate_en"] != old["gate_en"]:
            self._gate_schedule()

        self._set_ring()

    def _delay_release(self):
        """Delay the divider's release so that fb's first edge falls start_phase periods after a reference rise."""
        if not self.running or self.reference.last_rise is None:
            raise PlantError("start_phase: the divider was released with no ring or no reference edge")
        period = self.reference.period
        first = self.release_at + math.ceil(self.ratio / 2) + 1
        natural = self.now + (first - self.phase) / self.frequency + self.params.fb_delay_s
        phase = ((natural - self.reference.last_rise) / period) % 1.0
        delay = ((self.start_phase - phase) % 1.0) * period
        self.release_at += delay * self.frequency
        self.release_delays.append(delay)

    def _check_ratio(self, ratio):
        if not 8 <= ratio <= 16:
            raise PlantError(f"ndiv {ratio} is outside 8 to 16")

    def _set_ring(self):
        running = bool(self.logic["dco_en"] and self.bias_ok)
        if running:
            units = self.logic["ones"] + self.logic["sd"]
            f = self.params.frequency(self.logic["band"] - self.band_shift, units)
            if not math.isfinite(f):
                raise PlantError(f"band {self.logic['band']} units {units} is outside the ring's table")
            self.frequency = f * (1.0 + self.supply(self.now)) if self.supply else f
        else:
            self.frequency = 0.0
        self.running = running
        # div_prog's /4 takes no reset: ck_sd starts with the ring and pauses while it stops
        if running and not math.isfinite(self.ck_sd_at):
            self.ck_sd_at = (math.floor(self.phase + TIME_EPS) + SD_HALF_CYCLES
                             + (self.search_phase or 0.0) * 2 * SD_HALF_CYCLES)

    # ---- the reference

    def stop_reference(self, level):
        self.reference.stop(level)

    def resume_reference(self, phase):
        self.reference.resume(self.now, phase)

    # ---- time

    def _post(self, t, kind, value):
        self.order += 1
        self.queue.append((t, self.order, kind, value))
        self.queue.sort()

    def _phase_time(self, target):
        if not self.running or not math.isfinite(target):
            return math.inf
        return self.now + max(target - self.phase, 0.0) / self.frequency

    def _phase_events(self):
        return [(self._phase_time(self.release_at), "release"),
                (self._phase_time(self.terminal_at), "terminal"),
                (self._phase_time(self.clk_div_rise_at), "clk_div_rise"),
                (self._phase_time(self.ck_sd_at), "ck_sd"),
                (self._phase_time(self.gate_at), "gate")]

    def _next(self):
        best = min(self._phase_events())
        if self.queue and self.queue[0][0] < best[0]:
            best = (self.queue[0][0], "queue")
        if self.reference.next_time < best[0]:
            best = (self.reference.next_time, "reference")
        return best

    def next_time(self):
        return max(self._next()[0], self.now)

    def _integrate(self, t):
        dt = t - self.now
        if dt <= 0:
            return
        if self.supply and self.running:
            self._set_ring()
        if self.running:
            step = self.frequency * dt
            if self.diffusion:
                step += self.frequency * self.rng.normal() * math.sqrt(self.diffusion * dt)
            self.phase += step
        self.now = t

    def step(self, t):
        """Advance to t; return [(signal, value)] to drive now, one change a signal at most."""
        driven = {}
        while True:
            when, kind = self._next()
            if when > t + TIME_EPS:
                break
            if kind == "queue" and self.queue[0][2] == "drive" and self.queue[0][3][0] in driven:
                break
            if kind == "reference" and "ref" in driven:
                break
            self._integrate(max(when, self.now))
            if kind == "queue":
                self._timed(driven)
            elif kind == "reference":
                self._reference_edge(driven)
            else:
                getattr(self, "_" + kind)(driven)
        self._integrate(t)
        return list(driven.items())

    # ---- event handlers

    def _timed(self, driven):
        _, _, kind, value = self.queue.pop(0)
        if kind == "drive":
            name, level = value
            driven[name] = level
        elif kind == "bias_ok":
            if value == self.bias_token and self.logic["bias_en"]:
                self.bias_ok = 1
                driven["bias_ok"] = 1
                self._set_ring()
        elif kind == "fb":
            self._detector("fb")
        else:
            raise PlantError(f"unknown event {kind}")

    def _reference_edge(self, driven):
        _, level = self.reference.pop()
        driven["ref"] = level
        if level:
            self._detector("ref")

    def _release(self, driven):
        e = self.release_at
        self.release_at = math.inf
        self.divider = "running"
        n = self.ratio
        self.clk_div_rise_at = e + 1
        self.terminal_at = e + math.ceil(n / 2) + 1

    def _terminal(self, driven):
        e = self.terminal_at
        delay = self.params.fb_delay_s
        self._post(self.now + delay, "fb", None)
        self._post(self.now + delay, "drive", ("clk_div", 0))
        self.ratio = self.ratio_next
        n = self.ratio
        self.clk_div_rise_at = e + n // 2 + self.params.clk_div_extra_ck
        self.terminal_at = e + n

    def _clk_div_rise(self, driven):
        self.clk_div_rise_at = math.inf
        self._post(self.now + self.params.fb_delay_s, "drive", ("clk_div", 1))

    def _ck_sd(self, driven):
        level = self.ck_sd_next
        t = self.now + self.params.fb_delay_s
        self._post(t, "drive", ("ck_sd", level))
        if level and self.logic["win"]:
            self.count = (self.count + 1) % 1024
            self._post(t, "drive", ("cnt", self.count))
        self.ck_sd_next ^= 1
        self.ck_sd_at += SD_HALF_CYCLES

    def _divider_reset(self):
        self.divider = "reset"
        self.release_at = self.terminal_at = self.clk_div_rise_at = math.inf
        self.queue = [e for e in self.queue if e[2] != "fb" and not (e[2] == "drive" and e[3][0] == "clk_div")]
        self._post(self.now, "drive", ("clk_div", 0))
        self.pending_ref = self.pending_fb = None
        if self.gate_on:
            self.gate_resets.append(self.now)
        self.gate_sync = [0, 0]
        self.gate_latch = 0
        self.gate_at = math.inf
        self._gate_output()

    # ---- detector

    def _detector(self, which):
        if which == "fb":
            self.fb_times.append(self.now)
        if not self.logic["div_rst_n"]:
            return
        if which == "ref" and self.pending_ref is None:
            self.pending_ref = self.now
        if which == "fb" and self.pending_fb is None:
            self.pending_fb = self.now
        if self.pending_ref is None or self.pending_fb is None:
            return
        skew = self.pending_fb - self.pending_ref
        error = skew - self.params.offset_s + self.params.detector_noise_s * self.rng.normal()
        up = error > 0
        self.pending_ref = self.pending_fb = None
        self.decisions.append((self.now, skew, up))
        if self.running:
            shift = self.params.dtp(self.logic["kp"], up) * self.frequency
            self.phase += shift if up else -shift
        if int(up) != self.dec:
            self.dec = int(up)
            self._post(self.now + DEC_DELAY_S, "drive", ("dec", self.dec))

    # ---- output gate

    def _gate_settled(self):
        g = self.logic["gate_en"]
        return self.gate_sync == [g, g] and self.gate_latch == g

    def _gate_schedule(self):
        if not self.logic["div_rst_n"] or self._gate_settled():
            self.gate_at = math.inf
        elif not math.isfinite(self.gate_at):
            self.gate_at = math.floor(self.phase * 2 + TIME_EPS) / 2 + 0.5

    def _gate(self, driven):
        at = self.gate_at
        if at == math.floor(at):
            self.gate_sync = [self.logic["gate_en"], self.gate_sync[0]]
        else:
            self.gate_latch = self.gate_sync[1]
        self.gate_at = math.inf
        self._gate_output()
        if not self._gate_settled():
            self.gate_at = at + 0.5

    def _gate_output(self):
        on = int(any(self.gate_sync) or self.gate_latch)
        if on != self.gate_on:
            self.gate_on = on
            self._post(self.now, "drive", ("gate_on", on))
