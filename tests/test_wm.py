"""The write margin deck finds the BLB level at which Q and QB cross."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"


def run_deck(folder, cell):
    """The wm deck at tt and 1.2 V with the bitcell replaced by a stand-in; returns ngspice's output."""
    if not LIBRARY.exists():
        pytest.fail(f"the kit's ngspice library is missing: {LIBRARY}")
    deck = (ROOT / "benches" / "wm.sp").read_text()
    includes = re.findall(r"(?m)^\.include (\S+)$", deck)
    assert "../cells/gundar_bitcell.spice" in includes
    for include in includes:
        target = cell if include.endswith("gundar_bitcell.spice") else (ROOT / "benches" / include).resolve()
        deck = deck.replace(f".include {include}\n", f'.include "{target}"\n')
    title, body = deck.split("\n", 1)
    folder.mkdir()
    (folder / "run.sp").write_text(f'{title}\n.lib "{LIBRARY}" tt\n.control\nset num_threads=1\n.endc\n{body}')
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def figure(output, name):
    """The last value printed under name, or None where ngspice printed none or 'failed'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output)
    return float(found[-1]) if found else None


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wm")
    cases = {"divider": CASES / "wm_divider_cell.spice", "low": CASES / "wm_low_divider_cell.spice",
             "stuck": CASES / "wm_stuck_cell.spice"}
    with ThreadPoolExecutor(len(cases)) as pool:
        runs = {name: pool.submit(run_deck, folder / name, cell) for name, cell in cases.items()}
    return {name: run.result() for name, run in runs.items()}


def test_known_trip(outputs):
    # q = 1.2 V / 4, and the sweep runs from VDD down
    assert figure(outputs["divider"], "wm_mv") == pytest.approx(300, abs=2)
    assert figure(outputs["divider"], "wm_v") == pytest.approx(0.3, abs=0.002)
    # wm_mv comes from a crossing of its own, which must agree with the measure of wm_v
    assert figure(outputs["divider"], "wm_mv") == pytest.approx(1e3 * figure(outputs["divider"], "wm_v"), abs=1e-3)


def test_trip_under_the_first_sweep(outputs):
    # q = 1.2 V / 8 is under the end of the first sweep, so only the second one, to 0 V, finds it
    assert figure(outputs["low"], "wm_mv") == pytest.approx(150, abs=2)
    assert figure(outputs["low"], "wm_v") == pytest.approx(0.15, abs=0.002)
    assert figure(outputs["low"], "wm_mv") == pytest.approx(1e3 * figure(outputs["low"], "wm_v"), abs=1e-3)


def test_no_trip_prints_no_margin(outputs):
    assert figure(outputs["stuck"], "wm_mv") is None
    assert re.search(r"wm_v\s*failed|failed", outputs["stuck"], re.I)
