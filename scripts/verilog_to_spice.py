#!/usr/bin/env python3
"""Converts a Yosys gate netlist on kit standard cells into one SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
# Kit cell pins that may be left open
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


class ConversionError(Exception):
    pass


def read_kit(path):
    """Port lists of every subcircuit in a kit netlist, by lower-case cell name."""
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ConversionError(f"{path}: .subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            cells[words[1].lower()] = (words[1], ports)
    if not cells:
        raise ConversionError(f"{path}: no subcircuits")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "(*" in text:
        raise ConversionError("attributes are not supported, write the netlist with -noattr")
    return text


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"


def bit_name(name, index):
    return f"{name}_{index}"


def plain(name):
    """SPICE node name for a Verilog identifier."""
    if name.startswith("\\"):
        name = name[1:]
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not clean:
        raise ConversionError(f"empty net name from {name!r}")
    return clean


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        """Node names of a declared net, least significant bit first."""
        if name not in self.widths:
            return [plain(name)]
        high, low = self.widths[name]
        step = 1 if high >= low else -1
        order = list(range(low, high + step, step))
        return [bit_name(plain(name), i) for i in order]

    def node(self, expression):
        expression = expression.strip()
        match = re.fullmatch(r"(\d+)?'([bhd])([01])", expression)
        if match:
            if match.group(1) not in (None, "1"):
                raise ConversionError(f"constant {expression} is wider than one pin")
            return CONSTANTS[match.group(3)]
        match = re.fullmatch(rf"({IDENT})\s*\[\s*(\d+)\s*\]", expression)
        if match:
            name, index = match.group(1), int(match.group(2))
            if name not in self.widths:
                raise ConversionError(f"bit select of undeclared or scalar net {expression}")
            high, low = self.widths[name]
            if not min(high, low) <= index <= max(high, low):
                raise ConversionError(f"bit {index} is outside the range of {name}")
            return bit_name(plain(name), index)
        match = re.fullmatch(IDENT, expression)
        if match:
            if expression in self.widths:
                raise ConversionError(f"vector {expression} connected to a one-bit pin")
            if expression not in self.directions:
                raise ConversionError(f"undeclared net {expression}")
            return plain(expression)
        raise ConversionError(f"cannot parse the connection {expression!r}")


def parse(text):
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+({IDENT})\s*\(([^)]*)\)\s*;", text, flags=re.S)
    if not match:
        raise ConversionError("no module header")
    module = Module(plain(match.group(1)))
    module.header = [p.strip() for p in match.group(2).split(",") if p.strip()]
    body_start = match.end()
    end = text.find("endmodule", body_start)
    if end < 0:
        raise ConversionError("no endmodule")
    if re.search(r"\bmodule\b", text[end + len("endmodule"):]):
        raise ConversionError("more than one module")
    body = text[body_start:end]
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        parse_statement(module, statement)
    for port in module.header:
        if module.directions.get(port) not in ("input", "output", "inout"):
            raise ConversionError(f"port {port} has no direction")
    return module


def parse_statement(module, statement):
    match = re.fullmatch(rf"(input|output|inout|wire)\s*(?:{RANGE})?\s*({IDENT}(?:\s*,\s*{IDENT})*)",
                         statement)
    if match:
        kind = match.group(1)
        for name in [n.strip() for n in match.group(4).split(",")]:
            if match.group(2) is not None:
                width = (int(match.group(2)), int(match.group(3)))
                if module.widths.get(name, width) != width:
                    raise ConversionError(f"{name} declared with two ranges")
                module.widths[name] = width
            if kind != "wire" or name not in module.directions:
                module.directions[name] = kind
        return
    match = re.fullmatch(rf"assign\s+(.+?)\s*=\s*(.+)", statement)
    if match:
        module.assigns.append((match.group(1), match.group(2)))
        return
    match = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", statement)
    if match:
        cell, name, connections = match.groups()
        pins = {}
        for item in split_connections(connections):
            pin = re.fullmatch(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)", item)
            if not pin:
                raise ConversionError(f"instance {name}: connection {item!r} is not by pin name")
            if pin.group(1) in pins:
                raise ConversionError(f"instance {name}: pin {pin.group(1)} connected twice")
            pins[pin.group(1)] = pin.group(2).strip()
        module.instances.append((cell, name, pins))
        return
    raise ConversionError(f"cannot parse: {statement}")


def split_connections(text):
    items, depth, current = [], 0, ""
    for char in text:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        if char == "," and depth == 0:
            items.append(current.strip())
            current = ""
        else:
            current += char
    if current.strip():
        items.append(current.strip())
    return items


class Nets:
    """Nets that assigns join"""

    def __init__(self, fixed):
        self.parent = {}
        self.fixed = set(fixed)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.fixed and b in self.fixed:
            raise ConversionError(f"assign shorts {a} and {b}, which SPICE can't keep apart")
        # the port or supply names the group, else the driving side of the assign
        if a in self.fixed:
            self.parent[b] = a
        else:
            self.parent[a] = b


def convert(text, kit, source=""):
    module = parse(text)
    ports = []
    for port in module.header:
        ports.extend(module.bits(port))
    ports_upper = {}
    for port in ports + list(SUPPLIES):
        key = port.upper()
        if key in ports_upper:
            raise ConversionError(f"port {port} clashes with {ports_upper[key]} in SPICE")
        ports_upper[key] = port

    nets = Nets(ports + list(SUPPLIES))
    for left, right in module.assigns:
        left_nodes = expand(module, left)
        right_nodes = expand(module, right)
        if len(left_nodes) != len(right_nodes):
            raise ConversionError(f"assign {left} = {right}: widths differ")
        for a, b in zip(left_nodes, right_nodes):
            nets.join(a, b)

    lines = []
    if source:
        lines.append(f"* {module.name}, converted from {source}")
    lines.append(".subckt " + " ".join([module.name] + ports + list(SUPPLIES)))
    instance_names = {}
    used = set()
    for cell, name, pins in module.instances:
        entry = kit.get(cell.lower())
        if entry is None:
            raise ConversionError(f"instance {name}: cell {cell} is not in the kit netlist")
        kit_name, kit_ports = entry
        if kit_name != cell:
            raise ConversionError(f"instance {name}: cell {cell} is spelled {kit_name} in the kit")
        for pin in pins:
            if pin not in kit_ports:
                raise ConversionError(f"instance {name}: cell {cell} has no pin {pin}")
            if pin in SUPPLIES:
                raise ConversionError(f"instance {name}: supply pin {pin} in the netlist")
        x_name = "X" + plain(name)
        if x_name.upper() in instance_names:
            raise ConversionError(f"instance {name} clashes with {instance_names[x_name.upper()]}")
        instance_names[x_name.upper()] = name
        nodes = []
        for pin in kit_ports:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins and pins[pin] != "":
                nodes.append(nets.find(module.node(pins[pin])))
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{plain(name)}_{pin}")
            else:
                raise ConversionError(f"instance {name}: input pin {pin} of {cell} is open")
        used.update(nodes)
        lines.append(" ".join([x_name] + nodes + [cell]))
    check_case(used, ports)
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def expand(module, expression):
    expression = expression.strip()
    if expression.startswith("{"):
        raise ConversionError(f"concatenation in assign {expression} is not supported")
    name = expression
    if re.fullmatch(IDENT, name) and name in module.widths:
        return module.bits(name)
    return [module.node(expression)]


def check_case(nodes, ports):
    seen = {}
    for node in list(nodes) + ports:
        key = node.upper()
        if key in seen and seen[key] != node:
            raise ConversionError(f"nets {node} and {seen[key]} differ only in case")
        seen[key] = node


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys netlist (write_verilog -noattr)")
    parser.add_argument("--kit-spice", required=True, help="kit standard cell SPICE netlist")
    parser.add_argument("--top", help="expected module name")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit_spice)
        text = Path(args.netlist).read_text()
        spice = convert(text, kit, source=Path(args.netlist).name)
        if args.top and not spice.splitlines()[1].startswith(f".subckt {args.top} "):
            raise ConversionError(f"module is not {args.top}")
    except (ConversionError, OSError) as error:
        print(f"verilog_to_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
