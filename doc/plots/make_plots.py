#!/usr/bin/env python3
"""Plots for the datasheet, from the run folders that signoff leaves in build/."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.lock import phase_errors  # noqa: E402
from measure.step import read_model_record  # noqa: E402
from measure.ring import read_table  # noqa: E402
from measure.wave import crossings, read_wrdata  # noqa: E402

RUNS = ROOT / "build" / "signoff"


def run_folder(bench, corner, holding, lacking=None):
    # the newest run of the bench that signoff run or signoff sim left with that file
    folders = [f for f in RUNS.glob(f"*/spec/{bench}/{corner}")
               if (f / holding).is_file() and not (lacking and (f / lacking).exists())]
    if not folders:
        raise SystemExit(f"make_plots: no {bench} run at {corner} left {holding}"
                         + (f" without {lacking}" if lacking else "") + "; run that bench first")
    return max(folders, key=lambda folder: (folder / holding).stat().st_mtime)


def tuning_curves(out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, ["ss", "tt", "ff"]):
        rows = read_table(run_folder("ring", corner, "ring_table.txt") / "ring_table.txt")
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
    # the whole transistor run of make loop-full, which has no settling run
    folder = run_folder("loop", "tt", "loop.txt", lacking="settle.txt")
    wave = read_wrdata(folder / "loop.txt", ["v(ref)", "v(select)", "v(xpll.fb)", "v(xpll.vctrl)"])
    time = wave["time"]
    half = 0.5 * (wave["v(ref)"].max() + wave["v(ref)"].min())
    # the mux hands the PFD's reference from fb to the source
    release = crossings(time, wave["v(select)"], half, "rise")[0]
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
    figure.suptitle("Lock transient at tt, N = 19: whole loop on transistors, drawn blocks extracted (make loop-full)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def step_response(out):
    # the settling run against the model, both from the loop bench's split run at tt
    folder = run_folder("loop", "tt", "settle.txt")
    wave = read_wrdata(folder / "settle.txt", ["v(ref)", "v(fb)"])
    half = 0.5 * (wave["v(ref)"].max() + wave["v(ref)"].min())
    ref = crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb = crossings(wave["time"], wave["v(fb)"], half, "rise")
    errors = phase_errors(ref, fb)
    stepped = np.flatnonzero(np.abs(errors) > 0.4e-9)
    if len(stepped) == 0:
        raise SystemExit("make_plots: no 0.5 ns step in the settling run")
    transistor = errors[stepped[0]:]
    model = read_model_record(folder / "model_step.txt")["phase_error_s"]
    cycles = min(len(transistor), len(model), 120)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(np.arange(cycles) / 50, transistor[:cycles] * 1e12, marker=".", markersize=3, linewidth=0.6,
              label="settling run: PFD, pump, filter on transistors")
    axis.plot(np.arange(cycles) / 50, model[:cycles] * 1e12, linewidth=0.8, label="real-number model")
    axis.set_xlabel("time after the 0.5 ns step (us)")
    axis.set_ylabel("fb - ref (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle("Phase step at tt, N = 19, schematic: loop bench's settling run and the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def read_noise_table(path):
    # the noise budget's small tables: comment lines, a header, then numbers
    if not path.is_file():
        raise SystemExit(f"make_plots: no {path}; run the model bench or the noise replay first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    comments = [line for line in lines if line.startswith("#")]
    rows = [line.split() for line in lines if not line.startswith("#")]
    header, data = rows[0], np.array([[float(field) for field in row] for row in rows[1:]])
    return comments, {name: data[:, index] for index, name in enumerate(header)}


def netlist_of(comments):
    found = [line.split(":", 1)[1].strip() for line in comments if line.startswith("# netlist:")]
    return found[0] if found else "schematic"


def free_ring(folder, out, corner, made_by):
    comments, ring = read_noise_table(folder / "noise_ring.txt")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    frequency = ring.pop("frequency_hz")
    for name, level in ring.items():
        style = {"linewidth": 1.2, "color": "black", "linestyle": "--"} if name == "total" else {"linewidth": 0.9}
        axis.semilogx(frequency, level, label=name, **style)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-160, -20)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) = S_phi / 2 (dBc/Hz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6)
    where = re.search(r"at (N = .*?), carrier (\S+) MHz", comments[0])
    figure.suptitle(f"Free ring by source at {where.group(1)}, {where.group(2)} MHz, {corner}; {made_by}\n"
                    f"{netlist_of(comments)}; estimate from .noise and the ISF", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def noise_budget(ring_out, output_out, folder=None, corner="tt"):
    folder = folder or run_folder("model", corner, "noise_output.txt")
    free_ring(folder, ring_out, corner, "model bench")

    comments, output = read_noise_table(folder / "noise_output.txt")
    where = re.search(r"at (N = .*?), output (\S+) MHz", comments[0])
    carrier = float(where.group(2)) * 1e6
    frequency = output.pop("frequency_hz")
    total = sum(output.values())
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for name, density in list(output.items()) + [("total", total)]:
        level = 10 * np.log10(np.maximum((2 * np.pi * carrier) ** 2 * density / 2, 1e-30))
        style = {"linewidth": 1.2, "color": "black", "linestyle": "--"} if name == "total" else {"linewidth": 0.9}
        left.semilogx(frequency, level, label=name, **style)
    left.set_ylim(-170, -60)
    left.set_xlabel("offset (Hz)")
    left.set_ylabel(f"L(f) at {carrier / 1e6:.0f} MHz (dBc/Hz)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=6)
    steps = 0.5 * (total[1:] + total[:-1]) * np.diff(frequency)
    right.semilogx(frequency, np.sqrt(np.concatenate([[0.0], np.cumsum(steps)])) * 1e12, color="black")
    right.set_xlabel("upper end of the integration (Hz), from 10 kHz")
    right.set_ylabel("rms jitter (ps)")
    right.grid(True, linewidth=0.3)
    figure.suptitle(f"Output by source with the loop at {where.group(1)}, and its jitter from 10 kHz; estimate from "
                    f".noise and the ISF, {corner}, model bench, {netlist_of(comments)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output_out, dpi=90)
    plt.close(figure)


def noise_before(out, folder=ROOT / "build" / "noise_before"):
    # The ring before its band filter: ring_vco of 543bb5c, by make noise-before
    # (python3 -m noise.replay --before), at tt with that ring's committed model/params/tt.txt.
    free_ring(folder, out, "tt", "make noise-before")


def main():
    plots = {
        "tuning": lambda out: tuning_curves(out / "ring_tuning.png"),
        "step": lambda out: step_response(out / "step_response.png"),
        "lock": lambda out: lock_transient(out / "lock_transient.png"),
        "noise": lambda out: noise_budget(out / "noise_ring.png", out / "noise_output.png", args.model_run),
        "noise_before": lambda out: noise_before(out / "noise_ring_before.png"),
    }
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--model-run", type=Path, help="the model bench's run folder at tt for the noise plots "
                                                       "(default: the newest in build/signoff)")
    parser.add_argument("--only", nargs="+", choices=sorted(plots), help="draw these plots alone")
    args = parser.parse_args()
    # the before plot needs make noise-before's own run
    for name in args.only or [name for name in plots if name != "noise_before"]:
        plots[name](Path(args.out))


if __name__ == "__main__":
    main()
