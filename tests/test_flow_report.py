import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)

LOG = """read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""


def write_run(folder, route=None, finish=None, log=LOG):
    route = {"detailedroute__route__drc_errors__iter:0": 17,
             "detailedroute__route__drc_errors": 3} if route is None else route
    finish = {"finish__timing__setup__ws": 122.964,
              "finish__timing__hold__ws": -0.0421} if finish is None else finish
    (folder / "5_2_route.json").write_text(json.dumps(route) if isinstance(route, dict) else route)
    (folder / "6_report.json").write_text(json.dumps(finish) if isinstance(finish, dict) else finish)
    if log is not None:
        (folder / "6_report.log").write_text(log)


def test_known_report(tmp_path):
    write_run(tmp_path)
    assert flow_report.flow_figures(tmp_path) == {
        "route_violations": 3,
        "setup_slack_ns": 122.964,
        "hold_slack_ns": -0.0421,
    }


def test_printed_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert flow_report.main(["flow_report.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 122.964",
        "hold_slack_ns = -0.0421",
    ]


def test_setup_and_hold_not_swapped(tmp_path):
    write_run(tmp_path, finish={"finish__timing__setup__ws": 0.5,
                                "finish__timing__hold__ws": 7.25})
    figures = flow_report.flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == 0.5
    assert figures["hold_slack_ns"] == 7.25


@pytest.mark.parametrize("finish", [
    '{"finish__timing__setup__ws": 122.9',
    "",
    '{"finish__timing__setup__ws": 122.9}',
    '{"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1}',
    '{"finish__timing__setup__ws": 122.9, "finish__timing__hold__ws": NaN}',
    '{"finish__timing__setup__ws": 122.9, "finish__timing__hold__ws": 1e30}',
    '{"finish__timing__setup__ws": true, "finish__timing__hold__ws": 0.1}',
    '[122.9, 0.1]',
])
def test_garbled_timing_fails(tmp_path, finish):
    write_run(tmp_path, finish=finish)
    with pytest.raises(flow_report.ReportError):
        flow_report.flow_figures(tmp_path)


@pytest.mark.parametrize("route", [
    '{"detailedroute__route__drc_errors__iter:0": 17}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 2.5}',
    "DRT-0199 Number of violations = 0",
])
def test_garbled_route_fails(tmp_path, route):
    write_run(tmp_path, route=route)
    with pytest.raises(flow_report.ReportError):
        flow_report.flow_figures(tmp_path)


def test_one_corner_fails(tmp_path):
    write_run(tmp_path, log=LOG.splitlines()[0] + "\n")
    with pytest.raises(flow_report.ReportError, match="fast"):
        flow_report.flow_figures(tmp_path)


@pytest.mark.parametrize("missing", ["5_2_route.json", "6_report.json", "6_report.log"])
def test_missing_report_fails(tmp_path, capsys, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.flow_figures(tmp_path)
    assert flow_report.main(["flow_report.py", str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert flow_report.main(["flow_report.py", str(tmp_path / "nothing")]) == 1
