"""Write margin on the column slice, run in plain ngspice at the nominal tt corner."""

import re
from pathlib import Path

import pytest

import plain_ngspice
from plain_ngspice import edit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wm_column.sp"
COLUMN = ROOT / "cells" / "gundar_column.spice"

FIGURE = re.compile(r"^wm_column_mv\s*=\s*(\S+)\s*$", re.M)


def run_deck(tmp_path, text):
    return plain_ngspice.run_deck(tmp_path, text, timeout=600)


def margin_of(log):
    assert "Error" not in log, log[-2000:]
    values = FIGURE.findall(log)
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert found, f"no subcircuit {name}"
    return found.group(1).split(), [line.split("$")[0].split() for line in found.group(2).splitlines() if line.strip()]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return margin_of(run_deck(tmp_path_factory.mktemp("nominal"), DECK.read_text()))


# the bench's driver copy

def test_driver_copy_differs_only_in_the_source():
    ports, devices = subcircuit(DECK.read_text(), "gundar_colbit_vw")
    own_ports, own_devices = subcircuit(COLUMN.read_text(), "gundar_colbit")
    assert [port for port in ports if port != "VW"] == own_ports
    own_devices = [device[:3] + ["VW"] + device[4:] if device[0] == "XMW1" else device for device in own_devices]
    assert devices == own_devices


# known answers

def test_nominal(nominal):
    # 237.5 mV at tt_025C_1v20 with the schematic cell
    assert 225 < nominal < 250


def test_bitline_held_at_vdd_raises_the_margin(tmp_path, nominal):
    # An ideal source on BL0 stands in for wm's bench, where the line never droops and lifts Q
    # through PGL1 and PGL2. It gave 347.5 mV.
    held = margin_of(run_deck(tmp_path, edit(DECK.read_text(), "Vvw VW 0 {vw}", "Vvw VW 0 {vw}\nVhold BL0 0 {vdd}")))
    assert 80 < held - nominal < 140


# runs that must fail

def test_cell_that_cannot_flip_fails(tmp_path):
    # data 0 latched: the driver pulls the BL side, and the cell already holds 0
    text = edit(DECK.read_text(), "xb0 SD0 SDB0 VDDP WREN", "xb0 SD0 SDB0 0 WREN")
    log = run_deck(tmp_path, text)
    assert "Error: the cell is not written with the driver's source at 0 V" in log
    assert not FIGURE.search(log)


def test_cell_written_at_the_top_fails(tmp_path):
    text = edit(DECK.read_text(), "Vvw VW 0 {vw}", "Vvw VW 0 {vw}\nVforce BLB0 0 0")
    log = run_deck(tmp_path, text)
    assert "Error: the cell is written with the driver's source at 0.64 V" in log
    assert not FIGURE.search(log)


def test_missing_wordline_fails(tmp_path):
    text = edit(DECK.read_text(), "Vrwlen rwlen_src 0 PWL(0 0 4.46n 0 4.56n {vdd} 22.30n {vdd} 22.40n 0)", "Vrwlen rwlen_src 0 0")
    log = run_deck(tmp_path, text)
    assert "Error: RWL15 did not rise" in log
    assert not FIGURE.search(log)
