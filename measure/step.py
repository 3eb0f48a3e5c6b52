"""Agreement of the model's phase-step response with a transistor run's, cycle by cycle."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.lock import phase_errors
from measure.wave import WaveformError, crossings, read_wrdata

MODEL_COLUMNS = ("time_s", "phase_error_s", "vctrl_v", "ring_hz", "band", "state", "locked", "hold")


def read_model_record(path):
    """Columns of the model testbench's record, one row per reference edge."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such model record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != MODEL_COLUMNS:
        raise WaveformError(f"{path}: first line is not the header '{' '.join(MODEL_COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(MODEL_COLUMNS):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(MODEL_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two reference edges")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: reference edges out of order")
    return {name: data[:, index] for index, name in enumerate(MODEL_COLUMNS)}


def step_error(reference, model, cycles):
    """Largest difference of the model's error from the reference run's, as a share of the reference's peak.

    Both sequences start at the reference edge of the step. Returns the share in
    percent, the cycle where it is largest, and the reference's peak.
    """
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(reference) < cycles or len(model) < cycles:
        raise WaveformError(f"{len(reference)} transistor and {len(model)} model cycles, {cycles} compared")
    reference, model = reference[:cycles], model[:cycles]
    peak = float(np.max(np.abs(reference)))
    if peak == 0:
        raise WaveformError("the transistor run shows no phase error to compare with")
    difference = np.abs(model - reference)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / peak), worst, peak


def whole_step_error(reference, model, cycles):
    """Largest difference of the model's error from the reference run's, as a share of the step.

    The step is the reference run's error at its first cycle, as the phase
    detector saw it. Returns the share in percent, the cycle where it is
    largest, and the step.
    """
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(reference) < cycles or len(model) < cycles:
        raise WaveformError(f"{len(reference)} transistor and {len(model)} model cycles, {cycles} compared")
    reference, model = reference[:cycles], model[:cycles]
    step = float(reference[0])
    if step == 0:
        raise WaveformError("the transistor run shows no step at its first cycle")
    difference = np.abs(model - reference)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / abs(step)), worst, step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.step")
    parser.add_argument("wavefile", help="wrdata record of the transistor run")
    parser.add_argument("model", help="record of the model's run of the same step")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--fb", default="v(fb)")
    parser.add_argument("--after", type=float, required=True, help="time just before the step's reference edge (s)")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles compared")
    parser.add_argument("--whole", action="store_true",
                        help="share of the step rather than of the peak, printed as whole_step_*")
    args = parser.parse_args(argv)

    try:
        wave = read_wrdata(args.wavefile, [args.ref, args.fb])
        time = wave["time"]
        ref = crossings(time, wave[args.ref], args.vdd / 2, "rise")
        fb = crossings(time, wave[args.fb], args.vdd / 2, "rise")
        ref = ref[ref >= args.after]
        if len(ref) < 2:
            raise WaveformError(f"fewer than two reference edges after {args.after:g} s")
        record = read_model_record(args.model)
        if args.whole:
            share, worst, step = whole_step_error(phase_errors(ref, fb), record["phase_error_s"], args.cycles)
            print(f"whole_step_error_pct = {share:.2f}")
            print(f"whole_step_error_cycle = {worst}")
            print(f"whole_step_ps = {step * 1e12:.2f}")
        else:
            share, worst, peak = step_error(phase_errors(ref, fb), record["phase_error_s"], args.cycles)
            print(f"step_error_pct = {share:.2f}")
            print(f"step_error_cycle = {worst}")
            print(f"step_peak_ps = {peak * 1e12:.2f}")
    except WaveformError as error:
        print(f"measure.step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
