"""Tests of the table of a mismatch run's figures by corner and condition."""

import subprocess
import sys
from pathlib import Path

import pytest

from bench_modules import load

ROOT = Path(__file__).resolve().parents[1]

table = load("retention_table")


def make_run(folder, samples, figure="retention_mv"):
    """Sample folders as signoff sim leaves them, from {folder name without the sample: [values]}."""
    for where, values in samples.items():
        for number, value in enumerate(values, 1):
            sample = folder / f"{where}_sample_{number}"
            sample.mkdir(parents=True)
            (sample / "command.log").write_text(f"retention_q1_mv = 999\n{figure} = {value}\n")
    return folder


def test_where_of_sample_folders():
    assert table.where("sf_000C_1v08_temp_0_sample_12") == ("sf_000C_1v08", "temp=0")
    assert table.where("tt_025C_1v20_temp_85.0_vret_0.76_sample_3") == ("tt_025C_1v20", "temp=85, vret=0.76")
    assert table.where("ff_085C_1v32_sample_1") == ("ff_085C_1v32", "")
    with pytest.raises(table.TableError, match="not a sample folder"):
        table.where("ff_085C_1v32_temp_0")


def test_statistics_known_answer():
    row = table.statistics_of([200.0, 210.0, 220.0, 230.0, 240.0])
    assert row["mean"] == pytest.approx(220.0)
    assert row["sigma"] == pytest.approx(15.8114, abs=1e-4)
    assert row["mean_3sigma"] == pytest.approx(220.0 - 3 * 15.8114, abs=1e-3)
    assert (row["least"], row["greatest"]) == (200.0, 240.0)
    with pytest.raises(table.TableError, match="two samples"):
        table.statistics_of([1.0])


def test_table_of_a_run(tmp_path):
    run = make_run(tmp_path / "retention", {
        "sf_000C_1v08_temp_85": [250, 260, 270],
        "sf_000C_1v08_temp_0": [230, 240, 250],
        "tt_025C_1v20_temp_0": [300, 300.5, 299.5],
    })
    text = table.table(table.collect(run, "retention_mv"), ["tt_025C_1v20", "sf_000C_1v08"])
    lines = text.splitlines()
    assert lines[2] == "| tt_025C_1v20 | temp=0 | 3 | 300.0 | 0.5 | 298.5 | 299.5 | 300.5 |"
    assert lines[3] == "| sf_000C_1v08 | temp=0 | 3 | 240.0 | 10.0 | 210.0 | 230.0 | 250.0 |"
    assert lines[4].startswith("| sf_000C_1v08 | temp=85 | 3 | 260.0 | 10.0 | 230.0 |")


def test_worst_sample_is_the_greatest_in_either_order(tmp_path):
    # the data-retention voltage of a group is its greatest sample, wherever it stands
    for order, values in enumerate(([380.5, 402.25, 391.0], [402.25, 380.5, 391.0])):
        run = make_run(tmp_path / f"run{order}", {"sf_000C_1v08_temp_0": values}, "retention_drv_mv")
        assert "| 380.5 | 402.2 |" in table.table(table.collect(run, "retention_drv_mv"))


def test_missing_or_garbled_samples_fail(tmp_path):
    run = make_run(tmp_path / "retention", {"sf_000C_1v08_temp_0": [230, 240]})
    with pytest.raises(table.TableError, match="prints retention_drv_mv 0 times"):
        table.collect(run, "retention_drv_mv")
    (run / "sf_000C_1v08_temp_0_sample_2" / "command.log").write_text("retention: ngspice failed\n")
    with pytest.raises(table.TableError, match="prints retention_mv 0 times"):
        table.collect(run, "retention_mv")
    (run / "sf_000C_1v08_temp_0_sample_2" / "command.log").write_text("retention_mv = failed\n")
    with pytest.raises(table.TableError, match="retention_mv = failed"):
        table.collect(run, "retention_mv")
    (run / "sf_000C_1v08_temp_0_sample_2" / "command.log").unlink()
    with pytest.raises(table.TableError, match="can't read"):
        table.collect(run, "retention_mv")
    with pytest.raises(table.TableError, match="not a folder"):
        table.collect(tmp_path / "missing", "retention_mv")
    (tmp_path / "empty").mkdir()
    with pytest.raises(table.TableError, match="no sample"):
        table.collect(tmp_path / "empty", "retention_mv")


def test_command_checks_the_sample_count(tmp_path):
    run = make_run(tmp_path / "retention", {"sf_000C_1v08_temp_0": [230, 240, 250], "sf_000C_1v08_temp_85": [250, 260]})
    command = [sys.executable, str(ROOT / "benches" / "retention_table.py"), str(run), "--figure", "retention_mv"]
    done = subprocess.run(command + ["--samples", "3"], capture_output=True, text=True)
    assert done.returncode != 0 and "has 2 samples, not 3" in done.stderr
    done = subprocess.run(command + ["--corners", "tt_025C_1v20"], capture_output=True, text=True)
    assert done.returncode != 0 and "not listed" in done.stderr
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0 and "| sf_000C_1v08 | temp=85 | 2 | 255.0 |" in done.stdout
