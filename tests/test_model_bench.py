"""Figures of the model bench from its decks' measures."""

import re

import pytest

from bench_modules import load

bench = load("model")
BenchError = bench.BenchError

NETLIST = """* two lines and a cell
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
X0 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1 as=0.1 pd=1.4 ps=1.4
Cw0 BL VSS 2f
Cw1 BL RWL 0.5f
Cw2 RWL VSS 1e-15
.ends gundar_bitcell
"""


def read_values(shift=0.0, late_read=None):
    """Crossings in s of the two reads, 1 ns stages from each CLK edge, and the other measures."""
    values = {"t_hdr": 101e-9, "t_rsel": 101.2e-9, "t_vddp": 131e-9, "t_vdda": 104e-9, "idle_vdd": -2e-6, "idle_cells": 0.5e-6}
    for index, (edge, _, _) in enumerate(bench.READS):
        start = (edge + (shift if index == late_read else 0.0)) * 1e-9
        steps = {"clk": 0, "rdstart": 1.5, "cl": 3, "rwl": 5, "split": 6, "sae": 10}
        for name, offset in steps.items():
            values[f"r{index}_{name}"] = start + offset * 1e-9
        for bit in range(4):
            values[f"r{index}_q{bit}"] = start + (12 + bit * 0.1) * 1e-9
    return values


def test_line_capacitance_counts_every_card_on_the_net():
    caps = bench.line_capacitance(NETLIST, "gundar_bitcell", ["BL", "RWL", "WWL"])
    assert caps["bl"] == pytest.approx(2.5e-15)
    assert caps["rwl"] == pytest.approx(1.5e-15)
    assert caps["wwl"] == 0


def test_garbled_capacitor_fails():
    with pytest.raises(BenchError):
        bench.line_capacitance(NETLIST.replace("2f", "twof"), "gundar_bitcell", ["BL"])


ARRAY_NETLIST = """.subckt gundar_bitcell BL BLB
C1 BL 0 2f
.ends gundar_bitcell
.subckt gundar_array BL0 BLB0
+ RWL0
xcell_0_0 BL0 BLB0 gundar_bitcell
C2 BL0 0 5f
.ends gundar_array
.subckt gundar_array_spare A
R1 A 0 1k
.ends
.subckt gundar_sense SD SDB
R2 SD SDB 1k
.ends gundar_sense
"""


def test_block_netlist_leaves_out_only_the_array():
    trimmed = bench.without_subcircuit(ARRAY_NETLIST, "gundar_array")
    assert "xcell_0_0" not in trimmed and "C2 BL0" not in trimmed and "+ RWL0" not in trimmed
    assert trimmed == ARRAY_NETLIST.replace(ARRAY_NETLIST[ARRAY_NETLIST.index(".subckt gundar_array "):
                                                          ARRAY_NETLIST.index(".subckt gundar_array_spare")], "")
    assert ".subckt gundar_array_spare A" in trimmed and "C1 BL 0 2f" in trimmed and trimmed.endswith(".ends gundar_sense\n")


def test_block_netlist_needs_a_whole_array():
    with pytest.raises(BenchError, match="no subcircuit gundar_array"):
        bench.without_subcircuit(ARRAY_NETLIST.replace("gundar_array ", "gundar_arr "), "gundar_array")
    # a lost .ends must not take the next subcircuit with it
    for text in (ARRAY_NETLIST.replace(".ends gundar_array\n", ""), ARRAY_NETLIST.split(".ends gundar_array\n")[0]):
        with pytest.raises(BenchError, match="no .ends"):
            bench.without_subcircuit(text, "gundar_array")


def test_spice_numbers():
    assert bench.spice_number("2f") == pytest.approx(2e-15)
    assert bench.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert bench.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(BenchError):
        bench.spice_number("f2")


def test_stages_and_ramps():
    figures = bench.periphery_figures(read_values())
    assert figures["t_clk_rdstart_ns"] == pytest.approx(1.5)
    assert figures["t_rdstart_clcr_ns"] == pytest.approx(1.5)
    assert figures["t_clcr_rwl_ns"] == pytest.approx(2.0)
    assert figures["t_rwl_split_ns"] == pytest.approx(1.0)
    assert figures["t_rdstart_sae_ns"] == pytest.approx(8.5)
    assert figures["t_sae_q_ns"] == pytest.approx(2.3)
    assert figures["t_vddp_ramp_ns"] == pytest.approx(30.0)
    assert figures["t_vdda_ramp_ns"] == pytest.approx(2.8)
    assert figures["idle_vdd_ua"] == pytest.approx(2.0)
    assert figures["idle_cells_ua"] == pytest.approx(0.5)


@pytest.mark.parametrize("slow", [0, 1])
def test_worse_read_sets_each_stage(slow):
    values = read_values()
    values[f"r{slow}_q3"] += 1e-9
    values[f"r{1 - slow}_sae"] += 0.5e-9
    figures = bench.periphery_figures(values)
    assert figures["t_sae_q_ns"] == pytest.approx(3.3)
    assert figures["t_rdstart_sae_ns"] == pytest.approx(9.0)


def test_steps_out_of_order_fail():
    values = read_values()
    values["r0_cl"], values["r0_rwl"] = values["r0_rwl"], values["r0_cl"]
    with pytest.raises(BenchError):
        bench.periphery_figures(values)


def test_macro_access_takes_the_worse_read():
    values = {"t_clk_r": 460e-9, "t_clk_f": 500e-9}
    for bit in range(4):
        values[f"t_q{bit}r"] = 470e-9 + bit * 1e-9
        values[f"t_q{bit}f"] = 511e-9
    assert bench.macro_access(values) == pytest.approx(13.0)
    for bit in range(4):
        values[f"t_q{bit}r"] = 466e-9
    assert bench.macro_access(values) == pytest.approx(11.0)


def test_q_before_its_edge_fails():
    values = {"t_clk_r": 460e-9, "t_clk_f": 500e-9, **{f"t_q{bit}r": 450e-9 for bit in range(4)},
              **{f"t_q{bit}f": 510e-9 for bit in range(4)}}
    with pytest.raises(BenchError):
        bench.macro_access(values)


def sleep_values():
    return {"i_cell_s1": -1e-12, "i_cell_s0": -3e-12, "i_cell_a1": -2e-12, "i_cell_a0": -2e-12, "i_power": -1e-7,
            "i_clcr": -2e-8, "i_other": -3e-8, "i_seq_sleep": -1e-7, "i_seq_idle": -1e-9, "seq_ready": 1.2, "seq_clamp": 1.2}


def test_sleep_currents():
    figures = bench.sleep_figures(sleep_values(), 1.2)
    assert figures["i_sleep_array_ua"] == pytest.approx(128 * 4e-6)
    assert figures["i_idle_array_ua"] == pytest.approx(128 * 4e-6)
    assert figures["i_sleep_power_ua"] == pytest.approx(0.1)
    assert figures["i_sleep_clcr_ua"] == pytest.approx(0.02)
    assert figures["i_sleep_vdd_other_ua"] == pytest.approx(0.03)


def test_current_of_the_wrong_sign_fails():
    values = sleep_values()
    values["i_power"] = 1e-7
    with pytest.raises(BenchError):
        bench.sleep_figures(values, 1.2)


def test_sequencer_returning_clock_charge_counts_as_zero():
    values = sleep_values()
    values["i_seq_sleep"] = 3e-10
    assert bench.sleep_figures(values, 1.2)["i_sleep_seq_ua"] == 0.0
    values["i_seq_sleep"] = 3e-9
    with pytest.raises(BenchError, match="i_seq_sleep"):
        bench.sleep_figures(values, 1.2)
    values["i_seq_idle"] = 3e-10
    values["i_seq_sleep"] = -1e-7
    with pytest.raises(BenchError, match="i_seq_idle"):
        bench.sleep_figures(values, 1.2)


def test_sequencer_not_awake_fails():
    values = sleep_values()
    values["seq_ready"] = 0.0
    with pytest.raises(BenchError):
        bench.sleep_figures(values, 1.2)


def test_read_measures():
    log = "t_rwl               =  1.23400e-09 at=  1.2e-09\nother line\nidle_vdd = -2e-06 from= 3.6e-07 to= 4e-07\n"
    values = bench.read_measures(log, ["t_rwl", "idle_vdd"])
    assert values == {"t_rwl": pytest.approx(1.234e-9), "idle_vdd": pytest.approx(-2e-6)}


@pytest.mark.parametrize("log, code", [
    ("t_rwl = 1e-9\n", 0),
    ("t_rwl = 1e-9\nidle_vdd = 1\n", 1),
    ("t_rwl = 1e-9\nidle_vdd = 1\nError: measure t_x failed\n", 0),
    ("", 0),
])
def test_missing_or_failed_measures_fail(log, code):
    with pytest.raises(BenchError):
        bench.read_measures(log, ["t_rwl", "idle_vdd"], code)


RC_DECK = """RC step
V1 a 0 PWL(0 0 1n 0 1.001n 1)
R1 a b 1k
C1 b 0 1p
.meas tran t_half when v(b)=0.5 rise=1
{extra}
.tran 10p 6n 0 20p
{control}
.end
"""


def test_deck_run_gives_its_measures(tmp_path):
    control = "\n".join(bench.CONTROL)
    fast = bench.simulate(tmp_path, RC_DECK.format(control=control, extra=""), "fast", ["t_half"])
    slow = bench.simulate(tmp_path, RC_DECK.replace("1k", "2k").format(control=control, extra=""), "slow", ["t_half"])
    # a step through RC crosses half its height after RC ln 2
    assert fast["t_half"] == pytest.approx(1.001e-9 + 0.693e-9, rel=0.02)
    assert slow["t_half"] == pytest.approx(1.001e-9 + 1.386e-9, rel=0.02)


def test_failed_measure_of_a_run_fails(tmp_path):
    # v(b) never falls, so the measure fails in ngspice
    extra = ".meas tran t_late when v(b)=0.5 fall=1"
    with pytest.raises(BenchError):
        bench.simulate(tmp_path, RC_DECK.format(control="\n".join(bench.CONTROL), extra=extra), "rc", ["t_half"])


@pytest.mark.parametrize("make_deck", [bench.macro_deck, bench.sleep_deck])
def test_macro_and_block_decks_run_on_one_thread(make_deck):
    lines = make_deck("header.spice", "cells.spice", 1.2, 0.8, "").splitlines()
    assert lines.index("set num_threads=1") < lines.index("run") < lines.index(".end")


def test_macro_deck_saves_what_its_measures_read():
    deck = bench.macro_deck("header.spice", "cells.spice", 1.2, 0.8, "")
    saved = {line for line in deck.splitlines() if line.startswith(".save")}
    assert len(saved) == 1
    saved = set(re.findall(r"v\((\w+)\)", saved.pop()))
    measured = set(re.findall(r"v\((\w+)\)", "\n".join(line for line in deck.splitlines() if line.startswith(".meas"))))
    assert measured == saved == {"CLK", "Q0", "Q1", "Q2", "Q3"}


def test_error_pct():
    assert bench.error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert bench.error_pct(8.0, 10.0) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        bench.error_pct(8.0, 0.0)


def test_parameter_file_needs_every_key(tmp_path):
    with pytest.raises(BenchError):
        bench.write_params(tmp_path / "p", {"vdd": 1.2}, "tt_025C_1v20")


def test_pwl_steps():
    assert bench.pwl("x", "n", [(0, 0), (10, 1), (20, 1), (30, 0)], 1.2) == "Vx n 0 PWL(0n 0 10n 0 10.1n 1.2 30n 1.2 30.1n 0)"
