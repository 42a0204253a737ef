#!/usr/bin/env python3
"""Figures of the flow bench, read from the routed logic's reports."""

import argparse
import json
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "logic"))

import bench_figures  # noqa: E402
import netlist_to_spice  # noqa: E402

# Detailed routing's own count, and the nets that break the antenna rule after it
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# A warning or error line of OpenROAD's logger or of OpenSTA on its own
WARNING = re.compile(r"\[(WARNING|ERROR) [A-Z]+-\d+\]|(Warning|Error)( \d+)?:")

# What the flow may add to the synthesised netlist: port, hold and clock-tree buffers
ADDED = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+")


class ReportError(Exception):
    pass


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} {path}")
    return path.read_text()


def route_violations(path):
    """Violations left after detailed routing, from the route stage's metrics."""
    try:
        metrics = json.loads(read_text(path, "route metrics"))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise ReportError(f"{path}: {key} reads {value!r}")
        total += value
    return total


def only_match(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, where one is needed")
    return found[0]


def slack(text, side, path):
    value = only_match(rf"^worst slack {side} (\S+)$", text, path, f"worst {side} slack")
    try:
        number = float(value)
    except ValueError:
        raise ReportError(f"{path}: worst {side} slack reads {value!r}") from None
    if not math.isfinite(number):
        raise ReportError(f"{path}: worst {side} slack reads {value!r}, so nothing was timed")
    return number


def section(text, name, path):
    found = re.findall(rf"^begin {name}$(.*?)^end {name}$", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} complete {name} sections, where one is needed")
    return found[0]


def annotated(text, path):
    """Fail unless every driver's net carries its parasitics, by report_parasitic_annotation."""
    counts = {}
    for line in section(text, "parasitic annotation", path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if match and match.group(2) not in counts:
            counts[match.group(2)] = int(match.group(1))
        elif not (line.startswith(" ") and counts):
            raise ReportError(f"{path}: parasitic annotation says {line.strip()!r}")
    missing = {"unannotated", "partially unannotated"} - set(counts)
    if missing:
        kinds = " or ".join(sorted(missing))
        raise ReportError(f"{path}: parasitic annotation gives no count of {kinds} drivers")
    if counts["unannotated"] or counts["partially unannotated"]:
        raise ReportError(f"{path}: {counts['unannotated']} drivers have no parasitics and "
                          f"{counts['partially unannotated']} only some, so their nets were not timed")


def tool_warnings(text, path):
    """Fail on any warning outside check_setup. A SPEF line that read_spef could not place leaves
    its net without parasitics, and other warnings mean an input was not taken as written."""
    outside = re.sub(r"^begin check_setup$.*?^end check_setup$", "", text,
                     flags=re.MULTILINE | re.DOTALL)
    found = [line.strip() for line in outside.splitlines() if WARNING.match(line)]
    spef = [line for line in found if ".spef" in line]
    if spef:
        raise ReportError(f"{path}: {len(spef)} warnings on reading parasitics, first {spef[0]}")
    if found:
        raise ReportError(f"{path}: {len(found)} warnings, first {found[0]}")


def unconstrained(text, path):
    """Every name that check_setup lists under a warning."""
    names, heading = set(), None
    for line in section(text, "check_setup", path).splitlines():
        if not line.strip():
            continue
        if line.startswith("Warning: "):
            heading = line
        elif line.startswith("  ") and heading:
            names.add(line.strip())
        else:
            raise ReportError(f"{path}: check_setup says {line.strip()!r}")
    return names


def read_timing(path):
    """Corner, worst setup slack, worst hold slack and the names check_setup lists, from a report
    whose parasitics were all read."""
    text = read_text(path, "timing report")
    corner = only_match(r"^corner (\S+)$", text, path, "corner")
    names = unconstrained(text, path)
    tool_warnings(text, path)
    annotated(text, path)
    return corner, slack(text, "max", path), slack(text, "min", path), names


def figures(route, reports, allowed=()):
    """route_violations, setup_slack_ns and hold_slack_ns, the worst over the reports' corners."""
    if len(reports) < 2:
        raise ReportError("the slow and the fast corner need a report each")
    violations = route_violations(route)
    corners, setup, hold = [], [], []
    for path in reports:
        corner, worst_setup, worst_hold, names = read_timing(path)
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} is reported twice")
        stray = sorted(names - set(allowed))
        if stray:
            raise ReportError(f"{path}: check_setup lists {', '.join(stray)}")
        corners.append(corner)
        setup.append(worst_setup)
        hold.append(worst_hold)
    return {"route_violations": violations, "setup_slack_ns": min(setup), "hold_slack_ns": min(hold),
            "corners": list(zip(corners, setup, hold))}


def same_netlist(spice, routed):
    """Fail unless the simulated SPICE netlist has the cells of the routed netlist, clock tree
    and buffers included."""
    try:
        misses = bench_figures.compare_netlists(spice, routed)
    except (bench_figures.BenchError, netlist_to_spice.NetlistError, OSError) as error:
        raise ReportError(str(error)) from None
    if misses:
        raise ReportError("the simulated netlist is not the routed one: " + "; ".join(misses))


def read_cells(path):
    try:
        _, _, instances, _ = netlist_to_spice.read_netlist(read_text(path, "netlist"))
    except netlist_to_spice.NetlistError as error:
        raise ReportError(f"{path}: {error}") from None
    cells = {}
    for cell, name, _ in instances:
        if name in cells:
            raise ReportError(f"{path}: {name} is placed twice")
        cells[name] = cell
    return cells


def lost_cells(synthesised, routed):
    """Cells of the synthesised netlist that the routed one lost or changed, and cells it added
    that are not buffers."""
    before, after = read_cells(synthesised), read_cells(routed)
    misses = []
    for name, cell in sorted(before.items()):
        if name not in after:
            misses.append(f"{name} ({cell}) is missing")
        elif after[name] != cell:
            misses.append(f"{name} went from {cell} to {after[name]}")
    for name, cell in sorted(after.items()):
        if name not in before and not ADDED.fullmatch(cell):
            misses.append(f"{name} ({cell}) was added")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="the route stage's metrics (JSON)")
    parser.add_argument("--unconstrained", action="append", default=[],
                        help="a port or pin that check_setup may list")
    parser.add_argument("--spice", help="netlist that sign-off simulates ($SIGNOFF_NETLIST), compared with --routed")
    parser.add_argument("--netlist", help="the synthesised netlist that the flow took")
    parser.add_argument("--routed", help="the routed netlist, compared with --netlist")
    parser.add_argument("reports", nargs="+", help="timing reports, one a corner")
    args = parser.parse_args(argv)
    try:
        if args.routed and not args.netlist:
            raise ReportError("a routed netlist needs the flow's netlist to compare with")
        if args.spice and not args.routed:
            raise ReportError("a SPICE netlist needs the routed netlist to compare with")
        if args.spice:
            same_netlist(args.spice, args.routed)
        if args.routed:
            misses = lost_cells(args.netlist, args.routed)
            if misses:
                raise ReportError("the routed netlist differs from the synthesised one beyond buffers: " + "; ".join(misses))
        found = figures(args.route, args.reports, args.unconstrained)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    if not args.spice:
        print("note: no SPICE netlist given, so it was not compared with the routed netlist")
    if not args.routed:
        print("note: no routed netlist given, so it was not compared with the flow's netlist")
    for corner, setup, hold in found["corners"]:
        print(f"{corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
