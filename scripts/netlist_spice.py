#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as one flat SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

GENERATOR = "scripts/netlist_spice.py"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POSITIVE_SUPPLY = "VDD"
NEGATIVE_SUPPLY = "VSS"
SUPPLY_TIES = {"VPWR": POSITIVE_SUPPLY, "VPB": POSITIVE_SUPPLY,
               "VGND": NEGATIVE_SUPPLY, "VNB": NEGATIVE_SUPPLY}


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Return {subckt name: [port, ...]} from a kit SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error.strerror}")

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            pins.append(field)
        ports.setdefault(fields[1], pins)
    if not ports:
        raise NetlistError(f"no .subckt found in kit netlist {path}")
    return ports


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise NetlistError(f"input netlist {path} does not exist")
    except OSError as error:
        raise NetlistError(f"cannot read input netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"input netlist {path} is not valid JSON: {error}")


def pick_top(design, top_name):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("input has no 'modules' object, is it a Yosys JSON netlist?")
    if top_name:
        if top_name not in modules:
            raise NetlistError(f"module {top_name} is not in the input")
        return top_name, modules[top_name]
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module, give it with --top")
    return tops[0], modules[tops[0]]


def legal_name(name):
    """Map a Verilog name to a plain SPICE node or instance name."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    if not name or not (name[0].isalpha() or name[0] == "_"):
        name = "n" + name
    return name


class NameTable:
    """Unique names, compared without case because SPICE ignores it."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def claim(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.used:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        return name


def check_bits(where, bits):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{where} has no bits")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, (int, str)):
            raise NetlistError(f"{where} has a malformed bit {bit!r}")


def build_netlist(design, kit_ports, top_name=None):
    top, module = pick_top(design, top_name)
    modules = design["modules"]
    ports = module.get("ports", {})
    cells = module.get("cells", {})
    netnames = module.get("netnames", {})
    if not isinstance(ports, dict) or not isinstance(cells, dict) or not isinstance(netnames, dict):
        raise NetlistError(f"module {top} is malformed")

    nets = {}
    names = NameTable([POSITIVE_SUPPLY, NEGATIVE_SUPPLY])

    # ports keep their names
    port_list = []
    input_bits = set()
    for port, info in ports.items():
        bits = info.get("bits")
        check_bits(f"port {port}", bits)
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}[{index + offset}]"
            if not isinstance(bit, int):
                raise NetlistError(f"port {label} is tied to constant {bit!r}, which a subcircuit port cannot be")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {label} share one net, "
                                   "drive them from separate cells (insbuf)")
            name = legal_name(label)
            if name.lower() in names.used:
                raise NetlistError(f"port {label} collides with another name as {name}")
            nets[bit] = names.claim(name)
            port_list.append(nets[bit])
            if info.get("direction") in ("input", "inout"):
                input_bits.add(bit)

    # internal nets, public names first
    candidates = {}
    for netname, info in netnames.items():
        bits = info.get("bits", [])
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in nets:
                label = netname if len(bits) == 1 else f"{netname}[{index + offset}]"
                key = (info.get("hide_name", 1), len(label), label)
                if bit not in candidates or key < candidates[bit]:
                    candidates[bit] = key

    def net_of(bit):
        if bit not in nets:
            key = candidates.get(bit)
            wanted = legal_name(key[2]) if key and not key[0] else f"n{bit}"
            nets[bit] = names.claim(wanted)
        return nets[bit]

    # cells
    instances = NameTable()
    drivers = {}
    readers = set()
    unknown = set()
    lines = []
    for cell_name, cell in cells.items():
        cell_type = cell.get("type")
        if not isinstance(cell_type, str):
            raise NetlistError(f"cell {cell_name} has no type")
        if cell_type not in kit_ports:
            if cell_type.startswith("$"):
                raise NetlistError(f"cell {cell_name} is the generic cell {cell_type}, map it to the kit first")
            if cell_type in modules and not modules[cell_type].get("attributes", {}).get("blackbox"):
                raise NetlistError(f"cell {cell_name} instantiates module {cell_type}, flatten the design first")
            raise NetlistError(f"cell {cell_name}: {cell_type} is not in the kit netlist")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has malformed connections")
        pins = kit_ports[cell_type]

        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) connects {', '.join(extra)}, "
                               f"which the kit cell does not have (it has {' '.join(pins)})")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_TIES:
                if pin in connections:
                    raise NetlistError(f"cell {cell_name} connects supply pin {pin}, the netlister ties supplies itself")
                nodes.append(SUPPLY_TIES[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell_name} ({cell_type}) leaves pin {pin} unconnected")
            bits = connections[pin]
            check_bits(f"cell {cell_name} pin {pin}", bits)
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} pin {pin} has {len(bits)} bits, expected one")
            bit = bits[0]
            direction = directions.get(pin)
            if isinstance(bit, str):
                if bit in ("0", "1") and direction == "input":
                    nodes.append(POSITIVE_SUPPLY if bit == "1" else NEGATIVE_SUPPLY)
                    continue
                raise NetlistError(f"cell {cell_name} pin {pin} is tied to {bit!r}, which cannot be mapped "
                                   "(use tie cells for constants)")
            nodes.append(net_of(bit))
            if direction == "input":
                readers.add(bit)
            elif direction in ("output", "inout"):
                drivers.setdefault(bit, []).append(f"{cell_name}.{pin}")
            else:
                unknown.add(bit)
        instance = instances.claim("X" + legal_name(cell_name))
        lines.append(" ".join([instance] + nodes + [cell_type]))

    # connectivity
    for bit, pins in drivers.items():
        if len(pins) > 1 or (bit in input_bits and pins):
            raise NetlistError(f"net {net_of(bit)} has several drivers: {', '.join(pins)}")
    undriven = sorted(readers - set(drivers) - unknown - input_bits)
    if undriven:
        raise NetlistError(f"net {net_of(undriven[0])} is read but not driven")
    # An unused input is harmless, an output must come from a cell.
    connected = unknown | set(drivers)
    for port, info in ports.items():
        if info.get("direction") == "input":
            continue
        for bit in info["bits"]:
            if bit not in connected:
                raise NetlistError(f"output {nets[bit]} is not driven by any cell")

    header = [f"* Generated by {GENERATOR} from a Yosys netlist, do not edit",
              f"* {len(lines)} kit cells",
              ""]
    body = [f".subckt {top} {' '.join(port_list + [POSITIVE_SUPPLY, NEGATIVE_SUPPLY])}"]
    body += lines
    body += [f".ends {top}", ""]
    return "\n".join(header + body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="kit cell SPICE library (default: under PDK_ROOT)")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    args = parser.parse_args(argv)

    try:
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and --kit is not given")
            kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        design = read_json(args.netlist)
        text = build_netlist(design, read_kit_ports(kit), args.top)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError) as error:
        print(f"netlist_spice: error: malformed netlist in {args.netlist} ({error!r})", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
