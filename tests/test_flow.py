import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load()


def run_folder(tmp_path, corners="flow_corners_slow_setup.rpt", route="flow_route.json", report="flow_report.json"):
    """A flow run's folder holding the given case files where the flow writes them."""
    placed = {"reports": (corners, "6_corners.rpt"), "logs": (route, "5_2_route.json")}
    for folder, (case, name) in placed.items():
        target = tmp_path / folder / flow.DESIGN
        target.mkdir(parents=True, exist_ok=True)
        if case:
            shutil.copy(CASES / case, target / name)
    if report:
        shutil.copy(CASES / report, tmp_path / "logs" / flow.DESIGN / "6_report.json")
    return tmp_path


# KNOWN VALUES

def test_figures_known_values(tmp_path):
    result = flow.figures(run_folder(tmp_path))
    assert result["route_violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(0.2794)
    assert result["hold_slack_ns"] == pytest.approx(0.0214)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.5582)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.0515)
    assert result["cells"] == 16126
    assert result["area_um2"] == pytest.approx(1650.6)


def test_main_prints_figures(tmp_path, capsys):
    flow.main([str(run_folder(tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 0.2794" in lines
    assert "hold_slack_ns = 0.0214" in lines


# WORST CORNER

@pytest.mark.parametrize("case, setup, hold", [("flow_corners_slow_setup.rpt", 0.2794, 0.0214),
                                               ("flow_corners_fast_setup.rpt", -0.0153, 0.0127)])
def test_worst_corner_in_either_order(tmp_path, case, setup, hold):
    result = flow.figures(run_folder(tmp_path, corners=case))
    assert result["setup_slack_ns"] == pytest.approx(setup)
    assert result["hold_slack_ns"] == pytest.approx(hold)


# BAD REPORTS

@pytest.mark.parametrize("case, message", [("flow_corners_no_fast.rpt", "no slack for fast"),
                                           ("flow_corners_garbled.rpt", "unparsed line"),
                                           ("flow_corners_untimed.rpt", "no path is timed"),
                                           (None, "missing")])
def test_bad_corner_report_fails(tmp_path, case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(run_folder(tmp_path, corners=case))


@pytest.mark.parametrize("route, report", [("flow_route_no_count.json", "flow_report.json"),
                                           ("flow_route.json", None),
                                           ("flow_corners_garbled.rpt", "flow_report.json")])
def test_bad_metrics_fail(tmp_path, route, report):
    with pytest.raises(flow.FlowError):
        flow.figures(run_folder(tmp_path, route=route, report=report))


def test_main_exits_on_a_missing_run(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        flow.main([str(tmp_path)])


# FLOORPLAN CHECK

def floorplan_folder(tmp_path, report="flow_floorplan_go.rpt", sdc="flow_floorplan.sdc", metrics="flow_floorplan.json"):
    """A flow run's folder after floorplan, holding the given case files where the flow writes them."""
    placed = {"reports": (report, "2_floorplan_final.rpt"), "results": (sdc, "2_floorplan.sdc"),
              "logs": (metrics, "2_1_floorplan.json")}
    for folder, (case, name) in placed.items():
        target = tmp_path / folder / flow.DESIGN
        target.mkdir(parents=True, exist_ok=True)
        if case:
            shutil.copy(CASES / case, target / name)
    return tmp_path


@pytest.mark.parametrize("report, sdc, stop, slack, clock, period", [
    ("flow_floorplan_stop.rpt", "flow_floorplan_period_in_ns.sdc", True, -0.49448, "clk_div", 0.0008),
    ("flow_floorplan_go.rpt", "flow_floorplan.sdc", False, 0.30471, "clk_div", 0.8),
    ("flow_floorplan_just_stop.rpt", "flow_floorplan.sdc", True, -1.60001, "clk_div", 0.8),
    ("flow_floorplan_just_go.rpt", "flow_floorplan.sdc", False, -1.59999, "clk_div", 0.8)])
def test_floorplan_known_verdicts(tmp_path, report, sdc, stop, slack, clock, period):
    verdict = flow.floorplan(floorplan_folder(tmp_path, report=report, sdc=sdc))
    assert verdict["stop"] is stop
    assert verdict["setup_slack_ns"] == pytest.approx(slack)
    assert verdict["clock"] == clock
    assert verdict["period_ns"] == pytest.approx(period)


def test_floorplan_stop_prints_the_slack(tmp_path, capsys):
    folder = floorplan_folder(tmp_path, report="flow_floorplan_stop.rpt", sdc="flow_floorplan_period_in_ns.sdc")
    with pytest.raises(SystemExit) as stopped:
        flow.main(["--floorplan", str(folder)])
    assert stopped.value.code == flow.STOP
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# the flow stops after floorplan")
    assert lines[1:] == ["setup_slack_ns = -0.49448"]


def test_floorplan_go_on_prints_no_figure(tmp_path, capsys):
    flow.main(["--floorplan", str(floorplan_folder(tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("# ")


@pytest.mark.parametrize("files, message", [
    ({"report": "flow_floorplan_garbled.rpt"}, "not a number"),
    ({"report": "flow_floorplan_no_slack.rpt"}, "0 lines 'worst slack max'"),
    ({"report": "flow_floorplan_untimed.rpt"}, "not a finite number"),
    ({"report": None}, "missing"),
    ({"sdc": "flow_floorplan_garbled.sdc"}, "not a number"),
    ({"sdc": "flow_floorplan_no_clock.sdc"}, "creates no clock"),
    ({"sdc": None}, "missing"),
    ({"metrics": "flow_floorplan_no_unit.json"}, "time unit None"),
    ({"metrics": "flow_floorplan_garbled.sdc"}, "not a JSON object"),
    ({"metrics": None}, "missing")])
def test_bad_floorplan_input_fails(tmp_path, files, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.floorplan(floorplan_folder(tmp_path, **files))


def test_floorplan_check_exits_on_bad_input(tmp_path):
    with pytest.raises(SystemExit) as failed:
        flow.main(["--floorplan", str(floorplan_folder(tmp_path, sdc=None))])
    assert failed.value.code not in (0, None, flow.STOP)
