"""Waveform measurements for the loop benches: edges, skew, spur and power."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: array}, with 'time' first.

    wrdata writes a time column before every vector; all of them must agree.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"{path}: {err}") from err
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, read {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: values that are not finite")
    time = raw[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(raw[:, 2 * k], time):
            raise MeasureError(f"{path}: time columns differ")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")
    # event-driven nodes repeat a time point; keep its last value
    keep = np.append(step > 0, True)
    data = {"time": time[keep]}
    for k, name in enumerate(names):
        data[name] = raw[keep, 2 * k + 1]
    return data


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
