"""The model's figures at one corner: jitter, bandwidth, loop gain, spurs and lock votes.

Every figure is read over SEEDS, noise sequences of their own; a row takes the worst
over the seeds, and the mean and spread (largest less smallest) are printed beside it.
The bandwidth is the DCO noise's high-pass corner: the offset above which the closed
loop's output phase noise from the DCO alone stays within 3 dB of the free-running
DCO's, with the same noise sequence run open.
"""

import dataclasses
import math
import tomllib
from dataclasses import dataclass

import numpy as np

from . import spectrum
from .loop import KI_TRACK, KP_DEFAULT, SD_DIVIDE, T_REF, lock_codes, period_table, run
from .noise import Noise, sequences

N_DIV = 16
GAIN_LIMIT = 0.35
QUIET_DB = -5.0
SETTLE_CYCLES = 1024
RECORD_CYCLES = 1 << 15
SEGMENT_CYCLES = 1 << 13
JITTER_BAND = (10e3, 25e6)
CORNER_BINS = 10           # log bins a decade for the high-pass corner
SEEDS = (20261, 20271, 20281, 20291)
FEED_SEED = 7919           # the feed's noise is drawn apart from the ring's, from seed + this
DCO_HIGH_DB = 3.0          # the jitter row with the DCO's noise 3 dB higher (E4)
DCO_LOW_DB = -5.0          # the bandwidth row with the DCO's noise 5 dB lower
SPUR_OFFSETS = (25e6, 50e6)
SPUR_SETTLE = 256
SPUR_RECORD = 400
FRACTIONS = 256
VOTE_WINDOW = 64
VOTE_LIMIT = 10
SEED = SEEDS[0]
LOCK_SKEW_NS = 1.0


class AnalysisError(ValueError):
    pass


@dataclass
class Bounds:
    offset_3sigma_s: float
    asymmetry_min: float     # fraction, (up - dn) / mean
    asymmetry_max: float


def spec_rows(path, seen=()):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise AnalysisError(f"{path}: {err}") from None
    rows = {}
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        if other not in seen:
            rows.update(spec_rows(other, seen + (path,)))
    rows.update({row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)})
    return rows


def read_bounds(path):
    """The detector-offset and proportional-asymmetry bounds that the mismatch rows hold."""
    rows = spec_rows(path)
    try:
        offset = float(rows["bbpd_offset_3sigma"]["max"])
        low = float(rows["prop_asymmetry"]["min"])
        high = float(rows["prop_asymmetry"]["max"])
    except (KeyError, TypeError, ValueError) as err:
        raise AnalysisError(f"{path}: the rows bbpd_offset_3sigma (max) and prop_asymmetry (min, max)"
                            f" are needed ({err!r})") from None
    if not (offset >= 0 and low <= high):
        raise AnalysisError(f"{path}: bounds {offset}, {low}, {high} are not usable")
    return Bounds(offset * 1e-12, low / 100, high / 100)


def mismatch_cases(params, kp, bounds):
    """Nominal, then the four corners of detector offset and dt_p asymmetry within the bounds."""
    up, dn = params.dtp(kp, True), params.dtp(kp, False)
    mean = 0.5 * (up + dn)
    cases = [("nominal", params.offset_s, up, dn)]
    for offset in (-bounds.offset_3sigma_s, bounds.offset_3sigma_s):
        for asymmetry in (bounds.asymmetry_min, bounds.asymmetry_max):
            cases.append((f"offset {offset * 1e12:+.1f} ps, asymmetry {asymmetry * 100:+.1f} %",
                          params.offset_s + offset, mean * (1 + asymmetry / 2), mean * (1 - asymmetry / 2)))
    return cases


def loop_gain(dtp_up, dtp_dn, seen):
    """g = sqrt(2/pi) dt_p / sigma_e, sigma_e the rms of what the detector decides on."""
    return math.sqrt(2 / math.pi) * 0.5 * (dtp_up + dtp_dn) / float(np.std(seen))


def votes(decisions):
    """Up votes in each whole 64-cycle window."""
    count = decisions.size // VOTE_WINDOW
    return decisions[:count * VOTE_WINDOW].reshape(count, VOTE_WINDOW).sum(axis=1)


@dataclass
class Member:
    """One loop of an ensemble: its steps, detector offset and ki, and which noise it carries.

    dco_db scales the DCO's noise; feed False leaves the feed's part out (the ring alone);
    others False leaves the detector's and the reference's noise out (the DCO alone, for
    the high-pass corner)."""
    label: str
    seed: int
    up: float
    dn: float
    offset: float
    ki: int = KI_TRACK
    dco_db: float = 0.0
    feed: bool = True
    others: bool = True


def seed_streams(params, seed, cycles):
    """The ring's and the feed's DCO noise, the detector's and the reference's, for one seed."""
    ring = dataclasses.replace(params, dac_l_1mhz_dbc=None, dac_flicker_corner_hz=None)
    own = sequences(ring, N_DIV, cycles, 1, seed)
    feed = np.zeros_like(own.dco[0])
    if params.dac_l_1mhz_dbc is not None:
        feed_params = dataclasses.replace(ring, l_1mhz_dbc=params.dac_l_1mhz_dbc,
                                          flicker_corner_hz=params.dac_flicker_corner_hz)
        feed = sequences(feed_params, N_DIV, cycles, 1, seed + FEED_SEED).dco[0]
    return own.dco[0], feed, own.detector[0], own.reference[0]


def ensemble_noise(params, members, cycles):
    streams = {seed: seed_streams(params, seed, cycles) for seed in sorted({m.seed for m in members})}
    dco, detector, reference = [], [], []
    for m in members:
        ring, feed, det, ref = streams[m.seed]
        dco.append((ring + (feed if m.feed else 0.0)) * 10 ** (m.dco_db / 20))
        detector.append(det if m.others else np.zeros_like(det))
        reference.append(ref if m.others else np.zeros_like(ref))
    return Noise(dco=np.array(dco), detector=np.array(detector), reference=np.array(reference))


def simulate(params, members, record=RECORD_CYCLES):
    """Run the members side by side in lock at N_DIV; each member's jitter, loop gain and
    timing error, and for a member with the DCO's noise alone its high-pass corner."""
    band, word = lock_codes(params, N_DIV)
    table = period_table(params, band)
    cycles = SETTLE_CYCLES + record
    noise = ensemble_noise(params, members, cycles)
    result = run(np.repeat(table[None, :], len(members), axis=0), N_DIV, [m.up for m in members],
                 [m.dn for m in members], [m.offset for m in members], [m.ki for m in members], word, cycles,
                 noise=noise)
    fs = N_DIV / T_REF / SD_DIVIDE
    per_cycle = N_DIV // SD_DIVIDE
    start, stop = SETTLE_CYCLES * per_cycle, (SETTLE_CYCLES + record) * per_cycle
    segment = SEGMENT_CYCLES * per_cycle
    out = []
    for k, m in enumerate(members):
        freqs, density = spectrum.time_psd(result.x_sd[k, start:stop], fs, segment)
        seen = result.detector_input[k, SETTLE_CYCLES:]
        figures = {"jitter_s": spectrum.integrated_jitter(freqs, density, *JITTER_BAND),
                   "gain": loop_gain(m.up, m.dn, seen), "sigma_e_s": float(np.std(seen)),
                   "skew_max_s": float(np.max(np.abs(result.skew[k, SETTLE_CYCLES:]))),
                   "word_span_lsb": float(np.ptp(result.word[k, SETTLE_CYCLES:])),
                   "rail": bool(result.rail[k]), "votes": votes(result.decision[k, SETTLE_CYCLES:]),
                   "spectrum": (freqs, density)}
        if not m.others:
            # the same DCO noise run open: x at each ck_sd edge is the sum of what came before
            free = np.concatenate([[0.0], np.cumsum(noise.dco[k])])[start:stop]
            _, free_density = spectrum.time_psd(free, fs, segment)
            figures["free"] = free_density
            try:
                figures["corner_hz"] = spectrum.highpass_corner(freqs, density, free_density, *JITTER_BAND,
                                                                CORNER_BINS)
            except spectrum.CornerBelowRange as err:
                figures["corner_error"] = f"{m.label}, seed {m.seed}: {err}"
                figures["corner_below"] = True
            except spectrum.SpectrumError as err:
                figures["corner_error"] = f"{m.label}, seed {m.seed}: {err}"
        out.append(figures)
    return out, band, word


def over_seeds(values, least=len(SEEDS)):
    """Worst (largest), mean and spread (largest less smallest) of a figure over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise AnalysisError(f"seeds: {values.size} values, {least} finite ones needed")
    return float(np.max(values)), float(np.mean(values)), float(np.ptp(values))


def members_for(params, bounds, kp, ki, seeds, ring=True):
    """Each seed's members: the mismatch cases, the DCO 3 dB higher, the DCO alone at 0 and
    -5 dB (high-pass corners), and (ring) the ring's noise alone."""
    cases = mismatch_cases(params, kp, bounds)
    up, dn, offset = cases[0][2], cases[0][3], cases[0][1]
    members = []
    for seed in seeds:
        members += [Member(label, seed, u, d, o, ki) for label, o, u, d in cases]
        members += [Member("DCO +3 dB", seed, up, dn, offset, ki, DCO_HIGH_DB),
                    Member("DCO alone", seed, up, dn, offset, ki, others=False),
                    Member("DCO alone -5 dB", seed, up, dn, offset, ki, DCO_LOW_DB, others=False)]
        if ring:
            members.append(Member("ring alone", seed, up, dn, offset, ki, feed=False))
    return members, [c[0] for c in cases]


def figures_of(members, results, case_labels):
    """The rows' figures from an ensemble made by members_for: worst over the seeds, with mean and spread."""
    def pick(label, key):
        return [r[key] for m, r in zip(members, results) if m.label == label]

    failures = [r["corner_error"] for r in results if "corner_error" in r]
    figures = {}

    def put(name, values, scale=1.0, unit=""):
        worst, mean, width = over_seeds(np.asarray(values) * scale)
        figures[f"{name}{unit}"] = worst
        figures[f"{name}_mean{unit}"] = mean
        figures[f"{name}_spread{unit}"] = width

    cases = [v for label in case_labels for v in pick(label, "jitter_s")]
    figures["jitter_ps"] = over_seeds(np.array(cases) * 1e12, least=len(SEEDS) * len(case_labels))[0]
    put("jitter_nominal", pick(case_labels[0], "jitter_s"), 1e12, "_ps")
    figures["jitter_mean_ps"] = figures["jitter_nominal_mean_ps"]
    figures["jitter_spread_ps"] = figures["jitter_nominal_spread_ps"]
    put("jitter_dco_plus3", pick("DCO +3 dB", "jitter_s"), 1e12, "_ps")
    put("loop_gain", pick(case_labels[0], "gain"))
    figures["loop_gain_worst"] = max(v for label in case_labels for v in pick(label, "gain"))
    put("loop_gain_dco_minus5", [r["gain"] for m, r in zip(members, results) if m.label == "DCO alone -5 dB"])
    put("sigma_e", pick(case_labels[0], "sigma_e_s"), 1e12, "_ps")
    for label, name in (("DCO alone", "bandwidth"), ("DCO alone -5 dB", "bandwidth_dco_minus5")):
        mine = [r for m, r in zip(members, results) if m.label == label]
        if all("corner_hz" in r for r in mine):
            put(name, [r["corner_hz"] for r in mine], 1e-6, "_mhz")
        else:
            figures[f"{name}_below_range"] = int(all("corner_hz" in r or r.get("corner_below") for r in mine))
    if pick("ring alone", "jitter_s"):
        put("jitter_ring_only", pick("ring alone", "jitter_s"), 1e12, "_ps")
        put("loop_gain_ring_only", pick("ring alone", "gain"))
    nominal = [r for m, r in zip(members, results) if m.label == case_labels[0]]
    figures["rail_members"] = sum(int(r["rail"]) for r in results)
    figures["skew_max_ps"] = max(r["skew_max_s"] for r in nominal) * 1e12
    figures["word_span_lsb"] = max(r["word_span_lsb"] for r in nominal)
    figures["vote_sigma"] = max(float(np.std(r["votes"])) for r in nominal)
    figures["vote_windows_out_pct"] = max(100 * float(np.mean(np.abs(r["votes"] - VOTE_WINDOW / 2) > VOTE_LIMIT))
                                          for r in nominal)
    return figures, failures


def main_run(params, bounds, kp=KP_DEFAULT, ki=KI_TRACK, seeds=SEEDS, record=RECORD_CYCLES):
    """Jitter for every mismatch case and for the DCO 3 dB noisier, the loop gain, and the
    bandwidth from the DCO's high-pass corner at its own level and 5 dB lower, over the seeds."""
    members, case_labels = members_for(params, bounds, kp, ki, seeds)
    results, band, word = simulate(params, members, record)
    figures, failures = figures_of(members, results, case_labels)
    details = {"failures": failures, "members": members, "results": results, "band": band, "word": word,
               "cases": case_labels}
    return figures, details


def spur_over_fractions(params, kp=KP_DEFAULT, ki=KI_TRACK, seed=SEED + 1, fractions=FRACTIONS):
    """Worst 25 or 50 MHz spur in lock over the modulator's fractions, each member's DCO moved
    so that its word settles on its own fraction."""
    band, word = lock_codes(params, N_DIV)
    table = period_table(params, band)
    unit = int(word) >> 8
    target = T_REF / N_DIV
    shares = (np.arange(fractions) + 0.5) / fractions
    tables, words = [], []
    for share in shares:
        mean_period = (1 - share) * table[unit] + share * table[unit + 1]
        # a frequency offset on the whole table puts the locked word at unit + share
        offset = 1 / target - 1 / mean_period
        tables.append(1 / (1 / table + offset))
        words.append((unit + share) * 256)
    cycles = SPUR_SETTLE + SPUR_RECORD
    noise = sequences(params, N_DIV, cycles, fractions, seed)
    result = run(np.array(tables), N_DIV, params.dtp(kp, True), params.dtp(kp, False), params.offset_s, ki,
                 np.array(words), cycles, noise=noise)
    f0 = N_DIV / T_REF
    fs = f0 / SD_DIVIDE
    per_cycle = N_DIV // SD_DIVIDE
    start = SPUR_SETTLE * per_cycle
    worst = np.array([max(spectrum.tone_dbc(result.x_sd[m, start:start + SPUR_RECORD * per_cycle], fs, f0, off)
                          for off in SPUR_OFFSETS) for m in range(fractions)])
    k = int(np.argmax(worst))
    return float(worst[k]), float(shares[k]), worst


