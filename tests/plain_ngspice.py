"""A bench deck run in plain ngspice at the nominal tt corner, with the kit cells it names."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_subcircuits(text):
    """The kit standard cells that the deck instantiates, copied from the kit netlist."""
    assert KIT_CELLS.is_file(), f"kit cell netlist not found at {KIT_CELLS}"
    library = KIT_CELLS.read_text()
    blocks = []
    for name in sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))):
        found = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.M | re.S)
        assert found, f"{name} is not in the kit netlist"
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n"


def edit(text, old, new):
    assert text.count(old) == 1, f"the deck no longer holds {old!r} exactly once"
    return text.replace(old, new)


def run_deck(tmp_path, text, timeout):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert MODELS.is_file(), f"kit models not found at {MODELS}"
    title, body = text.split("\n", 1)
    body = body.replace(".include ../cells/", f".include {ROOT}/cells/")
    (tmp_path / "kit_cells.spice").write_text(kit_subcircuits(text))
    header = f".lib {MODELS} tt\n.include kit_cells.spice\n.temp 25\n"
    (tmp_path / "run.sp").write_text(f"{title}\n{header}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=timeout, check=False)
    return result.stdout + result.stderr
