"""Figures of the flow bench from the router's metrics and the corner timing runs."""

import argparse
import json
import math
import sys

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA reports an endpoint-free check as a slack of about 1e30
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {ROUTE_METRIC} is {count!r}")
    return count


def corner_slacks(path, corner):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}")
    found = {}
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise ReportError(f"{path}: unreadable line {line!r}")
        key, value = words
        if key in found:
            raise ReportError(f"{path}: {key} given twice")
        found[key] = value
    if found.get("corner") != corner:
        raise ReportError(f"{path}: corner {found.get('corner')!r}, expected {corner!r}")
    slacks = {}
    for key in SLACK_KEYS:
        if key not in found:
            raise ReportError(f"{path}: no {key}")
        try:
            value = float(found[key])
        except ValueError:
            raise ReportError(f"{path}: {key} is {found[key]!r}")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}: {key} is {found[key]}, no path was timed")
        slacks[key] = value
    if set(found) != {"corner", *SLACK_KEYS}:
        raise ReportError(f"{path}: unexpected keys {sorted(set(found) - {'corner', *SLACK_KEYS})}")
    return slacks


def figures(route, slow, fast):
    result = [("route_violations", str(route_violations(route)))]
    for corner, path in (("slow", slow), ("fast", fast)):
        slacks = corner_slacks(path, corner)
        result.append((f"setup_slack_{corner}_ns", f"{slacks['setup_slack_ns']:.4f}"))
        result.append((f"hold_slack_{corner}_ns", f"{slacks['hold_slack_ns']:.4f}"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route step")
    parser.add_argument("--slow", required=True, help="slack file of the slow corner")
    parser.add_argument("--fast", required=True, help="slack file of the fast corner")
    arguments = parser.parse_args(argv)
    try:
        lines = figures(arguments.route, arguments.slow, arguments.fast)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
