"""Tuning curve of the DCO from the dco_range bench's run folders: each band's span at every corner."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss_105C_1v71", "tt_027C_1v80", "ff_n40C_1v89")
COLOURS = {"ss_105C_1v71": "tab:blue", "tt_027C_1v80": "tab:green", "ff_n40C_1v89": "tab:red"}


def read(path, columns):
    if not os.path.exists(path):
        raise SystemExit(f"plot_tuning: {path} is missing; run the dco_range bench at that corner first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in columns):
        raise SystemExit(f"plot_tuning: {path} lacks columns {columns}")
    return [{name: float(row[name]) for name in columns} for row in rows]


def main(runs, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        folder = os.path.join(runs, corner)
        bands = read(os.path.join(folder, "bands.csv"), ["band", "f_int0_hz", "f_full_hz"])
        spots = read(os.path.join(folder, "spots.csv"), ["band", "units", "f_hz"])
        x = [row["band"] for row in bands]
        low = [row["f_int0_hz"] / 1e6 for row in bands]
        high = [row["f_full_hz"] / 1e6 for row in bands]
        colour = COLOURS[corner]
        axis.fill_between(x, low, high, step=None, alpha=0.3, color=colour, lw=0)
        axis.plot(x, low, color=colour, lw=0.8, label=f"{corner}: integral 0 to full")
        axis.plot(x, high, color=colour, lw=0.8)
        axis.plot([row["band"] for row in spots], [row["f_hz"] / 1e6 for row in spots], "o", ms=3,
                  mfc="none", color=colour)
    for limit in (400, 800):
        axis.axhline(limit, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_xlim(0, 63)
    axis.set_title("dco_core extracted, dac_band and dac_int schematics: composed bands, transient spot checks (o)",
                   fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER OUT_PNG (RUN_FOLDER holds a folder for each corner)")
    main(sys.argv[1], sys.argv[2])
