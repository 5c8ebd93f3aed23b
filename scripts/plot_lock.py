"""Plots of the loop bench's run folder: the lock transient and the ring's tuning curve."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path, columns):
    if not os.path.exists(path):
        raise SystemExit(f"plot: {path} is missing; run the loop bench first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    for name in columns:
        if name not in data.dtype.names:
            raise SystemExit(f"plot: {path} has no column {name}")
    return data


def lock_plot(run, out):
    trace = load(os.path.join(run, "lock_trace.csv"), ["t_ref_s", "skew_ps", "vring_v"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(trace["t_ref_s"] * 1e6, trace["skew_ps"], ".-", ms=3, lw=0.8)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Loop bench settling run at tt: skew and vring at each reference edge", fontsize=9)
    bottom.plot(trace["t_ref_s"] * 1e6, trace["vring_v"] * 1e3, lw=0.8)
    bottom.set_ylabel("vring (mV)")
    bottom.ticklabel_format(axis="y", useOffset=False)
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def tuning_plot(run, out):
    fit = load(os.path.join(run, "ring_fit.csv"), ["i_ring_a", "vring_v", "f_hz"])
    fig, left = plt.subplots(figsize=(6.4, 3.6))
    left.plot(fit["i_ring_a"] * 1e6, fit["f_hz"] / 1e6, "o-", ms=4)
    left.set_xlabel("ring current (uA)")
    left.set_ylabel("frequency (MHz)")
    right = left.twinx()
    right.plot(fit["i_ring_a"] * 1e6, fit["vring_v"], "s--", ms=3, color="tab:orange")
    right.set_ylabel("vring (V)", color="tab:orange")
    left.set_title("dco_core schematic at tt, fed by a current into vring", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT_FOLDER")
    run, folder = sys.argv[1], sys.argv[2]
    lock_plot(run, os.path.join(folder, "lock_transient.png"))
    tuning_plot(run, os.path.join(folder, "tuning_curve.png"))
