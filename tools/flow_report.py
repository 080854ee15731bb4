#!/usr/bin/env python3
"""Figures of the trim register's ORFS run, from the router's metrics and our timing reports."""

import argparse
import json
import re
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")

NUMBER = r"[+-]?\d+(?:\.\d+)?"
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ROW = re.compile(rf"^(?P<endpoint>\S+)(?: \([^()]*\))?\s+(?P<required>{NUMBER})\s+"
                 rf"(?P<actual>{NUMBER})\s+(?P<slack>{NUMBER}) \((?P<state>MET|VIOLATED)\)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ARC = re.compile(rf"^clock_to_output (max|min) derated ({NUMBER}) plain ({NUMBER})$")
KIND = {"max_delay/setup": "max", "min_delay/hold": "min"}


class ReportError(RuntimeError):
    pass


class Pairs(list):
    """A JSON object as its (key, value) pairs in file order, repeats kept."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error.strerror or error}") from error


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


# Router metrics

def route_violations(metrics_path, log_path):
    """Violations left by the last detailed_route call, from the flow's metrics and the router's log.

    The metrics file gets one entry for each call, so a reroute after antenna repair repeats the key
    and the last entry stands. The router's own last count in the log must agree with it.
    """
    try:
        pairs = json.loads(read_text(metrics_path), object_pairs_hook=Pairs)
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON: {error}") from error
    if not isinstance(pairs, Pairs):
        raise ReportError(f"{metrics_path}: not a table of metrics")
    counts = [value for key, value in pairs if key == ROUTE_METRIC]
    if not counts:
        raise ReportError(f"{metrics_path}: no {ROUTE_METRIC}")
    count = counts[-1]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path}: {ROUTE_METRIC} is {count!r}, not a count")

    logged = []
    for number, line in enumerate(read_text(log_path).splitlines(), start=1):
        if "DRT-0199" in line:
            match = ROUTER_COUNT.search(line)
            if not match:
                raise ReportError(f"{log_path}:{number}: unreadable violation count: {line.strip()}")
            logged.append(int(match[1]))
    if not logged:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    if logged[-1] != count:
        raise ReportError(f"{metrics_path} gives {count} violations, the router's log {logged[-1]}")
    return count


# Timing reports

def check_row(path, number, kind, row):
    """The row's slack must follow from its own columns, sign and state included."""
    required, actual, slack = (float(row[name]) for name in ("required", "actual", "slack"))
    expected = required - actual if kind == "max" else actual - required
    places = max(decimals(row[name]) for name in ("required", "actual", "slack"))
    if abs(expected - slack) > 1.5 * 10 ** -places:
        raise ReportError(f"{path}:{number}: slack {row['slack']} does not follow from "
                          f"{row['required']} and {row['actual']}")
    if (row["state"] == "VIOLATED" and slack > 0) or (row["state"] == "MET" and slack < 0):
        raise ReportError(f"{path}:{number}: slack {row['slack']} marked {row['state']}")
    return slack


def parse_timing(path):
    """Worst setup and hold slack, and the late and early derate in percent, of one corner."""
    lines = read_text(path).splitlines()
    worst = {}
    groups = {}
    arcs = {}
    group = None
    in_rows = False

    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("[ERROR") or text.startswith("Error"):
            raise ReportError(f"{path}:{number}: {text}")

        if group is not None:
            if in_rows:
                if not text:
                    group = None
                    continue
                row = ROW.match(text)
                if not row:
                    raise ReportError(f"{path}:{number}: unreadable endpoint row: {text}")
                kind, endpoints = group
                if row["endpoint"] in endpoints:
                    raise ReportError(f"{path}:{number}: endpoint {row['endpoint']} twice in one group")
                endpoints[row["endpoint"]] = check_row(path, number, kind, row)
                continue
            if text.startswith("---"):
                in_rows = True
            elif text and not (text.startswith("Required") or text.startswith("Endpoint")):
                raise ReportError(f"{path}:{number}: unexpected line in a table header: {text}")
            continue

        if text.startswith("worst slack"):
            match = WORST.match(text)
            if not match:
                raise ReportError(f"{path}:{number}: unreadable worst slack: {text}")
            if match[1] in worst:
                raise ReportError(f"{path}:{number}: worst slack {match[1]} given twice")
            worst[match[1]] = match[2]
        elif GROUP.match(text):
            match = GROUP.match(text)
            key = (KIND[match[1]], match[2])
            if key in groups:
                raise ReportError(f"{path}:{number}: group {text} given twice")
            groups[key] = {}
            group = (key[0], groups[key])
            in_rows = False
        elif ROW.match(text) or text.startswith(("Endpoint", "Required", "---")):
            raise ReportError(f"{path}:{number}: table line outside a group: {text}")
        elif text.startswith("clock_to_output"):
            match = ARC.match(text)
            if not match:
                raise ReportError(f"{path}:{number}: unreadable clock-to-output line: {text}")
            if match[1] in arcs:
                raise ReportError(f"{path}:{number}: clock-to-output {match[1]} given twice")
            derated, plain = float(match[2]), float(match[3])
            if plain <= 0 or derated <= 0:
                raise ReportError(f"{path}:{number}: clock-to-output delay not positive: {text}")
            arcs[match[1]] = (derated, plain)

    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        slacks = [slack for (group_kind, _), endpoints in groups.items() if group_kind == kind
                  for slack in endpoints.values()]
        if not slacks:
            raise ReportError(f"{path}: no {name} endpoints")
        if kind not in worst:
            raise ReportError(f"{path}: no worst slack {kind}")
        figures[name] = min(slacks)
        stated = float(worst[kind])
        if abs(stated - figures[name]) > 1.5 * 10 ** -decimals(worst[kind]):
            raise ReportError(f"{path}: worst slack {kind} {worst[kind]} is not the worst endpoint's "
                              f"{figures[name]:.4f}")

    for kind in ("max", "min"):
        if kind not in arcs:
            raise ReportError(f"{path}: no clock-to-output {kind} line")
    figures["late"] = (arcs["max"][0] / arcs["max"][1] - 1) * 100
    figures["early"] = (1 - arcs["min"][0] / arcs["min"][1]) * 100
    return figures


def report(route_metrics, route_log, timing):
    """Figure lines: route violations, the smallest derate seen, and each corner's worst slacks."""
    corners = {corner: parse_timing(path) for corner, path in timing.items()}
    derate = min(min(figures["late"], figures["early"]) for figures in corners.values())
    lines = [f"route_violations = {route_violations(route_metrics, route_log)}",
             f"derate = {round(derate, 2):g}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner} = {corners[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner} = {corners[corner]['hold']:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True, help="the flow's 5_2_route.json")
    parser.add_argument("--route-log", required=True, help="the flow's 5_2_route.log")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, help=f"timing report at the {corner} corner")
    args = parser.parse_args(argv)
    try:
        timing = {corner: getattr(args, corner) for corner in CORNERS}
        lines = report(args.route_metrics, args.route_log, timing)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
