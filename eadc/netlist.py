#!/usr/bin/env python3
"""Convert a Yosys gate-level Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_NODES = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell SPICE cannot be found")
    return Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


# Kit views

def read_spice_ports(path):
    ports = {}
    text = Path(path).read_text()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def read_liberty_directions(path):
    directions = {}
    cell = pin = None
    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as liberty:
        for line in liberty:
            match = cell_pattern.match(line)
            if match:
                cell, pin = match.group(1), None
                directions[cell] = {}
                continue
            match = pin_pattern.match(line)
            if match and cell:
                pin = match.group(1)
                continue
            match = direction_pattern.match(line)
            if match and cell and pin:
                directions[cell][pin] = match.group(1)
                pin = None
    return directions


# Verilog reader

TOKEN = re.compile(
    r"\s+|/\*.*?\*/|//[^\n]*"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{}:;,.=#])",
    re.S,
)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"cannot read the netlist at line {line}: {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind:
            value = match.group(kind)
            if kind == "escaped":
                value, kind = value[1:], "name"
            tokens.append((kind, value))
    return tokens


def constant_bits(text):
    width, _, value = text.partition("'")
    value = value.lstrip("sS")
    base = {"b": 2, "h": 16, "d": 10}[value[0].lower()]
    digits = value[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"undefined constant {text} in the netlist")
    number = int(digits, base)
    width = int(width) if width else 32
    return [str((number >> bit) & 1) for bit in reversed(range(width))]


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"net {name} is used but not declared")
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("netlist ends early")
        if value is not None and token[1] != value:
            raise NetlistError(f"expected {value!r} in the netlist, found {token[1]!r}")
        self.position += 1
        return token

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name in the netlist, found {value!r}")
        return value

    def modules(self):
        found = []
        while self.peek()[0] is not None:
            if self.peek()[1] == "module":
                found.append(self.module())
            else:
                self.take()
        return found

    def module(self):
        self.take("module")
        module = Module(self.name())
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                token = self.take()
                if token[0] == "name" and token[1] not in ("input", "output", "inout", "wire"):
                    module.port_order.append(token[1])
            self.take(")")
        self.take(";")
        while True:
            word = self.peek()[1]
            if word == "endmodule":
                self.take()
                return module
            if word in ("input", "output", "inout", "wire", "reg"):
                self.declaration(module)
            elif word == "assign":
                self.take()
                target = self.expression(module)
                self.take("=")
                source = self.expression(module)
                self.take(";")
                if len(target) != len(source):
                    raise NetlistError("assign with unequal widths in the netlist")
                module.assigns.extend(zip(target, source))
            else:
                self.instance(module)

    def declaration(self, module):
        kind = self.take()[1]
        span = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = int(self.take()[1])
            self.take(":")
            lsb = int(self.take()[1])
            self.take("]")
            span = (msb, lsb)
        while True:
            name = self.name()
            module.ranges[name] = span
            if kind in ("input", "output", "inout"):
                module.directions[name] = kind
            if self.take()[1] == ";":
                return

    def expression(self, module):
        kind, value = self.peek()
        if value == "{":
            self.take()
            bits = []
            while True:
                bits.extend(self.expression(module))
                if self.take()[1] == "}":
                    return bits
        if kind == "constant":
            self.take()
            return constant_bits(value)
        name = self.name()
        if self.peek()[1] != "[":
            return module.bits(name)
        self.take("[")
        first = int(self.take()[1])
        last = first
        if self.peek()[1] == ":":
            self.take(":")
            last = int(self.take()[1])
        self.take("]")
        step = -1 if first >= last else 1
        return [(name, index) for index in range(first, last + step, step)]

    def instance(self, module):
        cell = self.name()
        if self.peek()[1] == "#":
            raise NetlistError(f"parameters on instance of {cell} are not supported")
        name = self.name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            bits = [] if self.peek()[1] == ")" else self.expression(module)
            self.take(")")
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {name} ({cell}) connects {len(bits)} bits")
            pins[pin] = bits[0] if bits else None
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins))


# Nets

def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    """Bit-level nets merged through assigns, with port names kept as node names."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.port_bits = set()
        for port in module.port_order:
            self.port_bits.update(module.bits(port))
        for target, source in module.assigns:
            self.union(target, source)
        self.names = {}
        self.used = {"vdd", "vss"}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def rank(self, bit):
        if isinstance(bit, str):
            return 2
        return 1 if bit in self.port_bits else 0

    def preference(self, bit):
        # Among internal nets keep a designer's name over a hierarchical or generated one
        if self.rank(bit):
            return (self.rank(bit), 0)
        name = bit[0]
        return (0, 0 if name.startswith("_") else 1 if "." in name else 2)

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if self.rank(first) and self.rank(second):
            raise NetlistError(f"{self.label(first)} and {self.label(second)} are joined by an assign; "
                               "a port must be driven by a cell of its own")
        if self.preference(second) > self.preference(first):
            first, second = second, first
        self.parent[second] = first

    def label(self, bit):
        if isinstance(bit, str):
            return f"constant {bit}"
        name, index = bit
        return name if index is None else f"{name}[{index}]"

    def node(self, bit):
        root = self.find(bit)
        if isinstance(root, str):
            return CONSTANT_NODES[root]
        if root not in self.names:
            name, index = root
            if root in self.port_bits:
                node = name if index is None else f"{name}{index}"
            else:
                node = spice_name(name if index is None else f"{name}_{index}")
            base, suffix = node, 1
            while node.lower() in self.used:
                if root in self.port_bits:
                    raise NetlistError(f"port node {node} clashes with another node")
                node, suffix = f"{base}_{suffix}", suffix + 1
            self.used.add(node.lower())
            self.names[root] = node
        return self.names[root]

    def floating(self, instance, pin):
        node = spice_name(f"nc_{instance}_{pin}")
        while node.lower() in self.used:
            node += "_"
        self.used.add(node.lower())
        return node


# Conversion

def read_module(netlist_path, top=None):
    modules = Parser(tokenize(Path(netlist_path).read_text())).modules()
    if not modules:
        raise NetlistError(f"no module in {netlist_path}")
    if top:
        matches = [module for module in modules if module.name == top]
        if not matches:
            raise NetlistError(f"module {top} not found in {netlist_path}")
        return matches[0]
    if len(modules) == 1:
        return modules[0]
    raise NetlistError("several modules in the netlist: flatten it or name the top")


def instance_lines(module, nets, kit_ports, directions, spice_path):
    """One SPICE line per instance, supply pins on VDD and VSS, and the kit cells used."""
    lines = []
    cells = set()
    instance_names = set()
    for cell, name, pins in module.instances:
        if cell not in kit_ports:
            if cell in directions:
                raise NetlistError(f"cell {cell} (instance {name}) has no SPICE subcircuit in {spice_path}")
            raise NetlistError(f"unknown cell {cell} (instance {name}): not a sky130_fd_sc_hd kit cell")
        if not cell.startswith(KIT_PREFIX):
            raise NetlistError(f"unknown cell {cell} (instance {name}): not a sky130_fd_sc_hd kit cell")
        extra = set(pins) - set(kit_ports[cell])
        if extra:
            raise NetlistError(f"instance {name} of {cell} has pins {sorted(extra)} that the cell lacks")
        nodes = []
        for pin in kit_ports[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(nets.node(pins[pin]))
            elif directions.get(cell, {}).get(pin, "output") == "output":
                nodes.append(nets.floating(name, pin))
            else:
                raise NetlistError(f"input {pin} of instance {name} ({cell}) is not connected")
        instance = "x" + spice_name(name).strip("_")
        base, suffix = instance, 1
        while instance.lower() in instance_names:
            instance, suffix = f"{base}_{suffix}", suffix + 1
        instance_names.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        cells.add(cell)
    return lines, cells


def convert(netlist_path, spice_path, liberty_path, top=None):
    module = read_module(netlist_path, top)
    kit_ports = read_spice_ports(spice_path)
    directions = read_liberty_directions(liberty_path) if liberty_path else {}
    nets = Nets(module)

    ports = ["VDD", "VSS"]
    for port in module.port_order:
        ports.extend(nets.node(bit) for bit in module.bits(port))

    lines = [f"* {module.name} in sky130_fd_sc_hd cells, converted from {Path(netlist_path).name}",
             f".subckt {module.name} {' '.join(ports)}"]
    instances, cells = instance_lines(module, nets, kit_ports, directions, spice_path)
    lines += instances
    lines.append(f".ends {module.name}")
    return lines, sorted(cells)


def kit_files(spice=None, liberty=None):
    """The kit's cell SPICE and Liberty, each from PDK_ROOT unless given, and a check that both exist."""
    if not (spice and liberty):
        folder = kit_folder()
        spice = spice or folder / "spice" / "sky130_fd_sc_hd.spice"
        liberty = liberty or folder / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    for path in (spice, liberty):
        if not Path(path).is_file():
            raise NetlistError(f"kit file {path} not found")
    return spice, liberty


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_verilog netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="file for the list of kit cells used (printed if omitted)")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--spice", help="kit cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--liberty", help="kit Liberty for pin directions (default from PDK_ROOT)")
    options = parser.parse_args(arguments)

    try:
        spice, liberty = kit_files(options.spice, options.liberty)
        lines, cells = convert(options.netlist, spice, liberty, options.top)
    except (NetlistError, OSError) as error:
        print(f"netlist.py: error: {error}", file=sys.stderr)
        return 1

    Path(options.output).write_text("\n".join(lines) + "\n")
    if options.cells:
        Path(options.cells).write_text("".join(cell + "\n" for cell in cells))
    else:
        print("\n".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
