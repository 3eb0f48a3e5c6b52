import runpy
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

flow_bench = SimpleNamespace(**runpy.run_path(str(ROOT / "benches" / "flow.py")))
FlowError = flow_bench.FlowError

# each case file and where the flow leaves it under WORK_HOME
LAYOUT = {
    "flow_drc.rpt": "reports/sky130hd/pll_ctrl/base/5_route_drc.rpt",
    "flow_antennas.log": "reports/sky130hd/pll_ctrl/base/drt_antennas.log",
    "flow_slack_slow_first.rpt": "reports/sky130hd/pll_ctrl/base/6_corner_slack.rpt",
    "flow_route.log": "logs/sky130hd/pll_ctrl/base/5_2_route.log",
    "flow_metrics.json": "logs/sky130hd/pll_ctrl/base/6_report.json",
    "flow_final.sdc": "results/sky130hd/pll_ctrl/base/6_final.sdc",
}


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path):
    for name, place in LAYOUT.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target)
    return tmp_path


@pytest.mark.parametrize("parse, name, count", [
    (flow_bench.drc_violations, "flow_drc.rpt", 3),
    (flow_bench.antenna_violations, "flow_antennas.log", 2),
])
def test_violation_reports_count_each_entry(parse, name, count):
    assert parse(case(name)) == count
    assert parse("") == 0


@pytest.mark.parametrize("parse, name, change", [
    (flow_bench.drc_violations, "flow_drc.rpt",
     ("\tbbox = (61.9050, 12.3350) - (62.0750, 12.5050) on Layer met2\n", "")),
    (flow_bench.drc_violations, "flow_drc.rpt", ("violation type: Metal Spacing", "violation: Metal Spacing")),
    (flow_bench.antenna_violations, "flow_antennas.log", ("(Gate area) (VIOLATED)", "(Gate area)")),
    (flow_bench.antenna_violations, "flow_antennas.log", ("ratio:   61.05", "ratio:   n/a")),
])
def test_garbled_violation_report_fails(parse, name, change):
    text = case(name)
    assert change[0] in text
    with pytest.raises(FlowError):
        parse(text.replace(*change))


@pytest.mark.parametrize("name, setup, hold", [
    ("flow_slack_slow_first.rpt", -0.25, 0.0486),
    ("flow_slack_fast_first.rpt", 0.31, 0.0664),
])
def test_worst_slack_over_corners_in_either_order(name, setup, hold):
    slacks = flow_bench.corner_slacks(case(name))
    assert flow_bench.worst(slacks, "setup") == pytest.approx(setup)
    assert flow_bench.worst(slacks, "hold") == pytest.approx(hold)


def test_slack_at_each_corner_keeps_its_corner():
    slacks = flow_bench.corner_slacks(case("flow_slack_fast_first.rpt"))
    assert slacks[("fast", "setup")] == pytest.approx(0.31)
    assert slacks[("slow", "setup")] == pytest.approx(1.8)


@pytest.mark.parametrize("text, message", [
    ("slow setup -0.2500\nslow hold 0.1200\nfast setup 1.9984\n", "lacks hold at fast"),
    ("slow setup -0.2500\nslow setup 0.1200\nfast setup 1.9984\nfast hold 0.0486\n", "twice"),
    ("slow setup 1e30\nslow hold 0.1200\nfast setup 1.9984\nfast hold 0.0486\n", "unreadable"),
    ("slow setup 1000000000000000019884624838656.0000\nslow hold 0.1200\n", "no constrained setup"),
    ("typical setup 0.4000\nslow hold 0.1200\nfast setup 1.9984\nfast hold 0.0486\n", "typical"),
    ("", "lacks"),
])
def test_garbled_slack_report_fails(text, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.corner_slacks(text)


def test_route_log_gives_its_last_counts():
    text = case("flow_route.log")
    assert flow_bench.last_count(text, flow_bench.ROUTE_COUNT, "DRC count") == 3
    assert flow_bench.last_count(text, flow_bench.ANTENNA_COUNT, "antenna count") == 2


def test_cell_figures_from_final_metrics():
    assert flow_bench.cell_figures(case("flow_metrics.json")) == (1235, pytest.approx(9964.56))


@pytest.mark.parametrize("text", ['{"finish__design__instance__count__stdcell": 1235}', "{", "[]"])
def test_garbled_metrics_fail(text):
    with pytest.raises(FlowError):
        flow_bench.cell_figures(text)


def test_finished_run_gives_every_figure(tmp_path):
    values = flow_bench.figures(run_folder(tmp_path))
    assert values["violations"] == 5
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(0.0486)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.12)
    assert (values["cells"], values["area_um2"]) == (1235, pytest.approx(9964.56))


@pytest.mark.parametrize("name", sorted(LAYOUT))
def test_missing_report_fails(tmp_path, name):
    (run_folder(tmp_path) / LAYOUT[name]).unlink()
    with pytest.raises(FlowError, match="missing report"):
        flow_bench.figures(tmp_path)


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / LAYOUT["flow_drc.rpt"]).write_text("")
    with pytest.raises(FlowError, match="route log 3"):
        flow_bench.figures(folder)


def test_final_sdc_without_derate_fails(tmp_path):
    folder = run_folder(tmp_path)
    sdc = folder / LAYOUT["flow_final.sdc"]
    sdc.write_text(sdc.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(FlowError, match="derate -late"):
        flow_bench.figures(folder)
