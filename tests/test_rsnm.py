"""Tests of the rsnm bench: its netlist copies, the reading of its trials and one short run."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bench_modules import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.08


rsnm = load("rsnm")


def card(text, name):
    """The card of one device in a generated subcircuit."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def trial(case, stored, volts, survived, q, qb):
    return f"rsnm_trial {case} {stored} {volts} {survived} {q} {qb}\n"


# noisy copy of the cell

def test_noisy_cell_moves_only_latch_gates():
    text = rsnm.noisy_cell((CASES / "rsnm_cell.spice").read_text())
    assert card(text, "XPUL")[1:5] == ["q", "qb_noisy", "VDDA", "VDDA"]
    assert card(text, "XPDL")[1:5] == ["nl", "qb_noisy", "VSS", "VSS"]
    assert card(text, "XPUR")[1:5] == ["qb", "q_noisy", "VDDA", "VDDA"]
    assert card(text, "XPDR")[1:5] == ["nr", "q_noisy", "VSS", "VSS"]
    assert card(text, "XSWL")[1:5] == ["q", "CL", "nl", "VSS"]
    assert card(text, "XPGR2")[1:5] == ["nr", "WWL", "qb", "VSS"]
    assert params(card(text, "XPUR"))["pd"] == "1.4"
    assert "Cq q VSS 0.1f" in text
    assert "R1 A B 1k" not in text


def test_noise_pushes_a_stored_one_towards_flipping():
    # qb_noisy = qb + VN and q_noisy = q - VN, so a positive VN raises the gate that must stay low
    # when q = 1 and lowers the one that must stay high
    text = rsnm.noisy_cell((CASES / "rsnm_cell.spice").read_text())
    assert card(text, "Enoise_qb") == ["Enoise_qb", "qb_noisy", "qb", "VN", "VSS", "1"]
    assert card(text, "Enoise_q") == ["Enoise_q", "q_noisy", "q", "VN", "VSS", "-1"]


def test_noisy_cell_needs_both_inverters():
    with pytest.raises(rsnm.BenchError, match="no inverter on qb"):
        rsnm.noisy_cell((CASES / "rsnm_half_latch.spice").read_text())


def test_cell_ports_must_match():
    with pytest.raises(rsnm.BenchError, match="has ports BLB BL"):
        rsnm.noisy_cell((CASES / "rsnm_wrong_ports.spice").read_text())


def test_missing_cell_raises():
    with pytest.raises(rsnm.BenchError, match="no subcircuit gundar_bitcell"):
        rsnm.noisy_cell(".subckt other A B\nR1 A B 1k\n.ends other\n")
    with pytest.raises(rsnm.BenchError, match="no .ends"):
        rsnm.noisy_cell((CASES / "rsnm_cell.spice").read_text().replace(".ends gundar_bitcell", ""))


# neighbour load

def test_neighbour_load_scales_each_device_on_a_line():
    text = rsnm.neighbour_load((CASES / "rsnm_cell.spice").read_text(), count=15)
    bitline = card(text, "XPGL1_BL")
    assert bitline[1:5] == ["BL", "VSS", "VSS", "VSS"]
    assert params(bitline) == {"w": "12", "l": "0.15", "ad": "1.8", "as": "1.8", "pd": "16.5", "ps": "30", "nf": "15"}
    wordline = card(text, "XPGL1_RWL")
    assert wordline[1:5] == ["VSS", "RWL", "VSS", "VSS"]
    assert card(text, "XSWR_CR")[1:5] == ["VSS", "CR", "VSS", "VSS"]
    assert card(text, "XPGR2_WWL")[1:5] == ["VSS", "WWL", "VSS", "VSS"]
    assert params(card(text, "XPGR2_WWL"))["w"] == "9"


def test_neighbour_load_leaves_inner_devices_out():
    text = rsnm.neighbour_load((CASES / "rsnm_cell.spice").read_text(), count=15)
    names = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
    assert names == {"XPGL1_BL", "XPGR1_BLB", "XPGL1_RWL", "XPGR1_RWL", "XPGL2_WWL", "XPGR2_WWL", "XSWL_CL", "XSWR_CR"}


def test_scaled_needs_a_width():
    with pytest.raises(rsnm.BenchError, match="no width"):
        rsnm.scaled(["l=0.15", "ad=0.1"], 15)


# trials and brackets

def test_read_trials_in_millivolts():
    trials = rsnm.read_trials((CASES / "rsnm_trials.log").read_text(), VDD)
    assert trials["read"][0] == (1, 512.0, False)
    assert trials["read"][1] == (1, 256.0, True)
    assert trials["hsw"][-1] == (0, 396.0, True)
    assert len(trials["read"]) == 16 and len(trials["hsw"]) == 9


def test_margins_of_a_logged_sample():
    result = rsnm.margins((CASES / "rsnm_trials.log").read_text(), VDD)
    assert result["read"] == pytest.approx(407.9375, abs=1e-3)
    assert result["hsw"] == pytest.approx(396)


def test_lower_bracket_known_answer():
    trials = [(1, 512, False), (1, 256, True), (1, 384, True), (1, 448, False), (1, 416, False),
              (1, 400, False), (1, 392, True), (1, 396, True), (0, 396, True)]
    assert rsnm.lower_bracket(trials) == 396


@pytest.mark.parametrize("low_stored", [0, 1])
def test_lower_bracket_takes_the_lower_stored_value(low_stored):
    high = [(1 - low_stored, 488, True), (1 - low_stored, 492, False)]
    low = [(low_stored, 300, True), (low_stored, 304, False)]
    assert rsnm.lower_bracket(high + low) == 300
    assert rsnm.lower_bracket(low + high) == 300


def test_lower_bracket_errors():
    with pytest.raises(rsnm.BenchError, match="no trial"):
        rsnm.lower_bracket([])
    with pytest.raises(rsnm.BenchError, match="holding 0 flips even without noise"):
        rsnm.lower_bracket([(1, 396, True), (1, 400, False), (0, 396, False), (0, 0, False)])
    with pytest.raises(rsnm.BenchError, match="survived 400 mV but not 396 mV"):
        rsnm.lower_bracket([(1, 400, True), (1, 396, False)])
    with pytest.raises(rsnm.BenchError, match="not closed"):
        rsnm.lower_bracket([(1, 392, True), (1, 400, False)])
    with pytest.raises(rsnm.BenchError, match="not closed"):
        rsnm.lower_bracket([(1, 1020, True)])


def test_verdict_must_match_the_stored_value():
    # a cell logged as holding 1 that ends with q low has flipped, whatever the verdict says
    with pytest.raises(rsnm.BenchError, match="disagrees"):
        rsnm.read_trials(trial("read", 1, 0.4, 1, 0.0, 1.08), VDD)
    with pytest.raises(rsnm.BenchError, match="disagrees"):
        rsnm.read_trials(trial("hsw", 0, 0.4, 1, 1.08, 0.0), VDD)
    assert rsnm.read_trials(trial("hsw", 0, 0.4, 1, 0.0, 1.08), VDD) == {"hsw": [(0, 400.0, True)]}


@pytest.mark.parametrize("line", [
    "rsnm_trial read 1 abc 1 1.08 0\n",
    "rsnm_trial read 1 0.4 1 1.08\n",
    "rsnm_trial write 1 0.4 1 1.08 0\n",
    "rsnm_trial read 1 0.4 yes 1.08 0\n",
])
def test_garbled_trial_raises(line):
    with pytest.raises(rsnm.BenchError, match="can't read the trial"):
        rsnm.read_trials(line, VDD)


def test_stale_measure_raises():
    with pytest.raises(rsnm.BenchError, match="no valid measure"):
        rsnm.read_trials(trial("read", 1, 0.4, 1, 1e9, 1e9), VDD)


def test_missing_case_raises():
    log = (CASES / "rsnm_trials.log").read_text()
    with pytest.raises(rsnm.BenchError, match="no trial of hsw"):
        rsnm.margins("".join(line + "\n" for line in log.splitlines() if " hsw " not in line), VDD)
    with pytest.raises(rsnm.BenchError, match="no trial of read"):
        rsnm.margins("", VDD)


# deck and control section

def test_control_section_bisects_to_the_step():
    lines = rsnm.control_lines(VDD, 1)
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "let hi = 1.024" in lines
    assert any(re.fullmatch(r"\s*while hi - lo gt 0\.00401", line) for line in lines)
    assert sum("echo rsnm_trial read 1" in line for line in lines) == 2
    assert sum("echo rsnm_trial hsw 1" in line for line in lines) == 2


def test_control_section_starts_at_the_bound():
    lines = rsnm.control_lines(VDD, 0, {"read": 488, "hsw": 396})
    assert "let mid = 0.488" in lines and "let mid = 0.396" in lines
    assert "  let hi = 0.396" in lines
    assert "let level = -1 * mid" in lines


def test_stimulus_of_each_case():
    read = rsnm.stimulus_lines("read", VDD)
    hsw = rsnm.stimulus_lines("hsw", VDD)
    assert read[0] == "alter @vrdstart[pwl] = [ 0 1.08 1n 1.08 1.1n 0 ]"
    assert read[1] == "alter @vwren[pwl] = [ 0 1.08 1n 1.08 ]"
    assert hsw[0] == "alter @vrdstart[pwl] = [ 0 1.08 1n 1.08 ]"
    assert hsw[1] == "alter @vwren[pwl] = [ 0 1.08 1n 1.08 1.1n 0 21n 0 21.1n 1.08 ]"
    assert read[2] == hsw[2] == "alter @vpren[pwl] = [ 0 1.08 1n 1.08 1.1n 0 ]"


@pytest.mark.parametrize("stored, q, qb", [(1, "1.08", "0"), (0, "0", "1.08")])
def test_deck_starts_the_cell_in_its_stored_value(stored, q, qb):
    text = rsnm.deck(Path("header.spice"), Path("cells.spice"), (CASES / "rsnm_cell.spice").read_text(), VDD, stored)
    assert f".ic v(xcell.q)={q} v(xcell.qb)={qb}" in text.splitlines()
    assert text.splitlines()[0].startswith("GUNDAR")
    assert "bypass" not in text


# failures of the command

def run_main(tmp_path, netlist):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rsnm.py")], env=env, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run_main(tmp_path, tmp_path / "missing.spice")
    assert done.returncode != 0
    assert "rsnm_mv" not in done.stdout


def test_garbled_netlist_fails(tmp_path):
    done = run_main(tmp_path, CASES / "rsnm_half_latch.spice")
    assert done.returncode != 0
    assert "no inverter" in done.stderr


def test_failed_simulation_raises(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    with pytest.raises(rsnm.BenchError, match="ngspice failed|stopped before"):
        rsnm.simulate(tmp_path, "broken deck\nR1 a 0 1k\n.control\nrun\necho half\n.endc\n.end\n", "broken")


# one short run with the kit

def kit_header(path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_diodes.spice", "corners/tt.spice",
             "rescap/res_typical__cap_typical.spice"]
    missing = [part for part in parts if not (kit / part).exists()]
    if missing:
        pytest.fail(f"the kit's {missing[0]} is not under {kit}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             *[f".include {kit / part}" for part in parts], ".temp 25", f".param vdd={VDD}"]
    path.write_text("\n".join(lines) + "\n")


def test_nominal_run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    kit_header(tmp_path / "header.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in
                               ("gundar_gates", "gundar_bitcell", "gundar_rowdec", "gundar_clcr", "gundar_column")))
    start = time.monotonic()
    result = rsnm.measure(tmp_path / "header.spice", netlist, tmp_path, VDD)
    assert time.monotonic() - start < 20
    # without mismatch both stored values give the same bracket, and the half-selected write,
    # with the bitline pulling on the low node, is the weaker case
    for case in rsnm.CASES:
        trials = rsnm.read_trials((tmp_path / "rsnm_q0.log").read_text(), VDD)[case]
        assert (0, result[case], True) in trials
    assert 100 < result["hsw"] < result["read"] < VDD * 1e3 / 2 + 50
