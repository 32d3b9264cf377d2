#!/usr/bin/env python3
"""Datasheet curves of GUNDAR, drawn from recorded signoff sim runs."""

import argparse
import csv
import io
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

TEMPERATURES = (0, 25, 50, 85)
SAMPLES = 200
AGREEMENT = 1e-4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ["plot", "corner", "temp_c", "figure", "value", "unit", "extracted", "run"]


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Curve:
    bench: str
    figure: str
    unit: str
    corners: tuple
    limit: float
    title: str
    axis: str


@dataclass(frozen=True)
class Histogram:
    bench: str
    figure: str
    unit: str
    where: str
    limit: float
    title: str
    axis: str
    step: float = 0.0


CURVES = [
    Curve("access", "tacc_ns", "ns", ("ss_000C_1v08", "tt_025C_1v20", "ff_085C_1v32"), 15.0,
          "Read access time, CLK to valid Q", "read access (ns)"),
    Curve("sleep", "isleep_ua", "uA", ("ff_085C_1v32", "tt_025C_1v20"), 1.5,
          "Sleep current, VDD and VRET together", "sleep current (uA)"),
]
HISTOGRAMS = [
    Histogram("wm", "wm_mv", "mV", "ss_000C_1v08", 100.0,
              "Write margin, ss, 1.08 V, 0 C", "write margin (mV)"),
    Histogram("rsnm", "rsnm_mv", "mV", "ss_000C_1v08 vdd=1.08", 100.0,
              "Dynamic read SNM with the CL/CR pulse, ss, 1.08 V, 0 C", "read SNM (mV)", step=4.0),
]


# records

def folder_name(where):
    """The run folder that signoff sim names after a run's conditions."""
    return re.sub(r"[^\w.+-]", "_", where)


def corner_temperature(corner):
    found = re.search(r"_(\d{3})C_", corner)
    if not found:
        raise RecordError(f"{corner} is not a corner name with its temperature")
    return int(found[1])


def corner_label(corner):
    found = re.fullmatch(r"([a-z]{2})_\d{3}C_(\d)v(\d+)", corner)
    if not found:
        raise RecordError(f"{corner} is not a corner name")
    return f"{found[1]}, {found[2]}.{found[3]} V"


def run_log(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise RecordError(f"{folder}: the run is missing (no run.log or command.log)")


def extracted_cells(folder):
    """The cells that a run simulated from their extracted layout, as signoff labels them in its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path} is missing, so the netlists of the run are unknown")
    return re.findall(r"(?m)^\* (\w+), extracted by Magic\s*$", path.read_text(errors="replace"))


def figure(log, name, temperature=None):
    """The last value that a run printed under name. A failed measure, an error or a wrong temperature voids the run."""
    text = log.read_text(errors="replace")
    broken = re.search(rf"(?im)^\s*(?:error\b|fatal\b).*|simulation\(s\) aborted|timestep too small|^\s*{name}\s*=\s*failed"
                       rf"|^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed", text)
    if broken:
        raise RecordError(f"{log}: the run failed ({broken[0].strip()})")
    printed = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S*)", text)
    if not printed:
        raise RecordError(f"{log}: no {name} was printed")
    if not re.fullmatch(NUMBER, printed[-1]) or not math.isfinite(float(printed[-1])):
        raise RecordError(f"{log}: {name} = {printed[-1]} is not a number")
    if temperature is not None:
        used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if used != {float(temperature)}:
            raise RecordError(f"{log}: the run was at {sorted(used) or 'no'} C, not {temperature} C")
    return float(printed[-1])


def recorded(records):
    """{where: value} of the spec/values.csv that signoff sim writes when it has finished."""
    path = records / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing, so the signoff sim run is missing or did not finish")
    table = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                table[row["where"]] = float(row["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise RecordError(f"{path}: a garbled row ({error})") from None
    return table


def curve_points(records, curve, temperatures=TEMPERATURES):
    """One row for each corner and temperature, temperatures in rising order."""
    table = recorded(records)
    rows, errors = [], []
    for corner in curve.corners:
        for temperature in sorted(temperatures):
            where = f"{corner} temp={float(temperature):.1f}"
            folder = records / "spec" / curve.bench / folder_name(where)
            try:
                value = figure(run_log(folder), curve.figure, temperature)
                if where not in table:
                    raise RecordError(f"{records}: spec/values.csv has no {where}, so signoff did not take the run")
                listed, extracted = table[where], extracted_cells(folder)
                if abs(listed - value) > AGREEMENT * max(abs(value), 1e-12):
                    raise RecordError(f"{folder}: {curve.figure} = {value:g} in the log but {listed:g} in spec/values.csv")
            except (RecordError, OSError) as error:
                errors.append(str(error))
                continue
            rows.append(dict(plot=curve.bench, corner=corner, temp_c=temperature, figure=curve.figure,
                             value=value, unit=curve.unit, extracted=" ".join(extracted) or "none", run=str(folder)))
    if errors:
        raise RecordError("\n".join(errors))
    return rows


def sample_values(records, histogram, samples=SAMPLES):
    """The figure of samples 1 to samples, and the cells that they simulated from the extracted layout."""
    table = recorded(records)
    summary = f"{histogram.where}, 3sigma of {samples} samples"
    if summary not in table:
        raise RecordError(f"{records}: spec/values.csv has no {summary}")
    values, extracted, errors = [], set(), []
    for index in range(1, samples + 1):
        folder = records / "spec" / histogram.bench / folder_name(f"{histogram.where} sample {index}")
        try:
            values.append(figure(run_log(folder), histogram.figure))
            extracted.update(extracted_cells(folder))
        except (RecordError, OSError) as error:
            errors.append(str(error))
    if errors:
        raise RecordError("\n".join(errors))
    return values, sorted(extracted)


def spread(values):
    """Mean, sample sigma and mean minus 3 sigma."""
    if len(values) < 2:
        raise RecordError("a spread takes at least two samples")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma


def histogram_rows(records, histogram, samples=SAMPLES):
    values, extracted = sample_values(records, histogram, samples)
    corner = histogram.where.split()[0]
    named = zip(("mean", "sigma", "mean_minus_3sigma", "samples"), (*spread(values), len(values)))
    rows = [dict(plot=histogram.bench, corner=corner, temp_c=corner_temperature(corner), figure=f"{histogram.figure}_{name}",
                 value=value, unit="" if name == "samples" else histogram.unit, extracted=" ".join(extracted) or "none",
                 run=str(records / "spec" / histogram.bench)) for name, value in named]
    return values, rows


# drawing

def draw_curve(curve, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    chart, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in curve.corners:
        points = [(row["temp_c"], row["value"]) for row in rows if row["corner"] == corner]
        axes.plot(*zip(*points), marker="o", label=corner_label(corner))
    axes.axhline(curve.limit, color="tab:red", linestyle="--", label=f"specification limit {curve.limit:g} {curve.unit}")
    axes.set_ylim(0, 1.5 * max([curve.limit] + [row["value"] for row in rows]))
    axes.set_xticks(TEMPERATURES)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(curve.axis)
    axes.set_title(curve.title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    chart.tight_layout()
    chart.savefig(path)
    plt.close(chart)


def draw_histogram(histogram, values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    mean, sigma, low = spread(values)
    chart, axes = plt.subplots(figsize=(8, 5), dpi=100)
    bins = 25
    if histogram.step:
        # Most read SNM values are whole bisection steps, so bins one step wide are centred on the steps
        # to avoid empty bins between them.
        first = math.floor(min(values) / histogram.step) - 0.5
        bins = [(first + index) * histogram.step for index in range(math.ceil(max(values) / histogram.step - first) + 1)]
    axes.hist(values, bins=bins, color="tab:blue", alpha=0.7)
    axes.axvline(mean, color="black", label=f"mean {mean:.1f} {histogram.unit}")
    axes.axvline(low, color="tab:orange", linestyle="--", label=f"mean - 3 sigma {low:.1f} {histogram.unit} (sigma {sigma:.1f})")
    axes.axvline(histogram.limit, color="tab:red", linestyle="--", label=f"specification limit {histogram.limit:g} {histogram.unit}")
    axes.set_xlim(left=0)
    axes.set_xlabel(histogram.axis)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_ylabel(f"samples (of {len(values)})")
    axes.set_title(histogram.title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    chart.tight_layout()
    chart.savefig(path)
    plt.close(chart)


def table_text(rows):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows({**row, "value": f"{row['value']:.6g}"} for row in rows)
    return stream.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    records = Path("build/records/datasheet")
    for name in [curve.bench for curve in CURVES] + [histogram.bench for histogram in HISTOGRAMS]:
        parser.add_argument(f"--{name}", type=Path, default=records / name, help=f"folder of the {name} runs")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of each histogram")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    # every record first, so one run lists all that is missing
    curves, histograms, rows, errors = [], [], [], []
    for curve in CURVES:
        try:
            curves.append((curve, curve_points(getattr(args, curve.bench), curve)))
            rows += curves[-1][1]
        except (RecordError, OSError) as error:
            errors.append(str(error))
    for histogram in HISTOGRAMS:
        try:
            values, summary = histogram_rows(getattr(args, histogram.bench), histogram, args.samples)
            histograms.append((histogram, values))
            rows += summary
        except (RecordError, OSError) as error:
            errors.append(str(error))
    if errors:
        sys.exit("\n".join(f"datasheet_plots: {line}" for error in errors for line in error.splitlines()))

    args.out.mkdir(parents=True, exist_ok=True)
    for curve, points in curves:
        draw_curve(curve, points, args.out / f"datasheet_{curve.bench}.png")
    for histogram, values in histograms:
        draw_histogram(histogram, values, args.out / f"datasheet_{histogram.bench}.png")
    text = table_text(rows)
    (args.out / "datasheet_curves.csv").write_text("# generated by scripts/datasheet_plots.py from the recorded runs, do not edit\n" + text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
