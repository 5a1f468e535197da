#!/usr/bin/env python3
"""Writes an extracted netlist for simulation with self-heating off (selft=0) on every npn13G2
instance, parallel npn13G2 units merged into instances of up to ten emitters and shorted dummy
units dropped."""
import argparse
import re
import sys
from pathlib import Path

SELFT = re.compile(r"\bselft\s*=\s*\S+", re.IGNORECASE)
NX = re.compile(r"\bnx\s*=\s*(\d+)\b", re.IGNORECASE)
MOST_EMITTERS = 10   # the model's stated range of Nx


def is_npn(line):
    """True for a subcircuit instance of npn13G2: the last word before its first parameter."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return False
    cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return cut >= 3 and words[cut - 1].lower() == "npn13g2"


def merge(lines):
    """npn13G2 units on the same four nets as instances of up to ten emitters, in the place of
    the first unit of each group, named after it; units with all terminals on one net dropped."""
    groups = {}
    for number, line in enumerate(lines):
        if not is_npn(line):
            continue
        words = line.split()
        cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nets = tuple(words[1:cut - 1])
        rest = [word for word in words[cut:] if not NX.fullmatch(word)]
        found = NX.search(line)
        emitters = int(found.group(1)) if found else 1
        key = (nets, words[cut - 1], tuple(rest))
        groups.setdefault(key, []).append((number, words[0], emitters))

    merged = {}
    dropped = set()
    for (nets, model, rest), units in groups.items():
        if len(set(nets)) == 1:
            dropped.update(number for number, _, _ in units)
            continue
        if len(units) == 1:
            continue
        total = sum(emitters for _, _, emitters in units)
        first, name, _ = units[0]
        dropped.update(number for number, _, _ in units[1:])
        parts = []
        index = 0
        while total > 0:
            count = min(total, MOST_EMITTERS)
            label = name if index == 0 else f"{name}_{index}"
            parts.append(" ".join([label, *nets, model, f"nx={count}", *rest]))
            total -= count
            index += 1
        merged[first] = parts

    result = []
    for number, line in enumerate(lines):
        if number in merged:
            result.extend(merged[number])
        elif number not in dropped:
            result.append(line)
    return result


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
    lines = merge(lines)
    return "\n".join(lines) + "\n", sum(1 for line in lines if is_npn(line))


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
    print(f"npn_selft: {count} npn13G2 instances, merged, with selft=0 in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
