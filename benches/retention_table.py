#!/usr/bin/env python3
"""Mean, sigma, mean minus 3 sigma and range of one figure of a mismatch run, by corner and condition."""

import argparse
import re
import statistics
import sys
from pathlib import Path


class TableError(Exception):
    pass


def sample_figure(log_path, figure):
    """The one value printed as 'figure = number' in a sample's command log."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"can't read {log_path}: {error.strerror}") from None
    found = re.findall(rf"(?m)^{re.escape(figure)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise TableError(f"{log_path} prints {figure} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise TableError(f"{log_path} prints {figure} = {found[0]}") from None


def where(folder_name):
    """(corner, condition) of a sample folder such as sf_000C_1v08_temp_0_vret_0.76_sample_12."""
    match = re.fullmatch(r"(.+?)((?:_(?:temp|vret|vdd)_[-+0-9.e]+)*)_sample_\d+", folder_name)
    if not match:
        raise TableError(f"{folder_name} is not a sample folder")
    corner, settings = match.groups()
    pairs = re.findall(r"_(temp|vret|vdd)_([-+0-9.e]+)", settings)
    return corner, ", ".join(f"{key}={float(value):g}" for key, value in pairs)


def collect(bench_folder, figure):
    """{(corner, condition): [values]} over every sample folder of one bench."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise TableError(f"{folder} is not a folder")
    groups = {}
    for sample in sorted(path for path in folder.iterdir() if path.is_dir()):
        if "_sample_" not in sample.name:
            continue
        groups.setdefault(where(sample.name), []).append(sample_figure(sample / "command.log", figure))
    if not groups:
        raise TableError(f"{folder} holds no sample")
    return groups


def statistics_of(values):
    if len(values) < 2:
        raise TableError(f"a sigma needs two samples at least, not {len(values)}")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return {"samples": len(values), "mean": mean, "sigma": sigma, "mean_3sigma": mean - 3 * sigma,
            "least": min(values), "greatest": max(values)}


def table(groups, corners=None):
    """Markdown rows, corners in the given order and conditions in rising order."""
    order = {corner: index for index, corner in enumerate(corners or [])}
    if missing := [corner for corner, _ in groups if corners and corner not in order]:
        raise TableError(f"the run has corner {missing[0]}, which is not listed")
    lines = ["| Corner | Condition | Samples | Mean | Sigma | Mean minus 3 sigma | Least | Greatest |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, condition in sorted(groups, key=lambda key: (order.get(key[0], 0), key[0], key[1])):
        row = statistics_of(groups[corner, condition])
        lines.append(f"| {corner} | {condition} | {row['samples']} | {row['mean']:.1f} | {row['sigma']:.1f} | "
                     f"{row['mean_3sigma']:.1f} | {row['least']:.1f} | {row['greatest']:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder", help="a bench's folder of a signoff sim run, such as build/records/retention/spec/retention")
    parser.add_argument("--figure", required=True)
    parser.add_argument("--corners", default="", help="comma-separated corner order")
    parser.add_argument("--samples", type=int, help="the count every group must have")
    arguments = parser.parse_args()
    try:
        groups = collect(arguments.bench_folder, arguments.figure)
        if arguments.samples and (short := [key for key, values in groups.items() if len(values) != arguments.samples]):
            raise TableError(f"{' '.join(short[0])} has {len(groups[short[0]])} samples, not {arguments.samples}")
        print(table(groups, [name for name in arguments.corners.split(",") if name]), end="")
    except TableError as error:
        sys.exit(f"retention_table: {error}")


if __name__ == "__main__":
    main()
