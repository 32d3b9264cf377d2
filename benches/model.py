#!/usr/bin/env python3
"""GUNDAR model bench: block simulations give the model's parameters, the model reads in Icarus, and the
extracted macro reads at the same corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rsnm import BenchError, neighbour_load, ngspice_errors, subcircuit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")

# The control block and the sequencer are not in the netlist, which holds their kit cells extracted,
# so the block decks include them.
SEQ_NETLIST = ROOT / "build" / "seq" / "gundar_seq.spice"
KIT_CELL_BLOCKS = tuple(f".include {path}" for path in
                        (ROOT / "cells" / "gundar_gates.spice", ROOT / "cells" / "gundar_ctrl.spice", SEQ_NETLIST))

ROWS = COLUMNS = 16
BITS = WORDS = 4
READ_ROW = 15
PERIOD = 40.0
FIRST_EDGE = 20.0

# periphery deck: the sequencer's steps come from bench buffers, 1 ns after their CLK edges
WAKE_EDGE = 100.0
READS = ((220.0, 3, "1111"), (260.0, 2, "0000"))
IDLE_WINDOW = (360.0, 400.0)

# sleep deck
SEQ_RESET_END = 30.0
SEQ_SLEEP_WINDOW = (420.0, 660.0)
SEQ_WAKE = 663.0
SEQ_CLOCK_STOP = 900.0
SEQ_IDLE_WINDOW = (960.0, 1000.0)
CELL_SETTLE = (900.0, 1000.0)
SEQ_SLEEP_RETURN_UA = 0.001

STAGES = ("t_clk_rdstart_ns", "t_rdstart_clcr_ns", "t_clcr_rwl_ns", "t_rwl_split_ns", "t_rdstart_sae_ns", "t_sae_q_ns")
SPLIT_V = 0.12

# ngspice runs two threads unless told otherwise, and each run gets one core
CONTROL = (".control", "set num_threads=1", "run", "quit", ".endc")


# netlist

def line_capacitance(text, subckt, nets):
    """Capacitance in F on each of nets inside a subcircuit, every capacitor card that touches the net
    counted whole, as if its other plate were still."""
    _, body = subcircuit(text, subckt)
    wanted = {net.lower(): 0.0 for net in nets}
    for card in body:
        words = card.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise BenchError(f"can't read the capacitor card '{card}' of {subckt}")
        value = spice_number(words[3])
        for node in {words[1].lower(), words[2].lower()}:
            if node in wanted:
                wanted[node] += value
    return wanted


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"can't read the number '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def without_subcircuit(text, name):
    """The netlist with every definition of one subcircuit taken out, for decks that never instantiate it."""
    kept, inside, found = [], False, False
    for line in text.splitlines(keepends=True):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and inside:
            raise BenchError(f"the subcircuit {name} has no .ends")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = found = True
        elif not inside:
            kept.append(line)
        elif keyword == ".ends":
            inside = False
    if not found:
        raise BenchError(f"the netlist has no subcircuit {name}")
    if inside:
        raise BenchError(f"the subcircuit {name} has no .ends")
    return "".join(kept)


def kit_cells(netlist, pdk_root):
    """The kit cells that the bench's own drivers and loads use, where the netlist has none of them."""
    have = {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    missing = [name for name in BENCH_CELLS if name not in have]
    if not missing:
        return ""
    library = Path(pdk_root) / KIT_CELLS
    if not library.is_file():
        raise BenchError(f"the kit cell library {library} is missing")
    text = library.read_text()
    out = []
    for name in missing:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"the kit has no {name}")
        out.append(match.group(0))
    return "\n".join(out) + "\n"


# stimulus

def pwl(name, node, levels, vdd, edge=0.1):
    """A PWL source stepping between 0 and vdd at the given (time ns, level 0/1) points, with edge ns ramps."""
    points, last = [(0.0, levels[0][1])], levels[0][1]
    for time, level in levels[1:]:
        if level != last:
            points += [(time, last), (time + edge, level)]
            last = level
    text = " ".join(f"{time:g}n {vdd * level:g}" for time, level in points)
    return f"V{name} {node} 0 PWL({text})"


def clock(stop, start=FIRST_EDGE, period=PERIOD):
    levels, time = [(0.0, 0)], start
    while time < stop:
        levels += [(time, 1), (time + period / 2, 0)]
        time += period
    return levels


# periphery deck

def row_data():
    """Stored bit of every cell of the read row: word 3 holds 1111, word 2 0000, words 1 and 0 hold 1 and 0."""
    return {BITS * bit + word: {3: 1, 2: 0, 1: 1, 0: 0}[word] for bit in range(BITS) for word in range(WORDS)}


# nets between the blocks in the lower-left corner, 40 um of wire each in the top level
CORNER_NETS = ("CLAMP", "CLAMPBUF", "HDR_EN1", "HDR_EN2", "RSEL", "PRE_HOLD", "READYI")


def periphery_deck(header, netlist_path, netlist, cell_caps, array_caps, vdd, vret, kit):
    """The macro's periphery, without its sequencer, on a stand-in array: the 16 extracted cells of the read
    row, the other 15 cells of each column as one wide device for each line, and each line's extracted wire."""
    lines = [f"GUNDAR model bench, periphery on the read row, vdd={vdd:g}",
             f".include {header}", f".include {netlist_path}", kit, *KIT_CELL_BLOCKS,
             neighbour_load(netlist), ""]

    lines += ["* supplies, at their levels from the start so that the cells hold their .ic",
              f"VIO VIO 0 {vdd:g}",
              f"Vdd vdd_src 0 {vdd:g}", "Rvdd vdd_src VDD 1",
              f"Vret vret_src 0 {vret:g}", "Rvret vret_src VRET 1", ""]

    # sequencer steps
    step = 1.0
    seq = {"HDR_EN1": [(0, 0), (WAKE_EDGE + step, 1)], "RSEL": [(0, 0), (WAKE_EDGE + step, 1)],
           "HDR_EN2": [(0, 0), (WAKE_EDGE + PERIOD + step, 1)],
           "CLAMP": [(0, 1), (WAKE_EDGE + 2 * PERIOD + step, 0)], "PRE_HOLD": [(0, 1), (WAKE_EDGE + 2 * PERIOD + step, 0)],
           "READYI": [(0, 0), (WAKE_EDGE + 2 * PERIOD + step, 1)]}
    lines.append("* sequencer outputs, kit buffers on VDD as in the sequencer")
    for node, levels in seq.items():
        lines += [pwl(f"s_{node.lower()}", f"{node.lower()}_src", levels, vdd),
                  f"xs_{node.lower()} {node.lower()}_src 0 0 VDD VDD {node} sky130_fd_sc_hd__buf_2"]

    # inputs
    stop = IDLE_WINDOW[1]
    last_read = READS[-1][0]
    inputs = {"CLK": clock(last_read + PERIOD),
              "CE": [(0, 0), (READS[0][0] - 15, 1), (last_read + 25, 0)], "WE": [(0, 0)]}
    for index in range(6):
        levels = [(0, 0)]
        for edge, word, _ in READS:
            address = READ_ROW * WORDS + word
            levels.append((edge - 15, (address >> index) & 1))
        inputs[f"A{index}"] = levels
    for index in range(4):
        inputs[f"D{index}"] = [(0, 0)]
    lines.append("* pins through kit buffers")
    for node, levels in inputs.items():
        lines += [pwl(f"i_{node.lower()}", f"{node.lower()}_src", levels, vdd),
                  f"xi_{node.lower()} {node.lower()}_src 0 0 VIO VIO {node} sky130_fd_sc_hd__buf_2"]
    lines.append("")

    ports = lambda prefix, count: " ".join(f"{prefix}{index}" for index in range(count))  # noqa: E731
    pairs = lambda first, second: " ".join(f"{first}{index} {second}{index}" for index in range(COLUMNS))  # noqa: E731
    lines += [
        "* blocks",
        "xclampbuf CLAMP 0 0 VDD VDD CLAMPBUF sky130_fd_sc_hd__buf_2",
        "xpower HDR_EN1 HDR_EN2 RSEL CLAMPBUF VDD VRET VDDP VDDA CLAMPB CLAMPN 0 gundar_power",
        f"xctrl CLK CE WE {ports('A', 6)} {ports('D', 4)} READYI PRE_HOLD RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP 0 gundar_ctrl",
        f"xrowdec RA0 RA1 RA2 RA3 RWLEN WWLEN CLAMPB {ports('RWL', ROWS)} {ports('WWL', ROWS)} VDDP 0 gundar_rowdec",
        f"xclcr RDSTART WREN CS0 CS1 CS2 CS3 DL0 DL1 DL2 DL3 CLAMPN RWLEN WWLEN RWLR {pairs('CL', 'CR')} VDDP VDDA 0 gundar_clcr",
        f"xcolumn {pairs('BL', 'BLB')} CA0 CA1 PREN WREN DL0 DL1 DL2 DL3 SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 CS0 CS1 CS2 CS3 VDDP 0 gundar_column",
        "xsense SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 RWLR CLAMP CLAMPN READYI Q0 Q1 Q2 Q3 READY VDDP VDD 0 gundar_sense",
        "",
        "* corner wire as in the top level",
        *(f"Cw{net.lower().replace('_', '')} {net} 0 10.8f" for net in CORNER_NETS),
        "",
        "* Q and READY loads",
    ]
    for pin in ("Q0", "Q1", "Q2", "Q3", "READY"):
        lines += [f"xl_{pin.lower()} {pin} 0 0 VIO VIO {pin.lower()}_load sky130_fd_sc_hd__inv_2", f"Cl_{pin.lower()} {pin} 0 10f"]

    # stand-in array on its own rail branch, so its current is seen apart from the periphery's
    lines += ["", "* array: the read row's cells, the other rows lumped, on VDDA through an ammeter", "Vcells VDDA VDDA_CELLS 0"]
    data = row_data()
    for column in range(COLUMNS):
        lines.append(f"xr{column} BL{column} BLB{column} RWL{READ_ROW} WWL{READ_ROW} CL{column} CR{column} VDDA_CELLS 0 gundar_bitcell")
        lines.append(f"xn{column} BL{column} BLB{column} 0 0 CL{column} CR{column} VDDA_CELLS 0 gundar_bitcell_neighbours")
    for column, bit in data.items():
        q, qb = (vret, 0) if bit else (0, vret)
        lines.append(f".ic v(xr{column}.q)={q:g} v(xr{column}.qb)={qb:g}")

    lines += ["", "* extracted wire of every line less the part inside the read row's cells"]
    for net, total in sorted(array_caps.items()):
        kind, cells = real_cells(net)
        inside = cell_caps[kind] * cells
        # The array is the cell tiled, with shared edges, so a row line's whole wire is already in its
        # 16 cells, give or take the few percent that neighbouring cells share.
        value = total - inside
        if value < -0.1 * total:
            raise BenchError(f"the extracted wire of {net} is smaller than the cells' share of it")
        value = max(value, 0.0)
        if value > 0:
            lines.append(f"Cw_{net} {net} 0 {value:.4g}")

    lines += ["", "* sense line splits", "Bsplit3 split3 0 V=v(SD3)-v(SDB3)", "Bsplit2 split2 0 V=v(SDB2)-v(SD2)", ""]
    lines += periphery_measures(vdd)
    lines += [".option klu", f".tran 0.05n {stop:g}n 0 0.5n", *CONTROL, ".end"]
    return "\n".join(lines) + "\n"


def real_cells(net):
    """The cell port that an array line meets, and how many of the deck's extracted cells sit on it:
    the read row's 16 on its wordlines, none on other wordlines, one on every column line."""
    match = re.fullmatch(r"(blb|bl|cl|cr|rwl|wwl)(\d+)", net.lower())
    if not match:
        raise BenchError(f"{net} is not a line of the array")
    kind, index = match.group(1), int(match.group(2))
    if kind in ("rwl", "wwl"):
        return kind, COLUMNS if index == READ_ROW else 0
    return kind, 1


def periphery_measures(vdd):
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    out = [f".meas tran t_hdr when v(HDR_EN1)={half:g} rise=1",
           f".meas tran t_rsel when v(RSEL)={half:g} rise=1",
           f".meas tran t_vddp when v(VDDP)={high:g} rise=1 td={WAKE_EDGE - 5:g}n",
           f".meas tran t_vdda when v(VDDA)={high:g} rise=1 td={WAKE_EDGE - 5:g}n"]
    for index, (edge, word, value) in enumerate(READS):
        td = f"td={edge - 5:g}n"
        column = BITS * 3 + word
        cross = "rise" if value == "1111" else "fall"
        level = high if value == "1111" else low
        out += [f".meas tran r{index}_clk when v(CLK)={half:g} rise=1 {td}",
                f".meas tran r{index}_rdstart when v(RDSTART)={half:g} rise=1 {td}",
                f".meas tran r{index}_cl when v(CL{column})={low:g} fall=1 {td}",
                f".meas tran r{index}_rwl when v(RWL{READ_ROW})={half:g} rise=1 {td}",
                f".meas tran r{index}_split when v(split{word})={SPLIT_V:g} rise=1 {td}",
                f".meas tran r{index}_sae when v(xsense.sae)={half:g} rise=1 {td}"]
        out += [f".meas tran r{index}_q{bit} when v(Q{bit})={level:g} {cross}=1 {td}" for bit in range(BITS)]
    start, stop = IDLE_WINDOW
    out += [f".meas tran idle_vdd avg i(Vdd) from={start:g}n to={stop:g}n",
            f".meas tran idle_cells avg i(Vcells) from={start:g}n to={stop:g}n"]
    return out


def periphery_figures(values):
    """Stage times in ns (worse of the two reads), the rail ramps in ns and the idle currents in uA."""
    stages = {name: [] for name in STAGES}
    for index, (_, _, _) in enumerate(READS):
        get = lambda name: values[f"r{index}_{name}"] * 1e9  # noqa: E731
        q = max(get(f"q{bit}") for bit in range(BITS))
        crossings = [get("clk"), get("rdstart"), get("cl"), get("rwl"), get("split")]
        if sorted(crossings) != crossings or not get("rdstart") < get("sae") < q:
            raise BenchError(f"the read at {READS[index][0]:g} ns crosses its steps out of order: "
                             f"CLK {get('clk'):.3f}, RDSTART {get('rdstart'):.3f}, CL {get('cl'):.3f}, RWL {get('rwl'):.3f}, "
                             f"split {get('split'):.3f}, SAE {get('sae'):.3f}, Q {q:.3f} ns")
        stages["t_clk_rdstart_ns"].append(get("rdstart") - get("clk"))
        stages["t_rdstart_clcr_ns"].append(get("cl") - get("rdstart"))
        stages["t_clcr_rwl_ns"].append(get("rwl") - get("cl"))
        stages["t_rwl_split_ns"].append(get("split") - get("rwl"))
        stages["t_rdstart_sae_ns"].append(get("sae") - get("rdstart"))
        stages["t_sae_q_ns"].append(q - get("sae"))
    figures = {name: max(times) for name, times in stages.items()}
    figures["t_vddp_ramp_ns"] = (values["t_vddp"] - values["t_hdr"]) * 1e9
    figures["t_vdda_ramp_ns"] = (values["t_vdda"] - values["t_rsel"]) * 1e9
    figures["idle_vdd_ua"] = -values["idle_vdd"] * 1e6
    figures["idle_cells_ua"] = values["idle_cells"] * 1e6
    return figures


# sleep deck

def sleep_deck(header, netlist_path, vdd, vret, kit):
    """Each block in its sleep state on supplies of its own, four lone cells (holding 1 and 0, at VRET and
    at VDD) and the sequencer with CLK running, then awake with CLK stopped."""
    lines = [f"GUNDAR model bench, block currents, vdd={vdd:g}",
             f".include {header}", f".include {netlist_path}", kit, *KIT_CELL_BLOCKS,
             f"VIO VIO 0 {vdd:g}", ""]

    lines.append("* cells: the retention rail and VDD, bitlines at 0 in sleep and precharged when awake")
    cells = (("s1", vret, 1, 0), ("s0", vret, 0, 0), ("a1", vdd, 1, vdd), ("a0", vdd, 0, vdd))
    for name, rail, bit, bitline in cells:
        q, qb = (rail, 0) if bit else (0, rail)
        lines += [f"Vc_{name} c_{name} 0 {rail:g}", f"Vbl_{name} bl_{name} 0 {bitline:g}",
                  f"xc_{name} bl_{name} bl_{name} 0 0 c_{name} c_{name} c_{name} 0 gundar_bitcell",
                  f".ic v(xc_{name}.q)={q:g} v(xc_{name}.qb)={qb:g}"]

    lines += ["", "* header and rail select off, periphery rail discharged",
              f"Vp_vdd p_vdd 0 {vdd:g}", f"Vp_vret p_vret 0 {vret:g}", "Vp_vddp p_vddp 0 0", "Cp_vdda p_vdda 0 1p",
              pwl("p_clamp", "p_clamp_src", [(0, 1)], vdd), "xp_clamp p_clamp_src 0 0 VIO VIO p_clamp sky130_fd_sc_hd__buf_2",
              "xpower 0 0 0 p_clamp p_vdd p_vret p_vddp p_vdda p_clampb p_clampn 0 gundar_power"]

    lines += ["", "* CL/CR drivers clamped on the retention rail",
              f"Vk_vdda k_vdda 0 {vret:g}",
              "xclcr 0 0 0 0 0 0 0 0 0 0 0 k_rwlen k_wwlen k_rwlr " + " ".join(f"k_cl{index} k_cr{index}" for index in range(COLUMNS))
              + " 0 k_vdda 0 gundar_clcr"]

    lines += ["", "* Q isolation, READY driver and the CLAMP buffer on VDD",
              f"Vo_vdd o_vdd 0 {vdd:g}",
              pwl("o_clamp", "o_clamp_src", [(0, 1)], vdd), "xo_clamp o_clamp_src 0 0 VIO VIO o_clamp sky130_fd_sc_hd__buf_2",
              "xo_clampbuf o_clamp 0 0 o_vdd o_vdd o_clampbuf sky130_fd_sc_hd__buf_2",
              "xsense 0 0 0 0 0 0 0 0 0 o_clamp 0 0 o_q0 o_q1 o_q2 o_q3 o_ready 0 o_vdd 0 gundar_sense"]
    for pin in ("q0", "q1", "q2", "q3", "ready"):
        lines.append(f"xo_l{pin} o_{pin} 0 0 VIO VIO o_{pin}_load sky130_fd_sc_hd__inv_2")

    lines += ["", "* sequencer: reset, sleep with CLK running, wake, then CLK stopped",
              f"Vq_vdd q_vdd 0 {vdd:g}"]
    stimulus = {"clk": clock(SEQ_CLOCK_STOP), "rst_n": [(0, 0), (SEQ_RESET_END, 1)], "wake": [(0, 0), (SEQ_WAKE, 1)]}
    for node, levels in stimulus.items():
        lines += [pwl(f"q_{node}", f"q_{node}_src", levels, vdd), f"xq_{node} q_{node}_src 0 0 VIO VIO q_{node} sky130_fd_sc_hd__buf_2"]
    outputs = ("hdr_en1", "hdr_en2", "rsel", "clamp", "pre_hold", "ready")
    lines.append("xseq q_clk q_rst_n q_wake " + " ".join(f"q_{pin}" for pin in outputs) + " q_vdd 0 gundar_seq")
    for pin in outputs:
        lines.append(f"xq_l{pin} q_{pin} 0 0 VIO VIO q_{pin}_load sky130_fd_sc_hd__inv_2")

    start, stop = CELL_SETTLE
    lines += [""] + [f".meas tran i_cell_{name} avg i(Vc_{name}) from={start:g}n to={stop:g}n" for name, *_ in cells]
    lines += [f".meas tran i_power avg i(Vp_vdd) from={start:g}n to={stop:g}n",
              f".meas tran i_clcr avg i(Vk_vdda) from={start:g}n to={stop:g}n",
              f".meas tran i_other avg i(Vo_vdd) from={start:g}n to={stop:g}n",
              f".meas tran i_seq_sleep avg i(Vq_vdd) from={SEQ_SLEEP_WINDOW[0]:g}n to={SEQ_SLEEP_WINDOW[1]:g}n",
              f".meas tran i_seq_idle avg i(Vq_vdd) from={SEQ_IDLE_WINDOW[0]:g}n to={SEQ_IDLE_WINDOW[1]:g}n",
              f".meas tran seq_ready find v(q_ready) at={SEQ_IDLE_WINDOW[0]:g}n",
              f".meas tran seq_clamp find v(q_clamp) at={SEQ_SLEEP_WINDOW[1]:g}n",
              f".tran 0.1n {SEQ_IDLE_WINDOW[1]:g}n 0 1n", *CONTROL, ".end"]
    return "\n".join(lines) + "\n"


def sleep_figures(values, vdd):
    """Block currents in uA, each checked to have the sign of a current drawn from its rail."""
    if values["seq_clamp"] < vdd / 2 or values["seq_ready"] < vdd / 2:
        raise BenchError("the sequencer was not clamped in sleep or not ready after the wake")
    drawn = {name: -value * 1e6 for name, value in values.items() if name.startswith("i_")}

    # In sleep, CLK reaches only the clock entry's input, whose edges return a fraction of a
    # nanoampere to VDD, so the sequencer can net just below zero. It then counts as drawing nothing.
    idle = set()
    if -SEQ_SLEEP_RETURN_UA <= drawn.get("i_seq_sleep", 1.0) <= 0:
        drawn["i_seq_sleep"] = 0.0
        idle.add("i_seq_sleep")
    if negative := [name for name, value in drawn.items() if value <= 0 and name not in idle]:
        raise BenchError(f"{negative[0]} is not drawn from its rail ({drawn[negative[0]]:.4g} uA)")
    cells = ROWS * COLUMNS / 2
    return {
        "i_sleep_array_ua": cells * (drawn["i_cell_s1"] + drawn["i_cell_s0"]),
        "i_sleep_clcr_ua": drawn["i_clcr"],
        "i_sleep_power_ua": drawn["i_power"],
        "i_sleep_seq_ua": drawn["i_seq_sleep"],
        "i_sleep_vdd_other_ua": drawn["i_other"],
        "i_idle_array_ua": cells * (drawn["i_cell_a1"] + drawn["i_cell_a0"]),
        "i_idle_seq_ua": drawn["i_seq_idle"],
    }


# the extracted macro

def macro_deck(header, netlist_path, vdd, vret, kit):
    """The whole macro, extracted array, reading 1111 and 0000 on row 15 as the access bench does."""
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    lines = [f"GUNDAR model bench, read of the extracted macro, vdd={vdd:g}",
             f".include {header}", f".include {netlist_path}", kit,
             f".include {ROOT / 'cells' / 'gundar.spice'}",
             f".include {ROOT / 'benches' / 'macro_io.spice'}",
             f".include {ROOT / 'benches' / 'access_stimulus.spice'}",
             f"VIOsrc VIO 0 {vdd:g}",
             f"VDDsrc vdd_src 0 PWL(0 0 50n {vdd:g})", "Rvdd vdd_src VDD 1",
             f"VRETsrc vret_src 0 PWL(0 0 50n 0 100n {vret:g})", "Rvret vret_src VRET 1", ""]
    for name, cross, level, td in (("r", "rise", high, 455), ("f", "fall", low, 495)):
        lines.append(f".meas tran t_clk_{name} when v(CLK)={half:g} rise=1 td={td}n")
        lines += [f".meas tran t_q{bit}{name} when v(Q{bit})={level:g} {cross}=1 td={td}n" for bit in range(BITS)]
    lines += [f".save v(CLK) {' '.join(f'v(Q{bit})' for bit in range(BITS))}"]
    # VDD and VRET start at 0 V, so uic skips the operating point of an unpowered macro, and
    # transistors whose voltages stand still are bypassed, as in the access bench
    lines += [".option klu bypass=1", ".tran 0.1n 560n 0 0.5n uic", *CONTROL, ".end"]
    return "\n".join(lines) + "\n"


def macro_access(values):
    """CLK to the last Q within 10% of its rail, worse of the read of 1111 and of 0000, in ns."""
    times = []
    for name in ("r", "f"):
        q = max(values[f"t_q{bit}{name}"] for bit in range(BITS))
        if q <= values[f"t_clk_{name}"]:
            raise BenchError(f"Q of the read '{name}' settles before its CLK edge")
        times.append((q - values[f"t_clk_{name}"]) * 1e9)
    return max(times)


# runs

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.e]+)", re.I)


def simulate(folder, text, name, wanted):
    """Runs one deck in folder and returns its measures by name; every wanted one must be there."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return read_measures(log.read_text(errors="replace"), wanted, done.returncode, log)


def read_measures(output, wanted, code=0, log="the log"):
    errors = ngspice_errors(output)
    if code or errors:
        raise BenchError(f"ngspice failed (exit code {code}): {errors[0] if errors else 'see ' + str(log)}")
    values = {}
    for line in output.splitlines():
        if match := MEASURE.match(line):
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"can't read '{line.strip()}' in {log}") from None
    if missing := [name for name in wanted if name not in values]:
        raise BenchError(f"{missing[0]} is missing from {log}")
    return values


def periphery_names():
    names = ["t_hdr", "t_rsel", "t_vddp", "t_vdda", "idle_vdd", "idle_cells"]
    for index in range(len(READS)):
        names += [f"r{index}_{step}" for step in ("clk", "rdstart", "cl", "rwl", "split", "sae")]
        names += [f"r{index}_q{bit}" for bit in range(BITS)]
    return names


def write_params(path, params, corner):
    keys = ["vdd", "vret", "v_retain_min", *STAGES, "t_vddp_ramp_ns", "t_vdda_ramp_ns",
            "i_sleep_array_ua", "i_sleep_clcr_ua", "i_sleep_power_ua", "i_sleep_seq_ua", "i_sleep_vdd_other_ua",
            "i_idle_array_ua", "i_idle_periphery_ua", "i_idle_seq_ua"]
    if missing := [key for key in keys if key not in params]:
        raise BenchError(f"no figure for the model's {missing[0]}")
    lines = [f"# GUNDAR model parameters at {corner}, written by benches/model.py from its block simulations"]
    lines += [f"{key} {params[key]:.6g}" for key in keys]
    path.write_text("\n".join(lines) + "\n")


MODEL_FIGURES = ("model_access_ns", "model_wake_ns", "model_sleep_vdd_ua", "model_sleep_vret_ua", "model_sleep_ua",
                 "model_idle_ua", "model_errors")


def run_model(folder, params):
    work = folder / "model"
    done = subprocess.run(["bash", str(ROOT / "benches" / "model_sim.sh"), str(params), str(work)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the model's run failed (exit code {done.returncode}), see {folder / 'model.log'}")
    values = {}
    for line in done.stdout.splitlines():
        if match := MEASURE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    if missing := [name for name in MODEL_FIGURES if name not in values]:
        raise BenchError(f"the model printed no {missing[0]}")
    if values["model_errors"]:
        raise BenchError(f"the model read {values['model_errors']:g} words wrong")
    return values


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"the transistor access time {transistors} is not a time")
    return 100 * abs(model - transistors) / transistors


def main():
    try:
        header, netlist_path, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        vret = float(os.environ["SIGNOFF_VRET"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; run this through signoff")
    try:
        netlist = netlist_path.read_text()
        kit = kit_cells(netlist, pdk_root)
        cell_caps = line_capacitance(netlist, "gundar_bitcell", ["bl", "blb", "cl", "cr", "rwl", "wwl"])
        nets = [f"{kind}{index}" for kind in ("BL", "BLB", "CL", "CR") for index in range(COLUMNS)]
        nets += [f"{kind}{index}" for kind in ("RWL", "WWL") for index in range(ROWS)]
        array_caps = line_capacitance(netlist, "gundar_array", nets)
        array_caps = {net: array_caps[net.lower()] for net in nets}

        # The block decks read the netlist without the extracted array, which neither instantiates and
        # whose parse took about 6 s of each deck's set-up.
        blocks_path = folder / "blocks_cells.spice"
        blocks_path.write_text(without_subcircuit(netlist, "gundar_array"))
        periphery = periphery_figures(simulate(folder, periphery_deck(header, blocks_path, netlist, cell_caps, array_caps, vdd, vret, kit),
                                               "periphery", periphery_names()))
        sleep_names = [f"i_cell_{name}" for name in ("s1", "s0", "a1", "a0")]
        sleep_names += ["i_power", "i_clcr", "i_other", "i_seq_sleep", "i_seq_idle", "seq_ready", "seq_clamp"]
        blocks = sleep_figures(simulate(folder, sleep_deck(header, blocks_path, vdd, vret, kit), "blocks", sleep_names), vdd)

        # The cells are shown to hold at the retention rail's own level, and the model claims no lower one.
        params = {"vdd": vdd, "vret": vret, "v_retain_min": vret, **blocks,
                  **{key: periphery[key] for key in (*STAGES, "t_vddp_ramp_ns", "t_vdda_ramp_ns")}}
        params["i_idle_periphery_ua"] = periphery["idle_vdd_ua"] - periphery["idle_cells_ua"]
        if params["i_idle_periphery_ua"] <= 0:
            raise BenchError("the periphery draws no idle current")
        write_params(folder / "gundar.params", params, corner)
        model = run_model(folder, folder / "gundar.params")

        transistor_names = [f"t_clk_{name}" for name in "rf"] + [f"t_q{bit}{name}" for name in "rf" for bit in range(BITS)]
        transistors = macro_access(simulate(folder, macro_deck(header, netlist_path, vdd, vret, kit), "macro", transistor_names))
    except (BenchError, OSError) as error:
        sys.exit(f"model: {error}")

    for key in (*STAGES, "t_vddp_ramp_ns", "t_vdda_ramp_ns"):
        print(f"{key} = {params[key]:.4g}")
    print(f"model_access_ns = {model['model_access_ns']:.4g}")
    print(f"transistor_access_ns = {transistors:.4g}")
    print(f"access_error_pct = {error_pct(model['model_access_ns'], transistors):.3g}")
    for key in ("model_wake_ns", "model_sleep_ua", "model_sleep_vdd_ua", "model_sleep_vret_ua", "model_idle_ua"):
        print(f"{key} = {model[key]:.4g}")


if __name__ == "__main__":
    main()
