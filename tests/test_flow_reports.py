"""Flow report reader"""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
SPEC = importlib.util.spec_from_file_location("run_flow", SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

FINAL = {
    "finish__timing__setup__ws": 3.43,
    "finish__timing__hold__ws": 0.094,
    "finish__design__instance__area__stdcell": 25750.0,
    "finish__design__die__area": 60740.0,
}
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
TIMING = "finish report_checks -path_delay min\nCorner: fast\n slack (MET)\nfinish report_checks -path_delay max\nCorner: slow\n"
SDC = "create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Write a flow run's reports under a project root in tmp_path."""
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    folder = tmp_path / "build" / "flow"
    logs = folder / "logs" / flow.RUN
    reports = folder / "reports" / flow.RUN
    results = folder / "results" / flow.RUN
    for path in (logs, reports, results):
        path.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(FINAL))
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE))
    (reports / "6_finish.rpt").write_text(TIMING)
    (reports / "5_route_drc.rpt").write_text("")
    (results / "6_final.sdc").write_text(SDC)
    return folder


def test_clean_run(run):
    figures = flow.figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(3.43)
    assert figures["hold_slack_ns"] == pytest.approx(0.094)
    assert figures["route_violations"] == 0
    assert figures["area_um2"] == pytest.approx(25750.0)


def test_route_violations_counted(run):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1})
    (run / "logs" / flow.RUN / "5_2_route.json").write_text(json.dumps(route))
    (run / "reports" / flow.RUN / "5_route_drc.rpt").write_text(VIOLATION * 2)
    assert flow.figures(run)["route_violations"] == 3


@pytest.mark.parametrize("name", ["logs/{}/6_report.json", "logs/{}/5_2_route.json", "reports/{}/6_finish.rpt",
                                  "reports/{}/5_route_drc.rpt", "results/{}/6_final.sdc"])
def test_missing_report_fails(run, name):
    (run / name.format(flow.RUN)).unlink()
    with pytest.raises(SystemExit, match="is missing"):
        flow.figures(run)


@pytest.mark.parametrize("key", sorted(FINAL))
def test_missing_figure_fails(run, key):
    final = {name: value for name, value in FINAL.items() if name != key}
    (run / "logs" / flow.RUN / "6_report.json").write_text(json.dumps(final))
    with pytest.raises(SystemExit, match=key):
        flow.figures(run)


def test_garbled_metrics_fail(run):
    (run / "logs" / flow.RUN / "6_report.json").write_text('{"finish__timing__setup__ws": 3.4')
    with pytest.raises(SystemExit, match="can't be read"):
        flow.figures(run)


def test_text_figure_fails(run):
    final = dict(FINAL, **{"finish__timing__hold__ws": "N/A"})
    (run / "logs" / flow.RUN / "6_report.json").write_text(json.dumps(final))
    with pytest.raises(SystemExit, match="finish__timing__hold__ws"):
        flow.figures(run)


def test_one_corner_fails(run):
    (run / "reports" / flow.RUN / "6_finish.rpt").write_text(TIMING.replace("Corner: fast", "Corner: slow"))
    with pytest.raises(SystemExit, match="not slow and fast"):
        flow.figures(run)


def test_power_section_corner_ignored(run):
    power = "finish report_power\nCorner: slow\nCorner: fast\n"
    (run / "reports" / flow.RUN / "6_finish.rpt").write_text(TIMING.replace("Corner: fast", "Corner: slow") + power)
    with pytest.raises(SystemExit, match="not slow and fast"):
        flow.figures(run)


def test_no_timing_section_fails(run):
    (run / "reports" / flow.RUN / "6_finish.rpt").write_text("finish report_power\nCorner: slow\nCorner: fast\n")
    with pytest.raises(SystemExit, match="no report_checks"):
        flow.figures(run)


def test_missing_derate_fails(run):
    (run / "results" / flow.RUN / "6_final.sdc").write_text(SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(SystemExit, match="derates"):
        flow.figures(run)


def test_router_report_disagreeing_fails(run):
    (run / "reports" / flow.RUN / "5_route_drc.rpt").write_text(VIOLATION)
    with pytest.raises(SystemExit, match="lists 1 violations"):
        flow.figures(run)
