"""Output phase noise of the model in lock at 800 MHz, by source, from a parameter set.

Each source runs alone in its own member of one ensemble (the modulator and the
bang-bang dither are always there); "all" has every source at once. Every member
runs on each of the model's seeds: the curves are the densities averaged over the
seeds, and the legend gives each source's jitter as the mean over the seeds with
half their spread.
Usage: python3 model/plot_noise.py PARAMS.toml OUT.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import params, spectrum  # noqa: E402
from model.analysis import JITTER_BAND, N_DIV, RECORD_CYCLES, SEEDS, SEGMENT_CYCLES, SETTLE_CYCLES, seed_streams  # noqa: E402
from model.loop import KI_TRACK, KP_DEFAULT, SD_DIVIDE, T_REF, lock_codes, period_table, run  # noqa: E402
from model.noise import Noise  # noqa: E402

SOURCES = ("all", "ring", "feed (dacs and bias)", "detector", "reference", "modulator and dither")


def log_bins(freqs, density, per_decade=24):
    """Density averaged over log-spaced bins, for a readable plot."""
    edges = np.geomspace(freqs[1], freqs[-1], int(per_decade * np.log10(freqs[-1] / freqs[1])) + 1)
    which = np.digitize(freqs, edges)
    centres, means = [], []
    for k in range(1, edges.size):
        inside = which == k
        if np.any(inside):
            centres.append(float(np.mean(freqs[inside])))
            means.append(float(np.mean(density[inside])))
    return np.array(centres), np.array(means)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py PARAMS.toml OUT.png")
    loaded = params.load(sys.argv[1])
    band, word = lock_codes(loaded, N_DIV)
    table = period_table(loaded, band)
    cycles = SETTLE_CYCLES + RECORD_CYCLES
    use = {"all": (1, 1, 1, 1), "ring": (1, 0, 0, 0), "feed (dacs and bias)": (0, 1, 0, 0),
           "detector": (0, 0, 1, 0), "reference": (0, 0, 0, 1), "modulator and dither": (0, 0, 0, 0)}
    # each source alone in a member of its own, on each of the seeds; the densities are averaged over the seeds
    dco, detector, reference = [], [], []
    for seed in SEEDS:
        ring, feed, det, ref = seed_streams(loaded, seed, cycles)
        for source in SOURCES:
            mask = use[source]
            dco.append(ring * mask[0] + feed * mask[1])
            detector.append(det * mask[2])
            reference.append(ref * mask[3])
    noise = Noise(dco=np.array(dco), detector=np.array(detector), reference=np.array(reference))
    count = len(dco)
    result = run(np.repeat(table[None, :], count, axis=0), N_DIV, loaded.dtp(KP_DEFAULT, True),
                 loaded.dtp(KP_DEFAULT, False), loaded.offset_s, KI_TRACK, word, cycles, noise=noise)

    f0 = N_DIV / T_REF
    per_cycle = N_DIV // SD_DIVIDE
    start = SETTLE_CYCLES * per_cycle
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for m, source in enumerate(SOURCES):
        densities, jitters = [], []
        for s in range(len(SEEDS)):
            freqs, density = spectrum.time_psd(result.x_sd[s * len(SOURCES) + m, start:], f0 / SD_DIVIDE,
                                               SEGMENT_CYCLES * per_cycle)
            densities.append(density)
            jitters.append(spectrum.integrated_jitter(freqs, density, *JITTER_BAND))
        centres, smooth = log_bins(freqs, np.mean(densities, axis=0))
        level = spectrum.phase_noise_dbc(centres, smooth, f0)
        axes.semilogx(centres, level, lw=1.6 if source == "all" else 0.9,
                      label=f"{source}: {np.mean(jitters) * 1e12:.3g} ps rms (+-{np.ptp(jitters) * 0.5e12:.2g})")
    offsets = np.geomspace(1e4, 1e8, 50)
    level, corner = loaded.dco_noise()
    free = level + 20 * np.log10(1e6 / offsets) + 10 * np.log10(1 + corner / offsets)
    axes.semilogx(offsets, free, "k:", lw=0.9, label="ring and feed, open loop")
    axes.axvspan(*JITTER_BAND, color="0.93", zorder=0)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-160, -20)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Model phase noise by source, {loaded.corner}, kp {KP_DEFAULT}, ki {KI_TRACK},"
                   f" {len(SEEDS)} seeds", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)
    print(f"wrote {sys.argv[2]}; jitter band {JITTER_BAND[0]:.0e} to {JITTER_BAND[1]:.0e} Hz,"
          f" carrier {f0 / 1e6:.0f} MHz, ring L(1 MHz) {loaded.l_1mhz_dbc:.1f} dBc/Hz")


if __name__ == "__main__":
    main()
