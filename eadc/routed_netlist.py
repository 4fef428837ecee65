"""Convert the routed netlist of the logic and its SPEF into a SPICE subcircuit of sky130_fd_sc_hd cells,
each routed net carrying its wire capacitance as one capacitor to VSS."""

import argparse
import dataclasses
import re
import sys
from collections import Counter
from pathlib import Path

from .netlist import (KIT_PREFIX, NetlistError, Nets, instance_lines, kit_files, read_liberty_directions, read_module,
                      read_spice_ports, spice_name)

# The flow writes fill and tap cells out of the Verilog. They hold no function, so they are left out
# wherever they turn up. Antenna diodes are written out too, and only the SPEF still names them.
LEFT_OUT = re.compile(rf"{KIT_PREFIX}(fill|tap)\w*$")
DIODE = re.compile(rf"{KIT_PREFIX}diode_\d+$")
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
# Capacitances are written to six digits, so a net's total and the sum of its parts differ in the last ones.
TOTAL_TOLERANCE = 1e-3


class SpefError(NetlistError):
    pass


# SPEF reader

def unescape(text):
    return re.sub(r"\\(.)", r"\1", text)


def bit_of(text):
    """A SPEF net name as the Verilog reader's bit: a bus index only where its brackets are not escaped."""
    match = re.fullmatch(r"((?:[^\\\[]|\\.)+)\[(\d+)\]", text)
    if match:
        return unescape(match.group(1)), int(match.group(2))
    return unescape(text), None


@dataclasses.dataclass
class Spef:
    design: str
    nets: dict
    connections: dict


def read_spef(path):
    """The total capacitance in farads of every net, and each net's instance pins with their cells."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("//", 1)[0].strip()
        if line:
            lines.append(line)
    if not lines or not lines[0].startswith("*SPEF"):
        raise SpefError(f"{path} is not a SPEF file")

    design = None
    scale = None
    names = {}
    nets = {}
    connections = {}
    section = None
    net = None

    def name(token):
        if re.fullmatch(r"\*\d+", token):
            if token[1:] not in names:
                raise SpefError(f"{path}: {token} is not in the name map")
            return names[token[1:]]
        return token

    def number(token, where):
        try:
            return float(token)
        except ValueError:
            raise SpefError(f"{path}: {token!r} is no number, in {where}") from None

    for line in lines:
        fields = line.split()
        keyword = fields[0] if re.fullmatch(r"\*[A-Z_]+", fields[0]) else None

        if keyword == "*DESIGN":
            design = fields[1].strip('"') if len(fields) > 1 else None
        elif keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in CAPACITANCE_UNITS:
                raise SpefError(f"{path}: cannot read {line!r}")
            scale = number(fields[1], "*C_UNIT") * CAPACITANCE_UNITS[fields[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "map"
        elif keyword in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = "ports"
        elif keyword == "*R_NET":
            raise SpefError(f"{path}: reduced nets (*R_NET) are not supported")
        elif keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{path}: net {net['name']} has no *END")
            if scale is None:
                raise SpefError(f"{path}: *D_NET before *C_UNIT")
            if len(fields) != 3:
                raise SpefError(f"{path}: cannot read {line!r}")
            net = {"name": name(fields[1]), "total": number(fields[2], line), "parts": 0.0, "pins": []}
            if net["name"] in nets:
                raise SpefError(f"{path}: net {net['name']} is given twice")
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if net is None:
                raise SpefError(f"{path}: {keyword} outside a *D_NET")
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise SpefError(f"{path}: *END outside a *D_NET")
            if abs(net["parts"] - net["total"]) > TOTAL_TOLERANCE * abs(net["total"]) + 1e-9:
                raise SpefError(f"{path}: net {net['name']} totals {net['total']:g} but its capacitances sum to {net['parts']:g}")
            nets[net["name"]] = net["total"] * scale
            connections[net["name"]] = net["pins"]
            net = None
        elif section == "map":
            if len(fields) != 2 or not re.fullmatch(r"\*\d+", fields[0]):
                raise SpefError(f"{path}: cannot read the name map entry {line!r}")
            names[fields[0][1:]] = fields[1]
        elif section == "*CONN" and fields[0] == "*I":
            head, colon, pin = fields[1].rpartition(":")
            if not colon or not head or not pin:
                raise SpefError(f"{path}: {fields[1]!r} is no instance pin")
            instance = name(head)
            cell = fields[fields.index("*D") + 1] if "*D" in fields[:-1] else None
            net["pins"].append((unescape(instance), pin, cell))
        elif section == "*CAP":
            if len(fields) not in (3, 4):
                raise SpefError(f"{path}: cannot read the capacitance {line!r}")
            net["parts"] += number(fields[-1], line)
        elif section in ("ports", "*CONN", "*RES", "*INDUC"):
            pass
        elif keyword is None:
            raise SpefError(f"{path}: cannot read {line!r}")

    if net is not None:
        raise SpefError(f"{path}: net {net['name']} has no *END")
    if design is None or not nets:
        raise SpefError(f"{path} holds no design or no net")
    return Spef(design, {bit_of(net): value for net, value in nets.items()},
                {bit_of(net): pins for net, pins in connections.items()})


# Conversion

def label(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def declared(module, bit):
    name, index = bit
    if name not in module.ranges:
        return False
    span = module.ranges[name]
    if span is None:
        return index is None
    return index is not None and min(span) <= index <= max(span)


def convert(netlist_path, spef_path, ports_path, spice_path, liberty_path, top=None):
    module = read_module(netlist_path, top)
    spef = read_spef(spef_path)
    if spef.design != module.name:
        raise NetlistError(f"{spef_path} is the SPEF of {spef.design}, not of {module.name}")
    kit_ports = read_spice_ports(spice_path)
    directions = read_liberty_directions(liberty_path) if liberty_path else {}

    module.instances = [instance for instance in module.instances if not LEFT_OUT.match(instance[0])]
    known = {name for _, name, _ in module.instances}
    for net, pins in spef.connections.items():
        for instance, pin, cell in pins:
            if instance in known:
                continue
            if not (cell and DIODE.match(cell)):
                raise NetlistError(f"instance {instance} on net {label(net)} in {spef_path} is not in {netlist_path}")
            module.instances.append((cell, instance, {pin: net}))
            known.add(instance)

    for bit in spef.nets:
        if not declared(module, bit):
            raise NetlistError(f"net {label(bit)} of {spef_path} is not in {netlist_path}")
    nets = Nets(module)

    ports = ["VDD", "VSS"]
    for port in module.port_order:
        ports.extend(nets.node(bit) for bit in module.bits(port))
    reference = read_spice_ports(ports_path).get(module.name)
    if reference is None:
        raise NetlistError(f"{ports_path} has no subcircuit {module.name} to take the port order from")
    if sorted(reference) != sorted(ports):
        raise NetlistError(f"the ports of {module.name} differ from {ports_path}: "
                           f"{' '.join(sorted(set(ports) ^ set(reference)))}")

    instances, cells = instance_lines(module, nets, kit_ports, directions, spice_path)

    ends = Counter(nets.find(bit) for _, _, pins in module.instances for bit in pins.values() if bit is not None)
    ends.update(nets.find(bit) for port in module.port_order for bit in module.bits(port))
    wired = {nets.find(bit) for bit in spef.nets}
    unwired = [nets.label(root) for root, count in ends.items()
               if count > 1 and root not in wired and not isinstance(root, str)]
    if unwired:
        raise NetlistError(f"{spef_path} gives no capacitance for the routed nets {' '.join(sorted(unwired))}")

    capacitance = {}
    for bit, farads in spef.nets.items():
        node = nets.node(bit)
        capacitance[node] = capacitance.get(node, 0.0) + farads

    lines = [f"* {module.name} in sky130_fd_sc_hd cells as routed, from {Path(netlist_path).name} and {Path(spef_path).name}",
             f".subckt {module.name} {' '.join(reference)}", *instances, "", "* wire capacitance"]
    for node, farads in capacitance.items():
        if node not in ("VDD", "VSS") and farads > 0:
            lines.append(f"cwire_{spice_name(node)} {node} VSS {farads * 1e15:.6g}f")
    lines.append(f".ends {module.name}")
    return lines, sorted(cells), sum(capacitance.values())


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed Verilog netlist")
    parser.add_argument("--spef", required=True, help="the flow's SPEF of the same netlist")
    parser.add_argument("--ports", required=True, help="SPICE file whose subcircuit of the same name sets the port order")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="file for the list of kit cells used (printed if omitted)")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--spice", help="kit cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--liberty", help="kit Liberty for pin directions (default from PDK_ROOT)")
    options = parser.parse_args(arguments)

    try:
        spice, liberty = kit_files(options.spice, options.liberty)
        lines, cells, farads = convert(options.netlist, options.spef, options.ports, spice, liberty, options.top)
    except (NetlistError, OSError) as error:
        print(f"routed_netlist: error: {error}", file=sys.stderr)
        return 1

    Path(options.output).write_text("\n".join(lines) + "\n")
    instances = sum(line.startswith("x") for line in lines)
    print(f"{options.output}: {instances} instances of {len(cells)} kit cells, {farads * 1e15:.1f} fF of wire")
    if options.cells:
        Path(options.cells).write_text("".join(cell + "\n" for cell in cells))
    else:
        print("\n".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
