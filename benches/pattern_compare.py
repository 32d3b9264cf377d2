#!/usr/bin/env python3
"""Compare two runs of the pattern bench: the post check's figures and the Q edges of every read."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pattern_check as check  # noqa: E402

CHECK = Path(__file__).resolve().parent / "pattern_check.py"
FIGURES = ("errors", "reads", "read_errors", "clamp_errors", "writes_failed", "half_select_flips", "twake_ns")
PS = 1e-12


class CompareError(Exception):
    pass


def data_file(folder):
    if not folder.is_dir():
        raise CompareError(f"run folder {folder} is missing")
    path = folder / "pattern.dat"
    if not path.is_file():
        raise CompareError(f"run folder {folder} holds no pattern.dat")
    return path


def figures(schedule_path, data_path):
    """The figures as the post check prints them, kept as text so that a change in any printed digit shows."""
    done = subprocess.run([sys.executable, str(CHECK), "--schedule", str(schedule_path), "--data", str(data_path)],
                          capture_output=True, text=True)
    if done.returncode:
        reason = done.stderr.strip().splitlines()[-1:] or [f"exit code {done.returncode}"]
        raise CompareError(f"the post check failed on {data_path}: {reason[0]}")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if missing := [name for name in FIGURES if name not in printed]:
        raise CompareError(f"the post check printed no {missing[0]} for {data_path}")
    return {name: printed[name] for name in FIGURES}


def read_edges(schedule, time, outputs, half):
    """{(cycle, bit, n): (direction, seconds)} for the n-th crossing of half VDD by each Q bit between
    the edge and the sample time of every taken read."""
    above = outputs > half
    edges = {}
    for row in schedule:
        if row["op"] != "read" or not row["taken"]:
            continue
        first = max(int(np.searchsorted(time, row["t_edge"])) - 1, 0)
        last = min(int(np.searchsorted(time, row["t_sample"], side="right")), len(time) - 1)
        for bit in range(check.BITS):
            count = 0
            for index in range(first, last):
                if above[index, bit] == above[index + 1, bit]:
                    continue
                instant = check.crossing(time, outputs[:, bit], index, half)
                if row["t_edge"] <= instant <= row["t_sample"]:
                    edges[(row["k"], bit, count)] = ("rise" if above[index + 1, bit] else "fall", instant)
                    count += 1
    return edges


def run_edges(schedule, data_path):
    time, nodes = check.read_data(data_path)
    half = float(np.median(nodes["vdd"])) / 2
    if half <= 0:
        raise CompareError(f"VDD at the macro pin is not positive in {data_path}")
    outputs = np.column_stack([nodes[f"q{bit}"] for bit in range(check.BITS)])
    return read_edges(schedule, time, outputs, half)


def compare_edges(first, second):
    """(edges found in one run only or in opposite directions, largest shift in s and its key)."""
    differences = []
    for key in sorted(first.keys() ^ second.keys()):
        where = "first" if key in first else "second"
        differences.append(f"cycle {key[0]}: Q{key[1]} crosses {key[2] + 1} times or more in the {where} run only")
    largest, worst = 0.0, None
    for key in sorted(first.keys() & second.keys()):
        (one, t_one), (other, t_other) = first[key], second[key]
        if one != other:
            differences.append(f"cycle {key[0]}: Q{key[1]} edge {key[2] + 1} is a {one} in the first run and a {other} in the second")
            continue
        if abs(t_one - t_other) > largest or worst is None:
            largest, worst = abs(t_one - t_other), key
    return differences, largest, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", type=Path, help="folder of the first run, holding its pattern.dat")
    parser.add_argument("second", type=Path, help="folder of the second run")
    parser.add_argument("--schedule", type=Path, default=Path("benches/pattern_schedule.csv"))
    parser.add_argument("--max-shift-ps", type=float, default=math.inf,
                        help="also fail when a Q edge moves by more than this")
    args = parser.parse_args()

    try:
        schedule = check.read_schedule(args.schedule)
        paths = [data_file(folder) for folder in (args.first, args.second)]
        printed = [figures(args.schedule, path) for path in paths]
        edges = [run_edges(schedule, path) for path in paths]
    except (CompareError, check.CheckError) as error:
        print(f"pattern_compare: {error}", file=sys.stderr)
        return 2

    print(f"{'figure':<18} {'first':>10} {'second':>10}")
    differences = []
    for name in FIGURES:
        one, other = printed[0][name], printed[1][name]
        print(f"{name:<18} {one:>10} {other:>10}{'' if one == other else '  differs'}")
        if one != other:
            differences.append(f"{name} is {one} in the first run and {other} in the second")

    edge_differences, largest, worst = compare_edges(*edges)
    differences += edge_differences
    print(f"q_edges = {len(edges[0])} {len(edges[1])}")
    if worst is not None:
        print(f"largest_q_shift_ps = {largest / PS:.3f} (cycle {worst[0]}, Q{worst[1]})")
        if largest / PS > args.max_shift_ps:
            differences.append(f"a Q edge moved by {largest / PS:.3f} ps, more than {args.max_shift_ps:g} ps")
    for difference in differences:
        print(f"pattern_compare: {difference}", file=sys.stderr)
    print(f"differences = {len(differences)}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
