#!/usr/bin/env python3
"""Per-device output noise of the worst case that benches/noise.sp lists."""
import math
import os
import re
import sys
from pathlib import Path

MARKER = "noise contributions:"
ENTRY = re.compile(r"^onoise_total_(?P<name>\S.*?) = (?P<value>\S+)\s*$")


def parse(text):
    """The case line and {source name: rms volts} after the last marker."""
    start = text.rfind(MARKER)
    if start < 0:
        raise ValueError(f"no '{MARKER}' line in the log")
    lines = text[start:].splitlines()
    case = lines[0][len(MARKER):].strip()
    sources = {}
    for line in lines[1:]:
        match = ENTRY.match(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"garbled value in: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"bad value in: {line.strip()}")
        name = match["name"]
        # A kit device lists some sources twice (one of them zero), so keep the larger.
        sources[name] = max(value, sources.get(name, 0.0))
    if not sources:
        raise ValueError("the listing after the marker has no onoise_total entries")
    return case, sources


def label(name):
    """Instance path of a noise source's device: n.xota.xmop.nsg13_lv_pmos -> xota.xmop."""
    parts = name.split(".")
    return ".".join(parts[1:-1]) if len(parts) >= 3 else name


def by_device(sources):
    """{device: rms volts}, each the root-sum-square of its own sources.

    ngspice's per-device total of an OSDI device is not the sum of its sources, so a name that has
    sources of its own (name_*) is left out and rebuilt from them.
    """
    parents = {name for name in sources if any(other.startswith(name + "_") for other in sources)}
    power = {}
    for name, value in sources.items():
        if name in parents:
            continue
        owner = next((parent for parent in parents if name.startswith(parent + "_")), name)
        device = label(owner)
        power[device] = power.get(device, 0.0) + value * value
    return {device: math.sqrt(total) for device, total in power.items()}


def report(case, devices, top=15):
    total = math.sqrt(sum(value * value for value in devices.values()))
    rows = sorted(devices.items(), key=lambda item: -item[1])
    out = [f"Output noise by device, {case}", f"{'device':24s} {'uV rms':>8s} {'share %':>8s}"]
    for device, value in rows[:top]:
        out.append(f"{device:24s} {value * 1e6:8.2f} {100 * value * value / total ** 2:8.1f}")
    out.append(f"noise_devices_uv = {total * 1e6:.4g}")
    return "\n".join(out), rows


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        case, sources = parse(path.read_text())
    except (OSError, ValueError) as error:
        print(f"noise_sum: {error}", file=sys.stderr)
        return 1
    text, _ = report(case, by_device(sources))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
