#!/usr/bin/env python3

import argparse
import re
import sys
from collections import Counter

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text)
    if not match or match.group(2)[:1].lower() not in SCALE:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)[:1].lower()]


def wiring(lines):
    """Capacitance on each net in fF, a capacitor counting on both of its nets, and the total in fF."""
    nets = Counter()
    total = 0.0
    count = 0
    for number, raw in enumerate(lines, 1):
        line = raw.split(";")[0].strip()
        if not line or line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {raw.strip()}")
        value = farads(words[3]) * 1e15
        nets[words[1]] += value
        nets[words[2]] += value
        total += value
        count += 1
    if not count:
        raise ValueError("no capacitors in the netlist")
    return nets, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted wiring capacitance of each net")
    parser.add_argument("netlist")
    parser.add_argument("--net", action="append", default=[], metavar="NAME[=BUDGET_FF]",
                        help="net to list first, with its budget")
    parser.add_argument("--total", type=float, help="budget of the total in fF")
    parser.add_argument("--top", type=int, default=8, help="other nets listed")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            nets, total = wiring(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"kh_zone_wiring: {args.netlist}: {error}")

    def line(name, value, budget):
        mark = "" if budget is None else f"  budget {budget:g} fF{' OVER' if value > budget else ''}"
        print(f"  {name:<20} {value:8.1f} fF{mark}")

    print(f"wiring of {args.netlist}:")
    listed = []
    for entry in args.net:
        name, _, budget = entry.partition("=")
        if name not in nets:
            sys.exit(f"kh_zone_wiring: no net {name} in {args.netlist}")
        line(name, nets[name], float(budget) if budget else None)
        listed.append(name)
    for name, value in nets.most_common():
        if len(listed) >= len(args.net) + args.top:
            break
        if name not in listed:
            line(name, value, None)
            listed.append(name)
    line("total", total, args.total)


if __name__ == "__main__":
    main()
