#!/usr/bin/env python3
"""Writes the table of every row at every corner into the README and the datasheet, from signoff's values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_025C_1v20", "ss_000C_1v08", "ff_085C_1v32", "sf_000C_1v08", "fs_085C_1v08"]
BEGIN = "<!-- results table, written by scripts/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"

# where each bench's figure comes from
SOURCES = {
    "pattern": "extracted array and kit cells, schematic periphery",
    "access": "extracted array and kit cells, schematic periphery",
    "sleep": "extracted array and kit cells, schematic periphery",
    "power": "extracted array and kit cells, schematic periphery",
    "clamp": "extracted kit cells, schematic periphery",
    "wake": "extracted kit cells, schematic periphery, cells loaded from the cell netlist",
    "wake_ready": "extracted kit cells, schematic periphery",
    "rsnm": "extracted cell, schematic drivers",
    "wm": "extracted cell",
    "sa_offset": "schematic",
    "model": "model against the extracted macro and kit cells",
    "seq_bench": "RTL and model, Icarus",
    "seq_reset": "kit-cell netlist, Icarus",
    "seq_flow": "stock OpenROAD flow, kit Liberty",
    "array_split": "extracted array",
    "retention": "extracted cell",
}


class TableError(Exception):
    pass


def load_config(path, root=ROOT):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"can't read {path}: {error}") from None
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(root / name, root)
    return rows + data.get("spec", [])


def read_values(path):
    """{row: [(where, value)]} of a values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            values = {}
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: can't read the value '{record['value']}'") from None
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from None
    return values


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}" if abs(value) >= 100 else f"{value:.3g}" if abs(value) < 1 else f"{value:.4g}"


def qualifier(where):
    """The part of a place that names a condition other than the corner, such as '0 C' or '0.9 V'."""
    words = []
    if match := re.search(r"temp=([-0-9.]+)", where):
        words.append(f"{number(float(match.group(1)))} C")
    if match := re.search(r"vdd=([0-9.]+)", where):
        words.append(f"{match.group(1)} V")
    return ", ".join(words)


def cell(spec, entries):
    """The worst value of each condition at one corner, worst by the row's own bound."""
    by_condition = {}
    for where, value in entries:
        by_condition.setdefault(qualifier(where), []).append(value)
    if "max" in spec and "min" in spec:
        def pick(values):
            return max(values, key=lambda value: max(value - spec["max"], spec["min"] - value))
    else:
        pick = max if "max" in spec or "min" not in spec else min
    texts = []
    for condition, values in by_condition.items():
        text = number(pick(values))
        texts.append(f"{text} ({condition})" if condition else text)
    return ", ".join(texts)


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "max" in spec and "min" in spec:
        low, high = number(spec["min"]), number(spec["max"])
        text = f"exactly {low}{unit}" if low == high else f"{low} to {high}{unit}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}{unit}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])}{unit}"
    else:
        text = "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(specs, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"no source is known for the bench {bench} of row {spec['name']}")
        entries = values.get(spec["name"], [])
        cells = []
        for corner in CORNERS:
            here = [(where, value) for where, value in entries if where.split()[0].rstrip(",") == corner]
            cells.append(cell(spec, here) if here else "")
        if not entries:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        lines.append(f"| {spec['name']}: {spec.get('about', '')} | {limit(spec)} | " + " | ".join(cells) + f" | {SOURCES[bench]} |")
    return "\n".join(lines)


def replace_section(text, block, name):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{name} has no single results table section")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", type=Path, required=True, help="signoff configuration")
    parser.add_argument("--values", action="append", type=Path, required=True, help="its spec/values.csv, in the same order")
    parser.add_argument("--run", required=True, help="the run that made the values, for the caption")
    parser.add_argument("files", nargs="+", type=Path, help="Markdown files whose results table section is rewritten")
    args = parser.parse_args()
    try:
        if len(args.config) != len(args.values):
            raise TableError("give one values.csv for each configuration")
        specs, values = [], {}
        for config, path in zip(args.config, args.values):
            specs += load_config(config)
            for row, entries in read_values(path).items():
                values.setdefault(row, []).extend(entries)
        block = f"Made by {args.run}.\n\n" + table(specs, values)
        for path in args.files:
            path.write_text(replace_section(path.read_text(), block, path))
    except (TableError, OSError, KeyError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
