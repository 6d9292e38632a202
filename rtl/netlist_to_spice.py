#!/usr/bin/env python3
# ==============================================================================
# netlist_to_spice.py    Mapped Verilog netlist to SPICE subcircuit
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<symbol>[()\[\]{}:;,.=])
    )""",
    re.VERBOSE,
)


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cell_pins(spice_path):
    cells = {}
    lines = Path(spice_path).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            words += lines[index][1:].split()
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise ConversionError(f"no .subckt found in {spice_path}")
    return cells


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].strip()
            raise ConversionError(f"cannot parse netlist near '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return (None, None)
        return self.tokens[self.position]

    def take(self, expected=None, kind=None):
        token_kind, value = self.peek()
        if token_kind is None:
            raise ConversionError("netlist ends early")
        if expected is not None and value != expected:
            raise ConversionError(f"expected '{expected}' but found '{value}'")
        if kind is not None and token_kind != kind:
            raise ConversionError(f"expected a {kind} but found '{value}'")
        self.position += 1
        return value

    def range_width(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        if low != 0:
            raise ConversionError(f"bus range [{high}:{low}] does not end at 0")
        return high + 1

    def signal(self):
        kind, value = self.peek()
        if kind == "number":
            raise ConversionError(f"constant '{value}' has no cell to drive it")
        if value == "{":
            raise ConversionError("concatenated connections are not supported")
        name = self.take(kind="name")
        if self.peek()[1] == "[":
            self.take("[")
            bit = int(self.take(kind="number"))
            self.take("]")
            return (name, bit)
        return (name, None)

    def module(self):
        self.take("module")
        module_name = self.take(kind="name")
        self.take("(")
        port_order = [self.take(kind="name")]
        while self.peek()[1] == ",":
            self.take(",")
            port_order.append(self.take(kind="name"))
        self.take(")")
        self.take(";")

        directions = {}
        widths = {}
        instances = []
        while True:
            keyword = self.peek()[1]
            if keyword == "endmodule":
                self.take()
                break
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(directions, widths)
            elif keyword == "assign":
                raise ConversionError("assign statements have no SPICE form; buffer them in synthesis")
            else:
                instances.append(self.instance())

        if self.peek()[0] is not None:
            raise ConversionError(f"unexpected text after endmodule: '{self.peek()[1]}'")
        for port in port_order:
            if port not in directions:
                raise ConversionError(f"port '{port}' has no direction")
        return module_name, port_order, directions, widths, instances

    def declaration(self, directions, widths):
        keyword = self.take()
        width = self.range_width()
        names = [self.take(kind="name")]
        while self.peek()[1] == ",":
            self.take(",")
            names.append(self.take(kind="name"))
        self.take(";")
        for name in names:
            if keyword == "inout":
                raise ConversionError(f"inout port '{name}' is not supported")
            if keyword != "wire":
                directions[name] = keyword
            if name in widths and widths[name] != width:
                raise ConversionError(f"'{name}' is declared with two widths")
            widths[name] = width

    def instance(self):
        cell = self.take(kind="name")
        name = self.take(kind="name")
        self.take("(")
        connections = {}
        while True:
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            if self.peek()[1] == ")":
                raise ConversionError(f"pin {pin} of {name} is left open")
            connections[pin] = self.signal()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
                continue
            break
        self.take(")")
        self.take(";")
        return cell, name, connections


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def node_name(signal, widths):
    name, bit = signal
    if name not in widths:
        raise ConversionError(f"net '{name}' is not declared")
    width = widths[name]
    if bit is None:
        if width is not None:
            raise ConversionError(f"whole bus '{name}' connected to a single pin")
        node = name
    else:
        if width is None or bit >= width:
            raise ConversionError(f"bit {name}[{bit}] is outside its declaration")
        node = f"{name}{bit}"
    node = re.sub(r"[^A-Za-z0-9_]", "_", node).lower()
    if node in SUPPLY_PINS.values():
        raise ConversionError(f"net '{name}' clashes with supply node '{node}'")
    return node


def convert(netlist_path, cells_path, output_path):
    cell_pins = read_cell_pins(cells_path)
    parser = Parser(tokenize(Path(netlist_path).read_text()))
    module_name, port_order, directions, widths, instances = parser.module()

    ports = []
    for direction in ("input", "output"):
        for port in port_order:
            if directions[port] != direction:
                continue
            width = widths[port]
            bits = [None] if width is None else range(width)
            ports += [node_name((port, bit), widths) for bit in bits]
    if len(set(ports)) != len(ports):
        raise ConversionError("two ports share one SPICE node name")

    lines = []
    seen_nodes = {}
    for cell, name, connections in instances:
        if cell not in cell_pins:
            raise ConversionError(f"cell '{cell}' of instance {name} is not in {cells_path}")
        signal_pins = [pin for pin in cell_pins[cell] if pin not in SUPPLY_PINS]
        for pin in connections:
            if pin not in signal_pins:
                raise ConversionError(f"pin '{pin}' of instance {name} is not a pin of {cell}")
        missing = [pin for pin in signal_pins if pin not in connections]
        if missing:
            raise ConversionError(f"instance {name} leaves {cell} pins {', '.join(missing)} open")

        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            signal = connections[pin]
            node = node_name(signal, widths)
            if seen_nodes.setdefault(node, signal) != signal:
                raise ConversionError(f"nets {seen_nodes[node]} and {signal} both map to node '{node}'")
            nodes.append(node)
        instance_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")

    if not instances:
        raise ConversionError("netlist holds no cells")
    floating = [port for port in ports if port not in seen_nodes]
    if floating:
        raise ConversionError(f"ports {', '.join(floating)} reach no cell")

    header = [
        f"* {Path(output_path).name}    generated by rtl/netlist_to_spice.py, do not edit",
        f"* source netlist {Path(netlist_path).name}, cell pins from {Path(cells_path).name}",
        "* the simulator configuration supplies the standard-cell subcircuits",
        "",
        f".subckt {module_name} vdd vss {' '.join(ports)}",
    ]
    text = "\n".join(header + lines + [".ends", ""])

    Path(output_path).parent.mkdir(parents=True, exist_ok=True)
    Path(output_path).write_text(text)
    return len(instances)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    default_cells = None
    if "PDK_ROOT" in os.environ:
        default_cells = os.path.join(
            os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    arguments = argparse.ArgumentParser(description="Convert a mapped Verilog netlist to a SPICE subcircuit")
    arguments.add_argument("netlist", help="mapped Verilog netlist")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--cells", default=default_cells, help="standard-cell SPICE file of the kit")
    options = arguments.parse_args()

    if options.cells is None:
        sys.exit("netlist_to_spice: PDK_ROOT is not set and no --cells given")

    try:
        count = convert(options.netlist, options.cells, options.output)
    except (ConversionError, OSError, ValueError) as error:
        if os.path.exists(options.output):
            os.remove(options.output)
        sys.exit(f"netlist_to_spice: {options.netlist}: {error}")
    print(f"netlist_to_spice: wrote {count} cells to {options.output}")


if __name__ == "__main__":
    main()
