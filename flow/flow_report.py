"""Routing and timing figures of the calibration logic from the stock flow's metrics."""

import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_metrics(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    # bool is an int in Python, and a flag is no figure
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value}")
    return value


def slack(metrics, key, path):
    """OpenSTA reports a slack of about 1e30 where no path is constrained."""
    value = metric(metrics, key, path)
    if abs(value) >= 1e6:
        raise ReportError(f"{path}: {key} is {value}, no constrained path")
    return value


def check_corners(log_path):
    """The worst slacks count only if the report step read both corners."""
    log_path = Path(log_path)
    try:
        log = log_path.read_text()
    except OSError as error:
        raise ReportError(f"{log_path}: {error}") from error
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in log:
            raise ReportError(f"{log_path}: no Liberty read for corner {corner}")


def flow_figures(log_dir):
    log_dir = Path(log_dir)
    route_path = log_dir / "5_2_route.json"
    finish_path = log_dir / "6_report.json"

    route = read_metrics(route_path)
    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route_path}: {violations} is not a count")

    check_corners(log_dir / "6_report.log")
    finish = read_metrics(finish_path)
    return {
        "route_violations": int(violations),
        "setup_slack_ns": slack(finish, "finish__timing__setup__ws", finish_path),
        "hold_slack_ns": slack(finish, "finish__timing__hold__ws", finish_path),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py LOG_DIR", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
