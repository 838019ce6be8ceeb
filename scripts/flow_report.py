#!/usr/bin/env python3
"""Violations and per-corner slack of the sequencer's stock OpenROAD run."""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise ReportError(f"missing report {path}") from None


def last_count(text, pattern, source):
    counts = re.findall(pattern, text, re.M)
    if not counts:
        raise ReportError(f"{source}: no line matching '{pattern}'")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """Violations left by the detailed router; its log and its report must agree."""
    logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "route log")
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    other = [line for line in drc_report.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox =)", line)]
    if other:
        raise ReportError(f"route drc report: cannot read '{other[0].strip()}'")
    if entries != logged:
        raise ReportError(f"route log counts {logged} violations and its report {entries}")
    return logged


def antenna_violations(route_log):
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "route log")
    pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", "route log")
    return nets + pins


def drc_violations(lyrdb):
    """Items of KLayout's report database, one per marker."""
    try:
        database = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"drc report: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError("drc report has no item list")
    return len(items.findall("item"))


def corner_slack(sta_report, corner):
    """Setup and hold slack of one corner; an OpenSTA error line fails."""
    errors = [line for line in sta_report.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise ReportError(f"{corner} timing: {errors[0].strip()}")
    values = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {kind} (.*)$", sta_report, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0].strip()):
            raise ReportError(f"{corner} timing: no single readable worst {check} slack")
        values[check] = float(found[0])
    return values


def figures(work):
    base = Path(work)
    reports = base / "reports" / "sky130hd" / "selftest_seq" / "base"
    route_log = read(base / "logs" / "sky130hd" / "selftest_seq" / "base" / "5_2_route.log")
    result = {
        "route_violations": route_violations(route_log, read(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(route_log),
        "drc_violations": drc_violations(read(reports / "6_drc.lyrdb")),
    }
    result["violations"] = sum(result.values())
    for corner in CORNERS:
        slack = corner_slack(read(base / f"sta_{corner}.rpt"), corner)
        result[f"setup_{corner}_ns"] = slack["setup"]
        result[f"hold_{corner}_ns"] = slack["hold"]
        result[f"slack_{corner}_ns"] = min(slack.values())
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--run", action="store_true", help="run flow/run.sh first")
    args = parser.parse_args()

    if args.run:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                             env={**os.environ, "FLOW_WORK": str(args.work.resolve())})
        if run.returncode != 0:
            print(f"error: flow/run.sh exited with {run.returncode}, see {args.work / 'flow.log'}",
                  file=sys.stderr)
            return 1

    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
