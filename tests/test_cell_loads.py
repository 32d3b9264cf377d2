"""Tests of the bitcell gate loads that the wake and setup and hold benches take from the cell netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

from bench_modules import BENCHES

sys.path.insert(0, str(BENCHES))
import cell_loads

CASES = Path(__file__).resolve().parent / "cases"
CELL = CASES / "cell_loads_cell.spice"


def gates():
    return cell_loads.line_gates(CELL.read_text())


def sizes(card):
    return {key: float(value) for key, value in (word.split("=") for word in card.split() if "=" in word)}


# reading the cell

def test_each_line_gates_its_own_devices():
    found = gates()
    assert [device.name for device in found["RWL"]] == ["XPGL1", "XPGR1"]
    assert [device.name for device in found["WWL"]] == ["XPGL2", "XPGR2"]
    assert [device.name for device in found["CL"]] == ["XSWL"]
    assert [device.name for device in found["CR"]] == ["XSWR"]


def test_widths_of_a_small_netlist():
    found = gates()
    assert [device.sizes["w"] for device in found["RWL"]] == [0.8, 0.9]
    assert [device.sizes["w"] for device in found["WWL"]] == [0.5, 0.55]
    assert found["CL"][0].sizes["w"] == 0.6
    assert found["CR"][0].sizes["w"] == 0.7


def test_sizes_of_a_card_over_two_lines():
    assert gates()["RWL"][0].sizes == {"w": 0.8, "l": 0.15, "ad": 0.12, "as": 0.13, "pd": 1.1, "ps": 2.0}


# load cards

def test_wordline_load_of_sixteen_cells():
    card = cell_loads.load_card("XMLR3", "RWL3", gates()["RWL"], 16)
    assert card.split()[:6] == ["XMLR3", "0", "RWL3", "0", "0", "sky130_fd_pr__nfet_01v8"]
    assert sizes(card) == pytest.approx({"w": 27.2, "l": 0.15, "ad": 4.16, "as": 4.48, "pd": 36.8, "ps": 65.6})


def test_switch_load_of_twelve_rows():
    assert sizes(cell_loads.load_card("XMLCL0", "CL0", gates()["CL"], 12)) == pytest.approx(
        {"w": 7.2, "l": 0.15, "ad": 1.08, "as": 0.96, "pd": 18, "ps": 16.8})


def test_one_device_keeps_its_sizes():
    card = cell_loads.load_card("XMWWL0_0R", "WWL0", gates()["WWL"][1:])
    assert card == "XMWWL0_0R 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.08 as=0.08 pd=1.35 ps=1.35"


def test_devices_of_two_lengths_need_two_cards():
    left, right = gates()["RWL"]
    longer = right._replace(sizes={**right.sizes, "l": 0.3})
    with pytest.raises(cell_loads.BenchError, match="differ in model or length"):
        cell_loads.load_card("XMLR0", "RWL0", [left, longer], 16)


def test_pfet_load_raises():
    pullup = cell_loads.read_cell(CELL.read_text())["xpul"]
    with pytest.raises(cell_loads.BenchError, match="XPUL is a pfet"):
        cell_loads.load_card("XMLQ", "Q", [pullup], 16)


# netlists that must fail

@pytest.mark.parametrize("case, message", [
    ("missing", "has no device XPGR2"),
    ("bad_width", r"can't read w=0,9"),
    ("no_model", "can't read the transistor card 'XSWL"),
    ("no_junction", "XPGL2 of gundar_bitcell has no ad="),
    ("swapped", "XPGL1 of gundar_bitcell has its gate on wwl, not RWL"),
])
def test_bad_cell_raises(case, message):
    with pytest.raises(cell_loads.BenchError, match=message):
        cell_loads.line_gates((CASES / f"cell_loads_{case}.spice").read_text())


def test_other_device_on_a_line_raises():
    text = CELL.read_text().replace("Cq q VSS 0.1f", "XEXTRA q RWL nl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1 as=0.1 pd=1 ps=1")
    with pytest.raises(cell_loads.BenchError, match="XEXTRA of gundar_bitcell also has its gate on RWL"):
        cell_loads.line_gates(text)


def test_non_positive_size_raises():
    text = CELL.read_text().replace("XSWR qb CR nr VSS sky130_fd_pr__nfet_01v8 w=0.7", "XSWR qb CR nr VSS sky130_fd_pr__nfet_01v8 w=0")
    with pytest.raises(cell_loads.BenchError, match="w=0 .* is not a size"):
        cell_loads.line_gates(text)


# generators

def test_setup_hold_load_from_a_small_netlist(tmp_path):
    out = tmp_path / "load.spice"
    subprocess.run([sys.executable, BENCHES / "gen_setup_hold_load.py", "--cell", CELL, "--out", out], check=True)
    cards = {line.split()[0]: line for line in out.read_text().splitlines() if line.startswith("XM")}
    assert len(cards) == 2 * 2 * 16 * 2 + 32
    assert sizes(cards["XMRWL1_15R"])["w"] == 0.9
    assert sizes(cards["XMWWL0_3L"])["w"] == 0.5
    assert sizes(cards["XMCR7"])["w"] == pytest.approx(16 * 0.7)


@pytest.mark.parametrize("script", ["gen_setup_hold_load.py", "gen_wake.py"])
def test_generator_stops_on_a_bad_cell(tmp_path, script):
    done = subprocess.run([sys.executable, BENCHES / script, "--cell", CASES / "cell_loads_missing.spice", "--out", tmp_path],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "has no device XPGR2" in done.stderr
    assert not list(tmp_path.iterdir())
