#!/usr/bin/env python3

import argparse
import math
import re
import sys
from collections import Counter, OrderedDict, defaultdict
from itertools import permutations, product

TOP = "kh_zone"
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CHAIN_STRIPE_UM = 46.0    # longest chain stripe before it folds
MIRROR_STRIPE_UM = 60.0   # mirror stripes are split near this length
NODE_UM = 0.42            # contacted diffusion between two gates

# BLOCKS
# Every device lands in the first block whose kind and pattern match its name.
# (block, kind, pattern)
BLOCKS = [
    ("mirror", "pmos", r"^XCTAT\.XM[DU]\d+$|^XDET\.XMS\d+$|^XDET\.X(LO|HI)LIM$"),
    ("legs", "pmos", r"^XDET\.X(RP|LOP|HIP)\d+$"),
    ("lo_chain", "nmos", r"^XDET\.XLON\d+$"),
    ("hi_chain", "nmos", r"^XDET\.XHIN\d+$"),
    ("lo_switch", "nmos", r"^XDET\.XLOS[A-Z]+\d*$"),
    ("hi_switch", "nmos", r"^XDET\.XHIS[A-Z]+\d*$"),
    ("lo_logic", "pmos|nmos", r"^XDET\.XLO"),
    ("hi_logic", "pmos|nmos", r"^XDET\.XHI"),
    ("core_logic", "pmos|nmos", r"."),
    ("npn", "npn", r"."),
    ("cap", "cap", r"."),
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


def natural(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def centroid(devices, pin="D"):
    """Symmetric order: each class of the pin's net split in pairs spread evenly and mirrored."""
    classes = OrderedDict()
    for device in sorted(devices, key=lambda d: natural(d["name"])):
        classes.setdefault((device["pins"][pin], device.get("w"), device.get("l")), []).append(device)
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


def assign(devices):
    blocks = defaultdict(list)
    for device in devices:
        for name, kind, pattern in BLOCKS:
            if re.fullmatch(kind, device["kind"]) and re.search(pattern, device["name"]):
                blocks[name].append(device)
                break
        else:
            raise ValueError(f"{device['name']}: no block for a {device['kind']}")
    return blocks


def net_use(devices):
    """Device terminals on each net, counting a gate and each side of a channel."""
    use = Counter()
    for device in devices:
        for net in device["pins"].values():
            use[net] += 1
    return use


# STRIPES
# A stripe is a run of diffusion crossed by gates, as a list of tokens:
# (n, net) contacted node, (f, net) contacted fold node without a pin of its own,
# (b, net) bare node between two gates, (g, name, l, net) gate, (x,) diffusion break.

def gate(device):
    return ("g", device["name"], device["l"], device["pins"]["G"])


def dummy(name, template, net):
    return {"name": name, "kind": template["kind"], "w": template["w"], "l": template["l"],
            "pins": {"D": net, "G": net, "S": net}}


def paired_stripes(devices, source, tag, count=1):
    """Shared-source stripes: devices with equal drains in pairs around one drain contact, the pairs
    in common-centroid order dealt in turn to the stripes, a dummy at each end of every stripe."""
    classes = OrderedDict()
    for device in sorted(devices, key=lambda d: natural(d["name"])):
        if device["pins"]["S"] != source:
            raise ValueError(f"{device['name']}: source is not {source}")
        classes.setdefault(device["pins"]["D"], []).append(device)
    units = []
    for members in classes.values():
        for k in range(0, len(members), 2):
            pair = members[k:k + 2]
            units.append({"name": pair[0]["name"], "pins": {"D": pair[0]["pins"]["D"]}, "members": pair})
    order = centroid(units)
    template = devices[0]
    stripes = []
    for index in range(count):
        name = f"{tag}{index}" if count > 1 else tag
        seq = [("n", source), gate(dummy(f"DUMMY_{name}L", template, source)), ("n", source)]
        for unit in order[index::count]:
            first, *rest = unit["members"]
            seq += [gate(first), ("n", first["pins"]["D"])]
            if rest:
                seq += [gate(rest[0]), ("n", source)]
            else:
                seq += [("x",), ("n", source)]
        seq += [gate(dummy(f"DUMMY_{name}R", template, source)), ("n", source)]
        stripes.append({"w": template["w"], "align": "left", "seq": seq})
    return stripes


def chain_stripes(devices, use, ports):
    """A series string in netlist order, folded into stripes of similar length."""
    members = sorted(devices, key=lambda d: natural(d["name"]))
    nodes = [members[0]["pins"]["D"]]
    for device in members:
        if device["pins"]["D"] != nodes[-1]:
            raise ValueError(f"{device['name']}: not in series with the device before it")
        nodes.append(device["pins"]["S"])
    if len({d["w"] for d in members}) != 1:
        raise ValueError(f"{members[0]['name']}: chain segments differ in width")
    size = max(1, int(CHAIN_STRIPE_UM // (members[0]["l"] + NODE_UM)))
    stripes = []
    for index, start in enumerate(range(0, len(members), size)):
        part = members[start:start + size]
        first, last = nodes[start], nodes[start + len(part)]
        seq = [("f" if index else "n", first)]
        for k, device in enumerate(part):
            seq.append(gate(device))
            net = device["pins"]["S"]
            if k == len(part) - 1:
                folded = start + len(part) < len(members)
                tapped = use[net] > 2 or net in ports
                seq.append(("n" if tapped or not folded else "f", net))
            else:
                seq.append(("n" if use[net] > 2 or net in ports else "b", net))
        if index % 2:
            seq.reverse()
        stripes.append({"w": members[0]["w"], "align": "right" if index % 2 else "left", "seq": seq})
    return stripes


def euler_stripe(devices, use, ports):
    """Shortest stripe through a few devices of one width: shared nodes where the order allows."""
    best = None
    for order in permutations(devices):
        for flips in product((False, True), repeat=len(order)):
            seq, breaks = [], 0
            for device, flip in zip(order, flips):
                a, b = device["pins"]["S"], device["pins"]["D"]
                if flip:
                    a, b = b, a
                if seq and seq[-1][1] != a:
                    seq += [("x",)]
                    breaks += 1
                if not seq or seq[-1] == ("x",):
                    seq.append(("n", a))
                seq += [gate(device), ("n", b)]
            if best is None or breaks < best[0]:
                best = (breaks, seq)
        if best[0] == 0:
            break
    seq = best[1]
    inside = Counter(net for device in devices for net in (device["pins"]["S"], device["pins"]["D"]))
    for index, token in enumerate(seq):
        if 0 < index < len(seq) - 1 and token[0] == "n" and seq[index - 1][0] == "g" and seq[index + 1][0] == "g":
            net = token[1]
            if use[net] == inside[net] == 2 and net not in ports:
                seq[index] = ("b", net)
    return {"w": devices[0]["w"], "align": "left", "seq": seq}


def stem(name):
    return re.sub(r"[PND]?\d*$", "", name)


def logic_columns(devices, use, ports):
    """One column for each gate: its PMOS stripe over its NMOS stripe."""
    columns = OrderedDict()
    for device in sorted(devices, key=lambda d: natural(d["name"])):
        columns.setdefault(stem(device["name"]), {"pmos": [], "nmos": []})[device["kind"]].append(device)
    result = []
    for key, halves in columns.items():
        column = {}
        for kind, members in halves.items():
            stripes = []
            by_width = OrderedDict()
            for device in members:
                by_width.setdefault(device["w"], []).append(device)
            for group in by_width.values():
                for k in range(0, len(group), 4):
                    stripes.append(euler_stripe(group[k:k + 4], use, ports))
            column[kind] = stripes
        result.append((key, column))
    return result


def npn_rows(devices, rows):
    """Units in a common-centroid grid, each row with a dummy at each end. The strips of the
    net with fewer units face the channel shared with the next row, the others the far side."""
    for device in devices:
        if device["pins"]["C"] != device["pins"]["B"]:
            raise ValueError(f"{device['name']}: only diode-connected npn13G2 units are drawn")
    classes = OrderedDict()
    for device in sorted(devices, key=lambda d: natural(d["name"])):
        classes.setdefault(device["pins"]["C"], []).append(device)
    parts = [[] for _ in range(rows)]
    slot = 0
    for members in classes.values():
        for device in members:
            parts[slot % rows].append(device)
            slot += 1
    first = min(classes, key=lambda net: len(classes[net]))
    grid = []
    for index, part in enumerate(parts):
        order = centroid(part, "C")
        if index % 2:
            order = order[::-1]
        body = part[0]["pins"]["E"]
        ends = [{"name": f"DUMMY_npn{index}{side}", "pins": {"C": body, "B": body, "E": body}} for side in "LR"]
        row = []
        for unit in [ends[0]] + order + [ends[1]]:
            toward = (unit["pins"]["C"] == first) == (index % 2 == 0)
            row.append(dict(unit, side="up" if toward else "down"))
        grid.append(row)
    return grid


def build(devices, ports):
    use = net_use(devices)
    blocks = assign(devices)
    table = OrderedDict()

    mirror = blocks.get("mirror", [])
    by_width = OrderedDict()
    for device in sorted(mirror, key=lambda d: (-d["w"], natural(d["name"]))):
        by_width.setdefault((device["w"], device["l"]), []).append(device)
    table["mirror"] = []
    for k, group in enumerate(by_width.values()):
        count = max(1, math.ceil(len(group) * (group[0]["l"] + NODE_UM) / MIRROR_STRIPE_UM))
        table["mirror"] += paired_stripes(group, group[0]["pins"]["S"], f"mirror{k}", count)

    legs = blocks.get("legs", [])
    if legs:
        table["legs"] = paired_stripes(legs, legs[0]["pins"]["S"], "legs", 2)
    for name in ("lo_chain", "hi_chain"):
        if blocks.get(name):
            table[name] = chain_stripes(blocks[name], use, ports)
    for name in ("lo_switch", "hi_switch"):
        if blocks.get(name):
            table[name] = [euler_stripe(sorted(blocks[name], key=lambda d: natural(d["name"])), use, ports)]
    for name in ("lo_logic", "hi_logic", "core_logic"):
        if blocks.get(name):
            table[name] = logic_columns(blocks[name], use, ports)
    bodies = {}
    for name, members in blocks.items():
        for device in members:
            if device["kind"] in ("pmos", "nmos"):
                key = f"{name}.{device['kind']}"
                if bodies.setdefault(key, device["body"]) != device["body"]:
                    raise ValueError(f"{device['name']}: body differs from the rest of {name}")
    return table, blocks, bodies


# TCL OUTPUT

def tcl_word(text):
    text = str(text)
    if re.fullmatch(r"[A-Za-z0-9_.\-]+", text):
        return text
    raise ValueError(f"name not usable in the layout: {text}")


def tcl_stripe(stripe):
    tokens = " ".join("{" + " ".join(tcl_word(f"{v:g}" if isinstance(v, float) else v) for v in token) + "}"
                      for token in stripe["seq"])
    return f"{{{stripe['w']:g} {stripe['align']} {{{tokens}}}}}"


def write_tcl(table, blocks, ports, bodies, handle):
    handle.write("# Generated by layout/kh_zone_table.py from the schematic; do not edit.\n")
    handle.write("set ports {%s}\n" % " ".join(tcl_word(p) for p in ports))
    handle.write("set stripes [dict create]\n")
    for name in ("mirror", "legs", "lo_chain", "hi_chain", "lo_switch", "hi_switch"):
        if name in table:
            body = " ".join(tcl_stripe(s) for s in table[name])
            handle.write(f"dict set stripes {name} {{{body}}}\n")
    handle.write("set columns [dict create]\n")
    for name in ("lo_logic", "hi_logic", "core_logic"):
        if name in table:
            handle.write(f"dict set columns {name} {{\n")
            for key, column in table[name]:
                p = " ".join(tcl_stripe(s) for s in column["pmos"])
                n = " ".join(tcl_stripe(s) for s in column["nmos"])
                handle.write(f"  {{{tcl_word(key)} {{{p}}} {{{n}}}}}\n")
            handle.write("}\n")
    handle.write("set bodies [dict create]\n")
    for key, body in bodies.items():
        handle.write(f"dict set bodies {tcl_word(key)} {tcl_word(body)}\n")
    rows = npn_rows(blocks["npn"], 2) if blocks.get("npn") else []
    handle.write("set npn {\n")
    for row in rows:
        units = " ".join(f"{{{tcl_word(u['name'])} {tcl_word(u['pins']['C'])} {tcl_word(u['pins']['E'])} {u['side']}}}"
                         for u in row)
        handle.write(f"  {{{units}}}\n")
    handle.write("}\n")
    handle.write("set caps {\n")
    for cap in blocks.get("cap", []):
        handle.write(f"  {{{tcl_word(cap['name'])} {cap['w']:g} {cap['l']:g} "
                     f"{tcl_word(cap['pins']['T'])} {tcl_word(cap['pins']['B'])}}}\n")
    handle.write("}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device table of the drawn zone core, as Tcl for layout/kh_zone.tcl")
    parser.add_argument("schematic", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    for path in args.schematic:
        try:
            open(path).close()
        except OSError as error:
            sys.exit(f"kh_zone_table: {error}")
    cells = read_subckts(args.schematic)
    if TOP not in cells:
        sys.exit(f"{TOP} is not in {' '.join(args.schematic)}")
    ports = cells[TOP]["ports"]
    devices = []
    flatten(cells, TOP, "", {p: p for p in ports}, devices)
    table, blocks, bodies = build(devices, ports)
    with open(args.output, "w") as handle:
        write_tcl(table, blocks, ports, bodies, handle)
    print(f"{args.output}: {len(devices)} devices in {len(table) + 2} blocks")


if __name__ == "__main__":
    main()
