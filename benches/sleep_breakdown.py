#!/usr/bin/env python3
"""GUNDAR sleep current by block and device group, CLK running and then stopped, each group on a supply of its own."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import CONTROL, KIT_CELL_BLOCKS, SEQ_NETLIST, BenchError, clock, kit_cells, pwl, simulate  # noqa: E402

ROWS = COLUMNS = 16
RESET_END = 30.0
CLOCK_STOP = 530.0
RUNNING = (100.0, 500.0)
STOPPED = (600.0, 1000.0)

# Instances that move to a supply of their own, by subcircuit. Whatever is left on the
# block's supply is the block's remainder.
POWER_GROUPS = {
    "header": ("XMH1", "XMH2"),
    "header_drive": ("xih1", "xih2"),
    "select": ("XMSV", "XMSR"),
    "select_drive": ("xirs", "xnv", "xnr", "xdv1", "xdv2", "xdr1", "xdr2"),
    "clamp_drive": ("xic1", "xic2", "xic3"),
}
SENSE_GROUPS = {
    "q_isolation": ("xison", "xqclamp", "xb0", "xb1", "xb2", "xb3"),
    "ready_drive": ("xrd1", "xrd2"),
}
SEQ_GROUPS = {"seq_clock": ("Xclock_gate",)}
SEQ_OPTIONAL = ("Xclock_entry",)

# CLK's edges on the clock entry's input return a fraction of a nanoampere to VDD, so that group
# may net a little below zero with CLK running.
RETURN_LIMIT_UA = {"seq_clock": 0.001}

# (figure, supply source, rail, what it is); each figure is the current drawn from that source. The
# control block's periphery rail is held at 0 V and counts in neither rail, because what the pins
# push into it comes from the pin drivers.
SUPPLIES = (
    ("header", "Vp_header", "VDD", "header stages XMH1 and XMH2, periphery rail at 0 V"),
    ("header_drive", "Vp_header_drive", "VDD", "header gate inverters"),
    ("select", "Vp_select", "VDD", "rail select XMSV and XMSR, array rail at VRET"),
    ("select_drive", "Vp_select_drive", "VDD", "rail-select drivers"),
    ("clamp_drive", "Vp_clamp_drive", "VDD", "clamp inverters of the power block"),
    ("clamp_buffer", "Vb_vdd", "VDD", "CLAMP buffer (buf_2)"),
    ("seq_logic", "Vq_vdd", "VDD", "sequencer flops and gates"),
    ("seq_clock", "Vq_clock", "VDD", "sequencer clock entry and clock gate"),
    ("pins", "Vi_vddp", "VDDP", "input pins into the control block, periphery rail at 0 V"),
    ("q_isolation", "Vo_q_isolation", "VDD", "Q isolation NAND2 and pin drivers"),
    ("ready_drive", "Vo_ready_drive", "VDD", "READY driver"),
    ("clcr", "Vk_vdda", "VRET", "CL/CR drivers on the array rail"),
    ("array", "Vc_array", "VRET", "array, 128 cells holding 1 and 128 holding 0"),
)


# netlist

def split_supply(text, subckt, supply, groups, optional=()):
    """A copy of subckt named subckt_split whose instances in each group take the node GROUP in place of
    supply, with one port per group added at the end. Every named instance must be there, except the
    optional ones, which join the first group when present."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {subckt}")
    lines = match.group(0).splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    header = joined[0].split()
    if supply.lower() not in (word.lower() for word in header[2:]):
        raise BenchError(f"{subckt} has no port {supply}")
    groups = {name: list(members) for name, members in groups.items()}
    if optional:
        groups[next(iter(groups))] += list(optional)
    owner = {member.lower(): name for name, members in groups.items() for member in members}
    found = set()

    body = []
    for line in joined[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*$" or words[0].lower() not in owner:
            body.append(line)
            continue
        name = words[0].lower()
        found.add(name)
        comment = line.find("$")
        card = line[:comment] if comment >= 0 else line
        nodes = card.split()
        if supply.lower() not in (node.lower() for node in nodes[1:]):
            raise BenchError(f"{words[0]} of {subckt} does not touch {supply}")
        nodes = [nodes[0]] + [owner[name] if node.lower() == supply.lower() else node for node in nodes[1:]]
        body.append(" ".join(nodes))

    wanted = {member.lower() for name, members in groups.items() for member in members} - {item.lower() for item in optional}
    if missing := sorted(wanted - found):
        raise BenchError(f"{subckt} has no instance {missing[0]}")
    ports = header[2:] + list(groups)
    return "\n".join([f".subckt {subckt}_split " + " ".join(ports), *body, ".ends"]) + "\n"


# deck

def deck(header, netlist_path, netlist, vdd, vret, kit):
    power = split_supply(netlist, "gundar_power", "VDD", POWER_GROUPS)
    sense = split_supply(netlist, "gundar_sense", "VDD", SENSE_GROUPS)
    seq = split_supply(SEQ_NETLIST.read_text(), "gundar_seq", "VDD", SEQ_GROUPS, SEQ_OPTIONAL)
    lines = [f"GUNDAR sleep breakdown, vdd={vdd:g}", f".include {header}", f".include {netlist_path}", kit,
             *KIT_CELL_BLOCKS, power, sense, seq, f"VIO VIO 0 {vdd:g}", ""]

    lines.append("* bench drivers: CLK runs and then stops, reset, and the sleep levels of the sequencer's outputs")
    stimulus = {"clk": clock(CLOCK_STOP), "rst_n": [(0, 0), (RESET_END, 1)], "high": [(0, 1)], "low": [(0, 0)]}
    for node, levels in stimulus.items():
        lines += [pwl(node, f"{node}_src", levels, vdd), f"x{node} {node}_src 0 0 VIO VIO {node} sky130_fd_sc_hd__buf_2"]

    lines += ["", "* power block, header and rail select off, periphery rail discharged, array rail at VRET",
              *(f"Vp_{name} p_{name} 0 {vdd:g}" for name in POWER_GROUPS),
              f"Vp_vdd p_vdd 0 {vdd:g}", f"Vp_vret p_vret 0 {vret:g}", "Vp_vddp p_vddp 0 0", f"Vp_vdda p_vdda 0 {vret:g}",
              "xpower low low low high p_vdd p_vret p_vddp p_vdda p_clampb p_clampn 0 "
              + " ".join(f"p_{name}" for name in POWER_GROUPS) + " gundar_power_split"]

    lines += ["", "* CLAMP buffer", f"Vb_vdd b_vdd 0 {vdd:g}", "xclampbuf high 0 0 b_vdd b_vdd b_clampbuf sky130_fd_sc_hd__buf_2"]

    lines += ["", "* sequencer, reset into sleep", f"Vq_vdd q_vdd 0 {vdd:g}", f"Vq_clock q_clock 0 {vdd:g}",
              "xseq clk rst_n low q_hdr_en1 q_hdr_en2 q_rsel q_clamp q_pre_hold q_ready q_vdd 0 q_clock gundar_seq_split"]

    lines += ["", "* input pins into the control block, low but for CLK", "Vi_vddp i_vddp 0 0",
              "xctrl clk " + " ".join(["low"] * 12) + " low high "
              + " ".join(f"i_{pin}" for pin in ("ra0", "ra1", "ra2", "ra3", "ca0", "ca1", "dl0", "dl1", "dl2", "dl3", "pren", "rdstart", "wren"))
              + " i_vddp 0 gundar_ctrl"]

    lines += ["", "* Q isolation and READY driver, clamped", f"Vo_vdd o_vdd 0 {vdd:g}",
              *(f"Vo_{name} o_{name} 0 {vdd:g}" for name in SENSE_GROUPS),
              "xsense 0 0 0 0 0 0 0 0 0 high low low o_q0 o_q1 o_q2 o_q3 o_ready 0 o_vdd 0 "
              + " ".join(f"o_{name}" for name in SENSE_GROUPS) + " gundar_sense_split"]
    for pin in ("q0", "q1", "q2", "q3", "ready"):
        lines.append(f"xo_l{pin} o_{pin} 0 0 VIO VIO o_{pin}_load sky130_fd_sc_hd__inv_2")

    lines += ["", "* CL/CR drivers clamped on the array rail", f"Vk_vdda k_vdda 0 {vret:g}",
              "xclcr 0 0 0 0 0 0 0 0 0 0 0 k_rwlen k_wwlen k_rwlr " + " ".join(f"k_cl{index} k_cr{index}" for index in range(COLUMNS))
              + " 0 k_vdda 0 gundar_clcr"]

    # Two lone cells stand for the array, each repeated in the figure, since the cells of a sleeping
    # array see the same rails and bitlines at 0 V.
    lines += ["", "* array cells on the retention rail, bitlines at 0 V", f"Vc_array c_array 0 {vret:g}"]
    for name, bit in (("s1", 1), ("s0", 0)):
        q, qb = (vret, 0) if bit else (0, vret)
        lines += [f"xc_{name} 0 0 0 0 c_array c_array c_array 0 gundar_bitcell", f".ic v(xc_{name}.q)={q:g} v(xc_{name}.qb)={qb:g}"]

    lines.append("")
    for name, source, *_ in SUPPLIES:
        for window, (start, stop) in (("run", RUNNING), ("stop", STOPPED)):
            lines.append(f".meas tran i_{name}_{window} avg i({source}) from={start:g}n to={stop:g}n")
    lines += [f".meas tran seq_clamp find v(q_clamp) at={STOPPED[1]:g}n",
              f".meas tran seq_hdr_en1 find v(q_hdr_en1) at={STOPPED[1]:g}n",
              f".tran 0.1n {STOPPED[1]:g}n 0 1n", *CONTROL, ".end"]
    return "\n".join(lines) + "\n"


def measure_names():
    names = [f"i_{name}_{window}" for name, *_ in SUPPLIES for window in ("run", "stop")]
    return names + ["seq_clamp", "seq_hdr_en1"]


# figures

def figures(values, vdd):
    """Current drawn from each supply in uA, CLK running and stopped, with the sums of each rail. The array's
    two cells count for half the array each. A group may return current to its rail only within the
    simulator's noise (1 pA), since every group in sleep is a load, except the clock entry (below). The pins'
    figure is signed."""
    if missing := [name for name in measure_names() if name not in values]:
        raise BenchError(f"{missing[0]} is missing from the breakdown's log")
    if values["seq_clamp"] < vdd / 2 or values["seq_hdr_en1"] > vdd / 2:
        raise BenchError("the sequencer did not settle in sleep")
    cells = ROWS * COLUMNS / 2
    out = {}
    for window in ("run", "stop"):
        for name, _, rail, _ in SUPPLIES:
            drawn = -values[f"i_{name}_{window}"] * 1e6
            if name == "array":
                drawn *= cells
            if drawn < -RETURN_LIMIT_UA.get(name, 1e-6) and rail != "VDDP":
                raise BenchError(f"{name} returns {-drawn:.3g} uA to its rail with CLK {'running' if window == 'run' else 'stopped'}")
            out[f"{name}_{window}_ua"] = drawn
        for rail in ("VDD", "VRET"):
            out[f"{rail.lower()}_{window}_ua"] = sum(out[f"{name}_{window}_ua"] for name, _, owner, _ in SUPPLIES if owner == rail)
        out[f"total_{window}_ua"] = out[f"vdd_{window}_ua"] + out[f"vret_{window}_ua"]
    return out


def main():
    try:
        header, netlist_path, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vret = float(os.environ["SIGNOFF_VRET"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        sys.exit(f"sleep_breakdown: {error.args[0]} is not set; run this through signoff")
    try:
        netlist = netlist_path.read_text()
        text = deck(header, netlist_path, netlist, vdd, vret, kit_cells(netlist, pdk_root))
        result = figures(simulate(folder, text, "breakdown", measure_names()), vdd)
    except (BenchError, OSError) as error:
        sys.exit(f"sleep_breakdown: {error}")
    for key, value in result.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
