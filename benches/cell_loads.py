"""Gate loads of the bitcells that a bench leaves out, sized from the cell netlist."""

from collections import namedtuple
from pathlib import Path

from rsnm import CELL, BenchError, cell_devices

CELL_NETLIST = Path(__file__).resolve().parents[1] / "cells" / "gundar_bitcell.spice"
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALED = ("w", "ad", "as", "pd", "ps")

# cell devices gated by each line, left before right
GATES = {"RWL": ("XPGL1", "XPGR1"), "WWL": ("XPGL2", "XPGR2"), "CL": ("XSWL",), "CR": ("XSWR",)}

Device = namedtuple("Device", "name nodes model polarity sizes")


def size(card, key, value):
    try:
        parsed = float(value)
    except ValueError:
        raise BenchError(f"can't read {key}={value} in '{card}'") from None
    if not parsed > 0:
        raise BenchError(f"{key}={value} in '{card}' is not a size")
    return parsed


def read_cell(text):
    """The transistors of the cell by lower-case name, each with its sizes in um and um2."""
    devices = {}
    for card, device in cell_devices(text):
        if card[0].lower() not in "xm":
            continue

        # an X or M card that rsnm can't place as a transistor would drop out of the load unseen
        if device is None:
            raise BenchError(f"can't read the transistor card '{card}' of {CELL}")
        name, nodes, model, params, polarity = device
        values = {}
        for param in params:
            key, value = param.split("=", 1)
            values[key.lower()] = value
        if extra := sorted(set(values) - set(SIZES)):
            raise BenchError(f"{name} of {CELL} has {extra[0]}=, which a load card can't carry")
        if missing := [key for key in SIZES if key not in values]:
            raise BenchError(f"{name} of {CELL} has no {missing[0]}=")
        sizes = {key: size(card, key, values[key]) for key in SIZES}
        if name.lower() in devices:
            raise BenchError(f"{CELL} has two devices named {name}")
        devices[name.lower()] = Device(name, [node.lower() for node in nodes], model, polarity, sizes)
    return devices


def gated(devices, line, names):
    """The named devices, which must be every device of the cell whose gate is on line."""
    found = []
    for name in names:
        device = devices.get(name.lower())
        if device is None:
            raise BenchError(f"{CELL} has no device {name}")
        if device.nodes[1] != line.lower():
            raise BenchError(f"{name} of {CELL} has its gate on {device.nodes[1]}, not {line}")
        found.append(device)
    if others := sorted(device.name for device in devices.values()
                        if device.nodes[1] == line.lower() and device.name.lower() not in map(str.lower, names)):
        raise BenchError(f"{others[0]} of {CELL} also has its gate on {line}")
    return found


def line_gates(text):
    """The devices gated by each line of the cell, by line."""
    cell = read_cell(text)
    return {line: gated(cell, line, names) for line, names in GATES.items()}


def load_card(name, gate, devices, count=1):
    """One nfet of count copies of the devices side by side, every terminal but the gate at 0.

    Only the gate capacitance loads the line. The junctions are summed as well, although with drain,
    source and bulk all at 0 they carry no charge.
    """
    if pfets := [device.name for device in devices if device.polarity != "n"]:
        raise BenchError(f"{pfets[0]} is a pfet, which a load card with its bulk at 0 can't stand for")
    models = {device.model for device in devices}
    lengths = {device.sizes["l"] for device in devices}
    if len(models) != 1 or len(lengths) != 1:
        raise BenchError(f"{', '.join(device.name for device in devices)} differ in model or length, so one card can't stand for them")
    sizes = {key: count * sum(device.sizes[key] for device in devices) for key in SCALED}
    sizes["l"] = lengths.pop()
    params = " ".join(f"{key}={sizes[key]:.6g}" for key in SIZES)
    return f"{name} 0 {gate} 0 0 {models.pop()} {params}"
