"""Tests of the comparison of two pattern runs, on the synthetic waveforms of the post check's tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_pattern_check import SHORT, short_waves

ROOT = Path(__file__).resolve().parents[1]
COMPARE = ROOT / "benches" / "pattern_compare.py"


def shifted(waves, name, start, stop, ps):
    """Move the breakpoints of one wave between start and stop (ns) by ps."""
    waves.points[name] = [(time + ps * 1e-3 if start <= time <= stop else time, volts)
                          for time, volts in waves.points[name]]
    return waves


def run_folder(tmp_path, name, waves):
    folder = tmp_path / name
    folder.mkdir()
    waves.write(folder / "pattern.dat")
    return folder


def compare(first, second, *options):
    done = subprocess.run([sys.executable, str(COMPARE), str(first), str(second), "--schedule", str(SHORT), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    shift = re.search(r"(?m)^largest_q_shift_ps = (\S+) \(cycle (\d+), Q(\d)\)$", done.stdout)
    return done, shift


# matching runs

def test_identical_runs(tmp_path):
    done, shift = compare(run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", short_waves()))
    assert done.returncode == 0, done.stderr
    assert "q_edges = 16 16" in done.stdout
    assert float(shift[1]) == 0
    assert "differences = 0" in done.stdout


def test_shift_known_answer(tmp_path):
    # Q1 of the read at 140 ns crosses half VDD at 143.5 ns, 5 ps later in the second run
    later = shifted(short_waves(), "q1", 143, 144, 5)
    done, shift = compare(run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", later))
    assert done.returncode == 0, done.stderr
    assert float(shift[1]) == pytest.approx(5, abs=1e-3)
    assert shift.groups()[1:] == ("3", "1")


@pytest.mark.parametrize("swap", [False, True])
def test_largest_shift_in_both_orders(tmp_path, swap):
    moved = shifted(shifted(short_waves(), "q1", 143, 144, 5), "q3", 463, 464, -12)
    folders = [run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", moved)]
    done, shift = compare(*(folders[::-1] if swap else folders))
    assert done.returncode == 0, done.stderr
    assert float(shift[1]) == pytest.approx(12, abs=1e-3)
    assert shift.groups()[1:] == ("11", "3")


def test_shift_over_the_bound_fails(tmp_path):
    later = shifted(short_waves(), "q1", 143, 144, 5)
    folders = run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", later)
    assert compare(*folders, "--max-shift-ps", "6")[0].returncode == 0
    done, _ = compare(*folders, "--max-shift-ps", "4")
    assert done.returncode == 1
    assert "moved by 5.000 ps" in done.stderr


# runs that differ

def test_read_error_differs(tmp_path):
    wrong = short_waves()
    wrong.force("q1", 141, 180, 0.0)
    done, _ = compare(run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", wrong))
    assert done.returncode == 1
    assert re.search(r"(?m)^errors\s+0\s+1  differs$", done.stdout)
    assert "errors is 0 in the first run and 1 in the second" in done.stderr
    assert "cycle 3: Q1 crosses 1 times or more in the first run only" in done.stderr


def test_twake_differs_by_its_printed_digits(tmp_path):
    # the read after the second wake sets twake_ns, printed to 1 ps
    later = shifted(short_waves(), "q2", 423, 424, 5)
    done, shift = compare(run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", later))
    assert done.returncode == 1
    assert "twake_ns is 83.300 in the first run and 83.305 in the second" in done.stderr
    assert shift.groups()[1:] == ("10", "2")


def test_edge_direction_differs(tmp_path):
    # Q0 dips through half VDD inside the read at 420 ns in one run only
    glitch = short_waves()
    glitch.force("q0", 430, 431, 0.2)
    done, _ = compare(run_folder(tmp_path, "a", glitch), run_folder(tmp_path, "b", short_waves()))
    assert done.returncode == 1
    assert "Q0 crosses 2 times or more in the first run only" in done.stderr


# broken input

def test_missing_folder_fails(tmp_path):
    done, _ = compare(tmp_path / "none", run_folder(tmp_path, "b", short_waves()))
    assert done.returncode == 2
    assert "is missing" in done.stderr


def test_folder_without_data_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    done, _ = compare(run_folder(tmp_path, "a", short_waves()), tmp_path / "empty")
    assert done.returncode == 2
    assert "no pattern.dat" in done.stderr


def test_garbled_data_fails(tmp_path):
    folder = run_folder(tmp_path, "b", short_waves())
    lines = (folder / "pattern.dat").read_text().split("\n")
    lines[10] = lines[10][: len(lines[10]) // 2]
    (folder / "pattern.dat").write_text("\n".join(lines))
    done, _ = compare(run_folder(tmp_path, "a", short_waves()), folder)
    assert done.returncode == 2
    assert "garbled" in done.stderr
    assert "differences" not in done.stdout


def test_missing_schedule_fails(tmp_path):
    folders = run_folder(tmp_path, "a", short_waves()), run_folder(tmp_path, "b", short_waves())
    done = subprocess.run([sys.executable, str(COMPARE), *map(str, folders), "--schedule", str(tmp_path / "none.csv")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "missing" in done.stderr
