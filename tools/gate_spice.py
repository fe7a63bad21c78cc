"""Writes a gate-level Verilog netlist of kit standard cells as a SPICE subcircuit of the kit's transistor-level cells.

Every pin is connected by name from the cell's .subckt line, whose order is not the Verilog one. The power pins
VPWR and VPB go to vddd, VGND and VNB to vss. A pin written open in the Verilog, as .PIN(), gets a node of its
own. A cell that the SPICE library lacks, a pin that the Verilog leaves out or that the cell lacks, a bus used as
one net, a constant and an assign statement all stop the conversion with a message, and nothing is written.
"""

import argparse
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ["vddd", "vss"]

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")


class NetlistError(Exception):
    pass


def plain(name):
    return name[1:] if name.startswith("\\") else name


def read_subcircuits(text):
    """{cell: [port, ...]} from the .subckt lines of a SPICE library, continuation lines included."""
    ports = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        if len(words) < 2:
            raise NetlistError(f"SPICE library line {index + 1}: .subckt without a name")
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("the SPICE library holds no .subckt")
    return ports


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield statement


def read_verilog(text):
    """(module, {port: (direction, width)}, [(cell, instance, {pin: net or None})]) of a flat netlist.

    A net is a port bit or wire bit as (name, index), index None for a one-bit wire."""
    module, ports, wires, instances = None, {}, {}, []
    for statement in statements(text):
        if statement.startswith("endmodule"):
            if module is None:
                raise NetlistError("endmodule before module")
            statement = statement[len("endmodule"):].strip()
            if statement:
                raise NetlistError("more than one module: flatten the netlist first")
            continue
        if statement.startswith("module "):
            if module is not None:
                raise NetlistError("more than one module: flatten the netlist first")
            match = re.match(rf"^module\s+({IDENTIFIER})", statement)
            if not match:
                raise NetlistError(f"cannot read '{statement[:60]}'")
            module = plain(match.group(1))
            continue
        if module is None:
            raise NetlistError(f"'{statement[:60]}' outside a module")
        if statement.startswith("assign "):
            raise NetlistError(f"assign statements are not converted: '{statement[:60]}'")
        match = DECLARATION.match(statement)
        if match:
            kind, high, low, names = match.groups()
            width = abs(int(high) - int(low)) + 1 if high is not None else 1
            bits = (int(high), int(low)) if high is not None else None
            for name in re.split(r"\s*,\s*", names):
                name = plain(name)
                if kind == "wire":
                    wires[name] = bits
                else:
                    ports[name] = (kind, width, bits)
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"cannot read '{statement[:60]}'")
        cell, instance, body = plain(match.group(1)), plain(match.group(2)), match.group(3)
        pins = {}
        for pin, net in CONNECTION.findall(body):
            pin = plain(pin)
            if pin in pins:
                raise NetlistError(f"instance {instance} connects pin {pin} twice")
            pins[pin] = read_net(net, instance, pin, ports, wires)
        leftover = CONNECTION.sub("", body).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"instance {instance}: cannot read '{leftover[:60]}' (connect pins by name)")
        instances.append((cell, instance, pins))
    if module is None:
        raise NetlistError("no module")
    if not instances:
        raise NetlistError(f"module {module} has no cell instance")
    return module, ports, instances


def read_net(text, instance, pin, ports, wires):
    if text == "":
        return None
    match = NET.match(text)
    if not match:
        raise NetlistError(f"instance {instance} pin {pin}: '{text}' is not a net (constants and concatenations "
                           "are not converted)")
    name, index = plain(match.group(1)), match.group(2)
    bits = ports[name][2] if name in ports else wires.get(name)
    if name not in ports and name not in wires:
        raise NetlistError(f"instance {instance} pin {pin}: net {name} is not declared")
    if index is None:
        if bits is not None:
            raise NetlistError(f"instance {instance} pin {pin}: bus {name} used as one net")
        return (name, None)
    index = int(index)
    if bits is None or not min(bits) <= index <= max(bits):
        raise NetlistError(f"instance {instance} pin {pin}: {name}[{index}] is outside its declaration")
    return (name, index)


def port_bits(name, ports):
    _, _, bits = ports[name]
    if bits is None:
        return [(name, None)]
    high, low = bits
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def spice_name(net, ports):
    name, index = net
    if name in ports:
        base = name.lower()
    else:
        base = "n" + re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}{index}" if name in ports else f"{base}_{index}"


def convert(verilog, library, order=None):
    """SPICE text of the subcircuit. order names the ports in the order of the .subckt line (default: as the
    module declares them); buses run from their first declared bit, and vddd and vss come last."""
    module, ports, instances = read_verilog(verilog)
    subcircuits = read_subcircuits(library)

    order = list(order) if order else list(ports)
    if sorted(order) != sorted(ports):
        extra = sorted(set(order) - set(ports))
        lacking = sorted(set(ports) - set(order))
        raise NetlistError(f"port order does not match module {module}: "
                           f"not in the module {extra or 'none'}, not ordered {lacking or 'none'}")

    # node names, one for each net, none equal to another or to a supply
    names = {}
    taken = {supply: ("supply", supply) for supply in SUPPLIES}
    nets = [bit for port in order for bit in port_bits(port, ports)]
    nets += [net for _, _, pins in instances for net in pins.values() if net is not None]
    for net in nets:
        if net in names:
            continue
        node = spice_name(net, ports)
        if node.lower() in taken:
            raise NetlistError(f"nets {taken[node.lower()][1]} and {net[0]} both become node {node}")
        taken[node.lower()] = (net, net[0])
        names[net] = node

    lines = [f".subckt {module} {' '.join(names[bit] for port in order for bit in port_bits(port, ports))} "
             f"{' '.join(SUPPLIES)}"]
    for cell, instance, pins in instances:
        if cell not in subcircuits:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the SPICE library")
        cell_ports = subcircuits[cell]
        unknown = sorted(set(pins) - set(cell_ports))
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(unknown)}")
        for power in set(pins) & set(POWER):
            raise NetlistError(f"instance {instance}: power pin {power} is connected in the Verilog")
        nodes = []
        for port in cell_ports:
            if port in POWER:
                nodes.append(POWER[port])
            elif port not in pins:
                raise NetlistError(f"instance {instance}: pin {port} of {cell} is missing")
            elif pins[port] is None:
                nodes.append(f"open_{re.sub(r'[^A-Za-z0-9_]', '_', instance)}_{port.lower()}")
            else:
                nodes.append(names[pins[port]])
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="flat gate-level netlist")
    parser.add_argument("library", help="the kit's SPICE library of the cells")
    parser.add_argument("output")
    parser.add_argument("--ports", help="port order of the subcircuit, comma separated")
    options = parser.parse_args(argv)
    try:
        verilog = Path(options.verilog).read_text()
        library = Path(options.library).read_text()
        order = options.ports.split(",") if options.ports else None
        text, count = convert(verilog, library, order)
    except (OSError, NetlistError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    header = f"* {Path(options.verilog).name}: {count} kit standard cells, each connected by pin name\n"
    Path(options.output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
