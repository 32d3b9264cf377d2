"""The typed-out netlist and stimulus files are current with their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_array_netlist_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "cells" / "gen_array.py", "--output", tmp_path / "array.spice"], check=True)
    assert (tmp_path / "array.spice").read_text() == (ROOT / "cells" / "gundar_array.spice").read_text()


def test_array_has_every_cell_once():
    text = (ROOT / "cells" / "gundar_array.spice").read_text()
    cells = [line.split()[0] for line in text.splitlines() if line.startswith("xcell_")]
    assert len(cells) == 256 == len(set(cells))
    assert "xcell_3_12 BL12 BLB12 RWL3 WWL3 CL12 CR12 VDDA VSS gundar_bitcell" in text


def test_bench_stimulus_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_stimulus.py", "--out", tmp_path], check=True)
    for name in ("access_stimulus.spice", "power_stimulus.spice", "sleep_stimulus.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_wake_decks_are_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_wake.py", "--out", tmp_path], check=True)
    for name in ("wake.sp", "inrush.sp", "vret_lead.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
