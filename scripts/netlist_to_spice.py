#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py  mapped netlist to SPICE subcircuit
# ============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

SCRIPT      = "scripts/netlist_to_spice.py"
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CELL_POWER  = "VDD"
CELL_GROUND = "VSS"

TIE_CELLS = {
    "0": ("sg13g2_tielo", "L_LO", "TIE_LO"),
    "1": ("sg13g2_tiehi", "L_HI", "TIE_HI"),
}


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cell library
# ============================================================================

def read_cell_ports(library_path):
    try:
        text = Path(library_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {library_path}: {error.strerror}")

    # Join continuation lines before looking for .subckt cards.
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    cells = {}
    for card in cards:
        words = card.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        ports = [word for word in words[2:] if "=" not in word]
        cells[words[1].lower()] = ports

    if not cells:
        raise NetlistError(f"cell library {library_path} holds no .subckt")
    return cells


# ============================================================================
# Yosys JSON netlist
# ============================================================================

def attribute_true(value):
    if isinstance(value, str) and value and set(value) <= {"0", "1"}:
        return int(value, 2) != 0
    return bool(value)


def load_module(netlist_path, top=None):
    try:
        with open(netlist_path) as stream:
            design = json.load(stream)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {netlist_path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {netlist_path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"netlist {netlist_path} holds no modules")

    if top is None:
        marked = [name for name, module in modules.items()
                  if attribute_true(module.get("attributes", {}).get("top", 0))]
        plain = [name for name, module in modules.items()
                 if not attribute_true(module.get("attributes", {}).get("blackbox", 0))]
        candidates = marked or plain
        if len(candidates) != 1:
            raise NetlistError(f"netlist {netlist_path} has no single top module "
                               f"({', '.join(sorted(candidates)) or 'none'}), give --top")
        top = candidates[0]

    if top not in modules:
        raise NetlistError(f"module {top} is not in netlist {netlist_path}")

    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}' section")
    return design, top, module


def bit_indices(entry):
    width  = len(entry["bits"])
    offset = entry.get("offset", 0)
    if entry.get("upto", 0):
        return [offset + width - 1 - i for i in range(width)]
    return [offset + i for i in range(width)]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


# ============================================================================
# Nets
# ============================================================================

def port_nodes(module):
    nodes = []
    for name, entry in module["ports"].items():
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {name} has direction {direction}, "
                               f"only input and output are supported")
        bits = entry["bits"]
        for bit, index in zip(bits, bit_indices(entry)):
            node = spice_name(name).upper()
            if len(bits) > 1:
                node += str(index)
            if not isinstance(bit, int):
                raise NetlistError(f"port {node} is tied to constant '{bit}', "
                                   f"map it to a tie cell and a buffer in synthesis")
            nodes.append((node, bit, direction))
    return nodes


def name_nets(module, ports, reserved):
    names = {}
    taken = {name.lower() for name in reserved}

    for node, bit, _ in ports:
        if node.lower() in taken:
            raise NetlistError(f"port {node} clashes with a supply or tie net name")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} share one net, "
                               f"so one of them needs a buffer")
        names[bit] = node
        taken.add(node.lower())

    # Public names are preferred, shortest first, so that nodes can be probed.
    candidates = {}
    for name, entry in sorted(module["netnames"].items(),
                              key=lambda item: (len(item[0]), item[0])):
        if attribute_true(entry.get("hide_name", 0)):
            continue
        bits = entry.get("bits", [])
        for bit, index in zip(bits, bit_indices(entry)):
            if isinstance(bit, int) and bit not in candidates:
                suffix = f"_{index}" if len(bits) > 1 else ""
                candidates[bit] = spice_name(name) + suffix

    def name_of(bit):
        if bit not in names:
            name = candidates.get(bit)
            if name is None or name.lower() in taken:
                name = f"N{bit}"
            if name.lower() in taken:
                raise NetlistError(f"net {bit} cannot be given a unique name")
            names[bit] = name
            taken.add(name.lower())
        return names[bit]

    return name_of


# ============================================================================
# Conversion
# ============================================================================

def convert(module, top, library, power="DVDD", ground="VSS"):
    supplies = {CELL_POWER: power, CELL_GROUND: ground}
    tie_nets = [node for _, _, node in TIE_CELLS.values()]
    ports    = port_nodes(module)
    name_of  = name_nets(module, ports, [power, ground, *tie_nets])

    drivers = {bit: f"port {node}" for node, bit, direction in ports if direction == "input"}
    loads   = []
    cells   = []
    ties    = set()

    # Cells in kit port order
    instances = set()
    for position, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell.get("type", "")
        if cell_type.lower() not in library:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, "
                               f"which the cell library does not hold")
        kit_ports   = library[cell_type.lower()]
        connections = cell.get("connections", {})
        directions  = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {cell_name} has no port directions, "
                               f"read the liberty with read_liberty -lib before write_json")

        for pin in connections:
            if pin not in kit_ports:
                raise NetlistError(f"cell {cell_name} ({cell_type}) has pin {pin}, "
                                   f"which the library cell lacks")

        if attribute_true(cell.get("hide_name", 0)):
            instance = f"XU{position}"
        else:
            instance = "X" + spice_name(cell_name)
        if instance.lower() in instances:
            raise NetlistError(f"instance name {instance} is used twice")
        instances.add(instance.lower())

        nodes = []
        for pin in kit_ports:
            if pin in supplies and pin not in connections:
                nodes.append(supplies[pin])
                continue

            bits = connections.get(pin, [])
            if len(bits) != 1 or bits[0] in ("x", "z"):
                raise NetlistError(f"cell {cell_name} ({cell_type}) pin {pin} is unconnected")
            bit = bits[0]

            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"cell {cell_name} ({cell_type}) pin {pin} "
                                   f"has direction {direction}")

            if bit in TIE_CELLS:
                if direction == "output":
                    raise NetlistError(f"cell {cell_name} ({cell_type}) output {pin} "
                                       f"drives a constant")
                ties.add(bit)
                nodes.append(TIE_CELLS[bit][2])
                continue

            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {name_of(bit)} is driven by both "
                                       f"{drivers[bit]} and cell {cell_name} pin {pin}")
                drivers[bit] = f"cell {cell_name} pin {pin}"
            else:
                loads.append((bit, cell_name, pin))
            nodes.append(name_of(bit))

        cells.append(f"{instance} {' '.join(nodes)} {cell_type}")

    # Constants as tie cells
    for value in sorted(ties):
        cell_type, pin, node = TIE_CELLS[value]
        if cell_type not in library:
            raise NetlistError(f"the netlist needs constant {value}, "
                               f"but the cell library has no {cell_type}")
        nodes = [node if kit_pin == pin else supplies.get(kit_pin)
                 for kit_pin in library[cell_type]]
        if None in nodes:
            raise NetlistError(f"{cell_type} has pins other than {pin} and the supplies")
        cells.append(f"X{node} {' '.join(nodes)} {cell_type}")

    # Drivers of every net
    for node, bit, direction in ports:
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"port {node} is driven by no cell")
    for bit, cell_name, pin in loads:
        if bit not in drivers:
            raise NetlistError(f"net {name_of(bit)} at cell {cell_name} pin {pin} "
                               f"is driven by nothing")

    pins = [node for node, _, _ in ports] + [power, ground]
    return [f".subckt {top} {' '.join(pins)}", *cells, f".ends {top}"]


# ============================================================================
# Output
# ============================================================================

def shown_path(path):
    kit_root = os.environ.get("PDK_ROOT")
    resolved = Path(path).resolve()
    if kit_root:
        try:
            return "$PDK_ROOT/" + str(resolved.relative_to(Path(kit_root).resolve()))
        except ValueError:
            pass
    return str(path)


def header(output_path, netlist_path, library_path, design, module):
    sources = module.get("attributes", {}).get("src", "")
    sources = sorted({source.rsplit(":", 1)[0] for source in sources.split("|") if source})
    lines = [
        f"* {Path(output_path).name}  generated by {SCRIPT}, do not edit",
        f"* source   {', '.join(sources) or 'unknown'}",
        f"* netlist  {netlist_path}, from {design.get('creator', 'an unknown tool')}",
        f"* cells    {shown_path(library_path)}",
    ]
    return lines


def write_spice(output_path, lines):
    output = Path(output_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells "
                                                 "as one SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--library", help="kit cell SPICE library, "
                                          "by default the sg13g2 one under $PDK_ROOT")
    parser.add_argument("--top", help="module to convert, by default the marked top")
    parser.add_argument("--power", default="DVDD", help="node for the cells' VDD")
    parser.add_argument("--ground", default="VSS", help="node for the cells' VSS")
    arguments = parser.parse_args(argv)

    try:
        library_path = arguments.library
        if library_path is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and no --library was given")
            library_path = os.path.join(os.environ["PDK_ROOT"], KIT_LIBRARY)

        library = read_cell_ports(library_path)
        design, top, module = load_module(arguments.netlist, arguments.top)
        body = convert(module, top, library, arguments.power, arguments.ground)
        lines = header(arguments.output, arguments.netlist, library_path, design, module)
        write_spice(arguments.output, lines + [""] + body)
    except NetlistError as error:
        print(f"netlist_to_spice.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
