#!/usr/bin/env python3

import argparse
import math
import re
import sys
from collections import OrderedDict, defaultdict

TOP = "kh_zone"
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
ROW_WIDTH_UM = 60.0

# GROUPS
# Every device of kh_zone lands in the first group whose kind, body and pattern
# match it, so a changed netlist changes the table and not the script.
# (name, kind, body, pattern, order, dummies)
# order: centroid spreads every drain net of the group symmetrically along the
# row, chain keeps the netlist order of a series string, plain keeps the netlist
# order. A dummy is added at each end of a row of a matched group.
GROUPS = [
    ("mirror", "pmos", "VDD", r"^XCTAT\.XM[DU]\d+$|^XDET\.XMS\d+$|^XDET\.X(LO|HI)LIM$", "centroid", True),
    ("lo_legs", "pmos", "XDET.VDET", r"^XDET\.XLOP\d+$", "centroid", True),
    ("hi_legs", "pmos", "XDET.VDET", r"^XDET\.XHIP\d+$", "centroid", True),
    ("vdet_switches", "pmos", "XDET.VDET", r".", "plain", False),
    ("logic_p", "pmos", "VDD", r".", "plain", False),
    ("lo_chain", "nmos", "VSS", r"^XDET\.XLON\d+$", "chain", True),
    ("hi_chain", "nmos", "VSS", r"^XDET\.XHIN\d+$", "chain", True),
    ("logic_n", "nmos", "VSS", r".", "plain", False),
    ("npn", "npn", "VSS", r".", "plain", False),
    ("cap", "cap", "VSS", r".", "plain", False),
]


def read_subckts(paths):
    """Subcircuit bodies by name, continuation lines joined and comments dropped."""
    cells = {}
    current = None
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].rstrip()
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                if line.lstrip().startswith("+") and lines:
                    lines[-1] += " " + line.lstrip()[1:]
                else:
                    lines.append(line.strip())
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                cells[current] = {"ports": words[2:], "body": []}
            elif key == ".ends":
                current = None
            elif current is not None:
                cells[current]["body"].append(words)
            elif key not in (".end",):
                raise ValueError(f"{path}: line outside a subcircuit: {line}")
    return cells


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix == "":
        return number * 1e6
    if suffix[0] not in scale:
        raise ValueError(f"unreadable size {text}")
    return number * scale[suffix[0]]


def flatten(cells, name, prefix, netmap, out):
    for words in cells[name]["body"]:
        inst = words[0]
        if inst[0].upper() == "C":
            continue  # wire-load estimates, replaced by the drawn wires
        if inst[0].upper() != "X":
            raise ValueError(f"{name}: element {inst} cannot be drawn")
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        nets = [netmap.get(n, prefix + n) for n in nodes[:-1]]
        flat = prefix + inst
        if model in cells:
            inner = dict(zip(cells[model]["ports"], nets))
            if len(inner) != len(cells[model]["ports"]):
                raise ValueError(f"{flat}: port count differs from {model}")
            flatten(cells, model, flat + ".", inner, out)
        elif model in MOS:
            if "m" in params or "nf" in params and params["nf"] != "1":
                raise ValueError(f"{flat}: m or nf is not drawn")
            d, g, s, b = nets
            out.append({"name": flat, "kind": MOS[model], "w": value_um(params["w"]),
                        "l": value_um(params["l"]), "pins": {"D": d, "G": g, "S": s}, "body": b})
        elif model == "npn13G2":
            c, b, e, bn = nets
            count = int(params.get("Nx", "1"))
            for unit in range(count):
                out.append({"name": f"{flat}_{unit + 1}" if count > 1 else flat, "kind": "npn",
                            "pins": {"C": c, "B": b, "E": e}, "body": bn})
        elif model == "cap_cmim":
            top, bottom = nets
            out.append({"name": flat, "kind": "cap", "w": value_um(params["w"]),
                        "l": value_um(params["l"]), "pins": {"T": top, "B": bottom}, "body": "VSS"})
        else:
            raise ValueError(f"{flat}: no layout for model {model}")


def width_um(device):
    if device["kind"] in ("nmos", "pmos"):
        return device["l"] + (1.6 if device["kind"] == "pmos" else 1.0)
    if device["kind"] == "npn":
        return 7.0
    return device["w"] + 2.0


def natural(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def centroid(devices):
    """Symmetric order: each drain class split in pairs spread evenly and mirrored."""
    classes = OrderedDict()
    for device in sorted(devices, key=lambda d: natural(d["name"])):
        classes.setdefault((device["pins"]["D"], device["w"], device["l"]), []).append(device)
    left, right, middle = [], [], []
    for index, members in enumerate(classes.values()):
        pairs = len(members) // 2
        for k in range(pairs):
            key = ((k + 0.5) / pairs, index)
            left.append((key, members[2 * k]))
            right.append((key, members[2 * k + 1]))
        if len(members) % 2:
            middle.append(members[-1])
    left = [d for _, d in sorted(left, key=lambda e: e[0])]
    right = [d for _, d in sorted(right, key=lambda e: e[0])]
    return left + middle + right[::-1]


def dummy(template, body, tag):
    return {"name": f"DUMMY_{tag}", "kind": template["kind"], "w": template["w"], "l": template["l"],
            "pins": {"D": body, "G": body, "S": body}, "body": body}


def make_rows(devices):
    assigned = defaultdict(list)
    for device in devices:
        for group in GROUPS:
            name, kind, body, pattern, _, _ = group
            if device["kind"] == kind and device["body"] == body and re.search(pattern, device["name"]):
                assigned[name].append(device)
                break
        else:
            raise ValueError(f"{device['name']}: no group for a {device['kind']} on {device['body']}")

    rows = []
    for name, kind, body, _, order, dummies in GROUPS:
        members = assigned.get(name)
        if not members:
            continue
        total = sum(width_um(d) for d in members)
        count = max(1, math.ceil(total / ROW_WIDTH_UM))
        if order == "chain":
            members = sorted(members, key=lambda d: natural(d["name"]))
            size = math.ceil(len(members) / count)
            parts = [members[k:k + size] for k in range(0, len(members), size)]
        elif order == "centroid":
            parts = [[] for _ in range(count)]
            classes = defaultdict(list)
            for device in sorted(members, key=lambda d: natural(d["name"])):
                classes[device["pins"]["D"]].append(device)
            slot = 0
            for cls in classes.values():
                for device in cls:
                    parts[slot % count].append(device)
                    slot += 1
            parts = [centroid(p) for p in parts]
        else:
            members = sorted(members, key=lambda d: natural(d["name"]))
            parts = []
            current, used = [], 0.0
            for device in members:
                if current and used + width_um(device) > ROW_WIDTH_UM:
                    parts.append(current)
                    current, used = [], 0.0
                current.append(device)
                used += width_um(device)
            parts.append(current)
        for index, part in enumerate(parts):
            if dummies:
                part = [dummy(part[0], body, f"{name}{index}L")] + part + [dummy(part[-1], body, f"{name}{index}R")]
            rows.append({"name": f"{name}{index}", "kind": kind, "body": body, "devices": part})
    return rows


def tcl_word(text):
    if re.fullmatch(r"[A-Za-z0-9_.\-]+", text):
        return text
    raise ValueError(f"name not usable in the layout: {text}")


def write_tcl(rows, ports, handle):
    handle.write("# Generated by layout/kh_zone_table.py from the schematic; do not edit.\n")
    handle.write("set ports {%s}\n" % " ".join(tcl_word(p) for p in ports))
    handle.write("set rows {\n")
    for row in rows:
        handle.write(f"  {{{row['name']} {row['kind']} {tcl_word(row['body'])} {{\n")
        for device in row["devices"]:
            pins = " ".join(f"{k} {tcl_word(v)}" for k, v in device["pins"].items())
            size = f"{device.get('w', 0):g} {device.get('l', 0):g}"
            handle.write(f"    {{{tcl_word(device['name'])} {size} {{{pins}}}}}\n")
        handle.write("  }}\n")
    handle.write("}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device table of the drawn zone core, as Tcl for layout/kh_zone.tcl")
    parser.add_argument("schematic", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    cells = read_subckts(args.schematic)
    if TOP not in cells:
        sys.exit(f"{TOP} is not in {' '.join(args.schematic)}")
    ports = cells[TOP]["ports"]
    devices = []
    flatten(cells, TOP, "", {p: p for p in ports}, devices)
    rows = make_rows(devices)
    with open(args.output, "w") as handle:
        write_tcl(rows, ports, handle)
    drawn = sum(len(r["devices"]) for r in rows)
    print(f"{args.output}: {len(devices)} devices, {drawn - len(devices)} dummies, {len(rows)} rows")


if __name__ == "__main__":
    main()
