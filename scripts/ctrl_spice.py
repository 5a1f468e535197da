#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDDD"}


class NetlistError(Exception):
    pass


# KIT SUBCIRCUITS

def read_kit(path):
    """Map every cell of a standard-cell SPICE file to its pin order and its text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE: {error}") from error

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            if name:
                body.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {name}")
            if len(words) < 3:
                raise NetlistError(f"{path}: .subckt line without pins: {line!r}")
            name, pins, body = words[1], words[2:], [line]
        elif name:
            if keyword == "+":
                raise NetlistError(f"{path}: continued line in {name} is not handled")
            body.append(line)
            if keyword == ".ends":
                cells[name] = (pins, "\n".join(body))
                name = None
    if name:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# NET NAMES

def port_bits(module):
    """Top pins in declaration order, buses most significant bit first."""
    pins = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) == 1:
            pins.append((port, bits[0]))
        else:
            for index in reversed(range(len(bits))):
                pins.append((f"{port}{index}", bits[index]))
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "n"


def net_names(module):
    """Name every bit: a port's own name, else a public wire name, else n<bit>."""
    names = {}
    taken = set(SUPPLIES.values())
    for pin, bit in port_bits(module):
        if not isinstance(bit, int):
            raise NetlistError(f"port {pin} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin} share one net")
        if pin in taken:
            raise NetlistError(f"port {pin} clashes with a supply name")
        names[bit] = pin
        taken.add(pin)

    wires = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 1), item[0]))
    for wire, info in wires:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")
            if info.get("hide_name", 1):
                base = f"n{bit}"
            name = base
            while name in taken:
                name = f"{base}_{bit}"
            names[bit] = name
            taken.add(name)
    return names


def net_of(bit, names, where):
    if isinstance(bit, int):
        if bit not in names:
            raise NetlistError(f"{where}: net {bit} has no name")
        return names[bit]
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    raise NetlistError(f"{where}: undriven or unknown bit {bit!r}")


# WIRE LOAD

def read_wire_load(liberty_path, name):
    """Capacitance per um and fanout-length table of a Liberty wire_load group."""
    try:
        text = Path(liberty_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the Liberty file: {error}") from error
    match = re.search(r'wire_load\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{(.*?)\}', text, re.DOTALL)
    if not match:
        raise NetlistError(f"{liberty_path}: no wire_load {name}")
    body = match.group(1)
    capacitance = re.search(r"capacitance\s*:\s*([0-9.eE+-]+)", body)
    slope = re.search(r"slope\s*:\s*([0-9.eE+-]+)", body)
    points = [(int(fanout), float(length))
              for fanout, length in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", body)]
    if not capacitance or not slope or not points:
        raise NetlistError(f"{liberty_path}: wire_load {name} lacks capacitance, slope or fanout_length")
    return float(capacitance.group(1)), sorted(points), float(slope.group(1))


def wire_capacitance(fanout, wire_load):
    """Estimated net capacitance in farads, interpolated on the fanout-length table."""
    per_um_pf, points, slope = wire_load
    first_fanout, first_length = points[0]
    if fanout <= first_fanout:
        length = first_length * max(fanout, 1) / first_fanout
    else:
        length = points[-1][1] + slope * (fanout - points[-1][0])
        for (low, low_length), (high, high_length) in zip(points, points[1:]):
            if fanout <= high:
                length = low_length + (high_length - low_length) * (fanout - low) / (high - low)
                break
    return per_um_pf * length * 1e-12


def net_fanouts(module, names):
    fanouts = {}
    for cell_name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if directions is None:
            raise NetlistError(f"cell {cell_name}: no port directions in the JSON")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) != "output":
                for bit in bits:
                    if isinstance(bit, int):
                        fanouts[names[bit]] = fanouts.get(names[bit], 0) + 1
    return fanouts


# WRITER

def load_module(json_path, top):
    try:
        design = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read the Yosys JSON {json_path}: {error}") from error
    try:
        return design["modules"][top]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{json_path}: no module {top}") from error


def instance_nets(cell_name, cell, kit, names):
    kind = cell["type"]
    if kind not in kit:
        raise NetlistError(f"cell {cell_name}: {kind} has no .subckt in the kit's SPICE")
    pins = kit[kind][0]
    connections = cell["connections"]
    extra = set(connections) - set(pins)
    if extra:
        raise NetlistError(f"cell {cell_name}: pins {sorted(extra)} are not on the .subckt line of {kind}")

    nets = []
    for pin in pins:
        if pin in SUPPLIES:
            nets.append(SUPPLIES[pin])
            continue
        if pin not in connections:
            raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
        bits = connections[pin]
        if len(bits) != 1:
            raise NetlistError(f"cell {cell_name}: pin {pin} carries {len(bits)} bits")
        nets.append(net_of(bits[0], names, f"cell {cell_name} pin {pin}"))
    return kind, nets


def write_netlist(json_path, kit_path, top, wire_load=None):
    module = load_module(json_path, top)
    kit = read_kit(kit_path)
    names = net_names(module)
    pins = [pin for pin, _ in port_bits(module)] + ["VDDD", "VSS"]

    lines = [f".subckt {top} {' '.join(pins)}"]
    used = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind, nets = instance_nets(cell_name, cell, kit, names)
        used.add(kind)
        lines.append(f"X{spice_name(cell_name)} {' '.join(nets)} {kind}")

    if wire_load:
        lines.append("* estimated wire loads")
        for net, fanout in sorted(net_fanouts(module, names).items()):
            if net not in SUPPLIES.values():
                lines.append(f"Cwire_{net} {net} VSS {wire_capacitance(fanout, wire_load):.3e}")
    lines.append(f".ends {top}")

    lines.append("")
    lines.append("* standard cells, copied from the PDK's sg13g2_stdcell SPICE")
    for kind in sorted(used):
        lines.append(kit[kind][1])
        lines.append("")
    return "\n".join(lines)


# CHECK

def read_top(text, top):
    """Pins of the top .subckt and its instance lines as (name, nets, cell)."""
    pins = None
    instances = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            pins, inside = words[2:], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) == 4:
            continue
        elif inside:
            if not keyword.startswith("x") or len(words) < 3:
                raise NetlistError(f"unexpected line in {top}: {line!r}")
            instances.append((words[0], words[1:-1], words[-1]))
    if pins is None:
        raise NetlistError(f"no .subckt {top}")
    if inside:
        raise NetlistError(f".subckt {top} has no .ends")
    return pins, instances


def check_netlist(text, json_path, kit_path, top):
    """Errors found by pairing every instance's nets with its kit pins, by pin name."""
    module = load_module(json_path, top)
    kit = read_kit(kit_path)
    pins, instances = read_top(text, top)
    errors = []

    wanted = [pin for pin, _ in port_bits(module)] + ["VDDD", "VSS"]
    if pins != wanted:
        errors.append(f"top pins {pins} differ from {wanted}")

    cells = {f"X{spice_name(name)}": cell for name, cell in module["cells"].items()}
    if len(instances) != len(cells):
        errors.append(f"{len(instances)} instances for {len(cells)} cells")

    net_for_bit = {bit: pin for pin, bit in port_bits(module)}
    bit_for_net = {pin: bit for pin, bit in port_bits(module)}
    for constant, net in CONSTANTS.items():
        net_for_bit[constant] = net
        bit_for_net[net] = constant

    for name, nets, kind in instances:
        if name not in cells:
            errors.append(f"{name}: no such cell in the JSON")
            continue
        cell = cells[name]
        if kind != cell["type"]:
            errors.append(f"{name}: {kind} in SPICE, {cell['type']} in the JSON")
            continue
        if kind not in kit:
            errors.append(f"{name}: {kind} has no .subckt in the kit's SPICE")
            continue
        kit_pins = kit[kind][0]
        if len(nets) != len(kit_pins):
            errors.append(f"{name}: {len(nets)} nets for the {len(kit_pins)} pins of {kind}")
            continue
        for pin, net in zip(kit_pins, nets):
            if pin in SUPPLIES:
                if net != SUPPLIES[pin]:
                    errors.append(f"{name}: supply pin {pin} on {net}")
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                errors.append(f"{name}: pin {pin} not connected once in the JSON")
                continue
            bit = bits[0]
            if net_for_bit.setdefault(bit, net) != net or bit_for_net.setdefault(net, bit) != bit:
                errors.append(f"{name}: pin {pin} of {kind} on {net}, which belongs to another net")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a standalone SPICE subcircuit.")
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", "-o", required=True)
    parser.add_argument("--liberty", help="Liberty file holding the wire-load model")
    parser.add_argument("--wire-load", help="name of the wire_load group used for net capacitance")
    arguments = parser.parse_args(argv)

    try:
        wire_load = None
        if arguments.wire_load:
            if not arguments.liberty:
                raise NetlistError("--wire-load needs --liberty")
            wire_load = read_wire_load(arguments.liberty, arguments.wire_load)
        text = write_netlist(arguments.json, arguments.kit, arguments.top, wire_load)
        errors = check_netlist(text, arguments.json, arguments.kit, arguments.top)
        if errors:
            raise NetlistError("; ".join(errors))
    except NetlistError as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    partial = output.with_suffix(output.suffix + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
