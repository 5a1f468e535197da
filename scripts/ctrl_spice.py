#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDDD"}
COSIM_INPUT = "kayak_ctrl_core_in"     # bridge models written into the d_cosim subcircuit
COSIM_OUTPUT = "kayak_ctrl_core_out"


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
    return [(label, bit) for label, _, _, bit in port_slots(module)]


def port_slots(module):
    """(pin label, port, bit index, net bit) of every port bit, buses most significant first."""
    slots = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) == 1:
            slots.append((port, port, 0, bits[0]))
        else:
            for index in reversed(range(len(bits))):
                slots.append((f"{port}{index}", port, index, bits[index]))
    return slots


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "n"


def net_names(module, power="VDDD", extra=()):
    """Name every bit: a port's own name, else a public wire name, else n<bit>."""
    # SPICE net names are case-insensitive, so names are compared in lower case.
    names = {}
    taken = {name.lower() for name in (power, "VSS", *extra)}
    for pin, bit in port_bits(module):
        if not isinstance(bit, int):
            raise NetlistError(f"port {pin} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin} share one net")
        if pin.lower() in taken:
            raise NetlistError(f"port {pin} clashes with a supply or port name")
        names[bit] = pin
        taken.add(pin.lower())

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
            while name.lower() in taken:
                name = f"{base}_{bit}"
            names[bit] = name
            taken.add(name.lower())
    return names


def net_of(bit, names, where, power="VDDD"):
    if isinstance(bit, int):
        if bit not in names:
            raise NetlistError(f"{where}: net {bit} has no name")
        return names[bit]
    if bit in CONSTANTS:
        return power if bit == "1" else CONSTANTS[bit]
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


# PIN CAPACITANCE

def read_pin_capacitance(liberty_path):
    """Input capacitance in farads of every pin of every Liberty cell, as {cell: {pin: C}}."""
    try:
        text = Path(liberty_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the Liberty file: {error}") from error
    cells = {}
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text)]
    for (start, name), (stop, _) in zip(starts, starts[1:] + [(len(text), None)]):
        body = text[start:stop]
        pins = {}
        pin_starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body)]
        for (pin_start, pin), (pin_stop, _) in zip(pin_starts, pin_starts[1:] + [(len(body), None)]):
            value = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", body[pin_start:pin_stop], re.MULTILINE)
            if value:
                pins[pin] = float(value.group(1)) * 1e-12
        cells[name] = pins
    if not cells:
        raise NetlistError(f"{liberty_path}: no cell groups")
    return cells


# WRITER

def load_design(json_path):
    try:
        design = json.loads(Path(json_path).read_text())
        return design["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"cannot read the Yosys JSON {json_path}: {error}") from error


def load_module(json_path, top):
    modules = load_design(json_path)
    if top not in modules:
        raise NetlistError(f"{json_path}: no module {top}")
    return modules[top]


def cell_pins(kind, kit, modules, power, domains, hand):
    """(pin label, port, bit index, supply net or None) of every pin of a cell, in subcircuit order."""
    if kind in kit:
        return [(pin, pin, 0, {"VDD": power, "VSS": "VSS"}.get(pin)) for pin in kit[kind][0]]
    if kind in domains or kind in hand:
        if kind not in modules:
            raise NetlistError(f"{kind} has no module in the JSON")
        supplies = [domains[kind], "VSS"] if kind in domains else hand[kind]
        return ([(label, port, index, None) for label, port, index, _ in port_slots(modules[kind])]
                + [(net, None, 0, net) for net in supplies])
    raise NetlistError(f"{kind} has no .subckt in the kit's SPICE")


def instance_nets(cell_name, cell, kit, names, modules=None, power="VDDD", domains=None, hand=None):
    kind = cell["type"]
    try:
        pins = cell_pins(kind, kit, modules or {}, power, domains or {}, hand or {})
    except NetlistError as error:
        raise NetlistError(f"cell {cell_name}: {error}") from error
    connections = cell["connections"]
    extra = set(connections) - {port for _, port, _, supply in pins if supply is None}
    if extra:
        raise NetlistError(f"cell {cell_name}: pins {sorted(extra)} are not on the .subckt line of {kind}")

    nets = []
    for label, port, index, supply in pins:
        if supply is not None:
            nets.append(supply)
            continue
        if port not in connections:
            raise NetlistError(f"cell {cell_name}: pin {label} of {kind} is not connected")
        bits = connections[port]
        width = 1 if kind in kit else len(modules[kind]["ports"][port]["bits"])
        if len(bits) != width:
            raise NetlistError(f"cell {cell_name}: pin {port} carries {len(bits)} bits")
        nets.append(net_of(bits[index], names, f"cell {cell_name} pin {label}", power))
    return kind, nets


def written_modules(modules, top, domains, omit):
    """The top and every child module written as its own subcircuit, with its power net."""
    result = [(top, "VDDD")]
    for name, power in result:
        for cell in modules[name]["cells"].values():
            kind = cell["type"]
            if kind in domains and kind not in omit and kind not in [done for done, _ in result]:
                result.append((kind, domains[kind]))
    return result


def write_netlist(json_path, kit_path, top, wire_load=None, domains=None, hand=None, omit=()):
    modules = load_design(json_path)
    if top not in modules:
        raise NetlistError(f"{json_path}: no module {top}")
    kit = read_kit(kit_path)
    domains, hand = domains or {}, hand or {}
    extra = {net for nets in hand.values() for net in nets} | set(domains.values())

    lines, used = [], set()
    for name, power in written_modules(modules, top, domains, omit):
        module = modules[name]
        names = net_names(module, power, extra)
        pins = [pin for pin, _ in port_bits(module)] + [power, "VSS"]
        lines.append(f".subckt {name} {' '.join(pins)}")
        for cell_name, cell in sorted(module["cells"].items()):
            kind, nets = instance_nets(cell_name, cell, kit, names, modules, power, domains, hand)
            if kind in kit:
                used.add(kind)
            lines.append(f"X{spice_name(cell_name)} {' '.join(nets)} {kind}")

        if wire_load:
            lines.append("* estimated wire loads")
            for net, fanout in sorted(net_fanouts(module, names).items()):
                if net not in (power, "VSS") and net not in extra:
                    lines.append(f"Cwire_{net} {net} VSS {wire_capacitance(fanout, wire_load):.3e}")
        lines.append(f".ends {name}")
        lines.append("")

    lines.append("* standard cells, copied from the PDK's sg13g2_stdcell SPICE")
    for kind in sorted(used):
        lines.append(kit[kind][1])
        lines.append("")
    return "\n".join(lines)


# D_COSIM FORM

def input_loads(module, pin_capacitance, wire_load):
    """Capacitance on each input port: the pins it drives inside the module plus its wire."""
    names = net_names(module)
    fanouts = net_fanouts(module, names) if wire_load else {}
    loads = {}
    for label, port, _, bit in port_slots(module):
        if module["ports"][port]["direction"] != "input":
            continue
        total = 0.0
        for cell_name, cell in module["cells"].items():
            for pin, bits in cell["connections"].items():
                if bit in bits and cell.get("port_directions", {}).get(pin) != "output":
                    if pin not in pin_capacitance.get(cell["type"], {}):
                        raise NetlistError(f"cell {cell_name}: no capacitance of pin {pin} of {cell['type']}")
                    total += pin_capacitance[cell["type"]][pin]
        if wire_load and label in fanouts:
            total += wire_capacitance(fanouts[label], wire_load)
        loads[label] = total
    return loads


def write_cosim(json_path, name, model, power, pin_capacitance, wire_load=None):
    """The module as d_cosim behind bridges, its inputs loaded as its gate netlist loads them."""
    module = load_module(json_path, name)
    slots = port_slots(module)
    inputs = [label for label, port, _, _ in slots if module["ports"][port]["direction"] == "input"]
    outputs = [label for label, port, _, _ in slots if module["ports"][port]["direction"] == "output"]
    if len(inputs) + len(outputs) != len(slots) or not inputs or not outputs:
        raise NetlistError(f"{name}: every port must be a plain input or output")
    loads = input_loads(module, pin_capacitance, wire_load)

    digital_in = [f"{label}_d" for label in inputs]
    digital_out = [f"{label}_d" for label in outputs]
    lines = [
        f".subckt {name} {' '.join(label for label, _ in port_bits(module))} {power} VSS",
        f"Ain [{' '.join(inputs)}] [{' '.join(digital_in)}] {COSIM_INPUT}",
        f"Acore [{' '.join(digital_in)}] [{' '.join(digital_out)}] {model}",
        f"Aout [{' '.join(digital_out)}] [{' '.join(outputs)}] {COSIM_OUTPUT}",
        "* input loads of the gate netlist, pins from Liberty plus estimated wires",
    ]
    for label in inputs:
        lines.append(f"Cload_{label} {label} VSS {loads[label]:.3e}")
    lines += [
        f".model {COSIM_INPUT} adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}",
        f".model {COSIM_OUTPUT} dac_bridge out_low=0 out_high={{vdd}}",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def write_wrapper(json_path, name):
    """Verilog wrapper with one input and one output vector, bits in subcircuit order."""
    module = load_module(json_path, name)
    slots = port_slots(module)
    inputs = [slot for slot in slots if module["ports"][slot[1]]["direction"] == "input"]
    outputs = [slot for slot in slots if module["ports"][slot[1]]["direction"] == "output"]

    def bind(group, vector):
        ports = {}
        for position, (_, port, index, _) in enumerate(group):
            ports.setdefault(port, {})[index] = f"{vector}[{len(group) - 1 - position}]"
        bound = []
        for port, bits in ports.items():
            width = len(module["ports"][port]["bits"])
            bound.append(f".{port}({{{', '.join(bits[index] for index in reversed(range(width)))}}})")
        return bound

    lines = [
        f"// {name} with one input and one output vector for d_cosim, generated by ctrl_spice.py.",
        f"module {name}_cosim (",
        f"  input  wire [{len(inputs) - 1}:0] core_in,",
        f"  output wire [{len(outputs) - 1}:0] core_out",
        ");",
        f"  {name} core (",
        "    " + ",\n    ".join(bind(inputs, "core_in") + bind(outputs, "core_out")),
        "  );",
        "endmodule",
        "",
    ]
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


def check_module(text, modules, kit, name, power, domains, hand):
    module = modules[name]
    pins, instances = read_top(text, name)
    errors = []

    wanted = [pin for pin, _ in port_bits(module)] + [power, "VSS"]
    if pins != wanted:
        errors.append(f"top pins {pins} differ from {wanted}")

    cells = {f"X{spice_name(cell_name)}": cell for cell_name, cell in module["cells"].items()}
    if len(instances) != len(cells):
        errors.append(f"{len(instances)} instances for {len(cells)} cells")

    net_for_bit = {bit: pin for pin, bit in port_bits(module)}
    bit_for_net = {pin: bit for pin, bit in port_bits(module)}
    for constant, net in CONSTANTS.items():
        net = power if constant == "1" else net
        net_for_bit[constant] = net
        bit_for_net[net] = constant

    for instance, nets, kind in instances:
        if instance not in cells:
            errors.append(f"{instance}: no such cell in the JSON")
            continue
        cell = cells[instance]
        if kind != cell["type"]:
            errors.append(f"{instance}: {kind} in SPICE, {cell['type']} in the JSON")
            continue
        try:
            cell_pin_list = cell_pins(kind, kit, modules, power, domains, hand)
        except NetlistError as error:
            errors.append(f"{instance}: {error}")
            continue
        if len(nets) != len(cell_pin_list):
            errors.append(f"{instance}: {len(nets)} nets for the {len(cell_pin_list)} pins of {kind}")
            continue
        for (label, port, index, supply), net in zip(cell_pin_list, nets):
            if supply is not None:
                if net != supply:
                    errors.append(f"{instance}: supply pin {label} on {net}")
                continue
            bits = cell["connections"].get(port)
            if bits is None or (kind in kit and len(bits) != 1) or index >= len(bits):
                errors.append(f"{instance}: pin {label} not connected once in the JSON")
                continue
            bit = bits[index]
            if net_for_bit.setdefault(bit, net) != net or bit_for_net.setdefault(net, bit) != bit:
                errors.append(f"{instance}: pin {label} of {kind} on {net}, which belongs to another net")
    return errors


def check_netlist(text, json_path, kit_path, top, domains=None, hand=None, omit=()):
    """Errors found by pairing every instance's nets with its cell's pins, by pin name."""
    modules = load_design(json_path)
    if top not in modules:
        raise NetlistError(f"{json_path}: no module {top}")
    kit = read_kit(kit_path)
    domains, hand = domains or {}, hand or {}
    errors = []
    for name, power in written_modules(modules, top, domains, omit):
        errors += check_module(text, modules, kit, name, power, domains, hand)
    return errors


def supply_map(pairs, option):
    result = {}
    for pair in pairs or []:
        module, _, nets = pair.partition("=")
        if not module or not nets:
            raise NetlistError(f"{option} {pair!r} is not MODULE=NET[,NET...]")
        result[module] = nets.split(",")
    return result


def write_file(path, text):
    output = Path(path)
    partial = output.with_suffix(output.suffix + ".partial")
    partial.write_text(text)
    partial.replace(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a standalone SPICE subcircuit.")
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", "-o", required=True)
    parser.add_argument("--liberty", help="Liberty file holding the wire-load model and pin capacitances")
    parser.add_argument("--wire-load", help="name of the wire_load group used for net capacitance")
    parser.add_argument("--domain", action="append", help="MODULE=NET: a child written as its own subcircuit on rail NET")
    parser.add_argument("--hand", action="append", help="MODULE=NET,...: a hand-written subcircuit and its supply pins")
    parser.add_argument("--omit", action="append", default=[], help="child module whose subcircuit is not written")
    parser.add_argument("--cosim", help="write only this module, as d_cosim behind bridges")
    parser.add_argument("--model", default="kayak_ctrl_cosim", help="d_cosim model name for --cosim")
    parser.add_argument("--wrapper", help="with --cosim, also write the Verilog wrapper here")
    arguments = parser.parse_args(argv)

    try:
        wire_load = None
        if arguments.wire_load:
            if not arguments.liberty:
                raise NetlistError("--wire-load needs --liberty")
            wire_load = read_wire_load(arguments.liberty, arguments.wire_load)
        domains = {module: nets[0] for module, nets in supply_map(arguments.domain, "--domain").items()}
        hand = supply_map(arguments.hand, "--hand")
        if arguments.cosim:
            if not arguments.liberty:
                raise NetlistError("--cosim needs --liberty")
            power = domains.get(arguments.cosim, "VDDD")
            text = write_cosim(arguments.json, arguments.cosim, arguments.model, power,
                               read_pin_capacitance(arguments.liberty), wire_load)
            wrapper = write_wrapper(arguments.json, arguments.cosim) if arguments.wrapper else None
        else:
            text = write_netlist(arguments.json, arguments.kit, arguments.top, wire_load, domains, hand, arguments.omit)
            errors = check_netlist(text, arguments.json, arguments.kit, arguments.top, domains, hand, arguments.omit)
            if errors:
                raise NetlistError("; ".join(errors))
            wrapper = None
    except NetlistError as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1

    write_file(arguments.output, text)
    if wrapper:
        write_file(arguments.wrapper, wrapper)
    return 0


if __name__ == "__main__":
    sys.exit(main())
