"""Every kit cell that the macro and its benches use is simulated from its extracted layout."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the cells and benches that both of the macro's configurations simulate
CONFIG = ROOT / "signoff" / "gundar_common.toml"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")

# netlists and benches that instantiate kit cells, the sequencer as synthesised
SOURCES = ["cells/*.spice", "benches/*.sp", "benches/*.spice", "benches/*.py", "build/seq/gundar_seq.spice"]

# command benches, whose netlist holds only the cells that they list
COMMAND_BENCHES = ("model", "sleep_breakdown")


def used_cells():
    found = set()
    for pattern in SOURCES:
        paths = sorted(ROOT.glob(pattern))
        assert paths, f"nothing matches {pattern}; build the netlists first"
        for path in paths:
            found |= set(KIT_CELL.findall(path.read_text()))
    return found


def extracted_cells(config):
    return {cell["name"] for cell in config.get("cell", []) if KIT_CELL.fullmatch(cell["name"]) and cell.get("parasitics") == "c"}


def unlisted(config, used):
    """Kit cells that are used but not extracted, and command benches that leave some out."""
    missing = sorted(used - extracted_cells(config))
    for bench in config.get("bench", []):
        if bench["name"] in COMMAND_BENCHES:
            missing += [f"{bench['name']}: {name}" for name in sorted(extracted_cells(config) - set(bench["cell"]))]
    return missing


def test_every_kit_cell_is_extracted():
    config = tomllib.loads(CONFIG.read_text())
    assert unlisted(config, used_cells()) == []


def test_the_sequencer_cells_are_seen():
    assert "sky130_fd_sc_hd__dlclkp_1" in used_cells()


def test_a_cell_left_out_is_reported():
    config = {"cell": [{"name": "sky130_fd_sc_hd__buf_2", "parasitics": "c"}, {"name": "sky130_fd_sc_hd__inv_2"}],
              "bench": [{"name": "model", "cell": ["gundar_array"]}]}
    assert unlisted(config, {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"}) == \
        ["sky130_fd_sc_hd__inv_2", "model: sky130_fd_sc_hd__buf_2"]
