# Reports of the stock flow
"""Reads the violation counts, cell figures and per-corner slacks of a run of the
stock OpenROAD flow: the flow's metrics (5_2_route.json, 6_report.json), its
routing DRC report (5_route_drc.rpt) and the corner timing report that
flow/corners.tcl writes."""

import json
import math
import re
from pathlib import Path

from measure.spectrum import MeasurementError

# violations counted, by the metric that holds each
VIOLATIONS = {
    "routing DRC errors": ("5_2_route", "detailedroute__route__drc_errors"),
    "antenna violating nets": ("5_2_route", "detailedroute__antenna__violating__nets"),
    "max slew violations": ("6_report", "finish__timing__drv__max_slew"),
    "max capacitance violations": ("6_report", "finish__timing__drv__max_cap"),
    "max fanout violations": ("6_report", "finish__timing__drv__max_fanout"),
}
CORNERS = ("slow", "slow_hot", "fast", "fast_hot")
CHECKS = {"max": "setup", "min": "hold"}


def read_metrics(path):
    """Metrics of one flow stage as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing flow metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise MeasurementError(f"unreadable flow metrics {path}: {err}") from err
    if not isinstance(metrics, dict):
        raise MeasurementError(f"flow metrics {path} hold no table")
    return metrics


def metric_count(metrics, key, source):
    """A whole non-negative count from the metrics."""
    if key not in metrics:
        raise MeasurementError(f"{source} lacks {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{source}: {key} is {value!r}, not a count")
    if value < 0 or value != int(value):
        raise MeasurementError(f"{source}: {key} is {value}, not a count")
    return int(value)


def drc_report_count(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing routing DRC report {path}")
    return len(re.findall(r"^\s*violation type:", path.read_text(), re.MULTILINE))


def read_corner_slacks(path):
    """Worst setup and hold slack in ns at each corner, keyed (corner, check)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing corner timing report {path}")
    slacks = {}
    corner = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            if words[1] not in CORNERS:
                raise MeasurementError(f"unknown corner '{words[1]}' in {path}")
            corner = words[1]
        elif line.strip().startswith("worst slack"):
            match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
            if not match or corner is None:
                raise MeasurementError(f"unparsed line in {path}: {line.strip()}")
            try:
                value = float(match.group(2))
            except ValueError as err:
                raise MeasurementError(f"unparsed slack in {path}: {line.strip()}") from err
            if not math.isfinite(value):
                raise MeasurementError(f"slack is not a number in {path}: {line.strip()}")
            key = (corner, CHECKS[match.group(1)])
            if key in slacks:
                raise MeasurementError(f"two {key[1]} slacks at corner {corner} in {path}")
            slacks[key] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS.values() if (c, k) not in slacks]
    if missing:
        raise MeasurementError(f"{path} lacks the slack of " + ", ".join(missing))
    return slacks


def worst_slack(slacks):
    """Worst slack and the corner and check that set it."""
    if not slacks:
        raise MeasurementError("no slacks to compare")
    key = min(slacks, key=lambda k: slacks[k])
    return slacks[key], key


def read_flow(logs, corner_report, reports=None):
    """Violations, cells, cell area and slacks of one flow run.

    logs is the flow's log folder, reports its report folder (by default the
    matching folder under reports/ beside logs/).
    """
    logs = Path(logs)
    if reports is None:
        parts = list(logs.parts)
        if "logs" not in parts:
            raise MeasurementError(f"{logs} is not a flow log folder")
        parts[len(parts) - 1 - parts[::-1].index("logs")] = "reports"
        reports = Path(*parts)
    stages = {name: read_metrics(logs / f"{name}.json") for name in ("5_2_route", "6_report")}
    violations = {label: metric_count(stages[stage], key, f"{stage}.json")
                  for label, (stage, key) in VIOLATIONS.items()}
    listed = drc_report_count(Path(reports) / "5_route_drc.rpt")
    if listed != violations["routing DRC errors"]:
        raise MeasurementError(f"the DRC report lists {listed} violations, the metrics "
                               f"{violations['routing DRC errors']}")
    cells = metric_count(stages["6_report"], "finish__design__instance__count__stdcell", "6_report.json")
    area = stages["6_report"].get("finish__design__instance__area__stdcell")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise MeasurementError(f"6_report.json: cell area is {area!r}")
    return {"violations": violations, "cells": cells, "area_um2": float(area),
            "slacks": read_corner_slacks(corner_report)}
