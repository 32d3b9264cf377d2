"""The typed-out netlist and stimulus files are current with their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_array_netlist_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "cells" / "gen_array.py", "--output", tmp_path / "array.spice"], check=True)
    assert (tmp_path / "array.spice").read_text() == (ROOT / "cells" / "gundar_array.spice").read_text()


def test_array_has_every_cell_device_once():
    text = (ROOT / "cells" / "gundar_array.spice").read_text()
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("xcell_")]
    assert len(devices) == 2560 == len(set(devices))
    assert ("xcell_3_12_pgl1 BL12 RWL3 xcell_3_12_nl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 "
            "ad=0.1218 as=0.126 pd=1.13 ps=1.98") in text
    assert "xcell_15_0_swr xcell_15_0_qb CR0 xcell_15_0_nr VSS sky130_fd_pr__nfet_01v8" in text


def run_generator(tmp_path, cell_text):
    cell = tmp_path / "cell.spice"
    if cell_text is not None:
        cell.write_text(cell_text)
    return subprocess.run([sys.executable, ROOT / "cells" / "gen_array.py", "--cell", cell, "--output", tmp_path / "array.spice"],
                          capture_output=True, text=True)


CELL = """.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
XPGL1 BL RWL nl VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPDL nl qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.7
+ l=0.15 $ continued
.ends gundar_bitcell
"""


def test_array_generator_maps_ports_and_inner_nets(tmp_path):
    assert run_generator(tmp_path, CELL).returncode == 0
    lines = (tmp_path / "array.spice").read_text().splitlines()
    assert len([line for line in lines if line.startswith("xcell_")]) == 512
    assert "xcell_7_9_pgl1 BL9 RWL7 xcell_7_9_nl VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" in lines
    assert "xcell_7_9_pdl xcell_7_9_nl xcell_7_9_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15" in lines


def test_array_generator_refuses_a_bad_cell(tmp_path):
    assert run_generator(tmp_path, None).returncode != 0
    assert run_generator(tmp_path, CELL.replace("w=0.5", "w=half")).returncode != 0
    assert run_generator(tmp_path, CELL.replace("sky130_fd_pr__nfet_01v8 w=0.5", "w=0.5")).returncode != 0
    assert run_generator(tmp_path, CELL.replace("CL CR VDDA VSS", "CR CL VDDA VSS")).returncode != 0
    assert run_generator(tmp_path, CELL.replace("w=1.7", "w=1.7 m=2")).returncode != 0
    assert not (tmp_path / "array.spice").exists()


def test_bench_stimulus_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_stimulus.py", "--out", tmp_path], check=True)
    for name in ("access_stimulus.spice", "power_stimulus.spice", "sleep_stimulus.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_wake_decks_are_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_wake.py", "--out", tmp_path], check=True)
    for name in ("wake.sp", "inrush.sp", "vret_lead.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_wake_entry_stimulus_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_wake_entry.py", "--out", tmp_path], check=True)
    for name in ("wake_entry_stimulus.spice", "wake_entry_schedule.csv"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_wake_entry_replays_the_pattern_cycles():
    rows = (ROOT / "benches" / "wake_entry_schedule.csv").read_text().splitlines()[2:]
    cycles = {int(row.split(",")[0]): row.split(",") for row in rows}
    assert len(cycles) == 24
    # first read after the wake, as the pattern's cycle 329
    assert cycles[7][6:12] == ["1", "0000", "read", "1", "1111", ""]
    assert cycles[6][9] == "0"
    # the write of address 61 that overwrote its neighbour, then WAKE low and the last taken read
    assert cycles[13][3:12] == ["1", "1", "1", "61", "0000", "write", "1", "", "0000"]
    assert cycles[14][3] == "0" and cycles[16][8:11] == ["read", "1", "1111"]
    assert cycles[17][8:10] == ["write", "0"]
    stimulus = (ROOT / "benches" / "wake_entry_stimulus.spice").read_text()
    # addresses 59 to 63 start as the inverse checkerboard, those below as the checkerboard
    assert ".ic v(xdut.xarray.xcell_14_1_q)={vret}" in stimulus
    assert ".ic v(xdut.xarray.xcell_14_2_q)=0" in stimulus
    assert ".ic v(xdut.xarray.xcell_14_3_q)=0" in stimulus
    assert ".ic v(xdut.xarray.xcell_15_1_q)={vret}" in stimulus


def test_setup_hold_load_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_setup_hold_load.py", "--out", tmp_path / "load.spice"], check=True)
    assert (tmp_path / "load.spice").read_text() == (ROOT / "benches" / "setup_hold_load.spice").read_text()


def test_setup_hold_takes_its_cell_loads_from_the_include():
    lines = (ROOT / "benches" / "setup_hold.sp").read_text().splitlines()
    assert ".include setup_hold_load.spice" in lines
    assert not [line for line in lines if line.startswith("XM")]
