"""Real-number model of GUNDAR and its read testbench, run in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "model_sim.sh"

FIGURE = re.compile(r"^(model_\w+) = (\S+)$", re.M)


def simulate(tmp_path, params):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    result = subprocess.run(["bash", str(SCRIPT), str(params), str(tmp_path / "work")],
                            capture_output=True, text=True, timeout=120, check=False)
    return result.returncode, result.stdout + result.stderr


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def run_case(tmp_path, name):
    code, log = simulate(tmp_path, CASES / name)
    assert code == 0, log
    return figures(log)


def test_known_answer(tmp_path):
    values = run_case(tmp_path, "model_nominal.params")
    assert values["model_access_ns"] == pytest.approx(2.5 + 3.0 + 1.5, abs=0.01)
    assert values["model_wake_ns"] == pytest.approx(37 + 4 * 40 + 7.0, abs=0.01)
    assert values["model_sleep_vdd_ua"] == pytest.approx(0.2 + 0.35 + 0.05, abs=1e-4)
    assert values["model_sleep_vret_ua"] == pytest.approx(0.7 + 0.1, abs=1e-4)
    assert values["model_sleep_ua"] == pytest.approx(1.4, abs=1e-4)
    assert values["model_idle_ua"] == pytest.approx(1.5 + 4.0 + 1.0, abs=1e-4)
    assert values["model_errors"] == 0


def test_slower_stage_moves_access(tmp_path):
    nominal = run_case(tmp_path, "model_nominal.params")
    slower = run_case(tmp_path, "model_slow_output.params")
    assert slower["model_access_ns"] - nominal["model_access_ns"] == pytest.approx(2.0, abs=0.01)
    assert slower["model_wake_ns"] - nominal["model_wake_ns"] == pytest.approx(2.0, abs=0.01)


def test_late_split_gives_errors(tmp_path):
    code, log = simulate(tmp_path, CASES / "model_late_split.params")
    assert code != 0, log
    assert figures(log)["model_errors"] > 0, log


@pytest.mark.parametrize("name, message", [
    ("model_missing_key.params", "has no key i_sleep_clcr_ua"),
    ("model_unknown_key.params", "unknown key i_idle_sequencer_ua"),
    ("model_garbled.params", "is not a key and a number"),
    ("model_repeated_key.params", "repeats the key vdd"),
    ("model_absent.params", "no parameter file"),
])
def test_bad_parameter_file_fails(tmp_path, name, message):
    code, log = simulate(tmp_path, CASES / name)
    assert code != 0, log
    assert message in log, log
    assert "model_access_ns" not in log


@pytest.mark.parametrize("ones, others", [(5.0, 3.0), (3.0, 5.0)])
def test_access_is_the_slower_read(tmp_path, ones, others):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "stub.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "model_stub.sv"),
                    str(ROOT / "benches" / "model_read.sv")], check=True, timeout=60)
    result = subprocess.run(["vvp", "-N", str(binary), f"+ones_ns={ones}", f"+others_ns={others}"],
                            capture_output=True, text=True, timeout=60, check=False)
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout)["model_access_ns"] == pytest.approx(max(ones, others), abs=0.01)
