"""Writes a Yosys JSON netlist mapped onto the kit's standard cells as one SPICE subcircuit.

Each kit cell instance lists its pins in the order of the kit's own SPICE subcircuit, then the
supplies. Bus ports are split bit by bit (addr0, addr1, ...). Constant nets, cells the kit lacks
and unconnected pins stop the conversion, since the result would not simulate what was synthesised.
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
        f"* generated by veescaledsram.sequencer_netlist from {source or 'a Yosys JSON netlist'}, do not edit",
        f".subckt {top} {' '.join(port_names)} {' '.join(supplies)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--library", default=str(KIT_SPICE))
    options = parser.parse_args(arguments)

    try:
        netlist = json.loads(Path(options.json).read_text())
        kit_ports = read_subcircuit_ports(Path(options.library).read_text())
        text = convert(netlist, kit_ports, options.top, source=options.json)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as failure:
        print(f"sequencer_netlist failed: {failure}", file=sys.stderr)
        return 1
    Path(options.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
