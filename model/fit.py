"""Parameters of the loop model, measured on transistors at the corner that signoff gives."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import startup, vhold  # noqa: E402
from measure.filter import FilterError, fit as measure_filter_fit  # noqa: E402
from measure.wave import WaveformError, crossings, read_wrdata  # noqa: E402

FREF = 50e6
BANDS = tuple(range(8))
POINTS = 7
WINDOW_MARGIN = 0.45
PUMP_OUTER_MARGIN = 0.2

# ring table: each vctrl step settles the fine bias, whose diodes carry least
# current at ff, -40 C and low vctrl; there 15 ns left band 2 0.5% short
# The settling is set point by point. The first point starts from the DC
# solution and needs only the ring's start; the step onto the second, out of
# the diodes' lowest current, is the slowest. Windows cut at these times from
# the tt, ss and ff records with 20 ns at every point read within 0.14% of
# them, and their two halves agree as closely as at 20 ns. On res_high_po the
# band current at ff, -40 C is lower and the second point's tail slower
# (about 12 ns): 20 ns there left band 0 at 377.2 then 379.1 MHz.
RING_SETTLES = (10e-9, 40e-9, 16e-9, 16e-9, 14e-9, 12e-9, 12e-9)
# From band 4 up the fine bias carries more current and settles faster: there
# these read within 0.1% of 20 ns at every point. The second point keeps its
# 20 ns, since the slope at the window's bottom is the difference of two close
# points: 16 ns there read 0.1% low at band 4 and narrowed the tt loop by 2%.
RING_FAST_BAND = 4
RING_FAST_SETTLES = (8e-9, 20e-9, 12e-9, 12e-9, 10e-9, 10e-9, 10e-9)
RING_MEASURE = 16e-9
# Band 0 at ff, 1.89 V, -40 C with high passives runs at 234 MHz, 3.7 periods in
# RING_MEASURE, so a band whose window ends short is run once more with this one.
RING_SLOW_MEASURE = 40e-9
# Above band 0 the window holds this many periods of the band below's bottom,
# which lies below the band's own, and no more than RING_MEASURE: two windows
# of four periods each, less on the faster bands.
RING_MEASURE_PERIODS = 9
RING_AGREEMENT = 0.005
# A band's top lay at most 1.19 times the top of the band below at tt, ss and ff.
RING_TOP_RATIO = 1.2
# 68 steps a cycle at the top of band 0 at ff, 591 MHz
RING_MAX_STEP = 25e-12

# divider: upward sweep in 8% steps, two feedback periods a step
# At tt every N from 12 to 19 failed first at the same step (the prescaler's
# limit, 2.08 GHz correct). N = 19 swallows three cycles a period; N = 13,
# with one, failed at the same step as N = 19 at tt, ss and ff in every run
# that swept both, so its sweep was dropped.
DIVIDER_MODULI = (19,)
# The sweep starts at the divider bench's top speed, 10% over the top of the
# band that band search picks at ff. A divider wrong there already fails that
# bench, and here ends the fit with an error. Starting at 1 GHz cost a third
# more CPU time, most of it in the lead-in.
DIVIDER_START_HZ = 1.3e9
DIVIDER_RATIO = 1.08
DIVIDER_CEILING_HZ = 4.0e9
DIVIDER_PERIODS = 2
DIVIDER_LEAD_PERIODS = 2
DIVIDER_MARGIN = 2e-9
DIVIDER_EDGE = 50e-12
# A correctness check rather than a frequency measurement: 25 ps is 31 steps a
# cycle at the sweep's start and 18 at the tt limit, and the clock's edges set
# their own steps. 20 ps found the same limits at tt, ss and ff with 16% more
# time points, and 10 ps the same at tt in 1.5 times the CPU time.
DIVIDER_MAX_STEP = 25e-12

# band filters: a step from band 3 to band 4 at mid-window with hold low, then hold
# raised. Bands 3 and 4 lie near the middle of the range at every corner. The
# unfiltered share grows with the band (at ss 15% from band 1 to 2, 21% from 3 to 4
# and 30% from 5 to 6 in hand runs of this deck), so the model's one share is the
# middle's. The share is read once the fine path has settled, within 40 ns of the
# step, and the bypass's time constant from the approach once hold rises. The
# filters' RC of about 20 us would take tens of microseconds of ring, so it comes
# from an .ac of the same deck, vbn over rawn and vbp over rawp.
FILTER_BANDS = (3, 4)
FILTER_BEFORE = (10e-9, 30e-9)
FILTER_STEP = 30e-9
FILTER_AFTER = (75e-9, 90e-9)
FILTER_HOLD = 90e-9
# past the switches' own edge
FILTER_APPROACH_FROM = 95e-9
FILTER_STOP = 310e-9
# periods a frequency sample, one prescaler pattern
FILTER_GROUP = 4
# vbn's and vbp's RC differed by 5% at ss; their mean stands for both
FILTER_RC_AGREEMENT = 0.15
FILTER_FIRST_ORDER = 0.02

PFD_EDGE = 22e-9
STARTUP_DECK = ROOT / "benches" / "startup.sp"
LOCK_WINDOW_EDGES = (2e-9, 22e-9)

KEYS = (
    ("corner", 1), ("vdd_v", 1), ("temp_c", 1), ("fref_hz", 1), ("pfd_reset_s", 1),
    ("cp_vctrl_v", POINTS), ("cp_up_a", POINTS), ("cp_dn_a", POINTS), ("hold_levels_v", 3), ("hold_tau_s", 1),
    ("filter_r_ohm", 1), ("filter_c1_f", 1), ("filter_c2_f", 1),
    ("window_bottom_v", 1), ("window_top_v", 1), ("ring_vctrl_v", POINTS), ("ring_band_hz", None),
    ("band_filtered_share", 1), ("band_bypass_tau_s", 1), ("band_filter_tau_s", 1),
    ("divider_fmax_hz", 1), ("lock_window_delay_s", 1), ("bias_settle_s", 1),
)
POSITIVE = ("vdd_v", "fref_hz", "pfd_reset_s", "hold_tau_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f",
            "window_bottom_v", "window_top_v", "divider_fmax_hz", "lock_window_delay_s", "bias_settle_s",
            "band_bypass_tau_s", "band_filter_tau_s")


class FitError(RuntimeError):
    pass


class ShortWindow(FitError):
    pass


# ---------------------------------------------------------------- environment and ngspice

def environment(environ=None):
    environ = os.environ if environ is None else environ
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise FitError(f"not set: {', '.join(missing)}; run through signoff")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(environ[name]).is_file():
            raise FitError(f"{name} names no file: {environ[name]}")
    env = {name: environ[name] for name in names}
    for name in ["SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        try:
            value = float(env[name])
        except ValueError:
            raise FitError(f"{name} is not a number: {env[name]!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite: {env[name]!r}")
    if not 1.0 < float(env["SIGNOFF_VDD"]) < 2.5:
        raise FitError(f"SIGNOFF_VDD of {env['SIGNOFF_VDD']} V is outside this IP's supply range")
    return env


# A failed measure is left out: every measure that the fit reads is checked where it is read.
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^\s*undefined parameter|unable to open|"
    r"too (few|many) parameters for subcircuit|unknown subckt|could not find",
    re.IGNORECASE | re.MULTILINE)
_FAILED_MEASURE = re.compile(r"^\s*(error: measure\s|\.?meas(ure)?\s.*failed!)", re.IGNORECASE)


def log_errors(text):
    return [line.strip() for line in text.splitlines()
            if _ERROR.search(line) and not _FAILED_MEASURE.match(line)]


def run_ngspice(deck_text, name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise FitError(f"ngspice failed on {deck}: {detail}; see {log}")
    return text


def deck_head(env, title, method="trap", solver="klu"):
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".options method={method} {solver}",
        "Vdd vdd 0 {vdd}",
    ]


def logic_sources(prefix, bits, vdd):
    # static control inputs through 1 kOhm, as the logic's output stage
    lines = []
    for index, bit in enumerate(bits):
        lines.append(f"V{prefix}{index} {prefix}{index}_src 0 {vdd if bit else 0}")
        lines.append(f"R{prefix}{index} {prefix}{index}_src {prefix}{index} 1k")
    return lines


def hold_lines(hold):
    # the hold-level generator on vhold, at mid-window
    return [
        f"Vhold hold_src 0 {'{vdd}' if hold else 0}",
        "Rhold hold_src hold 1k",
        *logic_sources("hold_level", (1, 0), "{vdd}"),
        "Xhold pd hold hold_level0 hold_level1 vctrl vhold vdd 0 vhold_gen",
        "Cw_vhold vhold 0 4f",
    ]


def bias_lines():
    # bias_gen with the ring's reference stack and the compensator as its loads
    return [
        "Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen",
        "XMring1 ibias_ring ibias_ring ring_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 "
        "ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "XMring2 ring_stack ring_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 "
        "ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "Xcomp iref_comp vddp vdd 0 compensator",
    ]


def steering_lines():
    # static up and dn through kit inverters, set by the select sources
    return [
        "Vup_select up_select 0 0",
        "Vdn_select dn_select 0 0",
        "Xup_drive1 up_select 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1",
        "Xup_drive2 upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_1",
        "Xdn_drive1 dn_select 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1",
        "Xdn_drive2 dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1",
    ]


def echoed(text, tag, count=None):
    """Numbers that a deck echoed on lines starting with tag."""
    rows = []
    for match in re.finditer(rf"^{re.escape(tag)}\s+(.*)$", text, re.MULTILINE):
        try:
            row = [float(field) for field in match.group(1).split()]
        except ValueError:
            raise FitError(f"'{tag}' line does not parse: {match.group(0).strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"'{tag}' line holds a value that is not finite: {match.group(0).strip()}")
        rows.append(row)
    if count is not None and len(rows) != count:
        raise FitError(f"{len(rows)} '{tag}' lines, {count} expected")
    return rows


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def pump_points(vdd):
    low, high = window(vdd)
    inner = np.linspace(low, high, 5)
    return [PUMP_OUTER_MARGIN, *inner.tolist(), vdd - PUMP_OUTER_MARGIN]


def netlist_defines(path, name, depth=0):
    """Whether a netlist, or a file that it includes, defines subcircuit name."""
    path = Path(path)
    if depth > 4 or not path.is_file():
        return False
    text = path.read_text(errors="replace")
    if re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
        return True
    for match in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)\"?", text, re.IGNORECASE | re.MULTILINE):
        included = Path(match.group(1))
        if not included.is_absolute():
            included = path.parent / included
        if netlist_defines(included, name, depth + 1):
            return True
    return False


# ---------------------------------------------------------------- pump and hold path

def pump_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    middle = vdd / 2
    lines = deck_head(env, "Pump up and down currents over vctrl")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        *bias_lines(),
        *steering_lines(),
        *hold_lines(False),
        f"Vctrl vctrl 0 {middle:.6f}",
        "Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd 0 charge_pump",
        ".control",
    ]
    # i(Vctrl) runs into the source's positive node, so it is the current the pump delivers
    for level in pump_points(vdd):
        lines += [
            f"alter Vctrl dc = {level:.6f}",
            f"alter Vup_select dc = {vdd}",
            "alter Vdn_select dc = 0",
            "op",
            "let up_a = i(Vctrl)",
            f'echo "pump_up {level:.6f} $&up_a"',
            "alter Vup_select dc = 0",
            f"alter Vdn_select dc = {vdd}",
            "op",
            "let dn_a = -i(Vctrl)",
            f'echo "pump_dn {level:.6f} $&dn_a"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(env, folder):
    """Up and down currents at the seven pump points."""
    vdd = float(env["SIGNOFF_VDD"])
    text = run_ngspice(pump_deck(env), "pump", folder)
    ups = echoed(text, "pump_up", POINTS)
    downs = echoed(text, "pump_dn", POINTS)
    levels = [row[0] for row in ups]
    up = [row[1] for row in ups]
    down = [row[1] for row in downs]
    if not (np.allclose(levels, pump_points(vdd), atol=1e-6) and np.allclose([row[0] for row in downs], levels)):
        raise FitError("the pump deck's points are not the ones asked for")
    low, high = window(vdd)
    for level, up_a, down_a in zip(levels, up, down):
        if low - 1e-9 <= level <= high + 1e-9 and not (1e-7 < up_a < 1e-3 and 1e-7 < down_a < 1e-3):
            raise FitError(f"pump at {level:.3f} V: up {up_a:.3e} A, down {down_a:.3e} A, "
                           "not a working pump inside the window")
    return {"cp_vctrl_v": levels, "cp_up_a": up, "cp_dn_a": down}


# ---------------------------------------------------------------- hold levels

def vhold_deck(env):
    """The vhold bench's own deck, with this corner's models and cells."""
    text = (ROOT / "benches" / "vhold.sp").read_text()
    title, _, rest = text.partition("\n")
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", rest])


def hold_fit(changes, band=vhold.SETTLE_BAND):
    """Each level's mean final value, and the slowest first-order time constant over the changes.

    A change from start to final that settles into the band after t gives
    tau = t / ln(|final - start| / band); changes smaller than four bands say little and are left out.
    """
    levels = []
    for name in vhold.LEVEL_NAMES:
        finals = [change["final_v"] for change in changes if change["level"] == name]
        if not finals:
            raise FitError(f"the hold record never selects {name}")
        levels.append(float(np.mean(finals)))
    if not levels[0] < levels[1] < levels[2]:
        raise FitError("hold levels " + ", ".join(f"{level:.4f}" for level in levels) + " V do not rise")
    taus = [change["settle_s"] / math.log(abs(change["final_v"] - change["start_v"]) / band)
            for change in changes if abs(change["final_v"] - change["start_v"]) > 4 * band]
    if not taus or max(taus) <= 0:
        raise FitError("no level change in the hold record is large enough to time")
    return levels, max(taus)


def measure_hold(env, folder):
    """Hold levels and settling of the generator on the pump and filter, from the vhold bench's deck."""
    run_ngspice(vhold_deck(env), "vhold", folder)
    try:
        result = vhold.analyse(folder)
    except vhold.HoldError as error:
        raise FitError(f"hold record: {error}") from None
    levels, tau = hold_fit(result["segments"])
    return {"hold_levels_v": levels, "hold_tau_s": tau, "settle_s": result["settle_s"]}


# ---------------------------------------------------------------- phase detector

def pfd_deck(env, waves):
    vdd = float(env["SIGNOFF_VDD"])
    middle = vdd / 2
    period = 1 / FREF
    source = f"pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
    lines = deck_head(env, "Phase detector's overlap with edges together, loaded by the pump")
    lines += [
        f"Vref ref_src 0 {source}",
        f"Vfb fb_src 0 {source}",
        "Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "Xfb_buffer fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        *bias_lines(),
        *hold_lines(False),
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd 0 charge_pump",
        "Xfilter vctrl 0 loop_filter",
        "Xwindow ref fb pd up dn late early vdd 0 lock_window",
        "* wire estimates of the top level",
        "Cw_up up 0 2f",
        "Cw_upb upb 0 2f",
        "Cw_dn dn 0 2f",
        "Cw_dnb dnb 0 2f",
        "Cw_up_window up 0 1f",
        "Cw_dn_window dn 0 1f",
        "Cw_vctrl vctrl 0 8f",
        f".ic v(vctrl)={middle:.6f} v(xfilter.zero)={middle:.6f}",
        ".save v(up) v(dn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {PFD_EDGE + 6e-9:.6e} 0 10p",
        f"wrdata {waves} v(up) v(dn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse(time, value, level, after):
    """Rise and fall of the one pulse that starts after a given time."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises > after]
    if len(rises) != 1:
        raise FitError(f"{len(rises)} rising edges after {after * 1e9:.1f} ns, one expected")
    falls = falls[falls > rises[0]]
    if len(falls) < 1:
        raise FitError("the pulse does not end")
    return float(rises[0]), float(falls[0])


def measure_pfd_reset(env, folder):
    """Time that up and dn are both high when the two edges arrive together.

    This is the reset delay as the model's PFD sees it. The second edge is
    used, since the flip-flops' states at time zero are the DC solution's.
    Returns the overlap with the widths of up and dn.
    """
    vdd = float(env["SIGNOFF_VDD"])
    run_ngspice(pfd_deck(env, "pfd.txt"), "pfd", folder)
    wave = read_wrdata(Path(folder) / "pfd.txt", ["v(up)", "v(dn)"])
    after = PFD_EDGE - 1e-9
    up = pulse(wave["time"], wave["v(up)"], vdd / 2, after)
    down = pulse(wave["time"], wave["v(dn)"], vdd / 2, after)
    overlap = min(up[1], down[1]) - max(up[0], down[0])
    if not 20e-12 < overlap < 5e-9:
        raise FitError(f"up and dn overlap by {overlap * 1e12:.0f} ps with edges together, not a reset pulse")
    return overlap, up[1] - up[0], down[1] - down[0]


# ---------------------------------------------------------------- loop filter

def filter_deck(env, table):
    vdd = float(env["SIGNOFF_VDD"])
    lines = deck_head(env, "Loop filter's impedance")
    lines += [
        f"Vctrl vctrl 0 dc {vdd / 2:.6f} ac 1",
        "Xfilter vctrl 0 loop_filter",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 10k 100meg",
        "let y = -i(Vctrl)",
        "let yr = real(y)",
        "let yi = imag(y)",
        f"wrdata {table} yr yi",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, first, names=None):
    """Columns of a wrdata table whose header starts with first; names=None gives every column."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if names is None and lines:
        names = lines[0][1:]
    if not lines or lines[0][0] != first or any(name not in lines[0] for name in names):
        raise FitError(f"{path}: header is not '{first} {' '.join(names or [])}'")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(lines[0]) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: garbled table")
    return {name: data[:, lines[0].index(name)] for name in [first, *names]}


def fit_filter(frequency, admittance):
    """R, C1, C2 and the misfit of the filter's admittance, as the filter bench fits it."""
    try:
        return measure_filter_fit(frequency, admittance)
    except FilterError as error:
        raise FitError(f"filter: {error}") from None


def measure_filter(env, folder):
    run_ngspice(filter_deck(env, "filter.txt"), "filter", folder)
    table = read_columns(Path(folder) / "filter.txt", "frequency", ["yr", "yi"])
    return fit_filter(table["frequency"], table["yr"] + 1j * table["yi"])


# ---------------------------------------------------------------- ring table

def ring_schedule(points, measure=RING_MEASURE, settles=RING_SETTLES):
    """Start and end of each vctrl step, the first from the DC solution."""
    steps = []
    start = 0.0
    for index, level in enumerate(points):
        settle = settles[min(index, len(settles) - 1)]
        steps.append((level, start, start + settle + measure, settle))
        start += settle + measure
    return steps


def ring_run_settings(band_below):
    """Largest time step and measuring window of a band's run, from the band below's table.

    With no band below (band 0) they are RING_MAX_STEP and RING_MEASURE. The step
    is a fiftieth of the fastest period the band can reach, taken as
    RING_TOP_RATIO times the top of the band below; the window holds
    RING_MEASURE_PERIODS periods of the band below's bottom.
    """
    if band_below is None:
        return RING_MAX_STEP, RING_MEASURE
    top, bottom = max(band_below), min(band_below)
    if not bottom > 0:
        raise FitError(f"the band below reads {bottom:g} Hz at its bottom")
    step = math.floor(min(RING_MAX_STEP, 1 / (50 * RING_TOP_RATIO * top)) * 2e12) / 2e12
    return step, min(RING_MEASURE, math.ceil(RING_MEASURE_PERIODS / bottom * 1e10) / 1e10)


def ring_lines(hold):
    """bias_gen, the ring with its hold on the given node, and its loads in the loop."""
    return [
        "Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen",
        "Xcp_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Xvco vctrl band0 band1 band2 ibias_ring pd {hold} ring vdd 0 ring_vco",
        "* the ring's loads in the loop, with the top level's wire estimates",
        "Xcomp iref_comp vddp vdd 0 compensator",
        "Vmc mc_src 0 0",
        "Rmc mc_src mc 1k",
        "Xpre ring mc pout vddp vdd 0 prescaler45",
        "Xcounter_clock1 pout 0 0 vdd vdd counter_clock1 sky130_fd_sc_hd__clkbuf_1",
        "Xcounter_clock2 pout 0 0 vdd vdd counter_clock2 sky130_fd_sc_hd__clkbuf_2",
        "Xdiv2 ring 0 q vdd 0 divide2",
        "Xbuffer q out vdd 0 clock_buffer",
        "Cout out 0 300f",
        "Cw_ring ring 0 10f",
        "Cw_q q 0 4f",
        "Cw_pout pout 0 5f",
        "* kicks the ring off its metastable point",
        ".ic v(xvco.x1)=0",
    ]


def ring_deck(env, band, steps, max_step, waves):
    vdd = float(env["SIGNOFF_VDD"])
    band_bits = [(band >> index) & 1 for index in range(3)]
    pwl = [f"0 {steps[0][0]:.6f}"]
    for (_, _, end, _), (level, _, _, _) in zip(steps, steps[1:]):
        pwl.append(f"{end:.6e} {pwl[-1].split()[1]}")
        pwl.append(f"{end + 100e-12:.6e} {level:.6f}")
    stop = steps[-1][2]
    lines = deck_head(env, f"Ring table, band {band}, vctrl stepped across the window")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        f"Vctrl vctrl_src 0 pwl({' '.join(pwl)})",
        "Rctrl vctrl_src vctrl 1k",
        *logic_sources("band", band_bits, vdd),
        *ring_lines("0"),
        ".save v(ring)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
        f"wrdata {waves} v(ring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_frequency(edges, start, stop, settle, where=""):
    """Ring frequency over the later of two equal windows after the settling time.

    Each window holds a multiple of four periods where there is room, since the
    prescaler's four-cycle pattern loads the ring unevenly from cycle to cycle.
    Raises when the two windows differ by more than RING_AGREEMENT.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start + settle) & (edges <= stop)]
    periods = (len(inside) - 1) // 2
    if periods >= 4:
        periods -= periods % 4
    if periods < 2:
        raise ShortWindow(f"{where}: {max(len(inside) - 1, 0)} ring periods after settling, at least 4 needed")
    late = inside[-1 - 2 * periods:]
    early_hz = periods / (late[periods] - late[0])
    late_hz = periods / (late[-1] - late[periods])
    if abs(early_hz / late_hz - 1) > RING_AGREEMENT:
        raise FitError(f"{where}: {early_hz / 1e6:.2f} MHz then {late_hz / 1e6:.2f} MHz, not settled")
    return float(late_hz)


def measure_ring_band(env, folder, band, points, max_step, measure=RING_MEASURE):
    vdd = float(env["SIGNOFF_VDD"])
    steps = ring_schedule(points, measure, RING_FAST_SETTLES if band >= RING_FAST_BAND else RING_SETTLES)
    waves = f"ring_b{band}.txt"
    run_ngspice(ring_deck(env, band, steps, max_step, waves), f"ring_b{band}", folder)
    wave = read_wrdata(Path(folder) / waves, ["v(ring)"])
    edges = crossings(wave["time"], wave["v(ring)"], vdd / 2, "rise")
    freqs = [settled_frequency(edges, start, stop, settle, f"band {band} at {level:.3f} V")
             for level, start, stop, settle in steps]
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise FitError(f"band {band}: the frequency does not rise with vctrl: "
                       + ", ".join(f"{f / 1e6:.1f}" for f in freqs) + " MHz")
    return freqs


def measure_ring(env, folder, log=None):
    """Every band at seven vctrl points across the window, one transient a band.

    Each band's step is at most a fiftieth of the fastest period that it can
    reach, taken as RING_TOP_RATIO times the top of the band below.
    """
    vdd = float(env["SIGNOFF_VDD"])
    low, high = window(vdd)
    points = np.linspace(low, high, POINTS).tolist()
    table = {}
    for band in BANDS:
        max_step, measure = ring_run_settings(table.get(band - 1))
        try:
            table[band] = measure_ring_band(env, folder, band, points, max_step, measure)
        except ShortWindow as error:
            if log:
                log(f"ring band {band}: {error}; run again with {RING_SLOW_MEASURE * 1e9:.0f} ns windows")
            table[band] = measure_ring_band(env, folder, band, points, max_step, RING_SLOW_MEASURE)
        if log:
            log(f"ring band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in table[band]) + " MHz")
    return points, table


# ---------------------------------------------------------------- band filters

def band_filter_deck(env, max_step, ac_table, waves):
    vdd = float(env["SIGNOFF_VDD"])
    low, high = FILTER_BANDS
    edge = 100e-12
    lines = deck_head(env, f"Band filters, band {low} to {high} with hold low, then hold raised")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        f"Vctrl vctrl_src 0 {vdd / 2:.6f}",
        "Rctrl vctrl_src vctrl 1k",
        f"Vhold hold_src 0 pwl(0 0 {FILTER_HOLD:.6e} 0 {FILTER_HOLD + edge:.6e} {vdd})",
        "Rhold hold_src hold 1k",
    ]
    for index in range(3):
        before, after = (vdd * ((band >> index) & 1) for band in FILTER_BANDS)
        lines += [
            f"Vband{index} band{index}_src 0 pwl(0 {before} {FILTER_STEP:.6e} {before} "
            f"{FILTER_STEP + edge:.6e} {after})",
            f"Rband{index} band{index}_src band{index} 1k",
        ]
    lines += [
        "* moves the band current alone in the .ac, and nothing at DC",
        "Iprobe 0 ibias_ring dc 0 ac 1u",
        *ring_lines("hold"),
        ".save v(ring) v(xvco.vbn) v(xvco.rawn) v(xvco.vbp) v(xvco.rawp)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 5 100 1meg",
        "let vbn_re = real(v(xvco.vbn) / v(xvco.rawn))",
        "let vbn_im = imag(v(xvco.vbn) / v(xvco.rawn))",
        "let vbp_re = real(v(xvco.vbp) / v(xvco.rawp))",
        "let vbp_im = imag(v(xvco.vbp) / v(xvco.rawp))",
        f"wrdata {ac_table} vbn_re vbn_im vbp_re vbp_im",
        "destroy all",
        f"tran {max_step:.3e} {FILTER_STOP:.6e} 0 {max_step:.3e}",
        f"wrdata {waves} v(ring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_time_constant(frequency, response, name):
    """Time constant of a first-order low-pass of unity gain, from its AC response.

    1/H = 1 + j w tau, so each point gives tau = Im(1/H) / w. The points where |H|
    lies from 0.05 to 0.95 are read, and they must agree, with Re(1/H) at 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError(f"{name}: the AC response is garbled")
    used = (np.abs(response) > 0.05) & (np.abs(response) < 0.95)
    if used.sum() < 3:
        raise FitError(f"{name}: {used.sum()} points of the response lie from 0.05 to 0.95, at least 3 needed")
    inverse = 1 / response[used]
    taus = inverse.imag / (2 * np.pi * frequency[used])
    tau = float(np.median(taus))
    if not tau > 0:
        raise FitError(f"{name}: the response does not fall with frequency")
    if np.max(np.abs(taus / tau - 1)) > FILTER_FIRST_ORDER or np.max(np.abs(inverse.real - 1)) > FILTER_FIRST_ORDER:
        raise FitError(f"{name}: not a first-order low-pass of unity gain; tau reads "
                       f"{taus.min() * 1e6:.3f} to {taus.max() * 1e6:.3f} us, Re(1/H) "
                       f"{inverse.real.min():.3f} to {inverse.real.max():.3f}")
    return tau


def filter_time_constant(frequency, vbn_gain, vbp_gain):
    """Mean of the two band filters' RC, and each of them."""
    tau_n = ac_time_constant(frequency, vbn_gain, "vbn over rawn")
    tau_p = ac_time_constant(frequency, vbp_gain, "vbp over rawp")
    if abs(tau_n / tau_p - 1) > FILTER_RC_AGREEMENT:
        raise FitError(f"the band filters' RC differ, {tau_n * 1e6:.2f} us on vbn and {tau_p * 1e6:.2f} us "
                       "on vbp, too far apart for one time constant")
    return (tau_n + tau_p) / 2, tau_n, tau_p


def window_frequency(edges, start, stop, where):
    """Frequency over whole prescaler patterns of rising edges in a window, and its middle time."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    periods = (len(inside) - 1) // FILTER_GROUP * FILTER_GROUP
    if periods < FILTER_GROUP:
        raise FitError(f"{where}: {max(len(inside) - 1, 0)} ring periods, at least {FILTER_GROUP} needed")
    return periods / (inside[periods] - inside[0]), (inside[periods] + inside[0]) / 2


def group_frequencies(edges, start):
    """Frequency over each prescaler pattern of rising edges from start, at the pattern's middle."""
    edges = np.asarray(edges, dtype=float)
    starts = edges[edges >= start][::FILTER_GROUP]
    return (starts[1:] + starts[:-1]) / 2, FILTER_GROUP / np.diff(starts)


def exponential_fit(times, values, where):
    """Final value, amplitude and time constant of values = final + amplitude exp(-times / tau), and the rms misfit.

    For each tau the final value and amplitude follow by least squares, so tau is
    searched on a logarithmic grid from 0.2 ns to 2 us and refined by golden section.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 8 or len(times) != len(values):
        raise FitError(f"{where}: {min(len(times), len(values))} samples, at least 8 needed")

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(times), np.exp(-times / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        return float(np.sum((basis @ coefficients - values) ** 2)), coefficients

    grid = np.log(np.geomspace(0.2e-9, 2e-6, 400))
    best = int(np.argmin([solve(log_tau)[0] for log_tau in grid]))
    if best in (0, len(grid) - 1):
        raise FitError(f"{where}: the time constant lies at the search's end, {math.exp(grid[best]) * 1e9:.3g} ns")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    while high - low > 1e-7:
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    error, (final, amplitude) = solve(log_tau)
    return float(final), float(amplitude), math.exp(log_tau), math.sqrt(error / len(times))


def filtered_share(before, after, settled, delay, filter_tau):
    """Share of a band step that passes the band filters.

    before and settled are the ring's frequencies in the two bands, after its frequency
    a delay after the step with the bypass open. The filtered part is then left at
    exp(-delay / filter_tau) of itself: settled - after = share (settled - before) exp(-delay / filter_tau).
    """
    step = settled - before
    if not abs(step) > 0.01 * abs(settled):
        raise FitError(f"the band step moves the ring from {before / 1e6:.2f} to {settled / 1e6:.2f} MHz, "
                       "too little to split")
    share = (settled - after) / step * math.exp(delay / filter_tau)
    if not 0 < share < 1:
        raise FitError(f"filtered share {share:.3f} lies outside 0 to 1: {before / 1e6:.2f} MHz before the "
                       f"step, {after / 1e6:.2f} MHz after it, {settled / 1e6:.2f} MHz settled")
    return share


def band_filter_figures(edges, low_hz, high_hz, filter_tau):
    """Filtered share and bypass time constant from the step run's rising ring edges.

    low_hz and high_hz are the ring table's frequencies of the two bands at
    mid-window, which the run must reproduce before the step and after the bypass.
    """
    before, _ = window_frequency(edges, *FILTER_BEFORE, "before the band step")
    after, middle = window_frequency(edges, *FILTER_AFTER, "after the band step")
    times, frequencies = group_frequencies(edges, FILTER_APPROACH_FROM)
    settled, amplitude, bypass_tau, misfit = exponential_fit(times - FILTER_HOLD, frequencies,
                                                             "the approach once hold rises")
    for name, measured, table in (("before the step", before, low_hz), ("settled", settled, high_hz)):
        if abs(measured / table - 1) > RING_AGREEMENT:
            raise FitError(f"band filter run {name}: {measured / 1e6:.2f} MHz, the ring table "
                           f"{table / 1e6:.2f} MHz")
    if misfit > FILTER_FIRST_ORDER * abs(amplitude):
        raise FitError(f"the approach once hold rises is not first order: {misfit / 1e6:.3f} MHz rms "
                       f"about a step of {amplitude / 1e6:.2f} MHz")
    share = filtered_share(before, after, settled, middle - FILTER_STEP, filter_tau)
    return {"share": float(share), "bypass_tau_s": bypass_tau, "before_hz": float(before),
            "after_hz": float(after), "settled_hz": settled, "misfit_hz": misfit}


BAND_FILTER_AC = "band_filter_ac.txt"
BAND_FILTER_WAVES = "band_filter.txt"


def band_filter_results(folder, vdd, table):
    """Figures of the band filter run's AC table and ring waveform in folder."""
    folder = Path(folder)
    low, high = FILTER_BANDS
    middle = POINTS // 2
    ac = read_columns(folder / BAND_FILTER_AC, "frequency", ["vbn_re", "vbn_im", "vbp_re", "vbp_im"])
    filter_tau, tau_n, tau_p = filter_time_constant(ac["frequency"], ac["vbn_re"] + 1j * ac["vbn_im"],
                                                    ac["vbp_re"] + 1j * ac["vbp_im"])
    wave = read_wrdata(folder / BAND_FILTER_WAVES, ["v(ring)"])
    edges = crossings(wave["time"], wave["v(ring)"], vdd / 2, "rise")
    figures = band_filter_figures(edges, table[low][middle], table[high][middle], filter_tau)
    return {**figures, "filter_tau_s": filter_tau, "vbn_tau_s": tau_n, "vbp_tau_s": tau_p}


def measure_band_filter(env, folder, table):
    # 50 steps a cycle of the faster band
    max_step = math.floor(min(RING_MAX_STEP, 1 / (50 * table[FILTER_BANDS[1]][POINTS // 2])) * 2e12) / 2e12
    run_ngspice(band_filter_deck(env, max_step, BAND_FILTER_AC, BAND_FILTER_WAVES), "band_filter", folder)
    return band_filter_results(folder, float(env["SIGNOFF_VDD"]), table)


# ---------------------------------------------------------------- divider speed

def divider_settings(modulus):
    if not 12 <= modulus <= 19:
        raise FitError(f"N = {modulus} is outside 12 to 19")
    p, s = divmod(modulus, 4)
    return [(p >> index) & 1 for index in range(3)], [(s >> index) & 1 for index in range(2)]


def divider_lines(modulus, vdd, clock):
    """Prescaler and counters set to N = modulus, with the top level's wire estimates and the PFD's load on fb."""
    p_bits, s_bits = divider_settings(modulus)
    return [
        *logic_sources("p", p_bits, vdd),
        *logic_sources("s", s_bits, vdd),
        f"Xpre {clock} mc pout vddp vdd 0 prescaler45",
        "Xswallow pout s0 s1 load mc vdd 0 swallow_counter",
        "Xprogram pout p0 p1 p2 load fb vdd 0 program_counter",
        "Cw_pout pout 0 5f",
        "Cw_mc mc 0 3f",
        "Cw_load load 0 3f",
        "Cw_fb fb 0 6f",
        "* the phase detector's flip-flop on fb",
        "Xpfd_flop fb vdd vdd 0 0 vdd vdd fb_q sky130_fd_sc_hd__dfrtp_1",
    ]


def divider_schedule(modulus):
    """Frequency segments of the upward sweep: a lead-in at the start frequency, then steps of DIVIDER_RATIO.

    A feedback period is judged only when it lies wholly inside one segment and
    starts DIVIDER_MARGIN after the segment does, since the divider's delay
    reaches back into the step before. Each segment holds DIVIDER_PERIODS
    periods after that margin, so at least one of them is judged wherever its
    feedback edges fall.
    """
    segments = []
    time = 0.0
    frequency = DIVIDER_START_HZ
    lead = DIVIDER_LEAD_PERIODS * modulus
    while frequency <= DIVIDER_CEILING_HZ * (1 + 1e-9):
        cycles = lead + DIVIDER_PERIODS * modulus + math.ceil(DIVIDER_MARGIN * frequency) + 1
        judged_from = time + lead / frequency + DIVIDER_MARGIN
        segments.append({"freq": frequency, "start": time, "cycles": cycles, "judged_from": judged_from,
                         "stop": time + cycles / frequency})
        time = segments[-1]["stop"]
        frequency *= DIVIDER_RATIO
        lead = 0
    return segments


def clock_pwl(segments, vdd):
    points = ["0 0"]
    for segment in segments:
        period = 1 / segment["freq"]
        for cycle in range(segment["cycles"]):
            start = segment["start"] + cycle * period
            points.append(f"{start:.6e} 0 {start + DIVIDER_EDGE:.6e} {vdd}")
            points.append(f"{start + period / 2:.6e} {vdd} {start + period / 2 + DIVIDER_EDGE:.6e} 0")
    return points


def divider_deck(env, modulus, segments, waves):
    vdd = float(env["SIGNOFF_VDD"])
    pwl = clock_pwl(segments, vdd)
    lines = deck_head(env, f"Divider speed at N = {modulus}, clock swept upward")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        "Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen",
        "XMcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMring ibias_ring ibias_ring 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "* ring-like clock through kit inverters",
        "Vclk src 0 pwl(",
        *[f"+ {point}" for point in pwl],
        "+ )",
        "Xdrive1 src 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1",
        "Xdrive2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
        "Xcomp iref_comp vddp vdd 0 compensator",
        *divider_lines(modulus, vdd, "clk"),
        ".save v(fb)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += divider_control(modulus, segments, vdd, waves)
    return "\n".join(lines) + "\n"


def divider_control(modulus, segments, vdd, waves):
    """The sweep's control lines.

    The run pauses at the end of each segment and ends at the first one whose
    feedback stalls or has a wrong period, as divider_limit judges it: a segment
    holds at most three judged edges. The analysis afterwards judges again from
    the record.
    """
    ends = " ".join(f"{segment['stop']:.6e}" for segment in segments)
    froms = " ".join(f"{segment['judged_from']:.6e}" for segment in segments)
    freqs = " ".join(f"{segment['freq']:.6e}" for segment in segments)
    return [
        f"compose ends values {ends}",
        f"compose froms values {froms}",
        f"compose freqs values {freqs}",
        f"let half = {vdd / 2}",
        f"let count = {len(segments)}",
        "let k = 0",
        "let limit = ends[0]",
        "stop when time > $&limit",
        f"tran {DIVIDER_MAX_STEP:.3e} {segments[-1]['stop']:.6e} 0 {DIVIDER_MAX_STEP:.3e}",
        "while k < count",
        "  let first = 0",
        "  let second = 0",
        "  let third = 0",
        "  let from = froms[k]",
        "  meas tran first when v(fb)=$&half rise=1 td=$&from",
        "  meas tran second when v(fb)=$&half rise=2 td=$&from",
        "  meas tran third when v(fb)=$&half rise=3 td=$&from",
        "  let cycles = (second - first) * freqs[k]",
        "  let more = (third - second) * freqs[k]",
        "  if first <= 0 or second <= first or second > limit",
        "    echo \"divider_stopped $&k\"",
        "    break",
        "  end",
        f"  if abs(cycles - {modulus}) > 0.5",
        "    echo \"divider_stopped $&k\"",
        "    break",
        "  end",
        f"  if third > second and third <= limit and abs(more - {modulus}) > 0.5",
        "    echo \"divider_stopped $&k\"",
        "    break",
        "  end",
        "  let k = k + 1",
        "  if k < count",
        "    delete all",
        "    let limit = ends[k]",
        "    stop when time > $&limit",
        "    resume",
        "  end",
        "end",
        f"wrdata {waves} v(fb)",
        ".endc",
        ".end",
    ]


def divider_limit(segments, fb_edges, modulus):
    """The last swept frequency below the first segment with a wrong feedback period.

    segments are (frequency, judged from, end) in sweep order. A period is judged
    when both its feedback edges lie in that span, and it is wrong unless it lasts
    `modulus` clock periods to within half of one. Its length is read against the
    segment's clock frequency, not by counting clock edges between the feedback
    edges: a feedback edge that falls on a clock edge would count one more or one
    less from period to period. A segment with no judged period has a stalled
    divider. Returns (limit, first wrong frequency).
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    frequencies = [segment[0] for segment in segments]
    if not segments or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise FitError("the divider sweep does not rise")
    for index, (frequency, start, stop) in enumerate(segments):
        inside = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
        cycles = np.diff(inside) * frequency
        if len(cycles) == 0 or np.any(np.abs(cycles - modulus) > 0.5):
            if index == 0:
                raise FitError(f"N = {modulus}: wrong already at the sweep's start, {frequency / 1e9:.3f} GHz")
            return frequencies[index - 1], frequency
    raise FitError(f"N = {modulus}: no wrong period up to {frequencies[-1] / 1e9:.3f} GHz; "
                   "the sweep never found the limit")


def measure_divider_modulus(env, folder, modulus):
    vdd = float(env["SIGNOFF_VDD"])
    segments = divider_schedule(modulus)
    waves = f"divider_n{modulus}.txt"
    text = run_ngspice(divider_deck(env, modulus, segments, waves), f"divider_n{modulus}", folder)
    if not re.search(r"^divider_stopped\s+\d+", text, re.MULTILINE):
        raise FitError(f"N = {modulus}: the sweep reached {DIVIDER_CEILING_HZ / 1e9:.1f} GHz without a wrong period")
    wave = read_wrdata(Path(folder) / waves, ["v(fb)"])
    fb = crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    end = wave["time"][-1]
    judged = [(segment["freq"], segment["judged_from"], segment["stop"]) for segment in segments
              if segment["stop"] <= end + 1e-12]
    return divider_limit(judged, fb, modulus)


def measure_divider(env, folder, moduli=DIVIDER_MODULI, log=None):
    limits = {}
    for modulus in moduli:
        limits[modulus] = measure_divider_modulus(env, folder, modulus)
        if log:
            log(f"divider N = {modulus}: correct to {limits[modulus][0] / 1e9:.3f} GHz, "
                f"wrong at {limits[modulus][1] / 1e9:.3f} GHz")
    return min(limit for limit, _ in limits.values()), limits


# ---------------------------------------------------------------- lock window

def lock_window_deck(env, waves):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / FREF
    lines = deck_head(env, "Lock window's delayed reference")
    lines += [
        f"Vref ref_src 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        f"Vfb fb_src 0 pulse(0 {{vdd}} 2.3n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        "Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "Xfb_buffer fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xwindow ref fb 0 up dn late early vdd 0 lock_window",
        "* the logic's synchronising flip-flops on late and early",
        "Xlate_flop ref late vdd 0 0 vdd vdd late_q sky130_fd_sc_hd__dfrtp_1",
        "Xearly_flop ref early vdd 0 0 vdd vdd early_q sky130_fd_sc_hd__dfrtp_1",
        "Cw_up up 0 2f",
        "Cw_dn dn 0 2f",
        "Cw_up_window up 0 1f",
        "Cw_dn_window dn 0 1f",
        ".save v(up) v(xwindow.ref_delayed)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {LOCK_WINDOW_EDGES[-1] + 10e-9:.6e} 0 10p",
        f"wrdata {waves} v(up) v(xwindow.ref_delayed)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_delay(time, source, delayed, level, edges, tolerance=5e-12):
    """Delay from the rising edge of source near each given time to the next rising edge of delayed."""
    source_rises = crossings(time, source, level, "rise")
    delayed_rises = crossings(time, delayed, level, "rise")
    delays = []
    for edge in edges:
        near = source_rises[np.abs(source_rises - edge) < 2e-9]
        if len(near) != 1:
            raise FitError(f"no single rising edge of up near {edge * 1e9:.1f} ns")
        later = delayed_rises[delayed_rises > near[0]]
        if len(later) == 0:
            raise FitError(f"ref_delayed does not rise after up's edge at {near[0] * 1e9:.2f} ns")
        delays.append(float(later[0] - near[0]))
    if max(delays) - min(delays) > tolerance:
        raise FitError("ref_delayed's delay changes from edge to edge: "
                       + ", ".join(f"{d * 1e12:.0f}" for d in delays) + " ps")
    delay = float(np.mean(delays))
    if not 0 < delay < 0.5 / FREF:
        raise FitError(f"ref_delayed rises {delay * 1e9:.2f} ns after up, not a delayed copy of ref's rising edge")
    return delay


def measure_lock_window_delay(env, folder):
    """Delay from up's rise to the delayed reference, with fb lagging 0.3 ns.

    The model's PFD raises up at the reference edge itself, so its window
    must start where the transistor PFD's up does; late then sets in both
    when fb lags by more than this delay less the reset overlap.
    """
    if not netlist_defines(env["SIGNOFF_NETLIST"], "lock_window"):
        raise FitError("the netlist holds no lock_window block, so its delay cannot be measured")
    vdd = float(env["SIGNOFF_VDD"])
    run_ngspice(lock_window_deck(env, "lock_window.txt"), "lock_window", folder)
    wave = read_wrdata(Path(folder) / "lock_window.txt", ["v(up)", "v(xwindow.ref_delayed)"])
    return edge_delay(wave["time"], wave["v(up)"], wave["v(xwindow.ref_delayed)"], vdd / 2, LOCK_WINDOW_EDGES)


# ---------------------------------------------------------------- bias settling

def bias_deck(env):
    # the start-up bench's own deck, on this corner's models and cells
    title, *body = STARTUP_DECK.read_text().splitlines()
    head = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    return "\n".join(head + body) + "\n"


def bias_settle(columns):
    """Latest settling of the ring's current, vddp and the pump's bias, and the ring's current."""
    try:
        figures = startup.analyse(columns)
    except startup.AnalysisError as error:
        raise FitError(f"bias start-up: {error}") from None
    return figures["latest"], figures["ring_final"]


def measure_bias_settle(env, folder):
    run_ngspice(bias_deck(env), "bias", folder)
    return bias_settle(read_wrdata(Path(folder) / startup.WAVEFORM))


# ---------------------------------------------------------------- the whole fit

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parameters(env, folder, moduli=DIVIDER_MODULI, log=None):
    """Every parameter of the model at this corner, keyed as in the parameter file."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    low, high = window(vdd)
    clock = [cpu_seconds()]

    def say(text):
        now = cpu_seconds()
        if log:
            log(f"{text} ({now - clock[0]:.0f} CPU s)")
        clock[0] = now

    pump = measure_pump(env, folder)
    say("pump: up " + " ".join(f"{a * 1e6:.2f}" for a in pump["cp_up_a"]) + " uA, dn "
        + " ".join(f"{a * 1e6:.2f}" for a in pump["cp_dn_a"]) + " uA")
    hold = measure_hold(env, folder)
    say("hold: levels " + " ".join(f"{v:.4f}" for v in hold["hold_levels_v"]) + " V, settled within "
        f"{vhold.SETTLE_BAND * 1e3:.0f} mV in {hold['settle_s'] * 1e9:.0f} ns, tau {hold['hold_tau_s'] * 1e9:.1f} ns")
    reset, up_width, down_width = measure_pfd_reset(env, folder)
    say(f"pfd: up and dn overlap {reset * 1e12:.0f} ps with edges together; up {up_width * 1e12:.0f} ps, "
        f"dn {down_width * 1e12:.0f} ps wide")
    r, c1, c2, error = measure_filter(env, folder)
    say(f"filter: R {r:.0f} Ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, fit within {error * 100:.2f}%")
    delay = measure_lock_window_delay(env, folder)
    say(f"lock_window: ref_delayed {delay * 1e12:.0f} ps after up rises")
    settle, final = measure_bias_settle(env, folder)
    say(f"bias: ring reference {final * 1e6:.2f} uA; ring current, vddp and pump bias within 2% "
        f"{settle * 1e9:.0f} ns after pd falls, from discharged nodes and a ramped supply")
    points, table = measure_ring(env, folder, say)
    band_filter = measure_band_filter(env, folder, table)
    say(f"band filters: {band_filter['share'] * 100:.1f}% of a step from band {FILTER_BANDS[0]} to "
        f"{FILTER_BANDS[1]} filtered ({band_filter['before_hz'] / 1e6:.2f}, {band_filter['after_hz'] / 1e6:.2f} "
        f"and {band_filter['settled_hz'] / 1e6:.2f} MHz); bypass tau {band_filter['bypass_tau_s'] * 1e9:.1f} ns; "
        f"RC {band_filter['vbn_tau_s'] * 1e6:.2f} us on vbn, {band_filter['vbp_tau_s'] * 1e6:.2f} us on vbp")
    fmax, _ = measure_divider(env, folder, moduli, say)

    return {
        "corner": env["SIGNOFF_CORNER"],
        "vdd_v": vdd,
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "fref_hz": FREF,
        "pfd_reset_s": reset,
        "cp_vctrl_v": pump["cp_vctrl_v"],
        "cp_up_a": pump["cp_up_a"],
        "cp_dn_a": pump["cp_dn_a"],
        "hold_levels_v": hold["hold_levels_v"],
        "hold_tau_s": hold["hold_tau_s"],
        "filter_r_ohm": r,
        "filter_c1_f": c1,
        "filter_c2_f": c2,
        "window_bottom_v": low,
        "window_top_v": high,
        "ring_vctrl_v": points,
        "ring_band_hz": table,
        "band_filtered_share": band_filter["share"],
        "band_bypass_tau_s": band_filter["bypass_tau_s"],
        "band_filter_tau_s": band_filter["filter_tau_s"],
        "divider_fmax_hz": fmax,
        "lock_window_delay_s": delay,
        "bias_settle_s": settle,
    }


# ---------------------------------------------------------------- parameter file

class ParamsError(ValueError):
    pass


def check_params(params):
    """Every key, each with its count of finite values, tables rising where they must."""
    missing = [key for key, _ in KEYS if key not in params]
    if missing:
        raise ParamsError(f"missing {', '.join(missing)}")
    extra = [key for key in params if key not in dict(KEYS)]
    if extra:
        raise ParamsError(f"unknown {', '.join(map(str, extra))}")
    corner = params["corner"]
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise ParamsError(f"corner {corner!r} is not a single word")

    def numbers(key, count):
        values = params[key] if count > 1 else [params[key]]
        try:
            values = [float(value) for value in values]
        except (TypeError, ValueError):
            raise ParamsError(f"{key}: not a number") from None
        if len(values) != count:
            raise ParamsError(f"{key}: {len(values)} values, {count} expected")
        if not all(math.isfinite(value) for value in values):
            raise ParamsError(f"{key}: a value is not finite")
        return values

    for key, count in KEYS:
        if key in ("corner", "ring_band_hz"):
            continue
        values = numbers(key, count)
        if key in POSITIVE and values[0] <= 0:
            raise ParamsError(f"{key}: {values[0]} is not positive")
    for key in ("cp_vctrl_v", "ring_vctrl_v"):
        values = numbers(key, POINTS)
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ParamsError(f"{key}: points do not rise")
    if params["window_bottom_v"] >= params["window_top_v"]:
        raise ParamsError("window_bottom_v is not below window_top_v")
    levels = numbers("hold_levels_v", 3)
    if not 0 < levels[0] < levels[1] < levels[2]:
        raise ParamsError("hold_levels_v: bottom, middle and top do not rise from zero")
    share = numbers("band_filtered_share", 1)[0]
    if not 0 <= share <= 1:
        raise ParamsError(f"band_filtered_share: {share} lies outside 0 to 1")
    if not numbers("band_bypass_tau_s", 1)[0] < numbers("band_filter_tau_s", 1)[0]:
        raise ParamsError("band_bypass_tau_s: the bypass is not faster than the filters' RC")

    table = params["ring_band_hz"]
    if not isinstance(table, dict) or sorted(table) != list(BANDS):
        raise ParamsError("ring_band_hz needs one row for each band 0 to 7")
    # a row of zeros is a band not measured, which the model refuses to run in
    measured = 0
    for band in BANDS:
        try:
            row = [float(value) for value in table[band]]
        except (TypeError, ValueError):
            raise ParamsError(f"ring_band_hz band {band}: not a number") from None
        if len(row) == POINTS and all(value == 0 for value in row):
            continue
        if len(row) != POINTS or not all(math.isfinite(value) and value > 0 for value in row):
            raise ParamsError(f"ring_band_hz band {band}: needs {POINTS} positive frequencies, or zeros if not measured")
        measured += 1
    if not measured:
        raise ParamsError("ring_band_hz: no band is measured")


def format_number(value):
    return f"{float(value):.9g}"


def write_params(path, params, comments=()):
    check_params(params)
    lines = [f"# {comment}" for comment in comments]
    for key, count in KEYS:
        if key == "corner":
            lines.append(f"corner {params['corner']}")
        elif key == "ring_band_hz":
            for band in BANDS:
                lines.append(f"ring_band_hz {band} " + " ".join(format_number(f) for f in params[key][band]))
        elif count == 1:
            lines.append(f"{key} {format_number(params[key])}")
        else:
            lines.append(f"{key} " + " ".join(format_number(value) for value in params[key]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file, keys in the file's order; anything missing, extra or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such parameter file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if fields:
            entries.append((number, fields))

    expected = []
    for key, count in KEYS:
        if key == "ring_band_hz":
            expected += [(key, band) for band in BANDS]
        else:
            expected.append((key, count))
    params = {"ring_band_hz": {}}
    for (number, fields), (key, count) in zip(entries, expected):
        where = f"{path}:{number}"
        if fields[0] != key:
            raise ParamsError(f"{where}: '{fields[0]}' where '{key}' belongs")
        values = fields[1:]
        if key == "corner":
            if len(values) != 1:
                raise ParamsError(f"{where}: corner takes one word")
            params["corner"] = values[0]
            continue
        if key == "ring_band_hz":
            if not values or values[0] != str(count):
                raise ParamsError(f"{where}: ring_band_hz row for band {count} expected")
            values, size = values[1:], POINTS
        else:
            size = count
        if len(values) != size:
            raise ParamsError(f"{where}: {key} has {len(values)} values, {size} expected")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ParamsError(f"{where}: {key} holds a value that is not a number") from None
        if key == "ring_band_hz":
            params[key][count] = numbers
        else:
            params[key] = numbers if size > 1 else numbers[0]
    if len(entries) < len(expected):
        raise ParamsError(f"{path}: key '{expected[len(entries)][0]}' missing at the end of the file")
    if len(entries) > len(expected):
        number, fields = entries[len(expected)]
        raise ParamsError(f"{path}:{number}: unexpected key '{fields[0]}' after the last one")
    try:
        check_params(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
    return params


def main(argv=None):
    """Fit at the corner in the environment and write the parameter file."""
    args = sys.argv[1:] if argv is None else argv
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        target = Path(args[0]) if args else folder / "params.txt"
        params = parameters(env, folder / "fit", log=print)
        write_params(target, params, [f"fitted at corner {env['SIGNOFF_CORNER']} by model/fit.py"])
        print(f"parameters written to {target}")
    except (FitError, ParamsError, WaveformError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
