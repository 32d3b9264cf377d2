"""Tests of the datasheet plots' reading of recorded runs, on trimmed records of real runs."""

import dataclasses
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

ACCESS = dataclasses.replace(plots.CURVES[0], corners=("ss_000C_1v08", "tt_025C_1v20"))
WM = plots.HISTOGRAMS[0]
# tacc_ns of the trimmed records, by corner and temperature
KNOWN = {("ss_000C_1v08", 0): 12.4049, ("ss_000C_1v08", 85): 6.97975,
         ("tt_025C_1v20", 0): 4.73066, ("tt_025C_1v20", 85): 3.54933}


@pytest.fixture
def access(tmp_path):
    return Path(shutil.copytree(CASES / "datasheet_access", tmp_path / "access"))


@pytest.fixture
def wm(tmp_path):
    return Path(shutil.copytree(CASES / "datasheet_wm", tmp_path / "wm"))


def log_of(records, where):
    return records / "spec" / "access" / plots.folder_name(where) / "run.log"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_access_points(access):
    rows = plots.curve_points(access, ACCESS, (0, 85))
    assert [(row["corner"], row["temp_c"]) for row in rows] == list(KNOWN)
    for row in rows:
        assert row["value"] == pytest.approx(KNOWN[row["corner"], row["temp_c"]], rel=1e-6)
        assert row["extracted"] == "gundar_array"
        assert row["run"].endswith(f"{row['corner']}_temp_{row['temp_c']:.1f}")


@pytest.mark.parametrize("temperatures", [(0, 85), (85, 0)])
def test_temperatures_rise_in_either_order(access, temperatures):
    rows = plots.curve_points(access, ACCESS, temperatures)
    slow = [(row["temp_c"], row["value"]) for row in rows if row["corner"] == "ss_000C_1v08"]
    assert slow == [(0, pytest.approx(12.4049)), (85, pytest.approx(6.97975))]


def test_write_margin_spread(wm):
    values, rows = plots.histogram_rows(wm, WM, samples=3)
    assert values == pytest.approx([306.532, 297.529, 323.53])
    found = {row["figure"]: row["value"] for row in rows}
    assert found["wm_mv_mean"] == pytest.approx(309.197, abs=0.01)
    assert found["wm_mv_sigma"] == pytest.approx(13.204, abs=0.01)
    assert found["wm_mv_mean_minus_3sigma"] == pytest.approx(269.586, abs=0.01)
    assert found["wm_mv_samples"] == 3
    assert {row["extracted"] for row in rows} == {"gundar_bitcell"}


def test_spread_takes_the_sample_sigma():
    assert plots.spread([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5, 2.0 - 3 * 2 ** 0.5))
    assert plots.spread([3.0, 1.0]) == pytest.approx((2.0, 2 ** 0.5, 2.0 - 3 * 2 ** 0.5))
    with pytest.raises(plots.RecordError):
        plots.spread([5.0])


def test_corner_names():
    assert plots.corner_label("ff_085C_1v32") == "ff, 1.32 V"
    assert plots.corner_temperature("ss_000C_1v08") == 0
    assert plots.corner_temperature("fs_085C_1v08") == 85
    with pytest.raises(plots.RecordError):
        plots.corner_label("slow_cold")


def test_table_lists_each_point(access):
    rows = plots.curve_points(access, ACCESS, (0, 85))
    lines = plots.table_text(rows).splitlines()
    assert lines[0] == ",".join(plots.FIELDS)
    assert lines[1].startswith("access,ss_000C_1v08,0,tacc_ns,12.4049,ns,gundar_array,")
    assert len(lines) == 5


# missing and broken records

def test_missing_run(access):
    shutil.rmtree(log_of(access, "tt_025C_1v20 temp=85.0").parent)
    with pytest.raises(plots.RecordError, match="tt_025C_1v20_temp_85.0"):
        plots.curve_points(access, ACCESS, (0, 85))


def test_missing_temperature(access):
    with pytest.raises(plots.RecordError, match="ss_000C_1v08_temp_25.0"):
        plots.curve_points(access, ACCESS, (0, 25, 85))


def test_missing_sample(wm):
    shutil.rmtree(wm / "spec" / "wm" / "ss_000C_1v08_sample_2")
    with pytest.raises(plots.RecordError, match="sample_2"):
        plots.histogram_rows(wm, WM, samples=3)


def test_fewer_samples_than_asked(wm):
    with pytest.raises(plots.RecordError, match="3sigma of 4 samples"):
        plots.histogram_rows(wm, WM, samples=4)


@pytest.mark.parametrize("line", [
    "tacc_ns             =  3.5.4933e+00",
    "tacc_ns             =  nan",
    "tacc_ns             =  failed",
    "tacc_ns             =",
    "Error: measure tacc_ns : out of interval",
    "tacc0_ns            =  3.54933e+00",
])
def test_garbled_or_failed_figure(access, line):
    edit(log_of(access, "tt_025C_1v20 temp=85.0"), "tacc_ns             =  3.54933e+00", line)
    with pytest.raises(plots.RecordError, match="tt_025C_1v20_temp_85.0"):
        plots.curve_points(access, ACCESS, (0, 85))


def test_aborted_run(access):
    log = log_of(access, "ss_000C_1v08 temp=0.0")
    log.write_text(log.read_text() + "\nsimulation(s) aborted\n")
    with pytest.raises(plots.RecordError, match="failed"):
        plots.curve_points(access, ACCESS, (0, 85))


def test_run_at_the_wrong_temperature(access):
    edit(log_of(access, "ss_000C_1v08 temp=85.0"), "TEMP = 85.000000", "TEMP = 0.000000")
    with pytest.raises(plots.RecordError, match="not 85 C"):
        plots.curve_points(access, ACCESS, (0, 85))


def test_unfinished_signoff_run(access):
    (access / "spec" / "values.csv").unlink()
    with pytest.raises(plots.RecordError, match="did not finish"):
        plots.curve_points(access, ACCESS, (0, 85))


def test_unknown_netlists(wm):
    (wm / "spec" / "wm" / "ss_000C_1v08_sample_3" / "cells.spice").unlink()
    with pytest.raises(plots.RecordError, match="sample_3/cells.spice"):
        plots.histogram_rows(wm, WM, samples=3)


def test_log_and_table_disagree(access):
    edit(access / "spec" / "values.csv", "ss_000C_1v08 temp=85.0,6.97975", "ss_000C_1v08 temp=85.0,13.9595")
    with pytest.raises(plots.RecordError, match="6.97975 in the log but 13.9595"):
        plots.curve_points(access, ACCESS, (0, 85))


def test_script_names_every_missing_run(access, wm, tmp_path):
    out = tmp_path / "doc"
    done = subprocess.run([sys.executable, str(SCRIPT), "--access", str(access), "--sleep", str(tmp_path / "none"),
                           "--wm", str(wm), "--rsnm", str(wm), "--samples", "3", "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "ff_085C_1v32_temp_0.0" in done.stderr
    assert "ss_000C_1v08_temp_25.0" in done.stderr
    assert str(tmp_path / "none") in done.stderr
    assert not out.exists()
