"""Tests of the retention bench: its open copy of the cell, the margins from the butterfly, the
retention-voltage search and short runs with the kit."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_modules import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VRET = 0.8

retention = load("retention")
rsnm = load("rsnm")


def card(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def gates(vret=VRET, points=retention.POINTS):
    return np.linspace(retention.GATE_LOW * vret, retention.GATE_HIGH * vret, points + 1)


def step_inverter(gate, threshold, vret=VRET):
    return np.where(gate < threshold, vret, 0.0)


def soft_inverter(gate, threshold, gain=12.0, vret=VRET):
    return vret / 2 * (1 - np.tanh(gain * (gate - threshold) / vret))


# open copy of the cell

def test_open_cell_moves_only_latch_gates():
    text = retention.open_cell((CASES / "rsnm_cell.spice").read_text())
    assert card(text, ".subckt")[2:] == rsnm.PORTS + ["GQ", "GQB"]
    assert card(text, "XPUL")[1:5] == ["q", "GQB", "VDDA", "VDDA"]
    assert card(text, "XPDL")[1:5] == ["nl", "GQB", "VSS", "VSS"]
    assert card(text, "XPUR")[1:5] == ["qb", "GQ", "VDDA", "VDDA"]
    assert card(text, "XPDR")[1:5] == ["nr", "GQ", "VSS", "VSS"]
    assert card(text, "XSWL")[1:5] == ["q", "CL", "nl", "VSS"]
    assert card(text, "XPGR2")[1:5] == ["nr", "WWL", "qb", "VSS"]
    assert "Cq q VSS 0.1f" in text


def test_open_cell_needs_both_inverters():
    with pytest.raises(retention.BenchError, match="no inverter on qb"):
        retention.open_cell((CASES / "rsnm_half_latch.spice").read_text())


def test_open_cell_refuses_wrong_ports_and_a_clash():
    with pytest.raises(retention.BenchError, match="has ports BLB BL"):
        retention.open_cell((CASES / "rsnm_wrong_ports.spice").read_text())
    clash = (CASES / "rsnm_cell.spice").read_text().replace(".ends gundar_bitcell", "Cgq gq VSS 1f\n.ends gundar_bitcell")
    with pytest.raises(retention.BenchError, match="already has a node gq"):
        retention.open_cell(clash)


# margins from the butterfly

@pytest.mark.parametrize("left, right", [(0.30, 0.45), (0.45, 0.30)])
def test_margins_of_ideal_inverters(left, right):
    # with steps at the thresholds, a stored 1 (q = VRET) flips once qb + vn reaches the left threshold
    # or q - vn falls to the right one, and a stored 0 mirrors it
    gate = gates()
    result = retention.margins(gate, step_inverter(gate, left), step_inverter(gate, right))
    step = gate[1] - gate[0]
    assert result[1] == pytest.approx(min(left, VRET - right), abs=step)
    assert result[0] == pytest.approx(min(VRET - left, right), abs=step)


def series_noise_flip(f_left, f_right, stored, vret=VRET):
    """The noise at which a stored value is lost, from the latch with its noise sources, by iteration."""
    sign = 1 if stored else -1
    q = vret if stored else 0.0
    for millivolts in range(-int(vret * 1e3), int(vret * 1e3)):
        noise = sign * millivolts / 1e3
        for _ in range(400):
            q = f_left(f_right(q - noise) + noise)
        if sign * (q - f_right(q - noise)) <= 0:
            return (millivolts - 1) / 1e3
    raise AssertionError("never flipped")


@pytest.mark.parametrize("left, right", [(0.36, 0.44), (0.44, 0.36)])
def test_margins_match_the_noise_sources(left, right):
    def f_left(x):
        return VRET / 2 * (1 - math.tanh(12 * (x - left) / VRET))

    def f_right(x):
        return VRET / 2 * (1 - math.tanh(12 * (x - right) / VRET))

    gate = gates()
    result = retention.margins(gate, soft_inverter(gate, left), soft_inverter(gate, right))
    for stored in (1, 0):
        assert result[stored] == pytest.approx(series_noise_flip(f_left, f_right, stored), abs=0.002)
    assert abs(result[1] - result[0]) > 0.05


def test_margin_of_a_lost_value_is_negative():
    # the inverter on qb switches so late that q stays high whatever it stores: only a 1 is kept
    gate = gates()
    result = retention.margins(gate, soft_inverter(gate, 0.95), soft_inverter(gate, 0.4))
    assert result[1] > 0.1
    assert result[0] < -0.01


def test_margins_refuse_a_rising_curve():
    gate = gates()
    with pytest.raises(retention.BenchError, match="not falling"):
        retention.margins(gate, gate.clip(0, VRET), step_inverter(gate, 0.4))


# sweep files

def write_sweep(path, gate, q, qb):
    path.write_text("".join(f" {g:.10e} {a:.10e} {b:.10e}\n" for g, a, b in zip(gate, q, qb)))
    return path


def test_read_sweep_round_trip(tmp_path):
    gate = gates()
    path = write_sweep(tmp_path / "b.txt", gate, step_inverter(gate, 0.3), step_inverter(gate, 0.5))
    read_gate, q, qb = retention.read_sweep(path, VRET, retention.POINTS)
    assert read_gate[0] == pytest.approx(-0.2) and read_gate[-1] == pytest.approx(1.0)
    assert q[0] == VRET and qb[-1] == 0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("e-01", "x-01", 1), "not numeric"),
    (lambda text: text.replace("\n", " 1.0\n", 1), "4 columns"),
    (lambda text: "".join(text.splitlines(True)[:-1]), "600 points, not 601"),
    (lambda text: "", "0 points"),
])
def test_read_sweep_garbled(tmp_path, change, message):
    gate = gates()
    path = write_sweep(tmp_path / "b.txt", gate, step_inverter(gate, 0.3), step_inverter(gate, 0.5))
    path.write_text(change(path.read_text()))
    with pytest.raises(retention.BenchError, match=message):
        retention.read_sweep(path, VRET, retention.POINTS)


def test_read_sweep_checks_range_and_rails(tmp_path):
    gate = gates()
    path = write_sweep(tmp_path / "b.txt", gate, step_inverter(gate, 0.3), step_inverter(gate, 0.5))
    with pytest.raises(retention.BenchError, match="does not sweep"):
        retention.read_sweep(path, 0.76, retention.POINTS)
    write_sweep(path, gate, step_inverter(gate, 0.3) * 1.2, step_inverter(gate, 0.5))
    with pytest.raises(retention.BenchError, match="outside the rails"):
        retention.read_sweep(path, VRET, retention.POINTS)
    with pytest.raises(FileNotFoundError):
        retention.read_sweep(tmp_path / "missing.txt", VRET, retention.POINTS)


# retention-voltage search

def linear_levels(knee, slope=0.7, floor=0.0):
    return {level / 1e3: max(slope * (level / 1e3 - knee), floor) for level in range(60, 701, 20)}


@pytest.mark.parametrize("knee", [0.1234, 0.3871])
def test_retention_voltage_known_answer(knee):
    # the margin reaches 1 mV 1/0.7 mV above the knee
    assert retention.retention_voltage(linear_levels(knee)) == pytest.approx(knee + 0.001 / 0.7, abs=1e-6)


def test_retention_voltage_ignores_insertion_order():
    levels = linear_levels(0.25)
    assert retention.retention_voltage(dict(reversed(list(levels.items())))) == retention.retention_voltage(levels)


def test_retention_voltage_flat_tail_with_either_sign():
    levels = linear_levels(0.2)
    levels.update({0.06: 2e-7, 0.08: -3e-7, 0.1: 1e-6})
    assert retention.retention_voltage(levels) == pytest.approx(0.2 + 0.001 / 0.7, abs=1e-6)


def test_retention_voltage_errors():
    with pytest.raises(retention.BenchError, match="top of the search"):
        retention.retention_voltage(linear_levels(0.75))
    with pytest.raises(retention.BenchError, match="bottom of the search"):
        retention.retention_voltage(linear_levels(0.01))
    broken = linear_levels(0.2)
    broken[0.4] = -0.01
    with pytest.raises(retention.BenchError, match="not at every level above"):
        retention.retention_voltage(broken)
    with pytest.raises(retention.BenchError, match="three levels"):
        retention.retention_voltage({0.1: 0.0, 0.2: 0.05})


# deck

def test_deck_holds_the_sleep_state():
    text = retention.deck(Path("header.spice"), (CASES / "rsnm_cell.spice").read_text(), [VRET])
    lines = text.splitlines()
    assert lines[0].startswith("GUNDAR")
    for line in ("Vvdda VDDA 0 0.8", "Vcl CL VDDA 0", "Vcr CR VDDA 0", "Vrwl RWL 0 0", "Vwwl WWL 0 0",
                 "Vbl BL 0 0", "Vblb BLB 0 0", "Vvss VSS 0 0", "set num_threads=1"):
        assert line in lines
    assert "xcell BL BLB RWL WWL CL CR VDDA VSS G G gundar_bitcell_open" in lines
    assert "dc vgate -0.2 1 0.002" in lines
    assert "bypass" not in text


def test_deck_sweeps_each_level():
    text = retention.deck(Path("header.spice"), (CASES / "rsnm_cell.spice").read_text(), [0.1, 0.76], 60)
    lines = text.splitlines()
    assert lines.index("alter vvdda dc = 0.1") < lines.index("wrdata butterfly_100.txt v(xcell.q) v(xcell.qb)")
    assert "alter vvdda dc = 0.76" in lines and "wrdata butterfly_760.txt v(xcell.q) v(xcell.qb)" in lines
    assert "dc vgate -0.19 0.95 0.019" in lines
    with pytest.raises(retention.BenchError, match="out of range"):
        retention.deck(Path("header.spice"), "", [0.0])


def test_drv_levels():
    levels = retention.drv_levels()
    assert levels[0] == 0.06 and levels[-1] == 0.7 and len(levels) == 33


# failures of the command

def run_main(tmp_path, netlist, *arguments, vret=str(VRET)):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VRET=vret)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "retention.py"), *arguments],
                          env=env, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run_main(tmp_path, tmp_path / "missing.spice")
    assert done.returncode != 0 and "retention_mv" not in done.stdout


def test_garbled_netlist_fails(tmp_path):
    done = run_main(tmp_path, CASES / "rsnm_half_latch.spice", "--drv")
    assert done.returncode != 0 and "no inverter" in done.stderr


def test_missing_vret_fails(tmp_path):
    done = run_main(tmp_path, CASES / "rsnm_cell.spice", vret="")
    assert done.returncode != 0 and "SIGNOFF_VRET" in done.stderr


def test_failed_simulation_raises(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    with pytest.raises(retention.BenchError, match="ngspice failed|stopped before"):
        retention.simulate(tmp_path, "broken deck\nR1 a 0 1k\n.control\nop\necho half\n.endc\n.end\n", "broken")


# short runs with the kit

def kit_header(path, temp):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_diodes.spice", "corners/tt.spice", "rescap/res_typical__cap_typical.spice"]
    if missing := [part for part in parts if not (kit / part).exists()]:
        pytest.fail(f"the kit's {missing[0]} is not under {kit}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             *[f".include {kit / part}" for part in parts], f".temp {temp}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("retention")
    kit_header(folder / "header.spice", 85)
    return folder


def series_deck(header, netlist):
    """The cell with rsnm's noise sources, swept up from -VRET for a stored 1 and followed by ngspice's
    continuation, which holds only outside HSPICE compatibility (the tests run without signoff's init)."""
    lines = ["GUNDAR series noise check", f'.include "{header}"', rsnm.noisy_cell(netlist),
             *retention.sleep_lines(VRET), "Vnoise VN 0 0", f"xcell {' '.join(rsnm.PORTS)} VN {rsnm.NOISY}",
             ".control", "set num_threads=1", "set wr_singlescale", f"dc vnoise {-VRET} {VRET} 0.001",
             "wrdata series.txt v(xcell.q) v(xcell.qb)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_nominal_margin_matches_the_noise_sources(kit_run):
    # the schematic cell at tt and 85 C, no mismatch: both values hold alike, and the butterfly gives the
    # noise at which the closed latch with rsnm's noise sources flips
    netlist = ROOT / "cells" / "gundar_bitcell.spice"
    result = retention.measure(kit_run / "header.spice", netlist, kit_run, [VRET])[VRET]
    assert result[1] == pytest.approx(result[0], abs=0.001)
    assert 0.2 < result[1] < VRET / 2
    (kit_run / "series.sp").write_text(series_deck(kit_run / "header.spice", netlist.read_text()))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(kit_run))
    (kit_run / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "series.sp"], cwd=kit_run, env=env, capture_output=True, check=True)
    noise, q, qb = np.loadtxt(kit_run / "series.txt").T
    flipped = np.flatnonzero(q - qb <= 0)[0]
    assert noise[flipped - 1] == pytest.approx(result[1], abs=0.002)


def test_nominal_retention_voltage(kit_run):
    netlist = ROOT / "cells" / "gundar_bitcell.spice"
    found = retention.measure(kit_run / "header.spice", netlist, kit_run, retention.drv_levels(), retention.DRV_POINTS)
    drv = retention.retention_voltage({level: min(result.values()) for level, result in found.items()})
    assert 0.08 < drv < 0.5
    assert min(found[0.7].values()) > min(found[0.5].values()) > 0
