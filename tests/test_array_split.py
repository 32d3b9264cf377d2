"""Starting data of the array_split bench."""

import subprocess
import sys
from pathlib import Path

import pytest

from bench_modules import load

ROOT = Path(__file__).resolve().parents[1]
ARRAY = (ROOT / "cells" / "gundar_array.spice").read_text()
generator = load("gen_array_split")


def ic_lines(text):
    return [line for line in text.splitlines() if line.startswith(".ic ")]


def test_include_is_current(tmp_path):
    subprocess.run([sys.executable, ROOT / "benches" / "gen_array_split.py", "--output", tmp_path / "ic.spice"], check=True)
    assert (tmp_path / "ic.spice").read_text() == (ROOT / "benches" / "array_split_ic.spice").read_text()


def test_read_column_holds_the_opposite_data():
    lines = ic_lines(generator.include(ARRAY))
    assert len(lines) == 256
    assert ".ic v(xarray.xcell_15_15_q)={vdd*read_data} v(xarray.xcell_15_15_qb)={vdd*(1-read_data)}" in lines
    for row in range(15):
        assert f".ic v(xarray.xcell_{row}_15_q)={{vdd*(1-read_data)}} v(xarray.xcell_{row}_15_qb)={{vdd*read_data}}" in lines
    assert sum("read_data" in line for line in lines) == 16


def test_other_columns_are_a_checkerboard():
    lines = ic_lines(generator.include(ARRAY))
    assert ".ic v(xarray.xcell_0_0_q)=0 v(xarray.xcell_0_0_qb)={vdd}" in lines
    assert ".ic v(xarray.xcell_0_1_q)={vdd} v(xarray.xcell_0_1_qb)=0" in lines
    assert ".ic v(xarray.xcell_15_14_q)={vdd} v(xarray.xcell_15_14_qb)=0" in lines
    assert ".ic v(xarray.xcell_14_14_q)=0 v(xarray.xcell_14_14_qb)={vdd}" in lines


def test_missing_cell_fails():
    garbled = "\n".join(line for line in ARRAY.splitlines() if not line.startswith("xcell_7_3_"))
    with pytest.raises(generator.NetlistError, match="missing"):
        generator.include(garbled)


def test_cell_on_the_wrong_wordline_fails():
    garbled = ARRAY.replace("xcell_15_15_pgr1 BLB15 RWL15", "xcell_15_15_pgr1 BLB15 RWL14")
    assert garbled != ARRAY
    with pytest.raises(generator.NetlistError, match="xcell_15_15_pgr1 reaches RWL14"):
        generator.include(garbled)


def test_cell_without_its_latch_node_fails():
    garbled = ARRAY.replace("xcell_4_9_qb ", "xcell_4_9_qbar ")
    assert garbled != ARRAY
    with pytest.raises(generator.NetlistError, match="xcell_4_9 has no xcell_4_9_qb"):
        generator.include(garbled)


def test_netlist_without_the_array_fails():
    with pytest.raises(generator.NetlistError):
        generator.include(ARRAY.replace(".subckt gundar_array", ".subckt other_array"))


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches" / "gen_array_split.py", "--netlist", tmp_path / "none.spice",
                           "--output", tmp_path / "ic.spice"], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "ic.spice").exists()
