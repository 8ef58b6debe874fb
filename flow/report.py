"""Reads the routed controller's timing, routing and DRC reports and prints the flow figures."""
import argparse
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(Exception):
    pass


def worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's report_worst_slack -max or -min."""
    matches = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise ReportError(f"worst slack {kind} is not a number: {matches[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"worst slack {kind} is {matches[0]}, so no path was timed")
    return value


def route_violations(text):
    """Violations left after the last iteration of the detailed router."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("no violation count in the routing log")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break an antenna rule in the last check after routing."""
    counts = re.findall(r"Found (\d+) net violations\.", text)
    if not counts:
        raise ReportError("no antenna check in the routing log")
    return int(counts[-1])


def drc_items(text):
    """Markers in a KLayout report database, each item counted with its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC report has no item list")
    total = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"DRC item multiplicity is not a count: {multiplicity}")
        total += int(multiplicity)
    return total


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(timing_logs, route_log, drc_report):
    if not timing_logs:
        raise ReportError("no timing corner given")
    setup = {corner: worst_slack(read(path), "max") for corner, path in timing_logs.items()}
    hold = {corner: worst_slack(read(path), "min") for corner, path in timing_logs.items()}
    route_text = read(route_log)
    route = route_violations(route_text)
    antenna = antenna_violations(route_text)
    drc = drc_items(read(drc_report))
    return {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "setup_corner": min(setup, key=setup.get),
        "hold_corner": min(hold, key=hold.get),
        "route_violations": route,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "violations": route + antenna + drc,
    }


def corner_path(argument):
    corner, separator, path = argument.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {argument}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", type=corner_path, action="append", default=[], required=True,
                        help="CORNER=LOG of timing.tcl, once for each corner")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True, help="KLayout report database")
    arguments = parser.parse_args(argv)

    timing_logs = dict(arguments.timing)
    if len(timing_logs) != len(arguments.timing):
        print("report: a corner is given twice", file=sys.stderr)
        return 1
    try:
        result = figures(timing_logs, arguments.route_log, arguments.drc)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"antenna_violations = {result['antenna_violations']}")
    print(f"drc_violations = {result['drc_violations']}")
    print(f"violations = {result['violations']}")
    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
