import argparse
import json
import math
import sys
from pathlib import Path

# The final report times every corner of CORNERS in one session, so its worst slacks are already
# the worst over the slow and fast corners.
SLACK_KEYS = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
}
VIOLATION_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no number under {key}")
    return float(value)


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} = {value} is not a count")
    return int(value)


def flow_figures(log_dir):
    """Slacks of the routed design and its routing and antenna violations, from ORFS's metrics."""
    log_dir = Path(log_dir)
    finish_path = log_dir / "6_report.json"
    route_path = log_dir / "5_2_route.json"
    finish = read_metrics(finish_path)
    route = read_metrics(route_path)
    figures = {name: number(finish, key, finish_path) for name, key in SLACK_KEYS.items()}
    figures["violations"] = sum(count(route, key, route_path) for key in VIOLATION_KEYS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a finished ORFS run")
    parser.add_argument("log_dir", help="ORFS log folder that holds 5_2_route.json and 6_report.json")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.log_dir)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
