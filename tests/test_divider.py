import numpy as np
import pytest

from measure import divider
from measure.divider import FAST_HZ, analyse
from measure.prescaler import AnalysisError
from measure.wave import crossings

VDD = 1.8
STEP = 5e-12
PLAN = [(n, speed) for n in range(12, 20) for speed in ("fast", "lock")]


def square(time, rises, falls):
    """High after each rise until the next fall."""
    marks = np.concatenate((np.asarray(rises, float), np.asarray(falls, float)))
    kinds = np.concatenate((np.ones(len(rises)), np.zeros(len(falls))))
    order = np.argsort(marks, kind="stable")
    marks, kinds = marks[order], kinds[order]
    last = np.searchsorted(marks, time, side="right") - 1
    return np.where(last >= 0, kinds[np.maximum(last, 0)], 0.0) * VDD


def divider_run(plan=PLAN, periods=None, lead=26, faults=None, missing=(), fb_delay=400e-12):
    """Waveforms of the divider bench from a behavioural model of the counters.

    faults maps (n, speed) to the fault put into one checked fb period of that case:
    "extra" adds an input cycle to one prescaler cycle, "swallow" turns a 4 and a 4
    into a 5 and a 3 (the period stays N), "fall" moves one fb falling edge, and
    "late" or "early" moves one fb rising edge by 0.6 input periods.
    fb_delay is fb's lag behind the prescaler edge that launches it.
    """
    faults = faults or {}
    periods = periods or {"fast": 5, "lock": 3}
    edges, case_of_edge = [], []
    now = 0.0
    cases = [case for case in plan if case not in missing]
    for index, (n, speed) in enumerate(cases):
        frequency = n * 50e6 if speed == "lock" else FAST_HZ
        # the bench runs its last case one period longer, since fb trails the clock
        extra = (lead if index == 0 else 0) + (n if index == len(cases) - 1 else 0)
        for _ in range(periods[speed] * n + extra):
            edges.append(now)
            case_of_edge.append(index)
            now += 1 / frequency
    edges = np.array(edges)

    # registered counters as in the netlists, one step per prescaler cycle
    q, c, mc, load = 0, 0, 0, 0
    edge = 0
    pout_rises, fb_rises, fb_falls = [], [], []
    fb_count = {}
    done = set()
    while edge < len(edges) - 6:
        n, speed = cases[case_of_edge[edge]]
        p, s = divmod(n, 4)
        if load:
            q, c, mc, load = p, s, int(s != 0), 0
        else:
            mc = int(c >= 2)
            c = max(c - 1, 0)
            load = int(q == 2)
            q = (q - 1) % 8
        modulus = 5 if mc else 4
        launch = edges[edge] + 150e-12
        pout_rises.append(launch)
        key = (n, speed)
        fault = faults.get(key) if fb_count.get(key) == (3 if speed == "fast" else 2) else None
        if load:
            shift = {"late": 0.6, "early": -0.6}.get(fault, 0) if (key, "shift") not in done else 0
            if shift:
                done.add((key, "shift"))
            fb_rises.append(launch + fb_delay + shift * (edges[edge + 1] - edges[edge]))
            fb_count[key] = fb_count.get(key, 0) + 1
        elif len(fb_falls) < len(fb_rises):
            fall = launch + fb_delay
            if fault == "fall" and "fall" not in done:
                fall += edges[edge + 1] - edges[edge]
                done.add("fall")
            fb_falls.append(fall)
        if fault == "extra" and not load and (key, "extra") not in done:
            modulus += 1
            done.add((key, "extra"))
        if fault == "swallow" and not load and modulus == 4:
            if (key, "five") not in done:
                modulus = 5
                done.add((key, "five"))
            elif (key, "three") not in done:
                modulus = 3
                done.add((key, "three"))
        edge += modulus

    time = np.arange(0, now, STEP)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 1)
    period = np.diff(edges, append=edges[-1] + (edges[-1] - edges[-2]))[index]
    clk = np.where(time - edges[index] < period / 2, VDD, 0.0)
    pout_falls = [rise + 2 * period[min(int(rise / STEP), len(time) - 1)] for rise in pout_rises]
    columns = {
        "time": time,
        "v(clk)": clk,
        "v(pout)": square(time, pout_rises, pout_falls),
        "v(fb)": square(time, fb_rises, fb_falls),
    }
    settings = np.array([divmod(cases[i][0], 4) for i in range(len(cases))])
    case_index = np.array(case_of_edge)[index]
    p = settings[case_index, 0]
    s = settings[case_index, 1]
    columns["v(p0)"] = (p & 1) * VDD
    columns["v(p1)"] = ((p >> 1) & 1) * VDD
    columns["v(p2)"] = ((p >> 2) & 1) * VDD
    columns["v(s0)"] = (s & 1) * VDD
    columns["v(s1)"] = ((s >> 1) & 1) * VDD
    return columns


def test_every_n_is_recovered_exactly():
    assert analyse(divider_run())["miscounts"] == 0


def test_a_period_of_n_plus_one_is_caught():
    figures = analyse(divider_run(faults={(14, "lock"): "extra"}))
    assert figures["miscounts"] == 1
    assert 14 in figures["failures"]


def test_a_swallow_count_off_by_one_is_caught_with_the_period_right():
    figures = analyse(divider_run(faults={(16, "fast"): "swallow"}))
    assert figures["miscounts"] == 1
    assert "prescaler periods" in figures["failures"][16][0]
    assert "input cycles" not in figures["failures"][16][0]


def test_only_rising_edges_of_fb_count():
    assert analyse(divider_run(faults={(17, "lock"): "fall", (12, "fast"): "fall"}))["miscounts"] == 0


@pytest.mark.parametrize(
    "faults, count",
    [
        ({(13, "lock"): "extra", (13, "fast"): "extra"}, 1),
        ({(13, "lock"): "extra", (18, "fast"): "extra"}, 2),
        ({(18, "lock"): "extra", (13, "fast"): "extra"}, 2),
        ({(19, "fast"): "extra"}, 1),
    ],
)
def test_miscounts_count_values_of_n(faults, count):
    assert analyse(divider_run(faults=faults))["miscounts"] == count


def test_a_missing_case_fails():
    with pytest.raises(AnalysisError, match="N = 17 fast"):
        analyse(divider_run(missing=[(17, "fast")]))


def test_a_dead_feedback_is_a_miscount_for_every_n():
    columns = divider_run()
    columns["v(fb)"] = np.zeros_like(columns["time"])
    assert analyse(columns)["miscounts"] == 8


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider.main() == 1
    assert "no such waveform file" in capsys.readouterr().err

    (tmp_path / "divider.txt").write_text(" time v(clk) v(pout)\n 0 0 0\n 1e-9 0 0\n")
    assert divider.main() == 1
    assert "no column" in capsys.readouterr().err


def test_the_file_is_read_and_printed(tmp_path, monkeypatch, capsys):
    columns = divider_run(faults={(15, "lock"): "extra"})
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])[::2]
    text = " " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (tmp_path / "divider.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divider.main() == 0
    captured = capsys.readouterr()
    assert "miscounts = 1" in captured.out
    assert "N = 15" in captured.err


def fb_counts(columns):
    """Input cycles between consecutive fb rises, for every fb period of the run."""
    clk = crossings(columns["time"], columns["v(clk)"], VDD / 2, "rise")
    fb = crossings(columns["time"], columns["v(fb)"], VDD / 2, "rise")
    return [int(np.count_nonzero((clk > a) & (clk <= b))) for a, b in zip(fb[:-1], fb[1:])]


def test_a_feedback_lag_longer_than_a_fast_period_is_no_miscount():
    # 950 ps from clk to fb is over a period at 1.3 GHz and under one at N x 50 MHz.
    # From lead 13 each fast run ends just after an fb launch, so counted from
    # fb to fb every lock run opens with a period one cycle short, as at ff_high_rc.
    lagging = divider_run(lead=13, fb_delay=800e-12)
    short, long = fb_counts(divider_run(lead=13)), fb_counts(lagging)
    assert len(short) == len(long)
    assert sum(b == a - 1 for a, b in zip(short, long)) == 8
    assert analyse(lagging)["miscounts"] == 0


@pytest.mark.parametrize(
    "case, fault, problem",
    [
        ((15, "lock"), "extra", "16 input cycles"),
        ((17, "fast"), "extra", "18 input cycles"),
        ((16, "lock"), "swallow", "prescaler periods [4, 5, 3, 4]"),
    ],
)
def test_a_long_feedback_lag_still_shows_a_wrong_period(case, fault, problem):
    figures = analyse(divider_run(lead=13, faults={case: fault}, fb_delay=800e-12))
    assert figures["miscounts"] == 1
    assert problem in figures["failures"][case[0]][0]


@pytest.mark.parametrize("fault", ["late", "early"])
@pytest.mark.parametrize("case", [(13, "fast"), (18, "lock")])
def test_a_feedback_edge_that_moves_against_its_prescaler_edge_is_caught(case, fault):
    figures = analyse(divider_run(faults={case: fault}, fb_delay=800e-12))
    assert figures["miscounts"] == 1
    assert "fb's lag behind the prescaler moved" in figures["failures"][case[0]][0]
    assert "input cycles" not in figures["failures"][case[0]][0]


@pytest.mark.parametrize("delay, count", [(77e-12, 0), (460e-12, 1)])
def test_a_feedback_edge_moved_by_a_tenth_of_a_period_is_no_miscount(delay, count):
    # a tenth and 0.6 of a period at 1.3 GHz, on an fb edge inside N = 13's fast run
    columns = divider_run()
    time, fb = columns["time"], columns["v(fb)"]
    rises = crossings(time, fb, VDD / 2, "rise")
    moved = (time >= rises[10]) & (time < rises[10] + delay)
    columns["v(fb)"] = np.where(moved, 0.0, fb)
    assert analyse(columns)["miscounts"] == count


@pytest.mark.parametrize("lead", range(14, 50, 3))
def test_every_n_is_recovered_wherever_the_count_starts(lead):
    assert analyse(divider_run(lead=lead))["miscounts"] == 0


def test_four_fast_periods_leave_too_few_to_judge_at_an_unlucky_phase():
    figures = analyse(divider_run(periods={"fast": 4, "lock": 3}, lead=24))
    assert figures["miscounts"] >= 1
    assert all("fb periods to check" in " ".join(problems) for problems in figures["failures"].values())
