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


def read_corner_report(path):
    """Clock, annotation and worst setup and hold slack in ns at each corner.

    Fails unless the report names exactly one clock with a source pin, check_setup
    finds nothing, each corner reads its own rules (max at the slow corners, min at
    the fast ones), every unannotated driver is an input port or drives no load, and
    every slack is smaller in magnitude than the clock period.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing corner timing report {path}")
    lines = path.read_text().splitlines()

    clocks = []
    ports = set()
    no_load = set()
    setup_text = None
    corners = {}
    slacks = {}
    corner = None
    at = 0
    while at < len(lines):
        line = lines[at]
        words = line.split()
        at += 1

        # Read the clocks, the ports and the outputs without a load
        if words[:1] == ["clock"]:
            match = re.fullmatch(r"clock (\S+) period (\S+) sources (\d+)", line.strip())
            if not match:
                raise MeasurementError(f"unparsed clock line in {path}: {line.strip()}")
            try:
                period = float(match.group(2))
            except ValueError as err:
                raise MeasurementError(f"unparsed clock period in {path}: {line.strip()}") from err
            clocks.append((match.group(1), period, int(match.group(3))))
        elif words[:2] == ["input", "port"] and len(words) == 3:
            ports.add(words[2].replace("\\", ""))
        elif words[:2] == ["no", "load"] and len(words) == 3:
            no_load.add(words[2].replace("\\", ""))

        # Collect what check_setup found
        elif line.strip() == "check_setup begin":
            if setup_text is not None:
                raise MeasurementError(f"two check_setup reports in {path}")
            body = []
            while at < len(lines) and lines[at].strip() != "check_setup end":
                body.append(lines[at])
                at += 1
            if at == len(lines):
                raise MeasurementError(f"unfinished check_setup report in {path}")
            at += 1
            setup_text = "\n".join(body).strip()

        # Start a corner
        elif len(words) == 2 and words[0] == "corner":
            if words[1] not in CORNERS:
                raise MeasurementError(f"unknown corner '{words[1]}' in {path}")
            if words[1] in corners:
                raise MeasurementError(f"corner {words[1]} twice in {path}")
            corner = words[1]
            corners[corner] = {"rules": None, "found": {}}
        elif words[:1] == ["rules"]:
            if corner is None or len(words) != 2 or corners[corner]["rules"] is not None:
                raise MeasurementError(f"unparsed rules line in {path}: {line.strip()}")
            corners[corner]["rules"] = words[1]

        # Read a list of unannotated drivers, one indented name a line
        elif line.startswith("Found"):
            match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers?\.", line.strip())
            if not match or corner is None:
                raise MeasurementError(f"unparsed annotation line in {path}: {line.strip()}")
            names = []
            while at < len(lines) and lines[at][:1].isspace() and lines[at].strip():
                names.append(lines[at].strip().replace("\\", ""))
                at += 1
            if len(names) != int(match.group(1)):
                raise MeasurementError(f"{path}: corner {corner} lists {len(names)} {match.group(2)} "
                                       f"drivers, not {match.group(1)}")
            if match.group(2) in corners[corner]["found"]:
                raise MeasurementError(f"two lists of {match.group(2)} drivers at corner {corner} in {path}")
            corners[corner]["found"][match.group(2)] = names

        # Read a slack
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

    # Judge the clock and the constraints
    if len(clocks) != 1:
        raise MeasurementError(f"{path} names {len(clocks)} clocks, not exactly one")
    name, period, sources = clocks[0]
    if sources < 1:
        raise MeasurementError(f"clock {name} in {path} has no source pin: it is virtual, so nothing is timed")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"clock {name} in {path} has a period of {period}")
    if setup_text is None:
        raise MeasurementError(f"{path} holds no check_setup report")
    if setup_text:
        match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", setup_text)
        found = f"{match.group(1)} unconstrained endpoints" if match else "warnings"
        first = setup_text.splitlines()[0].strip()
        raise MeasurementError(f"check_setup found {found} in {path}: {first}")

    # Judge the annotation of each corner
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise MeasurementError(f"{path} lacks the corner " + ", ".join(missing))
    unannotated = {}
    for corner, entry in corners.items():
        rules = entry["rules"]
        wanted = "max" if corner.startswith("slow") else "min"
        if rules is None or wanted not in rules.split("."):
            raise MeasurementError(f"corner {corner} in {path} is not extracted with the {wanted} rules ({rules})")
        lists = entry["found"]
        if sorted(lists) != ["partially unannotated", "unannotated"]:
            raise MeasurementError(f"{path} lacks the annotation report of corner {corner}")
        names = lists["unannotated"] + lists["partially unannotated"]
        wired = [n for n in names if n not in ports and n not in no_load]
        if wired:
            raise MeasurementError(f"corner {corner} in {path} has {len(wired)} unannotated drivers with loads, "
                                   f"first {wired[0]}")
        unannotated[corner] = names

    # Judge the slacks
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS.values() if (c, k) not in slacks]
    if missing:
        raise MeasurementError(f"{path} lacks the slack of " + ", ".join(missing))
    for (corner, check), value in slacks.items():
        if abs(value) >= period:
            raise MeasurementError(f"{check} slack {value} ns at corner {corner} in {path} is not smaller "
                                   f"than the {period} ns clock period")
    return {"clock": name, "period_ns": period, "unannotated": unannotated, "slacks": slacks}


def read_corner_slacks(path):
    """Worst setup and hold slack in ns at each corner, keyed (corner, check)."""
    return read_corner_report(path)["slacks"]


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
    timing = read_corner_report(corner_report)
    return {"violations": violations, "cells": cells, "area_um2": float(area), "period_ns": timing["period_ns"],
            "unannotated": timing["unannotated"], "slacks": timing["slacks"]}
