"""Measurements on the model's output: phase spectrum, integrated jitter, transfer and spurs."""

import math

import numpy as np


class SpectrumError(ValueError):
    pass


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


def tone_transfer(inputs, outputs, bins):
    """Complex transfer at the given FFT bins of two records of equal length."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1:
        raise SpectrumError("transfer: records differ in length")
    x_in, x_out = np.fft.rfft(inputs), np.fft.rfft(outputs)
    bins = np.asarray(bins, dtype=int)
    if np.any(np.abs(x_in[bins]) < 1e-9 * np.max(np.abs(x_in))):
        raise SpectrumError("transfer: no input at a tone's bin")
    return x_out[bins] / x_in[bins]


def bandwidth_3db(freqs, magnitude):
    """Highest frequency at which |H| comes down through 1/sqrt(2), interpolated in log-log."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freqs.size != magnitude.size or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise SpectrumError("bandwidth: frequencies must rise and match the magnitudes")
    level = 1 / math.sqrt(2)
    above = magnitude >= level
    if not above[0]:
        raise SpectrumError(f"bandwidth: the transfer is already {20 * math.log10(magnitude[0]):.1f} dB"
                            f" at {freqs[0]:.3g} Hz")
    if above[-1]:
        raise SpectrumError(f"bandwidth: the transfer is still {20 * math.log10(magnitude[-1]):.1f} dB"
                            f" at {freqs[-1]:.3g} Hz")
    k = int(np.nonzero(above)[0][-1])
    lf, lm = np.log(freqs[k:k + 2]), np.log(magnitude[k:k + 2])
    return float(math.exp(lf[0] + (math.log(level) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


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
