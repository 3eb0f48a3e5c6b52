#!/usr/bin/env python3
"""Plots for the datasheet, from the run folders that signoff leaves in build/."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.lock import phase_errors  # noqa: E402
from measure.ring import read_table  # noqa: E402
from measure.wave import crossings, read_wrdata  # noqa: E402

RUNS = ROOT / "build" / "signoff"


def run_folder(bench, corner):
    # the newest run of the bench that signoff run or signoff sim left
    folders = [f for f in RUNS.glob(f"*/spec/{bench}/{corner}") if f.is_dir()]
    if not folders:
        raise SystemExit(f"make_plots: no {bench} run at {corner}; run 'make {bench} CORNER={corner}' first")
    return max(folders, key=lambda folder: folder.stat().st_mtime)


def tuning_curves(out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, ["ss", "tt", "ff"]):
        rows = read_table(run_folder("ring", corner) / "ring_table.txt")
        for band in range(8):
            points = [rows[(band, point)] for point in range(3)]
            axis.plot([p["vctrl_v"] for p in points], [p["freq_mhz"] for p in points],
                      marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(600, 950, color="0.9", zorder=0)
        axis.set_title(f"{corner}, schematic")
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.suptitle("Ring tuning, ring bench at the window's bottom, middle and top", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def lock_transient(out):
    folder = run_folder("loop", "tt")
    wave = read_wrdata(folder / "loop.txt", ["v(ref)", "v(hold)", "v(xpll.fb)", "v(xpll.vctrl)"])
    time = wave["time"]
    half = 0.5 * (wave["v(ref)"].max() + wave["v(ref)"].min())
    release = crossings(time, wave["v(hold)"], half, "fall")[0]
    ref = crossings(time, wave["v(ref)"], half, "rise")
    ref = ref[ref > release]
    fb = crossings(time, wave["v(xpll.fb)"], half, "rise")
    errors = phase_errors(ref, fb)
    start = ref[0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    keep = time >= start - 20e-9
    top.plot((time[keep] - start) * 1e6, wave["v(xpll.vctrl)"][keep], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot((ref - start) * 1e6, errors * 1e12, marker=".", markersize=3, linewidth=0.6)
    bottom.axhspan(-50, 50, color="0.9", zorder=0)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time after the 0.5 ns step (us)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Lock transient, transistor loop at tt, N = 19, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    out = Path(args.out)
    tuning_curves(out / "ring_tuning.png")
    lock_transient(out / "lock_transient.png")


if __name__ == "__main__":
    main()
