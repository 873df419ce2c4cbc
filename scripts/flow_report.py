#!/usr/bin/env python3
"""Figures of trimcal's OpenROAD flow, read from the flow's reports and metrics logs."""
import argparse
import json
import math
import os
import re
import sys

DESIGN_FOLDER = os.path.join("sky130hd", "trimcal", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# physical-only cells, left out of the cell count and area
PHYSICAL = ("fill_cell", "tap_cell", "endcap_cell")
CLASS_COUNT = "finish__design__instance__count__class:"
CLASS_AREA = "finish__design__instance__area__class:"
TYPICAL_SUPPLY = 1.8
REPORT_LINE = re.compile(r"^(\w+) (\w+) (\S+)$")
# OpenSTA's slack where no path is timed
NO_PATH = 1e20


class FlowReportError(Exception):
    pass


def corner_report(path):
    """Values of the report step's file, keyed by corner and name."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = REPORT_LINE.match(line.strip())
            if not match:
                raise FlowReportError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                value = float(match[3])
            except ValueError as error:
                raise FlowReportError(f"{path}:{number}: {match[3]!r} is not a number") from error
            if not math.isfinite(value):
                raise FlowReportError(f"{path}:{number}: {match[2]} of {match[1]} is {match[3]}")
            values[(match[1], match[2])] = value
    return values


def worst_slack(values, corner):
    """Worst of setup and hold slack at one corner, in ns."""
    slacks = []
    for check in CHECKS:
        key = (corner, f"{check}_slack_ns")
        if key not in values:
            raise FlowReportError(f"no {check} slack at the {corner} corner")
        if abs(values[key]) >= NO_PATH:
            raise FlowReportError(f"no {check} path timed at the {corner} corner")
        slacks.append(values[key])
    return min(slacks)


def metrics(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from error
    if not isinstance(values, dict):
        raise FlowReportError(f"{path}: no metrics")
    return values


def metric(values, key, path):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: no number for {key}")
    return value


def figures(work):
    logs = os.path.join(work, "logs", DESIGN_FOLDER)
    reports = os.path.join(work, "reports", DESIGN_FOLDER)

    route_path = os.path.join(logs, "5_2_route.json")
    route = metrics(route_path)
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)

    corners = corner_report(os.path.join(reports, "7_corners.rpt"))
    slack = {corner: worst_slack(corners, corner) for corner in CORNERS}
    if ("typical", "power_w") not in corners:
        raise FlowReportError("no idle power at tt in the report step's file")
    power = corners[("typical", "power_w")]

    final_path = os.path.join(logs, "6_report.json")
    final = metrics(final_path)
    classes = [key[len(CLASS_COUNT):] for key in final if key.startswith(CLASS_COUNT)]
    logic = [name for name in classes if name not in PHYSICAL]
    if not logic:
        raise FlowReportError(f"{final_path}: no cell classes")
    cells = sum(metric(final, CLASS_COUNT + name, final_path) for name in logic)
    area = sum(metric(final, CLASS_AREA + name, final_path) for name in logic)

    print(f"flow: {drc:g} routing violations and {antenna:g} antenna nets after detailed routing; "
          + "; ".join(f"{corner} setup {corners[(corner, 'setup_slack_ns')]:.4g} ns, "
                      f"hold {corners[(corner, 'hold_slack_ns')]:.4g} ns" for corner in CORNERS),
          file=sys.stderr)
    return {
        "route_violations": drc + antenna,
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "area_um2": area,
        "cells": cells,
        "idle_power_uw": power * 1e6,
        "idle_current_ua": power / TYPICAL_SUPPLY * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except (FlowReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
