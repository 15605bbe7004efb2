"""Figures of the logic flow: routing violations and worst slack at each corner."""

import argparse
import json
import re
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$", re.M)


class ReportError(ValueError):
    pass


def route_violations(text):
    metrics = json.loads(text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"the routing metrics have no {key}")
    return int(metrics[key])


def worst_slacks(text):
    """Return (setup, hold) in ns from OpenSTA's report_worst_slack lines."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"two worst {kind} slacks in one report")
        found[kind] = float(value)
    if set(found) != {"max", "min"}:
        raise ReportError("the timing report lacks a worst setup or hold slack")
    if re.search(r"(?m)^\[ERROR", text):
        raise ReportError("the timing session reported an error")
    return found["max"], found["min"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args()
    print(f"route_violations = {route_violations(Path(args.route).read_text())}")
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks(Path(getattr(args, corner)).read_text())
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
