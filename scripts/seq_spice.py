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


def load_modules(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}") from error

    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"netlist {path} has no modules")
    return modules


def load_module(modules, path, top):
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


def bit_connections(info, ports):
    """Connections and directions of a module instance, its bus pins split into the bit names of its ports."""
    connections, directions = {}, {}
    for pin, bits in info["connections"].items():
        if pin not in ports:
            raise NetlistError(f"pin {pin} is not a port of {info.get('type')}")
        names = bit_names(pin, ports[pin])
        if not isinstance(bits, list) or len(bits) != len(names):
            raise NetlistError(f"pin {pin} of a {info.get('type')} has a garbled connection {bits!r}")
        for name, bit in zip(names, bits):
            connections[name] = [bit]
            directions[name] = ports[pin].get("direction")
    return connections, directions


def instance_name(index, cell, info, connections, directions, port_of, module=False):
    """X and the port that the cell drives, or its instance name for a module, so that benches can
    reach the output latches by name; X and a number for the rest."""
    if module and not info.get("hide_name", 1):
        return "X" + spice_name(cell)
    driven = [port_of[bits[0]] for pin, bits in connections.items()
              if directions.get(pin) == "output" and len(bits) == 1 and bits[0] in port_of]
    if len(driven) == 1:
        return "X" + driven[0]
    return f"X{index}"


def instances(module, subckts, names, inputs, supply, ground, domains, children=None, port_of=None):
    children = children or {}
    port_of = port_of or {}
    driven = set(inputs)
    for cell, info in module["cells"].items():
        if info.get("type") in children:
            for pin, port in children[info["type"]]["ports"].items():
                if port.get("direction") == "output":
                    driven.update(b for b in info["connections"].get(pin, []) if isinstance(b, int))
            continue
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
        if kind in children:
            connections, directions = bit_connections(info, children[kind]["ports"])
        else:
            connections = info["connections"]
            directions = info.get("port_directions", {})
        pins = subckts[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell} ({kind}) connects pins {sorted(extra)} that its subcircuit lacks")

        nets = []
        for pin in pins:
            if pin.upper() in SUPPLY_PINS:
                nets.append(domains.get(kind, supply))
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
        name = instance_name(index, cell, info, connections, directions, port_of, kind in children)
        lines.append(f"{name} " + " ".join(nets) + f" {kind}")
    return lines


def subckt_ports(port_of, order, supply, ground, extra=()):
    found = list(port_of.values()) + list(extra)
    if order is None:
        return found + [supply, ground]
    wanted = [name for name in order if name not in (supply, ground)]
    missing = sorted(set(wanted) - set(found))
    unknown = sorted(set(found) - set(wanted))
    if missing or unknown or len(wanted) != len(set(wanted)):
        raise NetlistError(f"port order does not match the netlist: missing {missing}, not listed {unknown}")
    return list(order)


def submodules(modules, module):
    """Modules of the netlist that the given one instantiates, in the order met; the kit's cells are blackboxes."""
    found = []
    for info in module["cells"].values():
        kind = info.get("type") if isinstance(info, dict) else None
        child = modules.get(kind)
        if isinstance(child, dict) and "blackbox" not in child.get("attributes", {}) and kind not in found:
            found.append(kind)
    return found


def generate(netlist, cells=None, top=None, order=None, supply="vddl", ground="vss", domains=None):
    """The top module as a subcircuit, after one for each module that it instantiates. An instance
    of a module named in domains takes its supply from that net, which must be a port of the top."""
    domains = dict(domains or {})
    subckts = read_subckt_ports(cells if cells else kit_spice_path())
    modules = load_modules(netlist)
    top, module = load_module(modules, netlist, top)

    lines = [f"* generated by {SCRIPT} from the synthesised netlist; edit the RTL, not this file"]
    children = {}
    for name in submodules(modules, module):
        _, child = load_module(modules, netlist, name)
        if submodules(modules, child):
            raise NetlistError(f"module {name} holds further modules, which are not written")
        names, port_of, inputs = build_nets(child, "vdd", "vss")
        ports = list(port_of.values()) + ["vdd", "vss"]
        lines.append(f".subckt {name} " + " ".join(ports))
        lines += instances(child, subckts, names, inputs, "vdd", "vss", {}, port_of=port_of)
        lines.append(".ends")
        lines.append("")
        subckts[name] = ports
        children[name] = child

    unused = sorted(set(domains) - set(submodules(modules, module)))
    if unused:
        raise NetlistError(f"no instance of {unused} in module {top}")
    names, port_of, inputs = build_nets(module, supply, ground)
    extra = [net for net in domains.values() if net not in (supply, ground)]
    ports = subckt_ports(port_of, order, supply, ground, extra)
    lines.append(f".subckt {top} " + " ".join(ports))
    lines += instances(module, subckts, names, inputs, supply, ground, domains, children, port_of)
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
    parser.add_argument("--domain", action="append", default=[], metavar="MODULE=NET",
                        help="supply net of every instance of a module, a port of the top")
    args = parser.parse_args(argv)

    order = args.ports.split() if args.ports else None
    try:
        domains = {}
        for entry in args.domain:
            module, _, net = entry.partition("=")
            if not module or not net:
                raise NetlistError(f"--domain wants MODULE=NET, not '{entry}'")
            domains[module] = net
        text = generate(args.netlist, args.cells, args.top, order, args.supply, args.ground, domains)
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
