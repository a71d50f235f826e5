"""Routing violations and worst slacks of the sequencer, read from the stock OpenROAD flow's own reports."""

import json
import math
import re
import sys
from pathlib import Path

from .table import MeasureError, report

STAGES = "sky130hd/sequencer/base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
# The text report rounds slacks to 10 ps.
REPORT_ROUNDING_NS = 0.006


def read_metrics(path, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise MeasureError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: {key} is {value!r}, not a number")
        values[key] = float(value)
    return values


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    return path.read_text()


def worst_path(text, delay):
    """Slack and corner of the first path under the final report's report_checks -path_delay DELAY."""
    heading = f"finish report_checks -path_delay {delay}\n"
    if heading not in text:
        raise MeasureError(f"the final report has no report_checks -path_delay {delay}")
    section = text.split(heading, 1)[1].split("=====", 1)[0]
    corner = re.search(r"^Corner: (\w+)$", section, re.MULTILINE)
    slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", section, re.MULTILINE)
    if not corner or not slack:
        raise MeasureError(f"the final report's {delay} path has no corner or no slack line")
    return float(slack.group(1)), corner.group(1)


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    results = work / "results" / STAGES

    # both corners and the derate in the final timing
    final_log = read_text(logs / "6_report.log")
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in final_log:
            raise MeasureError(f"the final report did not read the {corner} Liberty")
    final_sdc = read_text(results / "6_final.sdc")
    for derate in DERATES:
        if derate not in final_sdc:
            raise MeasureError(f"the final constraints lack '{derate}'")

    # routing
    route = read_metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    listed = len(re.findall(r"^\s*violation type:", read_text(reports / "5_route_drc.rpt"), re.MULTILINE))
    drc_errors = route["detailedroute__route__drc_errors"]
    if listed != drc_errors:
        raise MeasureError(f"the route report lists {listed} violations, its metrics {drc_errors:g}")

    # timing, worst over both corners
    timing = read_metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    setup = timing["finish__timing__setup__ws"]
    hold = timing["finish__timing__hold__ws"]
    text = read_text(reports / "6_finish.rpt")
    for delay, slack in (("max", setup), ("min", hold)):
        path_slack, corner = worst_path(text, delay)
        if corner not in CORNERS:
            raise MeasureError(f"the worst {delay} path is at an unknown corner {corner}")
        if abs(path_slack - slack) > REPORT_ROUNDING_NS:
            raise MeasureError(f"the worst {delay} path's slack {path_slack} differs from the metric {slack}")
        print(f"worst {'setup' if delay == 'max' else 'hold'} path at the {corner} corner, {path_slack:.2f} ns")

    return {
        "route_violations": drc_errors + route["detailedroute__antenna__violating__nets"],
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m measure.sequencer_flow WORK_HOME")
    try:
        report(figures(sys.argv[1]))
    except MeasureError as error:
        sys.exit(f"sequencer_flow: {error}")
