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


def test_margins_of_one_stored_value():
    # the cell holding 1 survives up to the ceiling, which leaves its bracket open, while the one
    # holding 0 closes a lower one
    log = "".join(trial("read", 1, volts / 1e3, 1, 1.08, 0) for volts in (512, 768, 1020))
    log += "".join(trial("read", 0, volts / 1e3, survived, q, qb) for volts, survived, q, qb in
                   ((1020, 0, 1.08, 0), (500, 1, 0, 1.08), (504, 0, 1.08, 0)))
    assert rsnm.margins(log, VDD, cases=("read",)) == {"read": 500}
    with pytest.raises(rsnm.BenchError, match="not closed"):
        rsnm.margins(log, VDD, cases=("read",), stored=(1,))


def test_missing_case_raises():
    log = (CASES / "rsnm_trials.log").read_text()
    with pytest.raises(rsnm.BenchError, match="no trial of hsw"):
        rsnm.margins("".join(line + "\n" for line in log.splitlines() if " hsw " not in line), VDD)
    with pytest.raises(rsnm.BenchError, match="no trial of read"):
        rsnm.margins("", VDD)


# deck and control section

def test_control_section_bisects_the_first_stored_value():
    lines = rsnm.control_lines(VDD)
    stripped = [line.strip() for line in lines]
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "let width = 1.024" in stripped and "let rung = count / 2" in stripped and "let rung = 98" in stripped
    assert any(re.fullmatch(r"\s*while width gt 0\.00401", line) for line in lines)
    assert sum("echo rsnm_trial read 1" in line for line in lines) == 2
    assert sum("echo rsnm_trial hsw 1" in line for line in lines) == 2
    assert 'set bound_read = "$&kept"' in lines and 'set bound_hsw = "$&kept"' in lines


@pytest.mark.parametrize("corner, read, hsw", [("tt_025C_1v20", "124", "99"), ("ss_000C_1v08", "158", "101"),
                                                ("ff_085C_1v32", "113", "93"), (None, "count / 2", "98")])
def test_control_section_starts_each_search_near_its_corner(corner, read, hsw):
    # starts are steps of 4 mV on the grid from 0 to 1.024 V, so 496 mV is step 124
    lines = [line.strip() for line in rsnm.control_lines(VDD, corner=corner)]
    starts = [line.split("= ", 1)[1] for line in lines if line.startswith("let rung = ") and "gap" not in line
              and "floor" not in line]
    assert starts[:2] == [read, hsw]
    assert starts[2:] == ["count - 1", "count - 1"]


def test_every_listed_start_is_inside_the_grid():
    for corner, starts in rsnm.START_MV.items():
        assert set(starts) == set(rsnm.CASES), corner
        assert all(0 < mv < rsnm.CEILING_MV and mv % rsnm.STEP_MV == 0 for mv in starts.values()), corner


def test_control_section_starts_the_second_stored_value_at_the_bound():
    lines = rsnm.control_lines(VDD)
    stripped = [line.strip() for line in lines]
    reset = lines.index("reset")
    assert lines[reset - 2:reset] == ["alterparam q_start=0", "alterparam qb_start=1.08"]
    assert lines.index('set bound_hsw = "$&kept"') < reset < lines.index("let mid = $bound_read")
    assert "let mid = $bound_hsw" in lines and "let width = $bound_hsw" in stripped
    assert "let rung = count - 1" in stripped
    assert sum("echo rsnm_trial read 0" in line for line in lines) == 3
    assert "let level = -1 * mid" in lines
    assert lines[-2:] == ["echo rsnm_done", ".endc"]


def test_stimulus_of_each_case():
    read = rsnm.stimulus_lines("read", VDD)
    hsw = rsnm.stimulus_lines("hsw", VDD)
    assert read[0] == "alter @vrdstart[pwl] = [ 0 1.08 1n 1.08 1.1n 0 ]"
    assert read[1] == "alter @vwren[pwl] = [ 0 1.08 1n 1.08 ]"
    assert hsw[0] == "alter @vrdstart[pwl] = [ 0 1.08 1n 1.08 ]"
    assert hsw[1] == "alter @vwren[pwl] = [ 0 1.08 1n 1.08 1.1n 0 21n 0 21.1n 1.08 ]"
    assert read[2] == hsw[2] == "alter @vpren[pwl] = [ 0 1.08 1n 1.08 1.1n 0 ]"


def test_deck_starts_the_cell_holding_one():
    text = rsnm.deck(Path("header.spice"), Path("cells.spice"), (CASES / "rsnm_cell.spice").read_text(), VDD)
    lines = text.splitlines()
    assert ".param q_start=1.08 qb_start=0" in lines
    assert ".ic v(xcell.q)={q_start}" in lines and ".ic v(xcell.qb)={qb_start}" in lines
    assert lines[0].startswith("GUNDAR")
    assert "bypass" not in text


# the searches, run in ngspice with a stand-in for the transient

def printed(volts):
    """A level in mV as the log gives it: six digits from ngspice, read back to 1 uV."""
    return round(float(f"{volts:.6g}") * 1e3, 3)


def bisection_levels(bound):
    """{step: level} of every mid that bisecting from 0 to bound can try, with the bisection's sums."""
    count, width = 1, bound
    while width > rsnm.TOLERANCE:
        count, width = 2 * count, width / 2
    levels = {0: 0.0, count: bound}
    span = count
    while span > 1:
        for rung in range(span // 2, count, span):
            levels[rung] = (levels[rung - span // 2] + levels[rung + span // 2]) / 2
        span //= 2
    return levels


def bisected(bound, threshold):
    """The level in mV that bisecting from 0 to bound keeps for a cell that survives every level up to
    threshold, or None if it survives none."""
    lo, hi = 0.0, bound
    while hi - lo > rsnm.TOLERANCE:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mid <= threshold else (lo, mid)
    return printed(lo) if lo > 0 or threshold >= 0 else None


def bisection_lines(case, stored, vdd, stop, check):
    """The bisection from 0 to the ceiling that the bench ran before its search, as reference."""
    trial = ["  " + line for line in rsnm.trial_lines(case, stored, vdd, stop, check)]
    return ["let lo = 0", "let hi = 1.024", "while hi - lo gt 0.00401", "  let mid = (lo + hi) / 2", *trial,
            "  if $verdict", "    let lo = mid", "  else", "    let hi = mid", "  end", "end",
            "if lo eq 0", "  let mid = 0", *trial, "end"]


def stand_in(case, stored, vdd, stop, check, threshold="threshold"):
    """Trial lines for a cell that survives every level up to the vector threshold."""
    held, lost = ("survived", "(1 - survived)") if stored else ("(1 - survived)", "survived")
    return [f"let survived = mid le {threshold}", 'set verdict = "$&survived"',
            f"let q_end = {held} * {vdd:g}", f"let qb_end = {lost} * {vdd:g}",
            f"echo rsnm_trial {case} {stored} $&mid $verdict $&q_end $&qb_end"]


def searched(tmp_path, monkeypatch, thresholds, search):
    """{threshold: (levels tried in mV, level kept in mV or None)} of the control lines that search()
    gives, run in ngspice for a cell that survives every level up to each threshold."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")

    monkeypatch.setattr(rsnm, "trial_lines", stand_in)
    lines = ["search with a stand-in trial", "V1 a 0 1", "R1 a 0 1", ".control"]
    for threshold in thresholds:
        lines += [f"let threshold = {threshold}", "echo rsnm_case", *search()]
    lines += ["echo rsnm_done", "quit", ".endc", ".end"]
    tmp_path.mkdir(exist_ok=True)
    log = rsnm.simulate(tmp_path, "\n".join(lines) + "\n", "search")
    results = {}
    for threshold, block in zip(thresholds, log.split("rsnm_case\n")[1:]):
        trials = rsnm.read_trials(block, VDD)["read"]
        passed = [mv for _, mv, survived in trials if survived]
        results[threshold] = ([mv for _, mv, _ in trials], max(passed) if passed else None)
    return results


def descent(bound):
    return lambda: ["set bound = 0.488", *rsnm.descent_lines("read", 0, VDD, 14, 13.5, bound)]


def test_search_without_a_start_is_the_bisection(tmp_path, monkeypatch):
    thresholds = [-0.01, 0.0021, 0.3999, 0.4, 0.6, 1.1]
    old = searched(tmp_path / "old", monkeypatch, thresholds, lambda: bisection_lines("read", 1, VDD, 14, 13.5))
    new = searched(tmp_path / "new", monkeypatch, thresholds, lambda: rsnm.search_lines("read", 1, VDD, 14, 13.5, "1.024"))
    assert new == old
    assert old[0.4] == ([512, 256, 384, 448, 416, 400, 408, 404], 400)


@pytest.mark.parametrize("start, tried", [
    ("100", [400, 404, 412, 408]),
    ("103", [412, 408, 400, 404]),
])
def test_search_from_a_start_both_ways(tmp_path, monkeypatch, start, tried):
    search = lambda: rsnm.search_lines("read", 1, VDD, 14, 13.5, "1.024", start)  # noqa: E731
    results = searched(tmp_path, monkeypatch, [0.4059, 0.0021, 1.1], search)
    assert results[0.4059] == (tried, 404)
    assert results[0.0021][1] == 0
    assert results[1.1][1] == 1020


def test_descent_ends_where_the_bisection_does(tmp_path, monkeypatch):
    thresholds = [0.0, 0.1, 0.2476, 0.4079, 0.4079375, 0.45, 0.4841, 0.4842, 0.487, 0.5]
    results = searched(tmp_path, monkeypatch, thresholds, descent("$bound"))
    levels = {printed(level) for level in bisection_levels(0.488).values()}
    for threshold in thresholds:
        tried, kept = results[threshold]
        assert kept == (488 if threshold >= 0.488 else bisected(0.488, threshold)), threshold
        assert set(tried) <= levels


def test_bisection_levels_round_both_ways():
    # the step at 461.3125 mV prints as 461.313 and the one at 484.1875 mV as 484.187, so a search
    # must compute each level as the bisection does
    levels = bisection_levels(0.488)
    assert printed(levels[121]) == 461.313 and printed(levels[127]) == 484.187


def test_descent_known_trials(tmp_path, monkeypatch):
    # 0.4842 V survives, one step of 3.8125 mV under the bound
    results = searched(tmp_path, monkeypatch, [0.4842, 0.4079375, 0.5], descent("$bound"))
    assert results[0.4842] == ([488, 484.187], 484.187)
    assert results[0.4079375][0] == [488, 484.187, 480.375, 472.75, 457.5, 427, 366, 396.5, 411.75, 404.125, 407.937]
    assert results[0.4079375][1] == bisected(0.488, 0.4079375)
    assert results[0.5] == ([488], 488)


def test_descent_tries_zero_last(tmp_path, monkeypatch):
    results = searched(tmp_path, monkeypatch, [-0.01, 0.001], descent("$bound"))
    tried = [488, 484.187, 480.375, 472.75, 457.5, 427, 366, 244, 122, 61, 30.5, 15.25, 7.625, 3.812, 0]
    assert results[-0.01] == (tried, None)
    assert results[0.001][0][-1] == 0 and results[0.001][1] == 0


@pytest.mark.parametrize("bound, count", [("0.008", 2), ("0.004", 1), ("0", 1)])
def test_descent_on_a_short_grid(tmp_path, monkeypatch, bound, count):
    search = lambda: rsnm.descent_lines("read", 0, VDD, 14, 13.5, bound) + ["echo rsnm_count $&count"]  # noqa: E731
    results = searched(tmp_path, monkeypatch, [-0.01, 0.0041], search)
    assert results[0.0041][1] == (4 if bound == "0.008" else float(bound) * 1e3)
    assert results[-0.01][0][-1] == 0 and results[-0.01][1] is None
    assert f"rsnm_count {count}" in (tmp_path / "search.log").read_text()


@pytest.mark.parametrize("levels, expected", [
    ({"read 1": 0.4921, "read 0": 0.5, "hsw 1": 0.389, "hsw 0": 0.3801}, {"read": 492, "hsw": bisected(0.388, 0.3801)}),
    ({"read 1": 0.4921, "read 0": 0.4899, "hsw 1": 0.389, "hsw 0": 0.389}, {"read": bisected(0.492, 0.4899), "hsw": 388}),
])
def test_control_section_hands_the_bound_over(tmp_path, monkeypatch, levels, expected):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    monkeypatch.setattr(rsnm, "trial_lines", lambda case, stored, *rest: stand_in(case, stored, *rest, f"threshold_{case}_{stored}"))
    lines = ["control section with a stand-in trial", ".param q_start=1.08 qb_start=0", "V1 a 0 {q_start}", "R1 a 0 1",
             *[f"V{name} {name} 0 pwl(0 0)" for name in ("rdstart", "wren", "pren")],
             ".control", *[f"let threshold_{name.replace(' ', '_')} = {level}" for name, level in levels.items()]]
    lines += [*rsnm.control_lines(VDD)[1:-1], "quit", ".endc", ".end"]
    log = rsnm.simulate(tmp_path, "\n".join(lines) + "\n", "control")
    trials = rsnm.read_trials(log, VDD)
    first = {case: next(trial for trial in trials[case] if trial[0] == 0) for case in rsnm.CASES}
    assert first == {"read": (0, 492, levels["read 0"] >= 0.492), "hsw": (0, 388, levels["hsw 0"] >= 0.388)}
    assert [mv for stored, mv, _ in trials["hsw"] if stored] == [392, 388]
    assert rsnm.margins(log, VDD) == pytest.approx(expected, abs=1e-3)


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
        trials = rsnm.read_trials((tmp_path / "rsnm.log").read_text(), VDD)[case]
        assert (0, result[case], True) in trials
    assert 100 < result["hsw"] < result["read"] < VDD * 1e3 / 2 + 50
