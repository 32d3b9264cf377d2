"""The wake_ready deck's measurements, run on drawn waveforms with known edges."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "wake_ready.sp"
VDD = 1.2

# CLKD rises 2 ns after each edge (20 ns + k 40 ns) and falls 20 ns later: E4's close at 222 ns,
# E5's at 262 ns, J+3's at 422 ns and J+4's at 462 ns.
CLOSES = [20 + 40 * k + 2 for k in range(12)]


def pwl(node, changes):
    """A source on node stepping to each (ns, level) with 0.1 ns ramps, from 0 V."""
    points, level = ["0 0"], 0
    for time, new in changes:
        points += [f"{time}n {level * VDD:g}", f"{time + 0.1:g}n {new * VDD:g}"]
        level = new
    return f"V{node.replace('.', '_')} {node} 0 PWL({' '.join(points)})"


def measurement():
    """The deck's .csparam, .tran and control block."""
    text = DECK.read_text()
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert control, "the deck has no control block"
    return [re.search(r"(?m)^\.csparam .*$", text)[0], re.search(r"(?m)^\.tran .*$", text)[0], control[0]]


def run(tmp_path, readyi, readyl, starts):
    """Figures printed by the measurement, with READYI and the latch output changing at the given
    (ns, level) points and RDSTART pulsing 1 ns after each edge in starts."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    clkd = [step for time in CLOSES for step in ((time, 1), (time + 20, 0))]
    rdstart = [step for k in starts for step in ((20 + 40 * k + 1, 1), (20 + 40 * k + 5, 0))]
    lines = ["wake_ready measurement on drawn waveforms", f".param vdd={VDD}",
             pwl("xctrl.clkd", clkd), pwl("readyi", readyi), pwl("xctrl.readyl", readyl), pwl("rdstart", rdstart),
             *measurement(), ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60, check=False)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_known_edges(tmp_path):
    figures = run(tmp_path, [(225, 1), (424, 0)], [(250, 1), (445, 0)], range(6, 11))
    assert figures["ready_hold_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["ready_setup_ns"] == pytest.approx(12.0, abs=0.05)
    assert figures["first_access_edge"] == 5
    assert figures["last_access_after_j"] == 3
    assert figures["accesses"] == 5


def test_the_worse_edge_is_taken_in_either_order(tmp_path):
    figures = run(tmp_path, [(223, 1), (425, 0)], [(240, 1), (452, 0)], range(6, 11))
    assert figures["ready_hold_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["ready_setup_ns"] == pytest.approx(10.0, abs=0.05)


def test_a_late_ready_misses_e5(tmp_path):
    figures = run(tmp_path, [(260, 1), (424, 0)], [(265, 1), (445, 0)], range(7, 11))
    assert figures["ready_setup_ns"] == pytest.approx(-3.0, abs=0.05)
    assert figures["first_access_edge"] == 6
    assert figures["accesses"] == 4


def test_ready_before_the_e4_close_fails_hold(tmp_path):
    figures = run(tmp_path, [(221, 1), (424, 0)], [(230, 1), (445, 0)], range(6, 11))
    assert figures["ready_hold_ns"] == pytest.approx(-1.0, abs=0.05)


def test_a_ready_that_never_rises_gives_no_figure(tmp_path):
    figures = run(tmp_path, [], [], range(6, 11))
    assert "ready_setup_ns" not in figures
    assert "ready_hold_ns" not in figures
