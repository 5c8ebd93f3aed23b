"""Measurements on the model's output: phase spectrum, integrated jitter, the DCO's high-pass corner and spurs."""

import math

import numpy as np


class SpectrumError(ValueError):
    pass


class CornerBelowRange(SpectrumError):
    """The closed loop is within 3 dB of the free DCO at every offset read: the corner lies lower."""


def time_psd(x, fs, segment):
    """One-sided density (s^2/Hz) of a time-error record x sampled at fs, Welch with Hann
    windows of segment samples, half overlapped, each with its straight line removed."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < segment or segment < 16 or not np.all(np.isfinite(x)):
        raise SpectrumError(f"psd: {x.size} samples for segments of {segment}")
    window = np.hanning(segment)
    scale = 1.0 / (fs * np.sum(window ** 2))
    axis = np.arange(segment)
    total, count = np.zeros(segment // 2 + 1), 0
    for start in range(0, x.size - segment + 1, segment // 2):
        piece = x[start:start + segment]
        piece = piece - np.polyval(np.polyfit(axis, piece, 1), axis)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = total * scale / count
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1.0 / fs), density


def integrated_jitter(freqs, density, f_low, f_high):
    """rms of the time error between f_low and f_high from a one-sided density."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.size != density.size or freqs.size < 3:
        raise SpectrumError("jitter: spectrum and axis differ or are empty")
    if not (freqs[0] <= f_low < f_high <= freqs[-1]):
        raise SpectrumError(f"jitter: {f_low:.3g} to {f_high:.3g} Hz lies outside {freqs[0]:.3g} to {freqs[-1]:.3g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise SpectrumError("jitter: negative or unbounded density")
    step = freqs[1] - freqs[0]
    inside = (freqs >= f_low) & (freqs <= f_high)
    if np.count_nonzero(inside) < 3:
        raise SpectrumError("jitter: fewer than three bins in the band")
    return math.sqrt(float(np.sum(density[inside])) * step)


def phase_noise_dbc(freqs, density, f0):
    """L(f) in dBc/Hz from a one-sided time-error density at a carrier f0."""
    return 10 * np.log10(np.maximum((2 * math.pi * f0) ** 2 * np.asarray(density) / 2, 1e-30))


def log_bins(freqs, density, f_low, f_high, per_decade):
    """Density averaged over log-spaced bins from f_low to f_high: the bins' centres and means.
    A bin that holds no frequency of the axis is left out."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or freqs.ndim != 1 or freqs.size < 3:
        raise SpectrumError("bins: spectrum and axis differ or are empty")
    if not (0 < f_low < f_high and freqs[0] <= f_low and f_high <= freqs[-1]):
        raise SpectrumError(f"bins: {f_low:.3g} to {f_high:.3g} Hz lies outside {freqs[0]:.3g} to {freqs[-1]:.3g} Hz")
    edges = np.geomspace(f_low, f_high, int(round(per_decade * math.log10(f_high / f_low))) + 1)
    centres, means = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        inside = (freqs >= lo) & (freqs < hi)
        if np.any(inside):
            centres.append(math.sqrt(lo * hi))
            means.append(float(np.mean(density[inside])))
    return np.array(centres), np.array(means)


def highpass_corner(freqs, closed, free, f_low, f_high, per_decade=10):
    """The loop's bandwidth from the DCO's own noise: the offset above which the closed loop's
    output density from the DCO stays within 3 dB of the free-running DCO's.

    Both densities are averaged over log-spaced bins; the corner is the last upward
    crossing of half the free density, interpolated in log frequency and log ratio.
    """
    centres, shut = log_bins(freqs, closed, f_low, f_high, per_decade)
    _, open_ = log_bins(freqs, free, f_low, f_high, per_decade)
    if centres.size < 3 or not (np.all(np.isfinite(shut)) and np.all(np.isfinite(open_))):
        raise SpectrumError("corner: too few bins or unbounded densities")
    if np.any(open_ <= 0) or np.any(shut < 0):
        raise SpectrumError("corner: the free-running density must be positive")
    ratio = shut / open_
    below = np.nonzero(ratio < 0.5)[0]
    if below.size == 0:
        raise CornerBelowRange(f"corner: the closed loop is already within 3 dB of the free DCO at {centres[0]:.3g} Hz")
    k = int(below[-1])
    if k == ratio.size - 1:
        raise SpectrumError(f"corner: the closed loop is still {10 * math.log10(ratio[-1]):.1f} dB under the free"
                            f" DCO at {centres[-1]:.3g} Hz")
    lf, lr = np.log(centres[k:k + 2]), np.log(ratio[k:k + 2])
    return float(math.exp(lf[0] + (math.log(0.5) - lr[0]) * (lf[1] - lf[0]) / (lr[1] - lr[0])))


def tone_dbc(x, fs, f0, offset):
    """Sideband of a phase tone at offset in a time-error record, dBc, from its Hann main lobe.

    A time-error tone of amplitude A is a phase tone of 2 pi f0 A radians, whose
    sidebands each sit at (pi f0 A)^2 against the carrier.
    """
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 64 or offset >= fs / 2 or offset < 8 * fs / n:
        raise SpectrumError(f"tone: {n} samples at {fs:.3g} Hz cannot resolve {offset:.3g} Hz")
    axis = np.arange(n)
    x = x - np.polyval(np.polyfit(axis, x, 1), axis)
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft(x * window)) ** 2
    k = int(round(offset * n / fs))
    lobe = float(np.sum(spectrum[k - 2:k + 3]))
    amplitude = 2 * math.sqrt(lobe / (n * np.sum(window ** 2)))
    return 20 * math.log10(max(math.pi * f0 * amplitude, 1e-15))
