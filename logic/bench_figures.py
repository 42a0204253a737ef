#!/usr/bin/env python3
"""Combine the logic bench runs into the figures that sign-off judges."""

import argparse
import collections
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import netlist_to_spice  # noqa: E402

FIGURES = ("checks", "failures", "reset_unknowns")


class BenchError(Exception):
    pass


def read_figures(path):
    """Return {figure: int} from one bench log, which must hold each figure once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no bench log {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (.*)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{path}: {name} reads {value!r}")
        if name in found:
            raise BenchError(f"{path}: {name} is printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}; the bench did not finish")
    if found["checks"] == 0:
        raise BenchError(f"{path}: the bench made no checks")
    return found


def spice_instances(path, top="tousar_sar", depth=0):
    """Cell of each instance of TOP in a SPICE file, following .include lines."""
    path = pathlib.Path(path)
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise BenchError(f"no SPICE netlist {path}")
    instances, inside = None, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include" and not inside:
            included = pathlib.Path(words[1].strip("\"'"))
            if not included.is_absolute():
                included = path.parent / included
            found = spice_instances(included, top, depth + 1)
            if found is not None:
                if instances is not None:
                    raise BenchError(f"{top} is defined twice")
                instances = found
        elif keyword == ".subckt" and len(words) > 1 and words[1] == top:
            if instances is not None:
                raise BenchError(f"{top} is defined twice")
            instances, inside = {}, True
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            instances[words[0]] = words[-1]
    if inside:
        raise BenchError(f"{path}: .subckt {top} has no .ends")
    return instances


def compare_netlists(spice_path, verilog_path):
    """Misses between the simulated SPICE netlist and the Verilog netlist it came from."""
    instances = spice_instances(spice_path)
    if instances is None:
        raise BenchError(f"{spice_path} holds no tousar_sar")
    _, _, cells, _ = netlist_to_spice.read_netlist(pathlib.Path(verilog_path).read_text())
    expected = collections.Counter(cell for cell, _, _ in cells)
    simulated = collections.Counter(instances.values())
    misses = []
    for cell in sorted(set(expected) | set(simulated)):
        if expected[cell] != simulated[cell]:
            misses.append(f"{cell}: {simulated[cell]} in the SPICE netlist, {expected[cell]} in {verilog_path}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="bench logs, RTL first")
    parser.add_argument("--spice", help="netlist that sign-off simulates ($SIGNOFF_NETLIST)")
    parser.add_argument("--verilog", default="build/flow/results/sky130hd/tousar_sar/base/6_final.v",
                        help="the routed netlist that the SPICE netlist was cut from")
    args = parser.parse_args(argv)

    try:
        runs = [(log, read_figures(log)) for log in args.logs]
        misses = []
        if args.spice:
            misses = compare_netlists(args.spice, args.verilog)
    except (BenchError, netlist_to_spice.NetlistError, OSError) as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 1

    for log, figures in runs:
        print(f"{log}: checks {figures['checks']}, failures {figures['failures']}, "
              f"reset_unknowns {figures['reset_unknowns']}")
    if args.spice:
        for miss in misses:
            print(f"miss: stale SPICE netlist, {miss}")
    else:
        print("note: no SPICE netlist given, so it was not compared with the routed one")
    print(f"failures = {sum(figures['failures'] for _, figures in runs) + len(misses)}")
    print(f"reset_unknowns = {max(figures['reset_unknowns'] for _, figures in runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
