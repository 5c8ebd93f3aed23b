"""The loop bench's lock transient, from its run folder; the tuning curves come from dco_range."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path, columns):
    if not os.path.exists(path):
        raise SystemExit(f"plot: {path} is missing; run the loop bench first")
    data = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    for name in columns:
        if name not in data.dtype.names:
            raise SystemExit(f"plot: {path} has no column {name}")
    return data


def lock_plot(run, out):
    trace = load(os.path.join(run, "lock_trace.csv"), ["t_ref_s", "skew_ps", "vring_v"])
    logic = load(os.path.join(run, "settling_logic.csv"), ["t_s", "integral_units", "word_units"])
    events = load(os.path.join(run, "settling_events.csv"), ["event", "t_s"])
    step = load(os.path.join(run, "transistor_trace.csv"), ["t_ref_s", "skew_ps", "model_skew_ps"])
    marks = {str(name): float(t) for name, t in zip(events["event"], events["t_s"])}
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.6))
    for axis in (top, middle):
        for name, t in marks.items():
            if name.startswith("gear") or name == "tracking":
                axis.axvline(t * 1e6, color="grey", lw=0.4, ls=":")
        if "hold start" in marks:
            axis.axvspan(marks["hold start"] * 1e6, marks["hold end"] * 1e6, color="tab:green", alpha=0.15)
    top.plot(trace["t_ref_s"] * 1e6, trace["skew_ps"], ".-", ms=2, lw=0.6)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Settling run at tt: gears 0 to 5 (dotted), tracking, hold window (green)", fontsize=9)
    middle.plot(logic["t_s"] * 1e6, logic["word_units"], lw=0.5, color="tab:orange", label="word sent on")
    middle.plot(logic["t_s"] * 1e6, logic["integral_units"], lw=0.9, color="tab:blue", label="integral")
    middle.set_ylabel("integral units")
    middle.set_xlabel("time (us)")
    middle.legend(fontsize=7, loc="upper right")
    cycles = np.arange(step["skew_ps"].size)
    bottom.plot(cycles, step["skew_ps"], "o-", ms=4, lw=0.8, label="transistors")
    bottom.plot(cycles, step["model_skew_ps"], "s--", ms=3, lw=0.8, label="model")
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_title("Ten-cycle transistor run from a phase step, and the model", fontsize=9)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT_FOLDER")
    run, folder = sys.argv[1], sys.argv[2]
    lock_plot(run, os.path.join(folder, "lock_transient.png"))
