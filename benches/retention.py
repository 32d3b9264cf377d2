#!/usr/bin/env python3
"""Hold noise margin of one GUNDAR cell in sleep on the retention rail, from its open-loop butterfly."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rsnm import CELL, INNER, PORTS, BenchError, cell_devices  # noqa: E402
from rsnm import simulate as run_deck  # noqa: E402

OPEN = "gundar_bitcell_open"
DONE = "retention_done"

# gate sweep, in fractions of VRET
GATE_LOW = -0.25
GATE_HIGH = 1.25
POINTS = 600
DRV_POINTS = 60

# data-retention search, in mV
DRV_LOW = 60
DRV_HIGH = 700
DRV_STEP = 20
HOLD_MV = 1


# netlist

def open_cell(text):
    """A copy of the cell with its latch loop cut: the gates on q go to port GQ and those on qb to GQB.

    The two halves are then two separate inverters, so every point of a DC sweep of their inputs has one
    solution, which ngspice finds even where it solves every point of a sweep from scratch.
    """
    devices = cell_devices(text)
    nodes = {word.lower() for card, _ in devices for word in card.split()[1:] if "=" not in word}
    if clash := [port for port in ("gq", "gqb") if port in nodes]:
        raise BenchError(f"{CELL} already has a node {clash[0]}")
    gated = {node: set() for node in INNER}
    lines = [f"* {CELL} as simulated, with the gates of its latch cut from q and qb",
             f".subckt {OPEN} {' '.join(PORTS)} GQ GQB"]
    for card, device in devices:
        if device and device[1][1].lower() in INNER:
            name, (drain, gate, source, bulk), model, params, polarity = device
            gated[gate.lower()].add(polarity)
            card = " ".join([name, drain, "G" + gate.upper(), source, bulk, model, *params])
        lines.append(card)
    for node in INNER:
        if gated[node] != {"n", "p"}:
            raise BenchError(f"{CELL} has no inverter on {node} (both an nfet and a pfet gated by it)")
    lines.append(f".ends {OPEN}")
    return "\n".join(lines) + "\n"


# deck

def sleep_lines(vret):
    """The cell as the array keeps it in sleep: VDDA on VRET, CL and CR driven to VDDA, both wordlines
    clamped to VSS and the bitlines discharged."""
    return ["Vvss VSS 0 0",
            f"Vvdda VDDA 0 {vret:g}",
            "Vcl CL VDDA 0",
            "Vcr CR VDDA 0",
            "Vrwl RWL 0 0",
            "Vwwl WWL 0 0",
            "Vbl BL 0 0",
            "Vblb BLB 0 0"]


def sweep_name(vret):
    return f"butterfly_{round(vret * 1e3):d}.txt"


def sweep_lines(vret, points):
    """One DC sweep of both gates together, beyond both rails so that the stored states lie inside it."""
    low, high = GATE_LOW * vret, GATE_HIGH * vret
    return [f"alter vvdda dc = {vret:g}",
            f"dc vgate {low:.6g} {high:.6g} {(high - low) / points:.6g}",
            f"wrdata {sweep_name(vret)} v(xcell.q) v(xcell.qb)"]


def deck(header, netlist, vrets, points=POINTS):
    if not vrets or not all(0 < vret <= 2 for vret in vrets):
        raise BenchError(f"VRET out of range: {vrets}")
    lines = [
        "GUNDAR butterfly of one cell in sleep",
        f'.include "{header}"',
        "",
        open_cell(netlist),
        "* sleep state",
        *sleep_lines(vrets[0]),
        "",
        "* both latch inputs from one source",
        "Vgate G 0 0",
        f"xcell {' '.join(PORTS)} G G {OPEN}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for vret in vrets:
        lines += sweep_lines(vret, points)
    return "\n".join(lines + [f"echo {DONE}", "quit", ".endc", ".end"]) + "\n"


# margins

def read_sweep(path, vret, points):
    """The columns gate, q, qb of a sweep, checked for its range and its count of points."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.split():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numeric: '{line.strip()}'") from None
        if len(values) != 3:
            raise BenchError(f"{path}: line {number} has {len(values)} columns, not 3")
        rows.append(values)
    if len(rows) != points + 1:
        raise BenchError(f"{path} holds {len(rows)} points, not {points + 1}")
    gate, q, qb = np.array(rows).T
    if abs(gate[0] - GATE_LOW * vret) > 1e-6 or abs(gate[-1] - GATE_HIGH * vret) > 1e-6 or np.any(np.diff(gate) <= 0):
        raise BenchError(f"{path} does not sweep the gates from {GATE_LOW * vret:g} to {GATE_HIGH * vret:g} V")
    if np.any(np.abs(np.r_[q, qb] - vret / 2) > vret / 2 + 0.05):
        raise BenchError(f"{path} has q or qb outside the rails of {vret:g} V")
    return gate, q, qb


def margins(gate, q, qb):
    """Noise margins in V of a stored 1 and a stored 0 from the two inverter curves.

    qb(gate) is the inverter on q and q(gate) the one on qb. Noise sources of value vn in series with the
    gates (q - vn at the gates on q, qb + vn at those on qb) move the first curve by (vn, vn) against the
    second, so along u = q - qb nothing moves, and a state at u solves vn = D(u), half the gap in q + qb
    between the curves. Raising vn from -VRET walks a stored 1 in from the right until q no longer
    exceeds qb, which takes vn = max D over u >= 0. That is Seevinck's largest square where the lobe
    exists, and is negative, the help the value needs, where it does not.
    """
    u_right, v_right = gate - qb, gate + qb
    u_left, v_left = q - gate, q + gate
    if np.any(np.diff(u_right) <= 0) or np.any(np.diff(u_left) >= 0):
        raise BenchError("an inverter curve of the cell is not falling")
    low, high = max(u_right[0], u_left[-1]), min(u_right[-1], u_left[0])
    if not low < 0 < high:
        raise BenchError(f"the curves overlap only from {low:g} to {high:g} V of q - qb")
    u = np.unique(np.r_[u_right, u_left, 0.0])
    u = u[(u >= low) & (u <= high)]
    gap = (np.interp(u, u_left[::-1], v_left[::-1]) - np.interp(u, u_right, v_right)) / 2
    return {1: float(gap[u >= 0].max()), 0: float(-gap[u <= 0].min())}


def retention_voltage(levels):
    """The VRET in V at which the lower margin of a cell reaches HOLD_MV, from {vret: lower margin in V}.

    Below the retention voltage an inverter's output no longer swings, both curves lie near one rail and
    the margin sits within microvolts of zero with either sign, so a level holds only from HOLD_MV up.
    Every level above the crossing must hold and every level below it fail. Above the crossing the margin
    rises almost linearly with VRET, while below it stays flat, so the crossing is taken on the line
    through the two lowest levels that hold, and kept between the last level that fails and the first
    that holds.
    """
    if len(levels) < 3:
        raise BenchError("the search needs three levels of VRET at least")
    ordered = sorted(levels.items())
    hold = HOLD_MV / 1e3
    held = [margin > hold for _, margin in ordered]
    if not held[-1]:
        raise BenchError(f"the cell does not hold at {ordered[-1][0] * 1e3:g} mV, the top of the search")
    if held[0]:
        raise BenchError(f"the cell holds at {ordered[0][0] * 1e3:g} mV, the bottom of the search")
    first = held.index(True)
    if not all(held[first:]):
        raise BenchError(f"the cell holds at {ordered[first][0] * 1e3:g} mV but not at every level above")
    below = ordered[first - 1][0]
    (low, kept), (high, next_kept) = ordered[first], ordered[min(first + 1, len(ordered) - 1)]
    if high == low or next_kept <= kept:
        return low
    return min(max(low - (kept - hold) * (high - low) / (next_kept - kept), below), low)


# run

def simulate(folder, text, name):
    """Runs one deck in folder and returns its log. Old sweep files are removed first, so none is read twice."""
    for old in Path(folder).glob("butterfly_*.txt"):
        old.unlink()
    return run_deck(folder, text, name, marker=DONE, last="sweep")


def measure(header, netlist_path, folder, vrets, points=POINTS):
    """{vret: {stored: margin in V}} of one cell, one sweep a level of VRET in a single run."""
    simulate(folder, deck(header, Path(netlist_path).read_text(), vrets, points), "retention")
    return {vret: margins(*read_sweep(Path(folder) / sweep_name(vret), vret, points)) for vret in vrets}


def drv_levels():
    """The search levels in V."""
    return [level / 1e3 for level in range(DRV_LOW, DRV_HIGH + 1, DRV_STEP)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drv", action="store_true", help="search the data-retention voltage of the cell")
    arguments = parser.parse_args()
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vret = float(os.environ["SIGNOFF_VRET"])
    except KeyError as error:
        sys.exit(f"retention: {error.args[0]} is not set; run this through signoff")
    except ValueError as error:
        sys.exit(f"retention: SIGNOFF_VRET {error}")
    try:
        if arguments.drv:
            found = measure(header, netlist, folder, drv_levels(), DRV_POINTS)
            drv = retention_voltage({level: min(result.values()) for level, result in found.items()})
        else:
            result = measure(header, netlist, folder, [vret])[vret]
    except (BenchError, OSError) as error:
        sys.exit(f"retention: {error}")
    if arguments.drv:
        print(f"retention_drv_mv = {drv * 1e3:.4g}")
    else:
        print(f"retention_q1_mv = {result[1] * 1e3:.4g}")
        print(f"retention_q0_mv = {result[0] * 1e3:.4g}")
        print(f"retention_mv = {min(result.values()) * 1e3:.4g}")


if __name__ == "__main__":
    main()
