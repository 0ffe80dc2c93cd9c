"""Writes a gate-level netlist on the kit's standard cells as one SPICE subcircuit.

The netlist is the flow's structural Verilog (the placed and routed block) or a Yosys JSON netlist.
Each kit cell instance lists its pins in the order of the kit's own SPICE subcircuit, then the
supplies. Bus ports are split bit by bit (addr0, addr1, ...). Constant nets, cells the kit lacks,
unconnected pins and continuous assignments stop the conversion, since the result would not
simulate what was built.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_subcircuit_ports(text):
    """Port lists of every .subckt in a SPICE text, continuation lines joined."""
    ports = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt found in the cell library")
    return ports


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
BIT = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")


def strip_comments(text):
    return re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", " ", text), flags=re.S)


def identifier(text):
    return text[1:] if text.startswith("\\") else text


def read_verilog(text, top):
    """One module of a structural netlist, in the form of a Yosys JSON netlist."""
    body = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", strip_comments(text), re.S)
    if not body:
        raise NetlistError(f"module {top} is not in the netlist")
    order = [identifier(name.strip()) for name in body.group(1).split(",") if name.strip()]

    bits = {}
    ports = {}
    netnames = {}
    cells = {}

    def lookup(expression, where):
        expression = expression.strip()
        if re.match(r"^\d*'[bhdo]", expression) or expression.isdigit():
            return expression
        match = BIT.match(expression)
        if not match:
            raise NetlistError(f"{where} is connected to {expression!r}, which is not one net")
        name = identifier(match.group(1))
        if name not in bits:
            raise NetlistError(f"{where} is connected to the undeclared net {name}")
        if match.group(2) is None:
            if len(bits[name]) != 1:
                raise NetlistError(f"{where} is connected to the whole bus {name}")
            return bits[name][0]
        index = int(match.group(2))
        if index >= len(bits[name]):
            raise NetlistError(f"{where} is connected to {name}[{index}], past the end of the bus")
        return bits[name][index]

    taken = 2
    for statement in body.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            for name in names.split(","):
                name = identifier(name.strip())
                if not name:
                    continue
                if name not in bits:
                    width = 1 if msb is None else int(msb) + 1
                    if msb is not None and int(lsb) != 0:
                        raise NetlistError(f"bus {name} is not declared as [n:0]")
                    bits[name] = list(range(taken, taken + width))
                    taken += width
                if kind == "wire":
                    # the flow's numbered nets (_16_) would become bare numbers, and 0 is ground
                    key = "n" + name.strip("_") if name.startswith("_") else name
                    netnames[key] = {"hide_name": 0, "bits": bits[name]}
                else:
                    if kind == "inout":
                        raise NetlistError(f"port {name} is inout")
                    ports[name] = {"direction": kind, "bits": bits[name]}
            continue
        if statement.startswith("assign "):
            raise NetlistError(f"the netlist has a continuous assignment ({statement})")
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"statement {statement[:60]!r} is neither a declaration nor a cell instance")
        kind, name, pins = instance.groups()
        name = identifier(name)
        if name in cells:
            raise NetlistError(f"instance {name} appears twice")
        connections = {}
        for pin, expression in PIN.findall(pins):
            pin = identifier(pin)
            if expression:
                connections[pin] = [lookup(expression, f"pin {pin} of cell {name}")]
        if PIN.sub("", pins).replace(",", "").strip():
            raise NetlistError(f"cell {name} has a connection by position or an expression")
        cells[name] = {"type": kind, "connections": connections}

    missing = [name for name in order if name not in ports]
    if missing or len(order) != len(ports):
        raise NetlistError(f"the port list and the declarations of {top} differ ({', '.join(missing) or 'extra ports'})")
    return {"modules": {top: {"ports": {name: ports[name] for name in order}, "cells": cells, "netnames": netnames}}}


def reorder_ports(netlist, top, reference):
    """The ports of the netlist in the order of those of a reference netlist, which must match."""
    module = netlist["modules"][top]
    wanted = reference["modules"][top]["ports"]
    have = module["ports"]
    if set(wanted) != set(have):
        raise NetlistError(f"the ports differ from the reference: {', '.join(sorted(set(wanted) ^ set(have)))}")
    for name, entry in wanted.items():
        if entry["direction"] != have[name]["direction"] or len(entry["bits"]) != len(have[name]["bits"]):
            raise NetlistError(f"port {name} differs from the reference in direction or width")
    module["ports"] = {name: have[name] for name in wanted}
    return netlist


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", text.lstrip("\\")).strip("_").lower()
    if not name:
        raise NetlistError(f"name {text!r} has no usable characters")
    return name


def bit_name(port, width, index):
    return f"{port}{index}" if width > 1 else port


def convert(netlist, kit_ports, top, source="", supplies=("vdd", "vss")):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]

    # net names: ports first, then named wires, then numbered
    names = {}
    taken = set(supplies)
    port_names = []
    for port, entry in module["ports"].items():
        if entry["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} is {entry['direction']}")
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = bit_name(spice_name(port), len(bits), index)
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {name} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"port bits {names[bit]} and {name} are the same net")
            if name in taken:
                raise NetlistError(f"port name {name} is used twice")
            names[bit] = name
            taken.add(name)
            port_names.append(name)

    for wire, entry in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 1), item[0])):
        if entry.get("hide_name", 1):
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                name = f"{spice_name(wire)}_{index}" if len(bits) > 1 else spice_name(wire)
                if name not in taken:
                    names[bit] = name
                    taken.add(name)

    def net(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit}")
        if bit not in names:
            name = f"n{bit}"
            if name in taken:
                raise NetlistError(f"net name {name} is used twice")
            names[bit] = name
            taken.add(name)
        return names[bit]

    # instances
    lines = []
    instance_names = set()
    count = 0
    for cell, entry in module["cells"].items():
        kind = entry["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell} is a {kind}, which the cell library does not hold")
        pins = [pin for pin in kit_ports[kind] if pin.upper() not in SUPPLIES]
        if len(pins) != len(kit_ports[kind]) - len(SUPPLIES) or [p.upper() for p in kit_ports[kind][-2:]] != list(SUPPLIES):
            raise NetlistError(f"{kind} does not end in {' '.join(SUPPLIES)} in the cell library")
        connections = entry["connections"]
        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"cell {cell} ({kind}) connects pins the library lacks: {', '.join(extra)}")
        nodes = []
        for pin in pins:
            bits = connections.get(pin)
            if not bits or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is not connected to one net")
            nodes.append(net(bits[0], f"pin {pin} of cell {cell}"))

        if cell.startswith("$"):
            count += 1
            instance = f"xg{count}"
        else:
            instance = "x" + spice_name(re.sub(r"\$_DFF_[PN]_$", "", cell))
        if instance in instance_names:
            raise NetlistError(f"instance name {instance} is used twice")
        instance_names.add(instance)
        lines.append(" ".join([instance, *nodes, *supplies, kind]))

    if not lines:
        raise NetlistError(f"module {top} has no cells")

    header = [
        f"* generated by veescaledsram.sequencer_netlist from {source or 'a gate-level netlist'}, do not edit",
        f".subckt {top} {' '.join(port_names)} {' '.join(supplies)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def read_netlist(path, top):
    text = Path(path).read_text()
    if str(path).endswith(".json"):
        return json.loads(text)
    return read_verilog(text, top)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="structural Verilog (.v) or Yosys JSON (.json)")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--library", default=str(KIT_SPICE))
    parser.add_argument("--ports-from", help="netlist whose port order the subcircuit takes")
    options = parser.parse_args(arguments)

    try:
        netlist = read_netlist(options.netlist, options.top)
        if options.ports_from:
            reorder_ports(netlist, options.top, read_netlist(options.ports_from, options.top))
        kit_ports = read_subcircuit_ports(Path(options.library).read_text())
        text = convert(netlist, kit_ports, options.top, source=options.netlist)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as failure:
        print(f"sequencer_netlist failed: {failure}", file=sys.stderr)
        return 1
    Path(options.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
