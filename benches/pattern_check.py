#!/usr/bin/env python3
"""Post check of the GUNDAR pattern bench: reads, clamped outputs, half-selected cells and wake-up time."""

import argparse
import csv
import math
import os
import pathlib
import sys

import numpy as np

ROWS = 16
COLUMNS = 16
WORDS = 4
BITS = 4
CLAMP_GRACE = 2e-9
NS = 1e-9

PINS = ["vdd", "wake", "xdut.clamp", "xdut.vdda", "q0", "q1", "q2", "q3"]
FIELDS = ["k", "t_edge_ns", "op", "taken", "addr", "expect_q", "write_data", "t_sample_ns"]
OPS = ("idle", "read", "write")
SHOWN = 10


class CheckError(Exception):
    pass


def cell_node(row, column, side):
    return f"xdut.xarray.xcell_{row}_{column}_{side}"


def word_cells(addr):
    """Cell indices (row * COLUMNS + column) of bits 0 to 3 of a word."""
    row, word = divmod(addr, WORDS)
    return [row * COLUMNS + BITS * bit + word for bit in range(BITS)]


def word_bits(word):
    """Bits 0 to 3 of a word written D3 first."""
    return [int(word[BITS - 1 - bit]) for bit in range(BITS)]


def is_word(text):
    return len(text) == BITS and set(text) <= {"0", "1"}


# schedule

def read_schedule(path):
    if not path.is_file():
        raise CheckError(f"schedule {path} is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise CheckError(f"schedule {path} is empty")
    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in FIELDS if name not in header]
    if missing:
        raise CheckError(f"schedule {path} has no column {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: garbled line, {len(fields)} fields for {len(header)} columns")
        raw = {name: value.strip() for name, value in zip(header, fields)}
        try:
            row = {
                "k": int(raw["k"]),
                "t_edge": float(raw["t_edge_ns"]) * NS,
                "t_sample": float(raw["t_sample_ns"]) * NS,
                "op": raw["op"],
                "taken": int(raw["taken"]),
                "addr": int(raw["addr"]),
                "expect_q": raw["expect_q"],
                "write_data": raw["write_data"],
            }
        except ValueError:
            raise CheckError(f"{path}:{number}: garbled line: {line}") from None
        if not (math.isfinite(row["t_edge"]) and math.isfinite(row["t_sample"])):
            raise CheckError(f"{path}:{number}: a time is not finite")
        if row["op"] not in OPS or row["taken"] not in (0, 1) or not 0 <= row["addr"] < ROWS * WORDS:
            raise CheckError(f"{path}:{number}: garbled line: {line}")
        if row["taken"] and row["op"] == "read" and not is_word(row["expect_q"]):
            raise CheckError(f"{path}:{number}: a taken read needs a 4-bit expect_q")
        if row["taken"] and row["op"] == "write" and not is_word(row["write_data"]):
            raise CheckError(f"{path}:{number}: a taken write needs a 4-bit write_data")
        if rows and not (row["k"] == rows[-1]["k"] + 1 and row["t_sample"] > rows[-1]["t_sample"]):
            raise CheckError(f"{path}:{number}: cycles must follow one another in order")
        rows.append(row)
    if not rows:
        raise CheckError(f"schedule {path} has no cycles")
    return rows


# simulation data

def bare(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_data(path):
    """(time, {node: samples}) from a wrdata file with a header line, found by name."""
    if not path.is_file():
        raise CheckError(f"data file {path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
    if not header:
        raise CheckError(f"data file {path} has no header line")

    # 'wrdata all' repeats the scale as a vector, so the first of equal names is taken
    index = {}
    for position, name in enumerate(header):
        index.setdefault(bare(name), position)
    wanted = ["time", *PINS] + [cell_node(row, column, "q") for row in range(ROWS) for column in range(COLUMNS)]
    missing = [name for name in wanted if name not in index]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise CheckError(f"data file {path} has no column {shown}")

    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float)
    except ValueError as error:
        raise CheckError(f"data file {path} is garbled: {error}") from None
    if values.shape[0] < 2:
        raise CheckError(f"data file {path} holds fewer than two time points")
    if values.shape[1] != len(header):
        raise CheckError(f"data file {path} has {values.shape[1]} values a line for {len(header)} names")

    columns = [index[name] for name in wanted]
    values = values[:, columns]
    bad = ~np.isfinite(values)
    if bad.any():
        line, column = np.argwhere(bad)[0]
        raise CheckError(f"data file {path}, data line {line + 1}: {wanted[column]} is not finite")
    time = values[:, 0]
    if np.any(np.diff(time) <= 0):
        line = int(np.argmax(np.diff(time) <= 0)) + 2
        raise CheckError(f"data file {path}, data line {line}: time does not increase")
    return time, {name: values[:, position] for position, name in enumerate(wanted) if position}


def sample(time, matrix, instants):
    """Linear interpolation of every column of a matrix at the given instants."""
    right = np.clip(np.searchsorted(time, instants), 1, len(time) - 1)
    left = right - 1
    weight = ((instants - time[left]) / (time[right] - time[left]))[:, None]
    return matrix[left] * (1 - weight) + matrix[right] * weight


def crossing(time, wave, index, level):
    """Time at which the segment from point index to index + 1 crosses level."""
    start, stop = wave[index], wave[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def rising_crossings(time, wave, level):
    below = wave < level
    return [crossing(time, wave, index, level) for index in np.flatnonzero(below[:-1] & ~below[1:])]


# checks

def check_reads(schedule, time, outputs, half, notes):
    reads = [row for row in schedule if row["op"] == "read" and row["taken"]]
    levels = sample(time, outputs, np.array([row["t_sample"] for row in reads]))
    errors = 0
    for row, level in zip(reads, levels):
        got = "".join("1" if level[bit] > half else "0" for bit in reversed(range(BITS)))
        if got != row["expect_q"]:
            errors += 1
            if errors <= SHOWN:
                notes.append(f"cycle {row['k']}: read of address {row['addr']} gave {got}, expected {row['expect_q']}")
    return len(reads), errors


def check_clamp(time, clamp, outputs, half, notes):
    """Clamped stretches with any Q bit above half VDD after the grace time."""
    high = np.concatenate(([False], clamp > half, [False]))
    starts = np.flatnonzero(high[1:] & ~high[:-1])
    stops = np.flatnonzero(high[:-1] & ~high[1:])
    errors = 0
    for start, stop in zip(starts, stops):
        rise = time[0] if start == 0 else crossing(time, clamp, start - 1, half)
        window = slice(start, stop)
        late = time[window] >= rise + CLAMP_GRACE
        if np.any(outputs[window][late] > half):
            errors += 1
            if errors <= SHOWN:
                notes.append(f"Q not 0000 while CLAMP was high from {rise / NS:.1f} ns")
    return errors


def check_cells(schedule, time, cells_q, vdda, notes):
    """(distinct half-selected cells that flipped, taken writes that did not land)."""
    # A cell holds 1 while q is above half of the array rail, which is VDD or VRET.
    instants = np.array([row["t_sample"] for row in schedule])
    states = sample(time, cells_q, instants) > sample(time, vdda[:, None], instants) / 2
    previous = cells_q[0] > vdda[0] / 2
    flipped, writes_failed = set(), 0
    for row, state in zip(schedule, states):
        written = set()
        if row["op"] == "write" and row["taken"]:
            written = set(word_cells(row["addr"]))
            if [int(state[cell]) for cell in word_cells(row["addr"])] != word_bits(row["write_data"]):
                writes_failed += 1
                if writes_failed <= SHOWN:
                    notes.append(f"cycle {row['k']}: write of {row['write_data']} to address {row['addr']} did not land")
        for cell in np.flatnonzero(state != previous):
            if int(cell) not in written and int(cell) not in flipped:
                flipped.add(int(cell))
                if len(flipped) <= SHOWN:
                    notes.append(f"cycle {row['k']}: cell {cell // COLUMNS}_{cell % COLUMNS} flipped")
        previous = state
    return len(flipped), writes_failed


def wake_time(schedule, time, wake, outputs, vdd, notes):
    """ns from the second WAKE rise until the first read after it is valid, nan if it never is."""
    rises = rising_crossings(time, wake, vdd / 2)
    if len(rises) < 2:
        notes.append(f"WAKE rose {len(rises)} times, expected a second rise")
        return math.nan
    woken = rises[1]
    read = next((row for row in schedule if row["op"] == "read" and row["taken"] and row["t_edge"] > woken), None)
    if read is None:
        notes.append("no read taken after the second WAKE rise")
        return math.nan

    end = read["t_sample"]
    valid = woken
    for bit, target in enumerate(word_bits(read["expect_q"])):
        wave = outputs[:, bit]
        level = 0.9 * vdd if target else 0.1 * vdd
        good = wave > level if target else wave < level
        final = np.interp(end, time, wave)
        if not (final > level if target else final < level):
            notes.append(f"cycle {read['k']}: Q{bit} is {final:.3f} V at the sample time, not valid")
            return math.nan
        inside = np.flatnonzero((time >= woken) & (time <= end) & ~good)
        if len(inside):
            valid = max(valid, crossing(time, wave, inside[-1], level))
    return (valid - woken) / NS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schedule", type=pathlib.Path, default=pathlib.Path("benches/pattern_schedule.csv"))
    parser.add_argument("--data", type=pathlib.Path,
                        help="the deck's wrdata file (default: pattern.dat in $SIGNOFF_DIR)")
    args = parser.parse_args()

    try:
        if args.data is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise CheckError("SIGNOFF_DIR is not set and no --data was given")
            args.data = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "pattern.dat"
        schedule = read_schedule(args.schedule)
        time, nodes = read_data(args.data)
        if time[0] > schedule[0]["t_edge"] or time[-1] < schedule[-1]["t_sample"] - 1e-15:
            raise CheckError(f"data covers {time[0] / NS:g} to {time[-1] / NS:g} ns, "
                             f"the schedule {schedule[0]['t_edge'] / NS:g} to {schedule[-1]['t_sample'] / NS:g} ns")
        vdd = float(np.median(nodes["vdd"]))
        if vdd <= 0:
            raise CheckError(f"VDD at the macro pin is {vdd:g} V")
    except CheckError as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        return 1

    half = vdd / 2
    outputs = np.column_stack([nodes[f"q{bit}"] for bit in range(BITS)])
    cells_q = np.column_stack([nodes[cell_node(row, column, "q")] for row in range(ROWS) for column in range(COLUMNS)])

    notes = []
    reads, read_errors = check_reads(schedule, time, outputs, half, notes)
    clamp_errors = check_clamp(time, nodes["xdut.clamp"], outputs, half, notes)
    flips, writes_failed = check_cells(schedule, time, cells_q, nodes["xdut.vdda"], notes)
    twake = wake_time(schedule, time, nodes["wake"], outputs, vdd, notes)

    for note in notes:
        print(f"pattern_check: {note}", file=sys.stderr)
    print(f"errors = {read_errors + clamp_errors}")
    print(f"reads = {reads}")
    print(f"read_errors = {read_errors}")
    print(f"clamp_errors = {clamp_errors}")
    print(f"writes_failed = {writes_failed}")
    print(f"half_select_flips = {flips}")
    print(f"twake_ns = {twake:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
