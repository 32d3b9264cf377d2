"""Supply split and figures of the sleep breakdown."""

import pytest

from bench_modules import load

bench = load("sleep_breakdown")
BenchError = bench.BenchError

NETLIST = """* a header, a driver and a load
.subckt gundar_power EN VDD VDDP VSS
xinv EN g VDD VSS gundar_inv wn=1 wp=2    $ driver
XMH VDDP g VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
+ ad=1 as=1 pd=9 ps=9
XMN VDDP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gundar_power
"""


def measures(scale=1.0, **changed):
    """Measures in A as the deck gives them, each group drawing 1 nA times its place in the list."""
    values = {}
    for index, (name, *_) in enumerate(bench.SUPPLIES, start=1):
        values[f"i_{name}_run"] = -index * 1e-9 * scale
        values[f"i_{name}_stop"] = -index * 1e-9 * scale / 2
    values.update(seq_clamp=1.2, seq_hdr_en1=0.0)
    values.update(changed)
    return values


def test_split_moves_each_group_to_its_own_port():
    text = bench.split_supply(NETLIST, "gundar_power", "VDD", {"header": ("XMH",), "drive": ("xinv",)})
    lines = text.splitlines()
    assert lines[0] == ".subckt gundar_power_split EN VDD VDDP VSS header drive"
    assert "xinv EN g drive VSS gundar_inv wn=1 wp=2" in lines
    assert "XMH VDDP g header header sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9" in lines
    assert "XMN VDDP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert lines[-1] == ".ends"


def test_optional_instance_joins_the_first_group():
    text = bench.split_supply(NETLIST, "gundar_power", "VDD", {"header": ("XMH",)}, optional=("xinv", "xabsent"))
    assert "xinv EN g header VSS gundar_inv wn=1 wp=2" in text.splitlines()


def test_missing_instance_fails():
    with pytest.raises(BenchError, match="no instance xmsv"):
        bench.split_supply(NETLIST, "gundar_power", "VDD", {"select": ("XMSV",)})


def test_instance_off_the_supply_fails():
    with pytest.raises(BenchError, match="does not touch VDD"):
        bench.split_supply(NETLIST, "gundar_power", "VDD", {"pull": ("XMN",)})


def test_missing_subcircuit_or_port_fails():
    with pytest.raises(BenchError, match="no subcircuit gundar_sense"):
        bench.split_supply(NETLIST, "gundar_sense", "VDD", {"q": ("xiso",)})
    with pytest.raises(BenchError, match="no port VRET"):
        bench.split_supply(NETLIST, "gundar_power", "VRET", {"header": ("XMH",)})


def test_figures_known_answer():
    out = bench.figures(measures(), 1.2)
    names = [name for name, *_ in bench.SUPPLIES]
    array = names.index("array") + 1
    assert out["header_run_ua"] == pytest.approx(0.001)
    assert out["header_stop_ua"] == pytest.approx(0.0005)
    assert out["array_run_ua"] == pytest.approx(array * 0.001 * 128)
    vdd = sum(index for index, (_, _, rail, _) in enumerate(bench.SUPPLIES, start=1) if rail == "VDD") * 0.001
    vret = (names.index("clcr") + 1) * 0.001 + array * 0.001 * 128
    assert out["vdd_run_ua"] == pytest.approx(vdd)
    assert out["vret_run_ua"] == pytest.approx(vret)
    assert out["total_run_ua"] == pytest.approx(vdd + vret)
    assert out["total_stop_ua"] == pytest.approx((vdd + vret) / 2)


def test_pins_stay_out_of_the_rails_and_keep_their_sign():
    out = bench.figures(measures(i_pins_run=3e-9), 1.2)
    assert out["pins_run_ua"] == pytest.approx(-0.003)
    assert out["vdd_run_ua"] == pytest.approx(bench.figures(measures(), 1.2)["vdd_run_ua"])


def test_group_returning_current_fails():
    with pytest.raises(BenchError, match="select returns"):
        bench.figures(measures(i_select_stop=2e-9), 1.2)


def test_clock_entry_may_return_a_little():
    assert bench.figures(measures(i_seq_clock_run=3e-10), 1.2)["seq_clock_run_ua"] == pytest.approx(-0.0003)
    with pytest.raises(BenchError, match="seq_clock returns"):
        bench.figures(measures(i_seq_clock_run=3e-9), 1.2)
    with pytest.raises(BenchError, match="seq_logic returns"):
        bench.figures(measures(i_seq_logic_run=3e-10), 1.2)


def test_sequencer_awake_fails():
    with pytest.raises(BenchError, match="did not settle"):
        bench.figures(measures(seq_hdr_en1=1.2), 1.2)
    with pytest.raises(BenchError, match="did not settle"):
        bench.figures(measures(seq_clamp=0.1), 1.2)


def test_missing_measure_fails():
    values = measures()
    del values["i_array_stop"]
    with pytest.raises(BenchError, match="i_array_stop is missing"):
        bench.figures(values, 1.2)
