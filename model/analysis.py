"""The model's figures at one corner: jitter, bandwidth, loop gain, spurs and lock votes."""

import math
import tomllib
from dataclasses import dataclass

import numpy as np

from . import spectrum
from .loop import KI_TRACK, KP_DEFAULT, SD_DIVIDE, T_REF, lock_codes, period_table, run
from .noise import sequences

N_DIV = 16
GAIN_LIMIT = 0.35
QUIET_DB = -5.0
SETTLE_CYCLES = 1024
RECORD_CYCLES = 1 << 15
SEGMENT_CYCLES = 1 << 13
JITTER_BAND = (10e3, 25e6)
TONES_HZ = (0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 4.0e6, 5.0e6, 7.0e6, 10.0e6, 14.0e6, 17.0e6,
            20.0e6)
TONE_SETS = 3
TONE_AMPLITUDE = 0.4e-12
SPUR_OFFSETS = (25e6, 50e6)
SPUR_SETTLE = 256
SPUR_RECORD = 400
FRACTIONS = 256
SWEEP_CYCLES = 4096
VOTE_WINDOW = 64
VOTE_LIMIT = 10
SEED = 20261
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


def tone_inputs(cycles, tones, amplitude):
    k = np.arange(cycles)
    wave = np.zeros(cycles)
    for f in tones:
        wave += amplitude * np.sin(2 * math.pi * f * k * T_REF + 0.7 * f / 1e6)
    return wave


def on_bins(frequencies, record):
    """Tone frequencies moved onto the record's FFT bins, and those bins."""
    bins = np.array([max(1, int(round(f * record * T_REF))) for f in frequencies])
    return bins / (record * T_REF), bins


def votes(decisions):
    """Up votes in each whole 64-cycle window."""
    count = decisions.size // VOTE_WINDOW
    return decisions[:count * VOTE_WINDOW].reshape(count, VOTE_WINDOW).sum(axis=1)


def main_run(params, bounds, kp=KP_DEFAULT, ki=KI_TRACK, seed=SEED, record=RECORD_CYCLES):
    """Jitter for every mismatch case and the quiet DCO, and the jitter transfer by reference tones."""
    band, word = lock_codes(params, N_DIV)
    table = period_table(params, band)
    cases = mismatch_cases(params, kp, bounds)
    nominal = cases[0]
    tone_freqs, bins = on_bins(TONES_HZ, record)
    sets = [tone_freqs[s::TONE_SETS] for s in range(TONE_SETS)]

    # members: the cases, the quiet DCO, then tone sets at the nominal and quiet DCO
    members = list(cases) + [("quiet DCO", *nominal[1:])]
    scale = [0.0] * len(cases) + [QUIET_DB]
    for level in (0.0, QUIET_DB):
        for s in range(TONE_SETS):
            members.append((f"tones {s} at {level:+.0f} dB", *nominal[1:]))
            scale.append(level)
    count = len(members)
    cycles = SETTLE_CYCLES + record
    noise = sequences(params, N_DIV, cycles, count, seed, dco_scale_db=scale)
    first_tone = len(cases) + 1
    for m in range(first_tone, count):
        noise.reference[m] += tone_inputs(cycles, sets[(m - first_tone) % TONE_SETS], TONE_AMPLITUDE)

    result = run(np.repeat(table[None, :], count, axis=0), N_DIV, [m[2] for m in members], [m[3] for m in members],
                 [m[1] for m in members], ki, word, cycles, noise=noise)
    rails = int(np.count_nonzero(result.rail))

    f0 = N_DIV / T_REF
    fs = f0 / SD_DIVIDE
    per_cycle = N_DIV // SD_DIVIDE
    start = SETTLE_CYCLES * per_cycle
    figures, spectra = {}, {}
    jitter = []
    for m in range(first_tone):
        freqs, density = spectrum.time_psd(result.x_sd[m, start:start + record * per_cycle], fs,
                                           SEGMENT_CYCLES * per_cycle)
        jitter.append(spectrum.integrated_jitter(freqs, density, *JITTER_BAND))
        spectra[members[m][0]] = (freqs, density)
    gains = [loop_gain(m[2], m[3], result.detector_input[k, SETTLE_CYCLES:]) for k, m in enumerate(members[:first_tone])]

    transfer = {}
    for level_index, label in ((0, "nominal"), (1, "quiet")):
        magnitude = np.zeros(tone_freqs.size)
        for s in range(TONE_SETS):
            m = first_tone + level_index * TONE_SETS + s
            r = noise.reference[m, SETTLE_CYCLES:]
            x = result.skew[m, SETTLE_CYCLES:] + r
            chosen = np.arange(s, tone_freqs.size, TONE_SETS)
            magnitude[chosen] = np.abs(spectrum.tone_transfer(r, x, bins[chosen]))
        transfer[label] = (tone_freqs, magnitude)

    tally = votes(result.decision[0, SETTLE_CYCLES:])
    failures = []
    for label, name in (("nominal", "bandwidth_mhz"), ("quiet", "bandwidth_quiet_mhz")):
        try:
            figures[name] = spectrum.bandwidth_3db(*transfer[label]) / 1e6
        except spectrum.SpectrumError as err:
            failures.append(f"{name}: {err}")
    figures.update({
        "jitter_ps": max(jitter[:len(cases)]) * 1e12,
        "jitter_nominal_ps": jitter[0] * 1e12,
        "jitter_quiet_ps": jitter[len(cases)] * 1e12,
        "loop_gain": gains[0],
        "loop_gain_worst": max(gains[:len(cases)]),
        "loop_gain_quiet": gains[len(cases)],
        "sigma_e_ps": float(np.std(result.detector_input[0, SETTLE_CYCLES:])) * 1e12,
        "rail_members": rails,
        "vote_sigma": float(np.std(tally)),
        "vote_windows_out_pct": 100 * float(np.mean(np.abs(tally - VOTE_WINDOW / 2) > VOTE_LIMIT)),
        "word_span_lsb": float(np.ptp(result.word[0, SETTLE_CYCLES:])),
        "skew_max_ps": float(np.max(np.abs(result.skew[0, SETTLE_CYCLES:]))) * 1e12,
    })
    details = {"failures": failures, "cases": [m[0] for m in members[:first_tone]], "jitter_s": jitter, "gains": gains,
               "transfer": transfer, "spectra": spectra, "band": band, "word": word}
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


def kp_sweep(params, ki=KI_TRACK, seed=SEED + 2, scale_db=0.0):
    """Loop gain at every kp, nominal mismatch."""
    band, word = lock_codes(params, N_DIV)
    table = period_table(params, band)
    kps = np.arange(8)
    cycles = SETTLE_CYCLES + SWEEP_CYCLES
    noise = sequences(params, N_DIV, cycles, kps.size, seed, dco_scale_db=scale_db)
    ups = [params.dtp(k, True) for k in kps]
    dns = [params.dtp(k, False) for k in kps]
    result = run(np.repeat(table[None, :], kps.size, axis=0), N_DIV, ups, dns, params.offset_s, ki, word, cycles,
                 noise=noise, keep_sd=False)
    return [loop_gain(ups[k], dns[k], result.detector_input[k, SETTLE_CYCLES:]) for k in kps]


def largest_kp(gains, limit=GAIN_LIMIT):
    fitting = [k for k, g in enumerate(gains) if g <= limit]
    return max(fitting) if fitting else -1
