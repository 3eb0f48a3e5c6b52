"""Real-number model in SystemVerilog, built with Verilator by `make model`."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = CASES / "model_params_tt.txt"
SS = CASES / "model_params_ss.txt"
HEADER = "time_s phase_error_s vctrl_v ring_hz band state locked hold"


def build(target):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the PATH")
    result = subprocess.run(["make", "-C", str(ROOT), target], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make {target} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return ROOT / target


@pytest.fixture(scope="session")
def blocks():
    return build("build/model/tb_blocks")


@pytest.fixture(scope="session")
def loop():
    return build("build/model/tb_loop")


def run(binary, *plusargs):
    return subprocess.run([str(binary), *plusargs], capture_output=True, text=True, timeout=60)


def rows(text, header):
    """The numeric rows after a header line, up to the simulator's closing report."""
    lines = text.splitlines()
    start = lines.index(header) + 1
    table = []
    for line in lines[start:]:
        if line.startswith("- "):
            break
        table.append([float(field) for field in line.split()])
    return np.array(table)


def block_rows(binary, header, *plusargs):
    result = run(binary, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return rows(result.stdout, header)


def params(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values.setdefault(fields[0], []).append(fields[1:])
    return values


def number(path, key):
    return float(params(path)[key][0][0])


def edited(path, tmp_path, key, text):
    """A copy of a parameter file with the line of one key replaced (None deletes it)."""
    lines = []
    for line in path.read_text().splitlines():
        if line.split() and line.split()[0] == key:
            if text is None:
                continue
            line = text
        lines.append(line)
    copy = tmp_path / f"edited_{key}.txt"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# filter, solved by a matrix exponential (state v1 on C1, v2 = vctrl on C2)
def filter_matrices(r, c1, c2, hold_r=None):
    a = np.array([[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
    if hold_r is not None:
        a[1, 1] -= 1 / (hold_r * c2)
    return a


def expm(m):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    squarings = max(0, int(np.ceil(np.log2(max(np.abs(m).sum(axis=1).max(), 1e-300)))) + 4)
    scaled = m / 2 ** squarings
    term = np.eye(len(m))
    total = term.copy()
    for k in range(1, 20):
        term = term @ scaled / k
        total += term
    for _ in range(squarings):
        total = total @ total
    return total


def advance(a, b, state, dt):
    """x' = A x + b from state over dt, through the exponential of the augmented matrix."""
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a * dt
    augmented[:2, 2] = b * dt
    return (expm(augmented) @ np.append(state, 1.0))[:2]


# divider

@pytest.mark.parametrize("modulus", [12, 15, 16, 19])
def test_forced_ring_gives_fb_period_of_n_ring_cycles(blocks, modulus):
    ring = 0.95e9
    table = block_rows(blocks, "edge rise_s fall_s", f"+params={TT}", "+test=divider",
                       f"+n={modulus}", f"+force_hz={ring}")
    rises, falls = table[:, 1], table[:, 2]
    assert len(rises) == 6
    assert rises[0] == pytest.approx((modulus - 0.5) / ring, abs=2e-15)
    assert np.diff(rises) == pytest.approx(modulus / ring, abs=2e-15)

    # fb lasts one prescaler cycle, which divides by 5 first when S > 0
    cycles = 5 if modulus % 4 else 4
    assert falls - rises == pytest.approx(cycles / ring, abs=2e-15)


def test_first_fb_edge_follows_fb_first(blocks):
    ring = 0.8e9
    table = block_rows(blocks, "edge rise_s fall_s", f"+params={TT}", "+test=divider", "+n=16",
                       f"+force_hz={ring}", "+fb_first=7")
    assert table[0, 1] == pytest.approx(6.5 / ring, abs=2e-15)
    assert table[1, 1] - table[0, 1] == pytest.approx(16 / ring, abs=2e-15)


@pytest.mark.parametrize("ring, counted", [(1.2e9, 2), (0.9e9, 1)])
def test_divider_counts_every_second_edge_above_its_limit(blocks, tmp_path, ring, counted):
    limited = edited(TT, tmp_path, "divider_fmax_hz", "divider_fmax_hz 1.0e9")
    table = block_rows(blocks, "edge rise_s fall_s", f"+params={limited}", "+test=divider",
                       "+n=19", f"+force_hz={ring}")
    assert np.diff(table[:, 1]) == pytest.approx(counted * 19 / ring, abs=2e-15)


# PFD

@pytest.mark.parametrize("path", [TT, SS])
def test_pfd_overlap_equals_its_reset_time(blocks, path):
    reset = number(path, "pfd_reset_s")
    table = block_rows(blocks, "lag_s up_s dn_s overlap_s", f"+params={path}", "+test=pfd")
    lag, up, dn, overlap = table.T
    assert len(lag) == 4
    assert overlap == pytest.approx(reset, abs=1e-15)
    assert up == pytest.approx(np.maximum(lag, 0) + reset, abs=1e-15)
    assert dn == pytest.approx(np.maximum(-lag, 0) + reset, abs=1e-15)


# filter

def test_filter_follows_closed_form_for_constant_current(blocks):
    r, c1, c2 = (number(TT, key) for key in ["filter_r_ohm", "filter_c1_f", "filter_c2_f"])
    table = block_rows(blocks, "time_s current_a vctrl_v c1_v", f"+params={TT}", "+test=filter",
                       "+vctrl0=0.9")
    times, currents, vctrl, c1_v = table.T
    assert len(times) == 6
    assert vctrl[0] == c1_v[0] == 0.9

    # closed form: d relaxes to I R C1/(C1 + C2) with tau, the charge grows as I t
    tau = r * c1 * c2 / (c1 + c2)
    v1, v2 = 0.9, 0.9
    a = filter_matrices(r, c1, c2)
    state = np.array([0.9, 0.9])
    for k in range(1, len(times)):
        dt, current = times[k] - times[k - 1], currents[k - 1]
        settled = current * r * c1 / (c1 + c2)
        d = settled + (v2 - v1 - settled) * np.exp(-dt / tau)
        charge = c1 * v1 + c2 * v2 + current * dt
        v1, v2 = (charge - c2 * d) / (c1 + c2), (charge + c1 * d) / (c1 + c2)
        state = advance(a, np.array([0.0, current / c2]), state, dt)
        assert v2 == pytest.approx(state[1], abs=1e-9)
        assert vctrl[k] == pytest.approx(v2, abs=1e-9)
        assert c1_v[k] == pytest.approx(v1, abs=1e-9)

    # 35.2 uA for 5 ns lifts vctrl by far more than C1 alone would take
    assert vctrl[1] - 0.9 > 35.2e-6 * 5e-9 / (c1 + c2) * 10


@pytest.mark.parametrize("level", [0, 1, 2])
def test_hold_pulls_vctrl_to_its_level(blocks, level):
    # vctrl approaches the level in one time constant, and C1 follows it through R
    target = float(params(TT)["hold_levels_v"][0][level])
    r, c1, tau = (number(TT, key) for key in ["filter_r_ohm", "filter_c1_f", "hold_tau_s"])
    table = block_rows(blocks, "time_s vctrl_v c1_v", f"+params={TT}", "+test=hold", "+vctrl0=0.2",
                       f"+level={level}")
    times, vctrl, c1_v = table.T
    exact = target + (0.2 - target) * np.exp(-times / tau)
    assert np.allclose(vctrl, exact, atol=0.002 * abs(target - 0.2))
    assert abs(vctrl[-1] - target) < 1e-3

    # C1 driven through R by that vctrl, in closed form
    k = r * c1
    lag = target + (0.2 - target) * (tau * np.exp(-times / tau) - k * np.exp(-times / k)) / (tau - k)
    assert np.allclose(c1_v, lag, atol=0.002 * abs(target - 0.2))


def test_hold_time_constant_doubles(blocks, tmp_path):
    tau = number(TT, "hold_tau_s")
    slower = edited(TT, tmp_path, "hold_tau_s", f"hold_tau_s {2 * tau:.9g}")
    times, fast, _ = block_rows(blocks, "time_s vctrl_v c1_v", f"+params={TT}", "+test=hold",
                                "+vctrl0=0.2", "+level=2").T
    _, slow, _ = block_rows(blocks, "time_s vctrl_v c1_v", f"+params={slower}", "+test=hold",
                            "+vctrl0=0.2", "+level=2").T
    target = float(params(TT)["hold_levels_v"][0][2])
    at = int(np.searchsorted(times, tau))
    assert (target - slow[at]) / (target - 0.2) == pytest.approx(np.exp(-times[at] / (2 * tau)), abs=0.01)
    assert (target - fast[at]) / (target - 0.2) == pytest.approx(np.exp(-times[at] / tau), abs=0.01)


# ring's band filters

@pytest.fixture(scope="session")
def ring_alone(tmp_path_factory):
    """The ring model on its own testbench, tests/cases/tb_ring_filter.sv."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the PATH")
    folder = tmp_path_factory.mktemp("tb_ring_filter")
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-O2", "--build-jobs", "2",
               "--top-module", "tb_ring_filter", "-Mdir", str(folder / "obj"), "-o", "../tb_ring_filter",
               str(ROOT / "model" / "pll_model_pkg.sv"), str(ROOT / "model" / "ring_vco_model.sv"),
               str(CASES / "tb_ring_filter.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"verilator failed on tb_ring_filter:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return folder / "tb_ring_filter"


def ring_table(path):
    return {int(row[0]): [float(value) for value in row[1:]] for row in params(path)["ring_band_hz"]}


def ring_run(binary, tmp_path, schedule, vctrl, path=TT):
    """Edges and the frequencies they set, with band and hold from (time, band, hold, sample) rows."""
    file = tmp_path / "schedule.txt"
    file.write_text("".join(f"{time:.12e} {band} {hold} {sample}\n" for time, band, hold, sample in schedule))
    table = block_rows(binary, "edge_s ring_hz", f"+params={path}", f"+schedule={file}", f"+vctrl={vctrl}")
    assert len(table) == sum(row[3] for row in schedule)
    return table[:, 0], table[:, 1]


def filtered_frequencies(path, schedule, point, edges):
    """Closed form: the held level relaxes toward the band's own with the RC, or the bypass's while hold is high."""
    table = ring_table(path)
    share = number(path, "band_filtered_share")
    taus = {0: number(path, "band_filter_tau_s"), 1: number(path, "band_bypass_tau_s")}
    middle = len(table[0]) // 2
    frequencies = []
    for edge in edges:
        since, band, hold, _ = schedule[0]
        held = table[band][middle]
        for time, next_band, next_hold, _ in [row for row in schedule[1:] if row[0] <= edge] + [(edge, None, None, 0)]:
            target = table[band][middle]
            held = target + (held - target) * math.exp(-(time - since) / taus[hold])
            since = time
            if next_band is not None:
                band, hold = next_band, next_hold
        frequencies.append(table[band][point] * (1 + share * (held / table[band][middle] - 1)))
    return np.array(frequencies)


def test_band_step_with_hold_low_moves_the_unfiltered_share_at_once_and_the_rest_with_the_rc(ring_alone, tmp_path):
    share, tau = number(TT, "band_filtered_share"), number(TT, "band_filter_tau_s")
    middle = params(TT)["ring_vctrl_v"][0][3]
    step = 1e-6
    schedule = [(0.0, 3, 0, 0), (0.5e-6, 3, 0, 1), (step, 4, 0, 0), (step + 1e-12, 4, 0, 1)]
    schedule += [(step + k * tau, 4, 0, 1) for k in (0.5, 1, 2, 3)]
    edges, ring = ring_run(ring_alone, tmp_path, schedule, middle)
    low, high = ring_table(TT)[3][3], ring_table(TT)[4][3]
    assert ring[0] == pytest.approx(low, rel=1e-12)

    # at the first edge after the step the ring has taken the unfiltered share
    assert edges[1] - step < 2e-9
    taken = (ring[1:] - low) / (high - low)
    assert taken[0] == pytest.approx(1 - share, abs=1e-4)

    # and the filtered share follows with the RC, e^-1 of it left after tau
    left = (1 - taken) / share
    assert left == pytest.approx(np.exp(-(edges[1:] - step) / tau), abs=1e-9)
    assert left[2] == pytest.approx(math.exp(-1), abs=1e-4)
    assert ring == pytest.approx(filtered_frequencies(TT, schedule, 3, edges), rel=1e-9)


def test_band_step_with_hold_high_settles_with_the_bypass(ring_alone, tmp_path):
    share, tau = number(TT, "band_filtered_share"), number(TT, "band_bypass_tau_s")
    middle = params(TT)["ring_vctrl_v"][0][3]
    step = 1e-6
    schedule = [(0.0, 4, 1, 0), (step, 3, 1, 0), (step + 1e-12, 3, 1, 1)]
    schedule += [(step + k * tau, 3, 1, 1) for k in (1, 2, 5)]
    edges, ring = ring_run(ring_alone, tmp_path, schedule, middle)
    low, high = ring_table(TT)[3][3], ring_table(TT)[4][3]
    left = (ring - low) / (share * (high - low))
    assert left == pytest.approx(np.exp(-(edges - step) / tau), abs=1e-9)
    assert left[1] == pytest.approx(math.exp(-1), abs=0.02)
    assert left[3] < 0.01


def test_band_and_hold_changes_in_a_row_compose(ring_alone, tmp_path):
    # off the middle point, so the filtered share scales a frequency that is not the level's
    point = 1
    vctrl = params(TT)["ring_vctrl_v"][0][point]
    schedule = [(0.0, 3, 0, 0)]
    for time, band, hold in [(1e-6, 4, 0), (3e-6, 6, 0), (5e-6, 6, 1), (5.05e-6, 2, 1), (5.1e-6, 2, 0),
                             (6e-6, 5, 0), (8e-6, 1, 0)]:
        schedule += [(time, band, hold, 0), (time + 1e-12, band, hold, 1), (time + 20e-9, band, hold, 1)]
    schedule += [(30e-6, 1, 0, 1)]
    edges, ring = ring_run(ring_alone, tmp_path, schedule, vctrl)
    assert ring == pytest.approx(filtered_frequencies(TT, schedule, point, edges), rel=1e-9)

    # the last step starts from a level that two earlier steps left, neither settled
    table = ring_table(TT)
    assert abs(ring[-3] / table[1][point] - 1) > 0.05


# loop

def step_vctrl(path, band, frequency):
    """vctrl that puts the ring at the frequency, from the band's table."""
    values = params(path)
    grid = np.array(values["ring_vctrl_v"][0], dtype=float)
    table = np.array(values["ring_band_hz"][band][1:], dtype=float)
    return float(np.interp(frequency, table, grid))


def loop_rows(loop, tmp_path, *plusargs):
    out = tmp_path / "loop.txt"
    result = run(loop, *plusargs, f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    text = out.read_text().splitlines()
    assert text[0] == HEADER
    table = np.array([[float(field) for field in line.split()] for line in text[1:]])
    assert table.shape[1] == 8
    return table


def step_run(loop, tmp_path, step):
    vctrl0 = step_vctrl(TT, 4, 950e6)
    return loop_rows(loop, tmp_path, f"+params={TT}", "+mode=step", "+n=19", "+stop_us=1.6",
                     "+band=4", f"+vctrl0={vctrl0:.6f}", f"+step_s={step}", "+fb_first=19"), vctrl0


def test_step_with_reference_leading_raises_vctrl_and_settles(loop, tmp_path):
    table, vctrl0 = step_run(loop, tmp_path, 0.5e-9)
    time, error, vctrl = table[:, 0], table[:, 1], table[:, 2]
    assert error[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert time[0] == pytest.approx(18.5 / 950e6 - 0.5e-9, rel=1e-4)
    assert vctrl[0] == pytest.approx(vctrl0, abs=1e-6)
    assert vctrl[1] > vctrl0 + 1e-3
    assert np.all(table[:, 4] == 4) and np.all(table[:, 5:] == 0)

    # decay: each 0.4 us the worst error shrinks, and it ends near zero
    spans = [np.max(np.abs(error[(time >= start) & (time < start + 0.4e-6)]))
             for start in [0.0, 0.4e-6, 0.8e-6, 1.2e-6]]
    assert spans[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert spans[1] < spans[0] / 3 and spans[2] < spans[1] and spans[3] < spans[2]
    assert np.max(np.abs(error[time > 1.5e-6])) < 15e-12


def test_step_with_reference_lagging_lowers_vctrl(loop, tmp_path):
    table, vctrl0 = step_run(loop, tmp_path, -0.5e-9)
    assert table[0, 1] == pytest.approx(-0.5e-9, abs=1e-15)
    assert table[1, 2] < vctrl0 - 1e-3


@pytest.mark.parametrize("modulus", [19, 12])
def test_cold_start_locks_within_50_ps_and_stays(loop, tmp_path, modulus):
    table = loop_rows(loop, tmp_path, f"+params={TT}", "+mode=cold", f"+n={modulus}",
                      "+stop_us=12")
    time, error, ring = table[:, 0], table[:, 1], table[:, 3]
    assert time[0] == pytest.approx(20e-9, abs=1e-12)
    assert np.isnan(error[0]) and ring[0] == 0

    outside = np.where(~(np.abs(error) < 50e-12))[0]
    assert outside[-1] + 1 < len(time)
    settled = time[outside[-1] + 1]
    assert settled < 10e-6
    assert ring[-1] == pytest.approx(modulus * 50e6, rel=1e-4)

    # state and locked as read through the bus
    assert table[-1, 5] == 4 and table[-1, 6] == 1
    assert set(table[:, 5]) >= {1, 2, 3, 4}

    # hold high through the search, low once it ends
    assert table[0, 7] == 1 and table[-1, 7] == 0


# bad input

def test_missing_parameter_file_fails(loop, tmp_path):
    result = run(loop, f"+params={tmp_path / 'absent.txt'}", "+mode=step", "+n=19", "+stop_us=0.1",
                 "+band=4", "+step_s=0.5e-9", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_no_parameter_plusarg_fails(loop, tmp_path):
    result = run(loop, "+mode=step", "+n=19", "+stop_us=0.1", "+band=4", "+step_s=0.5e-9",
                 f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert "+params=FILE" in result.stdout + result.stderr


@pytest.mark.parametrize("key, text, message", [
    ("filter_r_ohm", "filter_r_ohm 1.3e4x", "does not parse"),
    ("cp_up_a", "cp_up_a 35e-6 35e-6 35e-6 35e-6 35e-6 35e-6", "takes 7 values"),
    ("hold_tau_s", None, "expected key 'hold_tau_s'"),
    ("hold_levels_v", "hold_levels_v 0.45 1.35 0.9", "must rise"),
    ("corner", "vdd_v 1.8", "expected key 'corner'"),
    ("ring_vctrl_v", "ring_vctrl_v 0.45 0.6 0.75 0.7 1.05 1.2 1.35", "must rise"),
    ("band_filtered_share", None, "expected key 'band_filtered_share'"),
    ("band_filtered_share", "band_filtered_share 1.2", "band_filtered_share must lie between 0 and 1"),
    ("band_bypass_tau_s", "band_bypass_tau_s 30e-6", "shorter than band_filter_tau_s"),
])
def test_garbled_parameter_file_fails(loop, tmp_path, key, text, message):
    broken = edited(TT, tmp_path, key, text)
    result = run(loop, f"+params={broken}", "+mode=step", "+n=19", "+stop_us=0.1", "+band=4",
                 "+step_s=0.5e-9", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_a_parameter_file_without_the_band_filter_fails(loop, tmp_path):
    lines = [line for line in TT.read_text().splitlines() if not line.startswith("band_")]
    old = tmp_path / "without_band_filter.txt"
    old.write_text("\n".join(lines) + "\n")
    result = run(loop, f"+params={old}", "+mode=step", "+n=19", "+stop_us=0.1", "+band=4",
                 "+step_s=0.5e-9", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert "expected key 'band_filtered_share', found 'divider_fmax_hz'" in result.stdout + result.stderr


def only_band(path, tmp_path, kept):
    """A copy of a parameter file whose other bands are zero, as the loop bench writes it."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["ring_band_hz"] and int(fields[1]) != kept:
            line = f"ring_band_hz {fields[1]} " + " ".join(["0"] * (len(fields) - 2))
        lines.append(line)
    copy = tmp_path / f"band_{kept}_only.txt"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def test_a_step_run_needs_only_its_band(loop, tmp_path):
    vctrl0 = step_vctrl(TT, 4, 950e6)
    arguments = ["+mode=step", "+n=19", "+stop_us=0.2", f"+vctrl0={vctrl0:.6f}", "+step_s=0.5e-9",
                 "+fb_first=19"]
    kept = loop_rows(loop, tmp_path, f"+params={only_band(TT, tmp_path, 4)}", *arguments, "+band=4")
    whole = loop_rows(loop, tmp_path, f"+params={TT}", *arguments, "+band=4")
    assert np.array_equal(kept, whole)

    result = run(loop, f"+params={only_band(TT, tmp_path, 3)}", *arguments, "+band=4",
                 f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert "band 4 was not measured" in result.stdout + result.stderr


@pytest.mark.parametrize("plusarg", ["+vctrl0=0.9V", "+n=21", "+mode=warm"])
def test_garbled_plusarg_fails(loop, tmp_path, plusarg):
    arguments = {"+mode": "+mode=step", "+n": "+n=19", "+vctrl0": "+vctrl0=0.9"}
    arguments[plusarg.split("=")[0]] = plusarg
    result = run(loop, f"+params={TT}", *arguments.values(), "+stop_us=0.1", "+band=4",
                 "+step_s=0.5e-9", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
