#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

SCRIPT = "scripts/seq_spice.py"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = ("VDD",)
GROUND_PINS = ("VSS",)


class NetlistError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return Path(root) / KIT_SPICE


def read_subckt_ports(path):
    """Port order of every .subckt in a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell subcircuits {path}: {error}") from error

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def load_module(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}") from error

    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"netlist {path} has no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if isinstance(module, dict) and "top" in module.get("attributes", {})]
        if len(tops) != 1:
            raise NetlistError(f"netlist {path} names {len(tops)} top modules; give --top")
        top = tops[0]
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"module {top} not found in {path}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}' table")
    return top, module


def bit_names(name, info):
    bits = info.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"'{name}' has no bits")
    if len(bits) == 1:
        return [name]
    offset = info.get("offset", 0)
    if not isinstance(offset, int):
        raise NetlistError(f"'{name}' has a garbled offset {offset!r}")
    if info.get("upto"):
        return [f"{name}{offset + len(bits) - 1 - i}" for i in range(len(bits))]
    return [f"{name}{offset + i}" for i in range(len(bits))]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build_nets(module, supply, ground):
    """Map every net bit to a name: ports first, then public wires, then n<bit>."""
    names = {}
    port_of = {}
    inputs = set()
    for port, info in module["ports"].items():
        if not isinstance(info, dict) or info.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"port {port} has no direction")
        for bit, name in zip(info["bits"], bit_names(port, info)):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to the constant '{bit}'")
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} has a garbled bit {bit!r}")
            if bit in port_of:
                raise NetlistError(f"ports {port_of[bit]} and {name} share one net")
            if name in (supply, ground):
                raise NetlistError(f"port {name} clashes with a supply name")
            port_of[bit] = name
            names[bit] = name
            if info["direction"] == "input":
                inputs.add(bit)

    taken = set(names.values()) | {supply, ground}
    for wire, info in sorted(module.get("netnames", {}).items()):
        if not isinstance(info, dict) or info.get("hide_name", 1):
            continue
        for bit, name in zip(info["bits"], bit_names(spice_name(wire), info)):
            if isinstance(bit, int) and bit not in names and name not in taken:
                names[bit] = name
                taken.add(name)
    return names, port_of, inputs


def net_name(bit, names, supply, ground):
    if bit == "1":
        return supply
    if bit == "0":
        return ground
    if isinstance(bit, str):
        raise NetlistError(f"net bit '{bit}' is undefined")
    if not isinstance(bit, int):
        raise NetlistError(f"garbled net bit {bit!r}")
    return names.get(bit, f"n{bit}")


def instances(module, subckts, names, inputs, supply, ground):
    driven = set(inputs)
    for cell, info in module["cells"].items():
        for pin, direction in info.get("port_directions", {}).items():
            if direction == "output":
                driven.update(b for b in info["connections"].get(pin, []) if isinstance(b, int))

    lines = []
    for index, (cell, info) in enumerate(module["cells"].items()):
        if not isinstance(info, dict) or not isinstance(info.get("connections"), dict):
            raise NetlistError(f"cell {cell} is garbled")
        kind = info.get("type")
        if kind not in subckts:
            raise NetlistError(f"cell {cell} of type {kind} has no subcircuit in the kit's SPICE file")
        connections = info["connections"]
        directions = info.get("port_directions", {})
        pins = subckts[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell} ({kind}) connects pins {sorted(extra)} that its subcircuit lacks")

        nets = []
        for pin in pins:
            if pin.upper() in SUPPLY_PINS:
                nets.append(supply)
                continue
            if pin.upper() in GROUND_PINS:
                nets.append(ground)
                continue
            bits = connections.get(pin)
            if bits is None:
                raise NetlistError(f"cell {cell} ({kind}) leaves pin {pin} unconnected")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cell} ({kind}) pin {pin} has a garbled connection {bits!r}")
            bit = bits[0]
            if directions.get(pin) == "input" and isinstance(bit, int) and bit not in driven:
                raise NetlistError(f"cell {cell} ({kind}) pin {pin} sits on an undriven net")
            nets.append(net_name(bit, names, supply, ground))
        lines.append(f"X{index} " + " ".join(nets) + f" {kind}")
    return lines


def subckt_ports(port_of, order, supply, ground):
    found = list(port_of.values())
    if order is None:
        return found + [supply, ground]
    wanted = [name for name in order if name not in (supply, ground)]
    missing = sorted(set(wanted) - set(found))
    unknown = sorted(set(found) - set(wanted))
    if missing or unknown or len(wanted) != len(set(wanted)):
        raise NetlistError(f"port order does not match the netlist: missing {missing}, not listed {unknown}")
    return list(order)


def generate(netlist, cells=None, top=None, order=None, supply="vddl", ground="vss"):
    subckts = read_subckt_ports(cells if cells else kit_spice_path())
    top, module = load_module(netlist, top)
    names, port_of, inputs = build_nets(module, supply, ground)
    ports = subckt_ports(port_of, order, supply, ground)
    body = instances(module, subckts, names, inputs, supply, ground)

    lines = [f"* generated by {SCRIPT} from the synthesised netlist; edit the RTL, not this file"]
    lines.append(f".subckt {top} " + " ".join(ports))
    lines += body
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="SPICE file of the cells (default: the kit's standard cells)")
    parser.add_argument("--top", help="module to write (default: the netlist's top)")
    parser.add_argument("--ports", help="subcircuit port order, space separated, supplies included")
    parser.add_argument("--supply", default="vddl")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    order = args.ports.split() if args.ports else None
    try:
        text = generate(args.netlist, args.cells, args.top, order, args.supply, args.ground)
    except NetlistError as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        print(f"{SCRIPT}: error: garbled netlist {args.netlist}: {error!r}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
