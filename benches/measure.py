"""Waveform measurements for the loop benches: edges, skew, spur, power, settling and model agreement."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def edges(time, wave, level, rising=True):
    """Times at which wave crosses level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise MeasureError("edges: empty or mismatched waveform")
    above = wave >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[hits], wave[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def skews(ref_edges, fb_edges, period):
    """For each reference edge, fb edge time minus reference edge time.

    The fb edge taken is the nearest one within half a period; a reference edge
    with none is an error, since the loop has then lost count.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("skews: no edges")
    out = []
    for t in ref_edges:
        k = int(np.argmin(np.abs(fb_edges - t)))
        d = fb_edges[k] - t
        if abs(d) >= period / 2:
            raise MeasureError(f"skews: no fb edge within half a period of {t:.4e}")
        out.append(d)
    return np.array(out)


def spur_dbc(time, wave, f0, offsets, t_start, t_stop, level=None):
    """Largest spur at f0 +- each offset against the carrier, in dBc, from a clock waveform.

    The clock's phase is rebuilt from its rising and falling crossings, half a
    cycle apart, and handed to spur_from_phase. A square wave's harmonics would
    otherwise alias onto the carrier at any practical sampling rate.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t_stop <= t_start or time[0] > t_start or time[-1] < t_stop:
        raise MeasureError("spur: window outside the waveform")
    if level is None:
        level = 0.5 * (np.max(wave) + np.min(wave))
    crossings = np.sort(np.concatenate([edges(time, wave, level, True), edges(time, wave, level, False)]))
    inside = crossings[(crossings > t_start - 2 / f0) & (crossings < t_stop + 2 / f0)]
    if inside.size < 4 or inside[0] > t_start or inside[-1] < t_stop:
        raise MeasureError("spur: too few clock edges in the window")
    gaps = np.diff(inside)
    if np.any(gaps > 1.5 / f0) or np.any(gaps < 0.1 / f0):
        raise MeasureError("spur: clock edges missing or glitched in the window")
    return spur_from_phase(inside, 0.5 * np.arange(inside.size), f0, offsets, t_start, t_stop)


def spur_from_phase(time, cycles, f0, offsets, t_start, t_stop):
    """Largest spur at f0 +- each offset against the carrier, in dBc, from the phase in cycles.

    The carrier cos(2 pi phase) is resampled uniformly over the window and
    Blackman-Harris windowed before the FFT; carrier and spur powers are summed
    over the window's main lobe (+-4 bins).
    """
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if t_stop <= t_start or time[0] > t_start or time[-1] < t_stop:
        raise MeasureError("spur: window outside the phase record")
    span = t_stop - t_start
    if min(offsets) < 10.0 / span:
        raise MeasureError("spur: window too short for the offset")
    inside = (time >= t_start - 1 / f0) & (time <= t_stop + 1 / f0)
    if np.any(np.diff(time) <= 0) or np.any(np.diff(cycles[inside]) < 0):
        raise MeasureError("spur: phase record not increasing in the window")
    fs = 8 * f0
    n = int(round(span * fs))
    grid = t_start + np.arange(n) / fs
    carrier_wave = np.cos(2 * np.pi * np.interp(grid, time, cycles))
    spectrum = np.abs(np.fft.rfft(carrier_wave * _blackman_harris(n))) ** 2
    freqs = np.fft.rfftfreq(n, 1.0 / fs)

    def band_power(f):
        k = int(round(f / (fs / n)))
        lo, hi = max(k - 4, 0), min(k + 5, spectrum.size)
        return float(np.sum(spectrum[lo:hi]))

    near = np.nonzero(np.abs(freqs - f0) < 0.05 * f0)[0]
    if near.size == 0:
        raise MeasureError("spur: f0 outside the spectrum")
    f_carrier = freqs[near[np.argmax(spectrum[near])]]
    carrier = band_power(f_carrier)
    worst = -math.inf
    for off in offsets:
        for f in (f_carrier - off, f_carrier + off):
            worst = max(worst, 10 * math.log10(max(band_power(f), 1e-300) / carrier))
    return worst


def _blackman_harris(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k / (n - 1)) + a[2] * np.cos(4 * np.pi * k / (n - 1))
            - a[3] * np.cos(6 * np.pi * k / (n - 1)))


def mean_power_mw(time, current, vdd, t_start, t_stop):
    """Mean supply power over a window, from the current drawn from vdd (A)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if t_stop <= t_start or time[0] > t_start or time[-1] < t_stop:
        raise MeasureError("power: window outside the waveform")
    mask = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("power: too few points in the window")
    t, i = time[mask], current[mask]
    energy = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return abs(energy) / (time[mask][-1] - time[mask][0]) * vdd * 1e3


def spur_from_edges(edges_s, offsets, cycles_per_ref):
    """Largest spur at f0 +- each offset, in dBc, from consecutive rising edges of the clock.

    The edges must span a whole number of reference cycles, so that every offset
    that divides the reference falls on a bin and no window is needed. The time
    error x[n] of each edge is fitted by least squares with a straight line (the
    mean frequency) and tones at every multiple of the lowest offset; fitting
    the line alone would take part of each tone with it. A tone of amplitude a
    is a phase modulation of 2 pi f0 a radians, whose sidebands lie
    20 log10(pi f0 a) below the carrier.
    """
    edges_s = np.asarray(edges_s, dtype=float)
    count = edges_s.size
    if count < 2 * cycles_per_ref or count % cycles_per_ref:
        raise MeasureError(f"spur: {count} edges are not a whole number of reference cycles")
    gaps = np.diff(edges_s)
    period = float(np.mean(gaps))
    if not period > 0 or np.any(gaps > 1.5 * period) or np.any(gaps < 0.5 * period):
        raise MeasureError("spur: clock edges missing or glitched in the window")
    bins = {}
    for offset in offsets:
        position = offset * count * period
        if abs(position - round(position)) > 0.05 or round(position) < 1:
            raise MeasureError(f"spur: {offset / 1e6:.1f} MHz is not on a bin of the window")
        bins[offset] = int(round(position))
    spacing = min(bins.values())
    if any(b % spacing for b in bins.values()):
        raise MeasureError("spur: the offsets are not multiples of the lowest")
    index = np.arange(count)
    tones = list(range(spacing, count // 2, spacing))
    columns = [np.ones(count), index / count]
    for k in tones:
        columns += [np.cos(2 * np.pi * k * index / count), np.sin(2 * np.pi * k * index / count)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), edges_s - edges_s[0], rcond=None)
    period = fit[1] / count
    worst = -math.inf
    for offset, k in bins.items():
        if k >= count // 2:
            raise MeasureError(f"spur: {offset / 1e6:.1f} MHz is past half the clock rate")
        j = 2 + 2 * tones.index(k)
        amplitude = math.hypot(fit[j], fit[j + 1])
        worst = max(worst, 20 * math.log10(max(math.pi * amplitude / period, 1e-300)))
    return worst


def settling_time(times, skew, limit):
    """Time of the first sample after which |skew| stays within limit."""
    times = np.asarray(times, dtype=float)
    skew = np.asarray(skew, dtype=float)
    if times.size != skew.size or times.size == 0:
        raise MeasureError("settling: empty or mismatched record")
    outside = np.nonzero(np.abs(skew) > limit)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("settling: the skew is outside the limit at the end of the record")
    return float(times[outside[-1] + 1])


def step_response_error_pct(measured, modelled):
    """Model against measurement on a phase step, in % of the initial skew.

    The rms difference of the two skew records, from the step up to and
    including the measured record's first crossing of zero (over the whole
    record when it never crosses), over the magnitude of the measured initial
    skew.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size < 2 or modelled.size < measured.size:
        raise MeasureError("model match: records too short or of different lengths")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise MeasureError("model match: values that are not finite")
    if measured[0] == 0:
        raise MeasureError("model match: no initial skew")
    crossed = np.nonzero(np.sign(measured) != np.sign(measured[0]))[0]
    last = int(crossed[0]) if crossed.size else measured.size - 1
    difference = measured[:last + 1] - modelled[:last + 1]
    return float(np.sqrt(np.mean(difference ** 2)) / abs(measured[0]) * 100)


def decision_offset(skew, up):
    """Skew at which a detector's decisions turn from down to up, or None.

    Every up decision (fb late, skew > 0) must come at a larger skew than every
    down decision; the offset is the midpoint of the gap between them. None when
    one kind is missing or no single threshold separates them, as with a swapped
    or erratic sign.
    """
    skew = np.asarray(skew, dtype=float)
    up = np.asarray(up, dtype=bool)
    if skew.size == 0 or skew.shape != up.shape or not np.all(np.isfinite(skew)):
        raise MeasureError("decisions: empty, mismatched or not finite")
    if up.all() or not up.any():
        return None
    lowest_up, highest_down = float(np.min(skew[up])), float(np.max(skew[~up]))
    if lowest_up <= highest_down:
        return None
    return 0.5 * (lowest_up + highest_down)
