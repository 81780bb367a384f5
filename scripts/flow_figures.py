#!/usr/bin/env python3
"""Figures of the correlator's flow run (flow/run.sh) from its reports."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST = re.compile(rf"^worst slack (max|min) {NUMBER}$")
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%$")


class ReportError(ValueError):
    pass


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite: {text}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_metric(path, key):
    """One figure from the flow's metrics file of a stage."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not a number: {value!r}")
    return value


def read_count(path, key):
    value = read_metric(path, key)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is not a count: {value}")
    return int(value)


def read_slacks(path):
    """Worst setup (max) and hold (min) slack of one corner's timing report, in ns."""
    text = read_text(path)
    lines = text.splitlines()

    # check_setup writes ahead of the first path, and only when something is unconstrained or unclocked
    for line in lines:
        if line.startswith("Startpoint:"):
            break
        if line.strip():
            raise ReportError(f"{path}: check_setup: {line.strip()}")

    found = {}
    for line in lines:
        if not line.startswith("worst slack"):
            continue
        match = WORST.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line: {line.strip()}")
        side, value = match.groups()
        if side in found:
            raise ReportError(f"{path}: worst slack {side} is given twice")
        found[side] = finite(value, path)
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{path}: no worst slack {side}")
    return found["max"], found["min"]


def worst_slacks(paths):
    """Least setup and least hold slack over the corners' reports, and each corner's pair."""
    pairs = {name: read_slacks(path) for name, path in paths.items()}
    setup = min(pair[0] for pair in pairs.values())
    hold = min(pair[1] for pair in pairs.values())
    return setup, hold, pairs


def read_power_uw(path):
    """Total power of report_power, in uW."""
    totals = [line for line in read_text(path).splitlines() if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{path}: {len(totals)} Total rows, expected one")
    match = POWER_TOTAL.match(totals[0].strip())
    if not match:
        raise ReportError(f"{path}: unparsed line: {totals[0].strip()}")
    watts = finite(match.group(4), path)
    if watts <= 0:
        raise ReportError(f"{path}: total power is not positive: {watts}")
    return 1e6 * watts


def count_drc_errors(path):
    """Markers in a KLayout report database, and the rules that they break."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no items section")
    rules = set()
    count = 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise ReportError(f"{path}: a marker has no rule")
        rules.add(category.strip("'"))
        count += 1
    return count, sorted(rules)


def drc_report(folder):
    reports = sorted(Path(folder).glob("*.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"{folder}: {len(reports)} DRC report databases, expected one")
    return reports[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the run's folder, build/flow")
    parser.add_argument("--drc-status", type=int, required=True, help="exit status of the kit's DRC runner")
    parser.add_argument("--stage", default="ihp-sg13g2/correlator/base")
    args = parser.parse_args(argv)

    work = Path(args.work)
    logs = work / "logs" / args.stage
    try:
        route = read_count(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna = read_count(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
        setup, hold, pairs = worst_slacks({name: work / "timing" / f"{name}.rpt" for name in CORNERS})
        power = read_power_uw(work / "timing" / "typical.rpt")
        cells = read_count(logs / "6_report.json", "finish__design__instance__count__stdcell")
        core_area = read_metric(logs / "6_report.json", "finish__design__core__area")
        drc_errors, rules = count_drc_errors(drc_report(work / "drc"))
        if args.drc_status not in (0, 1) or (args.drc_status == 1) != (drc_errors > 0):
            raise ReportError(f"the DRC runner exited with {args.drc_status} and its report holds "
                              f"{drc_errors} errors")
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 2

    print(f"route_violations = {route}")
    print(f"route_antenna_nets = {antenna}")
    for name in CORNERS:
        print(f"setup_slack_{name}_ns = {pairs[name][0]:.4f}")
        print(f"hold_slack_{name}_ns = {pairs[name][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"logic_power_uw = {power:.3f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"drc_errors = {drc_errors}")
    if rules:
        print(f"flow_figures: DRC rules broken: {', '.join(rules)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
