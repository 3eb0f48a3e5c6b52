#!/usr/bin/env python3
"""Whole PLL on transistors at N = 19: ring preset, then a phase step on the reference."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lock  # noqa: E402
from measure.wave import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 50e6
MODULUS = 19
P_BITS = (0, 0, 1)      # P = 4, p0 first
S_BITS = (1, 1)         # S = 3, s0 first
TARGET_HZ = MODULUS * FREF
STEP = 0.5e-9
SETTLE = 1.6e-6
HOLD = 80e-9            # loop held open while bias and ring settle
PRESET_TOLERANCE = 0.010
WINDOW_MARGIN = 0.45
RING_ITERATIONS = 8
JUDGED_CYCLES = 8
ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; run through signoff")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def logic_sources(prefix, bits, vdd):
    # static control inputs through 1 kOhm, as the logic's output stage
    lines = []
    for index, bit in enumerate(bits):
        lines.append(f"V{prefix}{index} {prefix}{index}_src 0 {vdd if bit else 0}")
        lines.append(f"R{prefix}{index} {prefix}{index}_src {prefix}{index} 1k")
    return lines


def deck_head(env, title):
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "* KLU runs this netlist about 20% faster than the default solver",
        ".options method=trap klu",
        "Vdd vdd 0 {vdd}",
    ]


def run_ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    return text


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
        "Xvco vctrl band0 band1 band2 ibias_ring ring vdd 0 ring_vco",
        "Xcomp iref_comp vddp vdd 0 compensator",
        "Vmc mc_src 0 0",
        "Rmc mc_src mc 1k",
        "Xpre ring mc pout vddp vdd 0 prescaler45",
        "Xdiv2 ring q vdd 0 divide2",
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


def preset(env, folder):
    """Band and vctrl that give the target at this corner, with the frequency and gain found there."""
    vdd = float(env["SIGNOFF_VDD"])
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    middle = (low + high) / 2

    # band: the one whose mid-window frequency lies nearest the target, by ratio
    mids = {band: ring_frequency(env, folder, band, middle, settle=20e-9) for band in range(8)}
    band = min(mids, key=lambda b: abs(mids[b] / TARGET_HZ - 1))

    # vctrl: regula falsi inside the window, on the settled ring
    v_low, v_high = low, high
    f_low, f_high = ring_frequency(env, folder, band, low), ring_frequency(env, folder, band, high)
    if not f_low <= TARGET_HZ <= f_high:
        raise BenchError(f"band {band} spans {f_low / 1e6:.0f} to {f_high / 1e6:.0f} MHz, "
                         f"not {TARGET_HZ / 1e6:.0f} MHz")
    for _ in range(RING_ITERATIONS):
        gain = (f_high - f_low) / (v_high - v_low)
        vctrl = v_low + (TARGET_HZ - f_low) / gain
        frequency = ring_frequency(env, folder, band, vctrl)
        if abs(frequency - TARGET_HZ) / gain < PRESET_TOLERANCE / 5:
            break
        if frequency < TARGET_HZ:
            v_low, f_low = vctrl, frequency
        else:
            v_high, f_high = vctrl, frequency
    error = abs(frequency - TARGET_HZ) / gain
    if error > PRESET_TOLERANCE:
        raise BenchError(f"vctrl preset {vctrl:.4f} V is {error * 1e3:.1f} mV from {TARGET_HZ / 1e6:.0f} MHz")
    return band, vctrl, frequency, gain


def loop_deck(env, band, vctrl, timing, stop, waves):
    """The whole PLL, held open with vctrl at the preset until timing['release'].

    The pre-run holds it open throughout, to find the feedback edges and the
    reference buffer's delay.
    """
    vdd = float(env["SIGNOFF_VDD"])
    band_bits = [(band >> index) & 1 for index in range(3)]
    period = 1 / FREF
    # the source's edge crosses vdd/2 at timing["ref"] plus whole periods
    delay = timing["ref"] % period
    if delay < 0.1e-9:
        delay += period
    reference = (f"Vref ref_src 0 pulse(0 {{vdd}} {delay - 25e-12:.6e} 50p 50p "
                 f"{period / 2 - 50e-12:.6e} {period:.6e})")
    release = timing["release"]
    lines = deck_head(env, f"PLL loop, N = {MODULUS}, band {band}")
    lines += [
        ".include {}".format(ROOT / "spice" / "pll.spice"),
        "Vdrive vdrive 0 {vdd}",
        reference,
        "* reference through a kit buffer, fed apart from the IP's supply",
        "Xref_buffer ref_src 0 0 vdrive vdrive ref sky130_fd_sc_hd__buf_2",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        f"Vhold hold_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)",
        "Rhold hold_src hold 1k",
        "Vvhold vhold_src 0 {:.6f}".format(vctrl),
        "Rvhold vhold_src vhold 1k",
        *logic_sources("band", band_bits, vdd),
        *logic_sources("p", P_BITS, vdd),
        *logic_sources("s", S_BITS, vdd),
        "Xpll ref out pd hold vhold band0 band1 band2 p0 p1 p2 s0 s1 vdd 0 pll",
        "Cout out 0 300f",
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xfilter.zero)={vctrl:.6f} v(xpll.xvco.x1)=0",
        ".save v(ref_src) v(ref) v(hold) v(xpll.fb) v(xpll.ring) v(xpll.vctrl) i(vdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 20p {stop:.6e} 0 20p",
        "let idd = -i(vdd)",
        f"wrdata {waves} v(ref_src) v(ref) v(hold) v(xpll.fb) v(xpll.ring) v(xpll.vctrl) idd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_timing(env, folder, band, vctrl):
    """Hold release and reference timing, from a run held open throughout.

    The reference edge reaches the PFD exactly the step ahead of the first feedback
    edge after the release, which falls after the edges of the cycle before, so the
    PFD is idle then.
    """
    vdd = float(env["SIGNOFF_VDD"])
    stop = HOLD + 3 / FREF
    held = {"ref": 1e-9, "release": stop}
    run_ngspice(loop_deck(env, band, vctrl, held, stop, "prerun.txt"), "prerun", folder)
    wave = read_wrdata(folder / "prerun.txt", ["v(ref_src)", "v(ref)", "v(xpll.fb)"])
    time = wave["time"]
    fb = crossings(time, wave["v(xpll.fb)"], vdd / 2, "rise")
    source = crossings(time, wave["v(ref_src)"], vdd / 2, "rise")
    buffered = crossings(time, wave["v(ref)"], vdd / 2, "rise")
    if len(source) < 2 or len(buffered) != len(source):
        raise BenchError("the reference buffer's edges do not follow its source")
    buffer_delay = float((buffered - source).mean())

    after = fb[fb > HOLD]
    if len(after) < 2:
        raise BenchError(f"fewer than two feedback edges between {HOLD * 1e9:.0f} and {stop * 1e9:.0f} ns")
    ref = after[1] - STEP - buffer_delay
    release = max(after[0], ref + buffer_delay - 1 / FREF) + 3e-9
    if release > ref - 5e-9:
        raise BenchError("feedback edges too irregular to release the hold between them")
    return {"ref": ref, "release": release, "buffer": buffer_delay}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]

    band, vctrl, frequency, gain = preset(env, folder)
    print(f"loop run: corner {corner}, schematic, band {band}, vctrl preset {vctrl:.4f} V "
          f"giving {frequency / 1e6:.2f} MHz on the ring alone")
    print(f"band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_mhz = {frequency / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")

    timing = step_timing(env, folder, band, vctrl)
    stop = timing["ref"] + SETTLE
    wall = time.time()
    run_ngspice(loop_deck(env, band, vctrl, timing, stop, "loop.txt"), "loop", folder)
    print(f"loop run: held open to {timing['release'] * 1e9:.1f} ns, then the reference leads the "
          f"next feedback edge at the PFD by {STEP * 1e9:.2f} ns, at "
          f"{(timing['ref'] + timing['buffer']) * 1e9:.2f} ns; {SETTLE * 1e6:.2f} us run in "
          f"{(time.time() - wall) / 60:.1f} min")

    args = [str(folder / "loop.txt"), "--vdd", str(vdd), "--modulus", str(MODULUS),
            "--ref", "v(ref)", "--fb", "v(xpll.fb)", "--ring", "v(xpll.ring)",
            "--supply", "idd", "--last", str(JUDGED_CYCLES), "--after", f"{timing['release']:.6e}"]
    return lock.main(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
