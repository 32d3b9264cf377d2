"""The results table of the README and the datasheet."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "results_table.py"
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402


def run(tmp_path, values, text=None):
    document = tmp_path / "doc.md"
    document.write_text(text if text is not None else f"# Doc\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\nafter\n")
    done = subprocess.run([sys.executable, SCRIPT, "--config", CASES / "results_config.toml", "--values", values,
                           "--run", "the test run", document], capture_output=True, text=True)
    return done, document.read_text()


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:")).split(" | ")


def test_known_table(tmp_path):
    done, text = run(tmp_path, CASES / "results_values.csv")
    assert done.returncode == 0, done.stderr
    assert "Made by the test run." in text and "old" not in text and text.endswith("\n\nafter\n")
    delay = row(text, "delay")
    assert delay[1] == "at most 15 ns"
    assert delay[2] == "4.5"
    assert delay[3] == "12.5 (0 C), 7.25 (85 C)"
    margin = row(text, "margin")
    assert margin[1] == "at least 100 mV"
    assert margin[3] == "244.5"


def test_rows_of_every_included_file_come_first(tmp_path):
    (tmp_path / "a.toml").write_text('[[spec]]\nname = "first"\n')
    (tmp_path / "b.toml").write_text('include = "a.toml"\n[[spec]]\nname = "second"\n')
    (tmp_path / "c.toml").write_text('include = ["b.toml", "d.toml"]\n[[spec]]\nname = "fourth"\n')
    (tmp_path / "d.toml").write_text('[[spec]]\nname = "third"\n')
    rows = results_table.load_config(tmp_path / "c.toml", tmp_path)
    assert [row["name"] for row in rows] == ["first", "second", "third", "fourth"]


@pytest.mark.parametrize("spec, values, expected", [
    ({"max": 1}, [("tt", 2.0), ("tt", 3.0)], "3"),
    ({"max": 1}, [("tt", 3.0), ("tt", 2.0)], "3"),
    ({"min": 1}, [("tt", 2.0), ("tt", 3.0)], "2"),
    ({"min": 1}, [("tt", 3.0), ("tt", 2.0)], "2"),
    ({"min": 5, "max": 5}, [("tt", 5.0), ("tt", 6.0)], "6"),
    ({"min": 5, "max": 5}, [("tt", 6.0), ("tt", 5.0)], "6"),
    ({"min": 5, "max": 5}, [("tt", 4.0), ("tt", 5.0)], "4"),
    ({"min": 2, "max": 8}, [("tt", 7.0), ("tt", 3.0)], "7"),
    ({"min": 2, "max": 8}, [("tt", 2.5), ("tt", 7.0)], "2.5"),
])
def test_worst_by_the_bound(spec, values, expected):
    assert results_table.cell(spec, values) == expected


@pytest.mark.parametrize("values", [CASES / "results_garbled.csv", CASES / "results_missing.csv"])
def test_bad_values_fail(tmp_path, values):
    done, text = run(tmp_path, values)
    assert done.returncode != 0
    assert "old" in text


def test_document_without_a_section_fails(tmp_path):
    done, _ = run(tmp_path, CASES / "results_values.csv", "# Doc\n")
    assert done.returncode != 0


@pytest.mark.parametrize("spec, expected", [
    ({"min": 5, "max": 5}, "exactly 5"),
    ({"min": 2, "max": 8, "unit": "ns"}, "2 to 8 ns"),
    ({"max": 15, "unit": "ns"}, "at most 15 ns"),
])
def test_limit_with_both_bounds(spec, expected):
    assert results_table.limit(spec) == expected
