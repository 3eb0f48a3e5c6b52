#!/usr/bin/env python3
"""Closed loop at N = 19: settling run, ten cycles on transistors, and the model's step response."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lock, step  # noqa: E402
from measure.wave import WaveformError, crossings, read_wrdata  # noqa: E402
from model import fit  # noqa: E402

FREF = 50e6
MODULUS = 19
P_BITS = (0, 0, 1)      # P = 4, p0 first
S_BITS = (1, 1)         # S = 3, s0 first
TARGET_HZ = MODULUS * FREF
ROOT = Path(__file__).resolve().parents[1]
MODEL_BINARY = ROOT / "build" / "model" / "tb_loop"

# settling run and the model: 0.5 ns step, run until the error stops moving
STEP = 0.5e-9
SETTLE = 3.0e-6
JUDGED_CYCLES = 8
COMPARED_CYCLES = 100
FB_FIRST = MODULUS

# transistor runs: the step comes after the ring's bias settles
HOLD = 60e-9
# Probes that choose the band and the band below's ends settle as the model
# bench's ring table does, since they only pick a band and a time step.
PROBE_SETTLE = 20e-9
SMALL_STEP = 0.3e-9
CHECK_CYCLES = 10
PRESET_TOLERANCE = 2e-3
# the pre-run's reference trails fb by the mux and buffer, a few fC a cycle
PRERUN_DRIFT = 10e-3
RING_ITERATIONS = 6

# the whole 1.6 us transistor run, outside CI (make loop-full)
FULL_SETTLE = 1.6e-6


class BenchError(RuntimeError):
    pass


def logic_sources(prefix, bits, vdd):
    # static control inputs through 1 kOhm, as the logic's output stage
    lines = []
    for index, bit in enumerate(bits):
        lines.append(f"V{prefix}{index} {prefix}{index}_src 0 {vdd if bit else 0}")
        lines.append(f"R{prefix}{index} {prefix}{index}_src {prefix}{index} 1k")
    return lines


def deck_head(env, title, klu=True):
    lines = [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
    ]
    if klu:
        lines.append("* KLU runs the whole loop about 20% faster than the default solver")
        lines.append(".options method=trap klu")
    else:
        lines.append(".options method=trap")
    lines.append("Vdd vdd 0 {vdd}")
    return lines


# the fit's runner, which also reads the log for errors that leave exit code 0
run_ngspice = fit.run_ngspice


def reference_source(timing, running=True):
    """The source's edge crosses vdd/2 at timing["ref"], and whole periods before it when running."""
    period = 1 / FREF
    delay = timing["ref"] % period if running else timing["ref"]
    if delay < 0.1e-9:
        delay += period
    return (f"Vref ref_src 0 pulse(0 {{vdd}} {delay - 25e-12:.6e} 50p 50p "
            f"{period / 2 - 50e-12:.6e} {period:.6e})")


# ---------------------------------------------------------------- model parameters

UNMEASURED = (
    "Fitted by the loop bench for the model's step run at N = 19. That run stays near 950 MHz",
    "in one band, with the bias up from the start and no logic, so the hold levels, the divider's",
    "speed, the lock window, the bias's start, the band filters and the other bands play no part",
    "in it and are not measured: hold_levels_v, hold_tau_s, divider_fmax_hz, lock_window_delay_s,",
    "bias_settle_s and the band filter keys below are placeholders (no filtered share, so a band",
    "change would move the ring at once), the other bands' rows of ring_band_hz are zero, and the",
    "model bench measures them all.",
)

# band walk: starts where the target lay at tt
FIRST_BAND = 3


def choose_band(probe, first=FIRST_BAND):
    """Band whose frequency at mid-window lies nearest the target, walking from `first`.

    probe(band) runs the transistor ring at mid-window. A band's frequency rises
    with its code, so the walk stops at the first band that lies farther from the
    target than the one before. Returns the band and every probe's frequency.
    """
    probes = {}

    def distance(band):
        if band not in probes:
            probes[band] = probe(band)
            if not probes[band] > 0:
                raise BenchError(f"band {band} reads {probes[band]:g} Hz at mid-window")
        return abs(np.log(probes[band] / TARGET_HZ))

    band = first
    while True:
        distance(band)
        neighbour = band + (1 if probes[band] < TARGET_HZ else -1)
        if neighbour not in fit.BANDS or distance(neighbour) >= distance(band):
            return band, probes
        band = neighbour


def band_below_ends(env, folder, band, low, high):
    """Bottom and top of the band below, by probes, for the chosen band's step and window."""
    if band == 0:
        return None
    return [ring_frequency(env, folder, band - 1, low, PROBE_SETTLE),
            ring_frequency(env, folder, band - 1, high, PROBE_SETTLE)]


def step_parameters(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    low, high = fit.window(vdd)
    pump = fit.measure_pump(env, folder)
    reset, _, _ = fit.measure_pfd_reset(env, folder)
    r, c1, c2, _ = fit.measure_filter(env, folder)

    # the chosen band alone, measured as the model bench's fit measures each band
    band, probes = choose_band(lambda b: ring_frequency(env, folder, b, (low + high) / 2, PROBE_SETTLE))
    print("loop bench: probes at mid-window, band " + ", ".join(
        f"{b} {f / 1e6:.1f} MHz" for b, f in sorted(probes.items())))
    below = band_below_ends(env, folder, band, low, high)
    points = np.linspace(low, high, fit.POINTS).tolist()
    freqs = fit.measure_ring_band(env, folder, band, points, *fit.ring_run_settings(below))
    table = {b: freqs if b == band else [0.0] * fit.POINTS for b in fit.BANDS}
    return {
        "corner": env["SIGNOFF_CORNER"], "vdd_v": vdd, "temp_c": float(env["SIGNOFF_TEMP"]),
        "fref_hz": FREF, "pfd_reset_s": reset,
        "cp_vctrl_v": pump["cp_vctrl_v"], "cp_up_a": pump["cp_up_a"], "cp_dn_a": pump["cp_dn_a"],
        "hold_levels_v": [low, vdd / 2, high], "hold_tau_s": 1e-9, "filter_r_ohm": r, "filter_c1_f": c1, "filter_c2_f": c2,
        "window_bottom_v": low, "window_top_v": high, "ring_vctrl_v": points, "ring_band_hz": table,
        "band_filtered_share": 0.0, "band_bypass_tau_s": 1e-9, "band_filter_tau_s": 1e-6,
        "divider_fmax_hz": 10 * TARGET_HZ, "lock_window_delay_s": 1 / FREF, "bias_settle_s": 1e-9,
    }


# ---------------------------------------------------------------- preset

def ring_deck(env, band, vctrl, settle):
    # ring as in the loop: bias_gen, and the prescaler and divide2 as its load
    vdd = float(env["SIGNOFF_VDD"])
    band_bits = [(band >> index) & 1 for index in range(3)]
    lines = deck_head(env, f"Ring preset, band {band}, vctrl {vctrl:.4f} V")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        "Vctrl vctrl_src 0 {:.6f}".format(vctrl),
        "Rctrl vctrl_src vctrl 1k",
        *logic_sources("band", band_bits, vdd),
        "Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen",
        "Xcp_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xvco vctrl band0 band1 band2 ibias_ring pd 0 ring vdd 0 ring_vco",
        "Xcomp iref_comp vddp vdd 0 compensator",
        "Vmc mc_src 0 0",
        "Rmc mc_src mc 1k",
        "Xpre ring mc pout vddp vdd 0 prescaler45",
        "Xdiv2 ring 0 q vdd 0 divide2",
        "Xbuffer q out vdd 0 clock_buffer",
        "Cout out 0 300f",
        "* kicks the ring off its metastable point",
        ".ic v(xvco.x1)=0",
        ".control",
        f"tran 20p {settle + 40e-9:.6e} 0 20p",
        f"meas tran tstart when v(ring)={vdd / 2} rise=1 td={settle:.6e}",
        f"meas tran tstop when v(ring)={vdd / 2} rise=11 td={settle:.6e}",
        "let ring_hz = 10/(tstop - tstart)",
        "echo \"ring_hz $&ring_hz\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequency(env, folder, band, vctrl, settle=HOLD):
    text = run_ngspice(ring_deck(env, band, vctrl, settle), f"ring_b{band}_{vctrl:.4f}", folder)
    found = re.findall(r"^ring_hz\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"no ring frequency at band {band}, vctrl {vctrl:.4f} V")
    return float(found[0])


def table_crossing(points, freqs, target):
    """vctrl and local gain where a band's table reaches the target, by linear interpolation."""
    for (v0, f0), (v1, f1) in zip(zip(points, freqs), zip(points[1:], freqs[1:])):
        if f0 <= target <= f1:
            gain = (f1 - f0) / (v1 - v0)
            return v0 + (target - f0) / gain, gain
    return None


def preset(env, folder, table):
    """Band and vctrl that give the target on the ring alone, starting from the fitted table.

    The band is the one whose crossing lies nearest mid-window; vctrl is then
    found on the settled transistor ring by the secant method.
    """
    points = table["vctrl_v"]
    middle = (points[0] + points[-1]) / 2
    choices = {}
    for band, freqs in table["bands"].items():
        crossing = table_crossing(points, freqs, TARGET_HZ)
        if crossing:
            choices[band] = crossing
    if not choices:
        raise BenchError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz inside the window")
    band = min(choices, key=lambda b: abs(choices[b][0] - middle))
    vctrl, gain = choices[band]

    trials = []
    for _ in range(RING_ITERATIONS):
        frequency = ring_frequency(env, folder, band, vctrl)
        trials.append((vctrl, frequency))
        if len(trials) >= 2:
            (va, fa), (vb, fb) = trials[-2], trials[-1]
            if fb != fa and vb != va:
                gain = (fb - fa) / (vb - va)
        error = (TARGET_HZ - frequency) / gain
        if abs(error) < PRESET_TOLERANCE:
            return band, vctrl, frequency, gain
        vctrl += error
    raise BenchError(f"vctrl preset {vctrl:.4f} V is still {error * 1e3:.1f} mV from "
                     f"{TARGET_HZ / 1e6:.0f} MHz after {RING_ITERATIONS} runs")


# ---------------------------------------------------------------- settling run

def settling_deck(env, band, vctrl, table, timing, stop, waves):
    """PFD, pump and filter on transistors; ring and dividers behavioural, from the fitted table.

    The divider's first feedback edge comes before any reference edge, and the
    PFD is idle until then, so vctrl stays at the preset.
    """
    vdd = float(env["SIGNOFF_VDD"])
    points = " ".join(f"{v:.6f}" for v in table["vctrl_v"])
    freqs = " ".join(f"{f:.6e}" for f in table["bands"][band])
    lines = deck_head(env, f"Settling run, N = {MODULUS}, band {band}", klu=False)
    lines += [
        reference_source(timing, running=False),
        "* reference and feedback through kit buffers, fed apart from the IP's supply",
        "Vdrive vdrive 0 {vdd}",
        "Xref_buffer ref_src 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2",
        "Xfb_buffer fb_a 0 0 vdrive vdrive fb sky130_fd_sc_hd__buf_2",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        "Vhold hold_src 0 0",
        "Rhold hold_src hold 1k",
        *logic_sources("hold_level", (1, 0), vdd),
        "Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen",
        "* ring's reference stack as the load of ibias_ring",
        "XMring1 ibias_ring ibias_ring ring_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "XMring2 ring_stack ring_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd 0 charge_pump",
        "Xfilter vctrl 0 loop_filter",
        "Xhold pd hold hold_level0 hold_level1 vctrl vhold vdd 0 vhold_gen",
        "Cw_vctrl vctrl 0 8f",
        "Cw_vhold vhold 0 4f",
        "* behavioural ring, this corner's table for the band, and divider",
        "avco vctrl ring_d ring_model",
        f".model ring_model d_osc(cntl_array=[{points}] freq_array=[{freqs}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "adivide ring_d fb_d divider_model",
        f".model divider_model d_fdiv(div_factor={MODULUS} high_cycles=4 i_count={MODULUS // 2}",
        "+ rise_delay=1e-12 fall_delay=1e-12)",
        "abridge [fb_d] [fb_a] to_analog",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f".ic v(vctrl)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 20p {stop:.6e} 0 50p",
        f"wrdata {waves} v(ref) v(fb) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_timing(env, folder, band, vctrl, table):
    """The first feedback edge and the reference buffer's delay, from a short run.

    The reference edge of this run comes after the first feedback edge, which it
    cannot move, so the real run can put its reference edge the step ahead.
    """
    vdd = float(env["SIGNOFF_VDD"])
    probe = {"ref": 25e-9}
    run_ngspice(settling_deck(env, band, vctrl, table, probe, 30e-9, "settle_probe.txt"), "settle_probe", folder)
    wave = read_wrdata(folder / "settle_probe.txt", ["v(ref)", "v(fb)"])
    fb = crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    ref = crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    if len(fb) < 1 or len(ref) != 1 or fb[0] > probe["ref"]:
        raise BenchError("the settling run's first feedback edge did not come before 25 ns")
    buffer_delay = ref[0] - probe["ref"]
    return {"ref": fb[0] - STEP - buffer_delay, "edge": fb[0] - STEP}


# ---------------------------------------------------------------- whole loop on transistors

def loop_deck(env, band, vctrl, timing, stop, waves, klu=True):
    """The whole PLL from vctrl at the preset, hold low throughout.

    A kit mux feeds the PFD's reference from fb itself until timing['release'],
    which leaves the pump nearly idle while the ring's bias settles, and from
    the reference source after it. The pre-run (timing None) never switches.
    Both runs share the netlist and the operating point, so the pre-run's
    feedback edges are the real run's up to the release: the divider's state at
    the operating point is one of several, and any change to the netlist can
    pick another.
    """
    vdd = float(env["SIGNOFF_VDD"])
    band_bits = [(band >> index) & 1 for index in range(3)]
    if timing is None:
        sources = ["Vref ref_src 0 0", "Vselect select 0 0"]
    else:
        release = timing["release"]
        sources = [reference_source(timing, running=False),
                   f"Vselect select 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})"]
    lines = deck_head(env, f"PLL loop, N = {MODULUS}, band {band}", klu)
    lines += [
        ".include {}".format(ROOT / "spice" / "pll.spice"),
        "Vdrive vdrive 0 {vdd}",
        *sources,
        "* reference through a kit mux and buffer, fed apart from the IP's supply",
        "Xref_select xpll.fb ref_src select 0 0 vdrive vdrive ref_in sky130_fd_sc_hd__mux2_1",
        "Xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        "Vhold hold_src 0 0",
        "Rhold hold_src hold 1k",
        *logic_sources("hold_level", (1, 0), vdd),
        *logic_sources("band", band_bits, vdd),
        *logic_sources("p", P_BITS, vdd),
        *logic_sources("s", S_BITS, vdd),
        "Xpll ref out pd hold hold_level0 hold_level1 band0 band1 band2 p0 p1 p2 s0 s1 late early vdd 0 pll",
        "Cout out 0 300f",
        "* The PFD starts reset: with hold low, a flip-flop left set at the operating",
        "* point pulls vctrl off the preset until the first edge. Its reset line is",
        "* held low for the operating point, since holding the outputs low alone left",
        "* a flip-flop set inside at one netlist.",
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xfilter.zero)={vctrl:.6f} v(xpll.xvco.x1)=0",
        ".ic v(xpll.xpfd.rst_b)=0",
        ".save v(ref_src) v(ref) v(select) v(xpll.fb) v(xpll.ring) v(xpll.vctrl) v(xpll.xfilter.zero) i(vdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "* ngspice's last resort for the operating point, a transient of 10 us at",
        "* this run's step, takes longer than the bench's time-out; cut to 1 ns, it",
        "* ends at once, and the bench refuses the run.",
        "optran 1 1 1 1n 1n 0",
        f"tran 20p {stop:.6e} 0 20p",
        "let idd = -i(vdd)",
        f"wrdata {waves} v(ref_src) v(ref) v(select) v(xpll.fb) v(xpll.ring) v(xpll.vctrl) v(xpll.xfilter.zero) idd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# solvers for the whole loop's operating point, in the order tried
SOLVERS = (("KLU", True), ("the default sparse solver", False))
TRANSIENT_OP = "Transient op started"


def loop_solver(env, folder, band, vctrl):
    """The first solver whose gmin or source stepping finds the whole loop's operating point.

    At ff both stepping methods failed with KLU on the drawn compensator's netlist,
    whose pass device is four devices, and passed with the default solver, or with
    KLU once the pass device was one instance of four fingers as in the schematic:
    the loop's operating point lies at the edge of what stepping finds. A run of
    40 ps shows the operating point; the pre-run and the real run then take the
    same solver, and so the same operating point.
    """
    for name, klu in SOLVERS:
        run = "operating_point_klu" if klu else "operating_point_sparse"
        text = run_ngspice(loop_deck(env, band, vctrl, None, 40e-12, f"{run}.txt", klu), run, folder)
        if TRANSIENT_OP not in text:
            print(f"loop bench: operating point found with {name}")
            return klu
    raise BenchError("gmin and source stepping find no operating point of the whole loop with any solver")


def checked_loop_run(env, folder, band, vctrl, timing, stop, waves, klu, run):
    text = run_ngspice(loop_deck(env, band, vctrl, timing, stop, waves, klu), run, folder)
    if TRANSIENT_OP in text:
        raise BenchError(f"the {run} found its operating point only by ngspice's transient fallback")


def loop_timing(env, folder, band, vctrl, lead, klu=True):
    """The switch to the reference source and its first edge, from the pre-run.

    The source's edge reaches the PFD exactly `lead` ahead of the second feedback
    edge after HOLD, and the mux switches after the first, so the PFD is idle then.
    The path from fb through the mux and buffer stands for the source's.
    """
    vdd = float(env["SIGNOFF_VDD"])
    stop = HOLD + 2.5 / FREF
    checked_loop_run(env, folder, band, vctrl, None, stop, "prerun.txt", klu, "prerun")
    wave = read_wrdata(folder / "prerun.txt", ["v(ref)", "v(xpll.fb)", "v(xpll.vctrl)"])
    time = wave["time"]
    fb = crossings(time, wave["v(xpll.fb)"], vdd / 2, "rise")
    buffered = crossings(time, wave["v(ref)"], vdd / 2, "rise")
    if len(fb) < 2 or len(buffered) != len(fb):
        raise BenchError("the pre-run's reference does not follow fb")
    buffer_delay = float((buffered - fb).mean())
    moved = float(np.max(np.abs(wave["v(xpll.vctrl)"] - vctrl)))
    if moved > PRERUN_DRIFT:
        raise BenchError(f"vctrl moved {moved * 1e3:.1f} mV from the preset during the pre-run")

    after = fb[fb > HOLD]
    if len(after) < 2:
        raise BenchError(f"fewer than two feedback edges between {HOLD * 1e9:.0f} and {stop * 1e9:.0f} ns")
    ref = after[1] - lead - buffer_delay
    release = max(after[0], ref + buffer_delay - 1 / FREF) + 3e-9
    if release > ref - 5e-9:
        raise BenchError("feedback edges too irregular to switch the reference between them")
    return {"ref": ref, "release": release, "buffer": buffer_delay}


# ---------------------------------------------------------------- model

def run_model(folder, params, band, vctrl, stop, step=STEP, name="model_step", fb_first=FB_FIRST, c1=None):
    if not MODEL_BINARY.is_file():
        raise BenchError(f"no model binary {MODEL_BINARY}; run 'make model' first")
    record = folder / f"{name}.txt"
    command = [str(MODEL_BINARY), f"+params={params}", "+mode=step", f"+n={MODULUS}", f"+band={band}",
               f"+vctrl0={vctrl:.6f}", f"+step_s={step:.6e}", f"+fb_first={fb_first}",
               f"+out={record}", f"+stop_us={stop * 1e6:.4f}"]
    if c1 is not None:
        command.append(f"+c1_v0={c1:.6f}")
    with (folder / f"{name}.log").open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model's step run failed; see {folder / (name + '.log')}")
    return record


# the model's first fb edge of the whole comparison, in ring edges from its start
FB_WHOLE = 2


def mean_between(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(t, time, values), t) / (stop - start))


def model_of_transistor_run(folder, params, table, band, wavefile, after, vdd, cycles):
    """The model's run of the step that the transistor run saw, from the same state.

    Before the step the PFD sees fb against itself through the mux and buffer,
    so dn pulses leave C1 above vctrl and the ring ramping when the step comes;
    0.1% of ring frequency moves fb by 20 ps a cycle. The model therefore starts
    just before the step with both filter voltages of the transistor run, moved
    by the offset between the model's table and the transistor ring, which the
    last feedback period before the step gives, and with the step as it reached
    the PFD.
    """
    names = ["v(ref)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.xfilter.zero)"]
    wave = read_wrdata(wavefile, names)
    time = wave["time"]
    ref = crossings(time, wave["v(ref)"], vdd / 2, "rise")
    fb = crossings(time, wave["v(xpll.fb)"], vdd / 2, "rise")
    ref = ref[ref >= after]
    if len(ref) < 2:
        raise BenchError(f"fewer than two reference edges after {after:g} s in {wavefile}")
    first = float(lock.phase_errors(ref, fb)[0])
    until = ref[0] + first
    frequency = lock.feedback_frequency(fb, until, MODULUS)
    period_start = fb[fb <= until][-2]
    points, freqs = table["vctrl_v"], table["bands"][band]
    crossing = table_crossing(points, freqs, frequency)
    if crossing is None:
        raise BenchError(f"band {band}'s table does not reach the transistor run's {frequency / 1e6:.2f} MHz")
    offset = crossing[0] - mean_between(time, wave["v(xpll.vctrl)"], period_start, until)

    # the model's reference edge comes FB_WHOLE - 0.5 ring periods less the step after its start
    start = ref[0] - ((FB_WHOLE - 0.5) / frequency - first)
    vctrl = float(np.interp(start, time, wave["v(xpll.vctrl)"])) + offset
    c1 = float(np.interp(start, time, wave["v(xpll.xfilter.zero)"])) + offset
    print(f"transistor run before the step: ring {frequency / 1e6:.3f} MHz over the last feedback period, "
          f"table offset {offset * 1e3:+.2f} mV, C1 {(c1 - vctrl) * 1e3:+.2f} mV from vctrl; "
          f"step at the PFD {first * 1e12:.1f} ps")
    stop = (cycles + 1) / FREF
    return run_model(folder, params, band, vctrl, stop, first, "model_whole", FB_WHOLE, c1)


def minutes_of(function, *args):
    """Wall minutes of one call."""
    start = time.time()
    function(*args)
    return (time.time() - start) / 60


def measure(module, args, label):
    """Run a measure's main() and fail the bench if it fails."""
    print(f"{label}:")
    if module.main(args) != 0:
        raise BenchError(f"{label}: the measurement failed")


def main():
    env = fit.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    whole = os.environ.get("LOOP_RUN", "split")
    if whole not in ("split", "full"):
        raise BenchError(f"LOOP_RUN must be split or full, not {whole!r}")

    # blocks at this corner, for the behavioural ring and the model
    params = step_parameters(env, folder)
    params_file = folder / "params.txt"
    fit.write_params(params_file, params, UNMEASURED)
    table = {"vctrl_v": params["ring_vctrl_v"], "bands": params["ring_band_hz"]}

    band, vctrl, frequency, gain = preset(env, folder, table)
    print(f"loop bench: corner {corner}, schematic, band {band}, vctrl preset {vctrl:.4f} V "
          f"giving {frequency / 1e6:.2f} MHz on the transistor ring alone")
    print(f"band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")

    if whole == "split":
        record = run_model(folder, params_file, band, vctrl, SETTLE + 0.1e-6)
        settle_timing = settling_timing(env, folder, band, vctrl, table)
        settle_stop = settle_timing["edge"] + SETTLE

        # The settling run shares nothing with the ten cycles but the preset, so it
        # runs beside them on a second single-threaded ngspice, which takes its
        # minutes off the bench's wall time and adds no CPU time.
        with ThreadPoolExecutor(max_workers=1) as pool:
            settling = pool.submit(minutes_of, run_ngspice, settling_deck(
                env, band, vctrl, table, settle_timing, settle_stop, "settle.txt"), "settle", folder)
            klu = loop_solver(env, folder, band, vctrl)
            timing = loop_timing(env, folder, band, vctrl, SMALL_STEP, klu)
            stop = timing["ref"] + timing["buffer"] + (CHECK_CYCLES + 0.5) / FREF
            loop_minutes = minutes_of(checked_loop_run, env, folder, band, vctrl, timing, stop, "loop.txt",
                                      klu, "loop")
            settle_minutes = settling.result()

        print(f"settling run: PFD, pump and filter on transistors, ring and divider behavioural from "
              f"this corner's table; {STEP * 1e9:.2f} ns step, {SETTLE * 1e6:.2f} us in "
              f"{settle_minutes:.1f} min")
        after = f"{settle_timing['edge'] - 1e-9:.6e}"
        measure(lock, [str(folder / "settle.txt"), "--vdd", str(vdd), "--last", str(JUDGED_CYCLES),
                       "--after", after], "settling run")
        measure(step, [str(folder / "settle.txt"), str(record), "--vdd", str(vdd), "--after", after,
                       "--cycles", str(COMPARED_CYCLES)], "settling run against the model")

        print(f"transistor run: whole loop held at the preset to {timing['release'] * 1e9:.1f} ns, then "
              f"{CHECK_CYCLES} reference cycles after a {SMALL_STEP * 1e9:.2f} ns step, in "
              f"{loop_minutes:.1f} min")
        measure(lock, [str(folder / "loop.txt"), "--vdd", str(vdd), "--ref", "v(ref)", "--fb", "v(xpll.fb)",
                       "--ring", "v(xpll.ring)", "--modulus", str(MODULUS), "--supply", "idd",
                       "--correction", str(CHECK_CYCLES), "--after", f"{timing['release']:.6e}"],
                "transistor run")
        whole_record = model_of_transistor_run(folder, params_file, table, band, folder / "loop.txt",
                                               timing["release"], vdd, CHECK_CYCLES)
        measure(step, [str(folder / "loop.txt"), str(whole_record), "--vdd", str(vdd), "--ref", "v(ref)",
                       "--fb", "v(xpll.fb)", "--after", f"{timing['release']:.6e}",
                       "--cycles", str(CHECK_CYCLES), "--whole"], "transistor run against the model")
        return 0

    klu = loop_solver(env, folder, band, vctrl)
    timing = loop_timing(env, folder, band, vctrl, STEP, klu)
    stop = timing["ref"] + FULL_SETTLE
    wall = time.time()
    checked_loop_run(env, folder, band, vctrl, timing, stop, "loop.txt", klu, "loop")
    print(f"whole transistor run: held open to {timing['release'] * 1e9:.1f} ns, then the reference "
          f"leads the next feedback edge at the PFD by {STEP * 1e9:.2f} ns; {FULL_SETTLE * 1e6:.2f} us "
          f"in {(time.time() - wall) / 60:.1f} min")
    after = f"{timing['release']:.6e}"
    cycles = int(FULL_SETTLE * FREF) - 2
    # each is judged, so that a run that has not settled still shows its step error
    failed = []
    try:
        record = model_of_transistor_run(folder, params_file, table, band, folder / "loop.txt",
                                         timing["release"], vdd, cycles)
    except (BenchError, WaveformError) as error:
        failed.append(str(error))
        record = None
    comparisons = [(lock, [str(folder / "loop.txt"), "--vdd", str(vdd), "--ref", "v(ref)", "--fb", "v(xpll.fb)",
                           "--ring", "v(xpll.ring)", "--modulus", str(MODULUS), "--supply", "idd",
                           "--last", str(JUDGED_CYCLES), "--after", after], "whole transistor run")]
    if record:
        compared = [str(folder / "loop.txt"), str(record), "--vdd", str(vdd), "--ref", "v(ref)",
                    "--fb", "v(xpll.fb)", "--after", after, "--cycles"]
        comparisons += [(step, compared + [str(cycles)], "whole transistor run against the model"),
                        (step, compared + [str(CHECK_CYCLES), "--whole"],
                         f"its first {CHECK_CYCLES} cycles against the model")]
    for module, args, label in comparisons:
        try:
            measure(module, args, label)
        except BenchError as error:
            failed.append(str(error))
    if failed:
        raise BenchError("; ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, fit.FitError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
