"""Seeded noise sequences for the loop, from the parameter set.

The DCO's phase noise L(f) = L1 (1 MHz / f)^2 (1 + fc / f) is fractional
frequency noise y with a white part h0 = 2 L1 (1 MHz)^2 / f0^2 and a flicker
part h0 fc / f. Over each ck_sd period tau the DCO's time error grows by
y tau; a white y of variance h0 / (2 tau) has the one-sided density h0.
"""

import math

import numpy as np

from .loop import SD_DIVIDE, T_REF, Noise

REFERENCE_FLOOR_DBC = -150.0
OFFSET_HZ = 1e6


def dco_increments(l_1mhz_dbc, corner_hz, f0, count, members, rng):
    """Time error added over each ck_sd period, seconds, (members, count)."""
    tau = SD_DIVIDE / f0
    h0 = 2 * 10 ** (l_1mhz_dbc / 10) * OFFSET_HZ ** 2 / f0 ** 2
    length = 1 << max(int(math.ceil(math.log2(count))), 4)
    white = rng.standard_normal((members, length)) * math.sqrt(h0 / (2 * tau))
    shaping = np.zeros(length // 2 + 1)
    freqs = np.fft.rfftfreq(length, tau)
    shaping[1:] = np.sqrt(corner_hz / freqs[1:])
    flicker = np.fft.irfft(np.fft.rfft(rng.standard_normal((members, length)) * math.sqrt(h0 / (2 * tau)), axis=1)
                           * shaping, n=length, axis=1)
    return (white + flicker)[:, :count] * tau


def reference_sigma(floor_dbc=REFERENCE_FLOOR_DBC):
    """rms time error of white reference phase noise at the floor, over 0 to f_ref / 2."""
    return math.sqrt(10 ** (floor_dbc / 10) / T_REF) * T_REF / (2 * math.pi)


def sequences(params, n_div, cycles, members, seed, dco_scale_db=None, detector=True, reference=True, dco=True):
    """Noise for an ensemble; dco_scale_db shifts the DCO's noise per member (dB, array or scalar)."""
    rng = np.random.default_rng(seed)
    f0 = n_div / T_REF
    count = (cycles * n_div) // SD_DIVIDE + 1
    # the DCO's noise at a fixed offset scales as f0 squared from its 800 MHz level
    level, corner = params.dco_noise()
    dco_part = dco_increments(level + 20 * math.log10(f0 / 800e6), corner, f0, count, members, rng)
    if dco_scale_db is not None:
        dco_part = dco_part * (10 ** (np.broadcast_to(np.asarray(dco_scale_db, dtype=float), (members,)) / 20))[:, None]
    detector_part = rng.standard_normal((members, cycles)) * params.detector_noise_s
    reference_part = rng.standard_normal((members, cycles)) * reference_sigma()
    return Noise(dco=dco_part if dco else np.zeros_like(dco_part),
                 detector=detector_part if detector else np.zeros_like(detector_part),
                 reference=reference_part if reference else np.zeros_like(reference_part))
