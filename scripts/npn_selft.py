#!/usr/bin/env python3
"""Writes an extracted netlist with self-heating off (selft=0) on every npn13G2 instance."""
import argparse
import re
import sys
from pathlib import Path

SELFT = re.compile(r"\bselft\s*=\s*\S+", re.IGNORECASE)


def is_npn(line):
    """True for a subcircuit instance of npn13G2: the last word before its first parameter."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return False
    cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return cut >= 3 and words[cut - 1].lower() == "npn13g2"


def restore(text):
    """The netlist with selft=0 on each npn13G2 line, and the number of such lines."""
    lines = []
    count = 0
    for line in text.splitlines():
        if is_npn(line):
            count += 1
            if SELFT.search(line):
                line = SELFT.sub("selft=0", line)
            else:
                line = line.rstrip() + " selft=0"
        lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt line: not a netlist")
    if count == 0:
        raise ValueError("no npn13G2 instance")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, count = restore(args.netlist.read_text())
    except (OSError, ValueError) as error:
        print(f"npn_selft: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"npn_selft: {count} npn13G2 instances with selft=0 in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
