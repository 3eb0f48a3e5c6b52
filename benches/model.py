#!/usr/bin/env python3
"""Loop model at this corner: blocks fitted on transistors, loop equations, noise budget, cold starts in the model."""

import math
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.wave import WaveformError  # noqa: E402
from model import fit, loop  # noqa: E402
from noise import NoiseError, budget, report  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_BINARY = ROOT / "build" / "model" / "tb_loop"
MODULI = tuple(range(12, 20))
COLD_STOP_US = 12.0
LOCK_TOLERANCE = 50e-12
# the loop must stay inside the tolerance for this long after it settles
LOCK_HOLD = 1e-6


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model bench: {text}", flush=True)


def run_cold(params_file, modulus, folder):
    """One cold start of the model around the logic; returns the record's path."""
    if not MODEL_BINARY.is_file():
        raise BenchError(f"no model binary {MODEL_BINARY}; build it with 'make model'")
    record = folder / f"cold_n{modulus}.txt"
    record.unlink(missing_ok=True)
    command = [str(MODEL_BINARY), f"+params={params_file}", "+mode=cold", f"+n={modulus}",
               f"+out={record}", f"+stop_us={COLD_STOP_US:g}"]
    log = folder / f"cold_n{modulus}.log"
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model's cold start at N = {modulus} exited with {result.returncode}; see {log}")
    return record


def cold_start(record_path, fref):
    """Lock time and highest ring frequency of one cold start.

    The testbench counts the record's time from t0, the write that enables the
    loop, and runs stop_us beyond it; its first row is the first reference edge
    after t0.
    """
    record = loop.read_record(record_path)
    times = record["time_s"]
    if not 0 < times[0] <= 1.001 / fref:
        raise BenchError(f"{record_path}: the first row, at {times[0] * 1e9:.1f} ns, is not the first "
                         "reference edge after t0")
    lock = loop.lock_time(times, record["phase_error_s"], 0.0, COLD_STOP_US * 1e-6,
                          tolerance=LOCK_TOLERANCE, hold=LOCK_HOLD, fref=fref)
    ring = record["ring_hz"]
    if not (ring.max() > 0 and math.isfinite(ring.max())):
        raise BenchError(f"{record_path}: the ring never ran")
    return {"lock_s": lock, "ring_max_hz": float(ring.max()), "band": int(record["band"][-1]),
            "vctrl_v": float(record["vctrl_v"][-1])}


def print_figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def main():
    env = fit.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    failures = []

    # blocks on transistors at this corner
    start = fit.cpu_seconds()
    params = fit.parameters(env, folder / "fit", log=say)
    params_file = folder / "params.txt"
    fit.write_params(params_file, params, [f"fitted at corner {corner} by the model bench, schematic"])
    fit_cpu = fit.cpu_seconds() - start
    say(f"fit at {corner} (schematic) took {fit_cpu / 60:.2f} CPU minutes; parameters in {params_file}")

    print_figure("pfd_reset_ps", params["pfd_reset_s"] * 1e12, 1)
    middle = (params["window_bottom_v"] + params["window_top_v"]) / 2
    print_figure("icp_mid_ua", loop.pump_current(params, middle) * 1e6)
    for name, level in zip(("bottom", "middle", "top"), params["hold_levels_v"]):
        print_figure(f"hold_{name}_v", level, 4)
    print_figure("hold_tau_ns", params["hold_tau_s"] * 1e9, 1)
    print_figure("filter_r_kohm", params["filter_r_ohm"] / 1e3)
    print_figure("filter_c1_pf", params["filter_c1_f"] * 1e12)
    print_figure("filter_c2_pf", params["filter_c2_f"] * 1e12)
    print_figure("ring_band0_low_mhz", params["ring_band_hz"][0][0] / 1e6, 1)
    print_figure("ring_band7_high_mhz", params["ring_band_hz"][7][-1] / 1e6, 1)
    print_figure("divider_fmax_mhz", params["divider_fmax_hz"] / 1e6, 1)
    print_figure("lock_window_delay_ps", params["lock_window_delay_s"] * 1e12, 1)
    print_figure("bias_settle_ns", params["bias_settle_s"] * 1e9, 1)

    # loop equations at every lock point
    picked, results = loop.loop_figures(params)
    for result in results:
        say(f"N = {result['n']}, band {result['band']}: vctrl {result['vctrl']:.3f} V, "
            f"Kvco {result['kvco'] / 1e6:.0f} MHz/V, Icp {result['icp'] * 1e6:.2f} uA, "
            f"crossover {result['crossover_hz'] / 1e6:.3f} MHz, margin {result['phase_margin_deg']:.1f} deg, "
            f"bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz")
    for key in ("margin", "widest", "narrowest"):
        where = picked[key]
        say(f"{key}: N = {where['n']}, band {where['band']}, vctrl {where['vctrl']:.3f} V")
    print_figure("phase_margin_deg", picked["margin"]["phase_margin_deg"], 2)
    print_figure("bandwidth_mhz", picked["widest"]["bandwidth_hz"] / 1e6)
    print_figure("bandwidth_min_mhz", picked["narrowest"]["bandwidth_hz"] / 1e6)
    print(f"lock_points = {len(results)}")

    # noise budget at every lock point
    noise_cpu = 0.0
    try:
        summary = budget.estimate(env, params, folder / "noise", log=say)
    except (NoiseError, fit.FitError, WaveformError) as error:
        failures.append(f"noise budget: {error}")
    else:
        noise_cpu = summary["cpu_s"]
        report.report_noise(summary, params, folder, say)

    # cold starts in the model, one N at a time
    start = fit.cpu_seconds()
    wall = time.time()
    starts = {}
    for modulus in MODULI:
        try:
            starts[modulus] = cold_start(run_cold(params_file, modulus, folder), params["fref_hz"])
        except (BenchError, loop.LoopError) as error:
            failures.append(f"N = {modulus}: {error}")
            continue
        print_figure(f"lock_us_n{modulus}", starts[modulus]["lock_s"] * 1e6)
        say(f"N = {modulus}: settled in band {starts[modulus]['band']} at {starts[modulus]['vctrl_v']:.3f} V")
    model_cpu = fit.cpu_seconds() - start
    if starts:
        say(f"cold starts took {model_cpu / 60:.2f} CPU minutes ({(time.time() - wall) / 60:.2f} min)")
    if len(starts) == len(MODULI):
        ring_max = max(result["ring_max_hz"] for result in starts.values())
        print_figure("lock_us", max(result["lock_s"] for result in starts.values()) * 1e6)
        print_figure("ring_max_mhz", ring_max / 1e6, 1)
        print_figure("prescaler_headroom_pct", (params["divider_fmax_hz"] / ring_max - 1) * 100, 2)

    print_figure("cpu_min", (fit_cpu + noise_cpu + model_cpu) / 60, 2)
    if failures:
        raise BenchError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, fit.ParamsError, loop.LoopError, WaveformError, NoiseError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
