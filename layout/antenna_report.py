#!/usr/bin/env python3

import argparse
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

# The deck's report always lists these categories, violated or not.
EXPECTED = {"Ant.a", "Ant.b_Metal1", "Ant.b_Metal4", "Ant.b_TopMetal2"}


def violations(path):
    """Items of the KLayout antenna report by rule; a report that is not one fails."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"{path}: unreadable report: {error}") from None
    if root.tag != "report-database":
        raise ValueError(f"{path}: not a KLayout report")
    names = {node.findtext("name", "") for node in root.iter("category")}
    missing = EXPECTED - names
    if missing:
        raise ValueError(f"{path}: no rule {', '.join(sorted(missing))} in the report")
    found = Counter()
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ValueError(f"{path}: a violation without a rule")
        found[rule] += 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verdict on the kit's antenna report")
    parser.add_argument("run_dir", help="folder that run_drc.py --antenna_only wrote")
    parser.add_argument("--status", type=int, default=0, help="exit status of run_drc.py")
    args = parser.parse_args(argv)

    reports = sorted(Path(args.run_dir).glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        sys.exit(f"antenna: {len(reports)} antenna reports in {args.run_dir}, expected one")
    try:
        found = violations(reports[0])
    except ValueError as error:
        sys.exit(f"antenna: {error}")
    for rule, count in sorted(found.items()):
        print(f"antenna: {rule}: {count}")
    if found:
        sys.exit(f"antenna: {sum(found.values())} violations in {reports[0]}")
    if args.status != 0:
        sys.exit(f"antenna: run_drc.py stopped with status {args.status} and reported nothing")
    print(f"antenna: clean ({reports[0]})")


if __name__ == "__main__":
    main()
