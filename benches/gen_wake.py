#!/usr/bin/env python3
"""Types out the wake, inrush and VRET-leading power-up decks, which are committed beside it."""

import argparse
import sys
from pathlib import Path

from cell_loads import CELL_NETLIST, BenchError, line_gates, load_card

ROWS = [0, 5, 10, 15]
COLS = 16
E2, E3, E4, E5 = 20, 60, 100, 140   # rising CLK edges, ns
CLKQ = 0.4                          # sequencer flop delay, ns
STRESS_END = E4 - 10               # wake stress inputs drop here, so no access is taken after E4


def bit(r, c):
    return (r + c) % 2


def header(title, tstop_note):
    return [title, ".param vdd=1.32 vret=0.8"]


def includes(sense=False):
    names = ["gates", "power", "ctrl", "clcr", "rowdec", "column", "bitcell"]
    if sense:
        names.append("sense")
    return [f".include ../cells/gundar_{n}.spice" for n in names]


def supplies():
    return [
        "* supplies, VDD and VRET up as in sleep",
        "VIOsrc VIO 0 {vdd}",
        "VDDsrc vdd_src 0 {vdd}",
        "Rvdd vdd_src VDD 1",
        "VRETsrc vret_src 0 {vret}",
        "Rvret vret_src VRET 1",
    ]


def step(t_ns, rise):
    a, b = (0, "{vdd}") if rise else ("{vdd}", 0)
    return f"PWL(0 {a} {t_ns + CLKQ:g}n {a} {t_ns + CLKQ + 0.2:g}n {b})"


def sequencer(stress=False):
    """The sequencer's outputs. Under stress, READY is high and PRE_HOLD low from the start to
    STRESS_END, as if the periphery logic had powered up asking for a write while clamped."""
    lines = [
        "* sequencer outputs a flop delay after their edges: E2 at 20 ns (HDR_EN1, RSEL),",
        "* E3 at 60 ns (HDR_EN2), E4 at 100 ns (CLAMP, PRE_HOLD and READY).",
        "* CLAMP comes through a buf_2, as in the macro.",
        "Vclk clk_src 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)",
        "xbuf_clk clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_2",
        f"Vhdr1 hdr1_src 0 {step(E2, True)}",
        "xbuf_hdr1 hdr1_src 0 0 VDD VDD HDR_EN1 sky130_fd_sc_hd__buf_1",
        "xbuf_rsel hdr1_src 0 0 VDD VDD RSEL sky130_fd_sc_hd__buf_1",
        f"Vhdr2 hdr2_src 0 {step(E3, True)}",
        "xbuf_hdr2 hdr2_src 0 0 VDD VDD HDR_EN2 sky130_fd_sc_hd__buf_1",
        f"Vclamp clamp_src 0 {step(E4, False)}",
        "xbuf_clamp clamp_src 0 0 VDD VDD CLAMP sky130_fd_sc_hd__buf_2",
    ]
    if not stress:
        return lines + [
            "xbuf_pre clamp_src 0 0 VDD VDD PRE_HOLD sky130_fd_sc_hd__buf_1",
            f"Vready ready_src 0 {step(E4, True)}",
            "xbuf_ready ready_src 0 0 VDD VDD READYI sky130_fd_sc_hd__buf_1",
        ]
    ready = E4 + CLKQ
    return lines + [
        "",
        "* Stress: READY high and PRE_HOLD low until STRESS_END, with CE and WE high below, so the",
        "* control block asks for a write through the whole ramp and only CLAMPN keeps the wordlines low.",
        "Vlow low_src 0 0",
        "xbuf_pre low_src 0 0 VDD VDD PRE_HOLD sky130_fd_sc_hd__buf_1",
        f"Vstress stress_src 0 PWL(0 {{vdd}} {STRESS_END}n {{vdd}} {STRESS_END + 0.2:g}n 0)",
        f"Vready ready_src 0 PWL(0 {{vdd}} {STRESS_END}n {{vdd}} {STRESS_END + 0.2:g}n 0 {ready:g}n 0 {ready + 0.2:g}n {{vdd}})",
        "xbuf_ready ready_src 0 0 VDD VDD READYI sky130_fd_sc_hd__buf_1",
    ]


def pins(read=False, stress=False):
    if stress:
        out = ["* CE and WE high until STRESS_END, other pins idle", "Vidle idle_src 0 0"]
        for p in ["A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3"]:
            out.append(f"xbuf_{p.lower()} idle_src 0 0 VIO VIO {p} sky130_fd_sc_hd__buf_2")
        return out + ["xbuf_we stress_src 0 0 VIO VIO WE sky130_fd_sc_hd__buf_2",
                      "xbuf_ce stress_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2"]
    out = ["* pins idle" if not read else "* pins idle until a read of word 0 is taken at E5"]
    out.append("Vidle idle_src 0 0")
    for p in ["WE", "A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3"]:
        out.append(f"xbuf_{p.lower()} idle_src 0 0 VIO VIO {p} sky130_fd_sc_hd__buf_2")
    if read:
        out.append(f"Vce ce_src 0 PWL(0 0 {E5 - 15}n 0 {E5 - 14.8:g}n {{vdd}} {E5 + 25}n {{vdd}} {E5 + 25.2:g}n 0)")
        out.append("xbuf_ce ce_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2")
    else:
        out.append("xbuf_ce idle_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2")
    return out


def macro(sense=False):
    bl = " ".join(f"BL{c} BLB{c}" for c in range(COLS))
    clcr = " ".join(f"CL{c} CR{c}" for c in range(COLS))
    rwl = " ".join(f"RWL{r}" for r in range(16))
    wwl = " ".join(f"WWL{r}" for r in range(16))
    out = [
        "* periphery",
        "xpower HDR_EN1 HDR_EN2 RSEL CLAMP VDD VRET VDDP VDDA CLAMPB CLAMPN 0 gundar_power",
        "xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 READYI PRE_HOLD",
        "+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP 0 gundar_ctrl",
        "xrowdec RA0 RA1 RA2 RA3 RWLEN WWLEN CLAMPB",
        f"+ {rwl}",
        f"+ {wwl} VDDP 0 gundar_rowdec",
        "xclcr RDSTART WREN CS0 CS1 CS2 CS3 DL0 DL1 DL2 DL3 CLAMPN RWLEN WWLEN RWLR",
        f"+ {clcr} VDDP VDDA 0 gundar_clcr",
        f"xcolumn {bl}",
        "+ CA0 CA1 PREN WREN DL0 DL1 DL2 DL3 SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 CS0 CS1 CS2 CS3 VDDP 0 gundar_column",
        "",
        "* corner wire as in the top level, CLAMP standing for the clamp buffer's output",
    ]
    for net in ["CLAMP", "HDR_EN1", "HDR_EN2", "RSEL", "PRE_HOLD", "READYI"]:
        out.append(f"Cw{net.lower().replace('_', '')} {net} 0 10.8f")
    if sense:
        out += [
            "xsense SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 RWLR CLAMP CLAMPN READYI Q0 Q1 Q2 Q3 READY VDDP VDD 0 gundar_sense",
            "",
            "* pins into a kit inverter and 10 fF",
        ]
        for q in ["Q0", "Q1", "Q2", "Q3", "READY"]:
            out.append(f"xload_{q.lower()} {q} 0 0 VIO VIO {q.lower()}_load sky130_fd_sc_hd__inv_2")
        for q in ["Q0", "Q1", "Q2", "Q3", "READY"]:
            out.append(f"C{q.lower()} {q} 0 10f")
    else:
        out += [
            "",
            "* RWLR into the sense amplifier enable chain",
            "xload_rwlr RWLR 0 rwlr_load VDDP 0 gundar_nor2 wn=0.84 wp=2.5",
        ]
    return out


def widths(devices, count):
    """The gate widths of count cells on a line, as in '32 x 0.84 um'."""
    tally = {}
    for device in devices:
        tally[device.sizes["w"]] = tally.get(device.sizes["w"], 0) + count
    return " + ".join(f"{n} x {w:g} um" for w, n in tally.items())


def array(gates):
    out = [f"* rows {', '.join(map(str, ROWS))} as cells, one on each predecoder line"]
    for r in ROWS:
        for c in range(COLS):
            out.append(f"xcell_{r}_{c} BL{c} BLB{c} RWL{r} WWL{r} CL{c} CR{c} VDDA 0 gundar_bitcell")
        out.append("")

    # the rows not simulated, as gate loads sized from the cell
    others = 16 - len(ROWS)
    out.append(f"* the other twelve rows: access gates on their wordlines ({widths(gates['RWL'], COLS)} for RWL,")
    out.append(f"* {widths(gates['WWL'], COLS)} for WWL) and column switch gates on CL/CR ({widths(gates['CL'], others)})")
    for r in range(16):
        if r in ROWS:
            continue
        out.append(load_card(f"XMLR{r}", f"RWL{r}", gates["RWL"], COLS))
        out.append(load_card(f"XMLW{r}", f"WWL{r}", gates["WWL"], COLS))
    for c in range(COLS):
        for line in ("CL", "CR"):
            out.append(load_card(f"XML{line}{c}", f"{line}{c}", gates[line], others))
    out.append("")
    out.append("* wire estimates as in the array; bitlines also carry the other twelve drains")
    for r in range(16):
        out.append(f"Cw_RWL{r} RWL{r} 0 7f")
        out.append(f"Cw_WWL{r} WWL{r} 0 7f")
    for c in range(COLS):
        out.append(f"Cw_BL{c} BL{c} 0 15f")
        out.append(f"Cw_BLB{c} BLB{c} 0 15f")
        out.append(f"Cw_CL{c} CL{c} 0 12f")
        out.append(f"Cw_CR{c} CR{c} 0 12f")
    out.append("* pull-up drains of the other 192 cells")
    out.append("Cw_VDDA VDDA 0 80f")
    return out


def initial():
    out = ["* sleep state: VDDP discharged, the cells in a checkerboard on VRET",
           ".ic v(VDDP)=0"]
    for r in ROWS:
        for c in range(COLS):
            q = "{vret}" if bit(r, c) else "0"
            qb = "0" if bit(r, c) else "{vret}"
            out.append(f".ic v(xcell_{r}_{c}.q)={q} v(xcell_{r}_{c}.qb)={qb}")
    return out


def cell_measures(tend):
    out = ["* cells whose data changed between the start and the end"]
    for r in ROWS:
        for c in range(COLS):
            cell = f"xcell_{r}_{c}"
            out.append(f".meas tran q0_{r}_{c} find v({cell}.q) at=0")
            out.append(f".meas tran qb0_{r}_{c} find v({cell}.qb) at=0")
            out.append(f".meas tran q1_{r}_{c} find v({cell}.q) at={tend}n")
            out.append(f".meas tran qb1_{r}_{c} find v({cell}.qb) at={tend}n")
            out.append(f".meas tran flip_{r}_{c} param='(q0_{r}_{c}-qb0_{r}_{c})*(q1_{r}_{c}-qb1_{r}_{c})<0'")
    for r in ROWS:
        terms = "+".join(f"flip_{r}_{c}" for c in range(COLS))
        out.append(f".meas tran changed_{r} param='{terms}'")
    out.append(".meas tran wake_cells_changed param='" + "+".join(f"changed_{r}" for r in ROWS) + "'")
    return out


def wordline_measures(t_from, t_to, name):
    out = []
    for kind in ("RWL", "WWL"):
        for r in range(16):
            out.append(f".meas tran {kind.lower()}{r}_{name} max v({kind}{r}) from={t_from}n to={t_to}n")
    groups = []
    for kind in ("rwl", "wwl"):
        for g in range(4):
            a, b, c, d = (f"{kind}{4 * g + i}_{name}" for i in range(4))
            out.append(f".meas tran {kind}g{g}_{name} param='max(max({a},{b}),max({c},{d}))'")
            groups.append(f"{kind}g{g}_{name}")
    out.append(f".meas tran rwl_{name} param='max(max({groups[0]},{groups[1]}),max({groups[2]},{groups[3]}))'")
    out.append(f".meas tran wwl_{name} param='max(max({groups[4]},{groups[5]}),max({groups[6]},{groups[7]}))'")
    return out


def saves(extra=()):
    nodes = ["v(VDDP)", "v(VDDA)", "v(CLAMPB)", "v(CLAMPN)", "v(HDR_EN1)", "v(HDR_EN2)", "v(RSEL)", "v(CLAMP)"]
    nodes += [f"v(RWL{r})" for r in range(16)] + [f"v(WWL{r})" for r in range(16)]
    nodes += list(extra)
    out = [".save " + " ".join(nodes[:12])]
    rest = nodes[12:]
    while rest:
        out.append(".save " + " ".join(rest[:12]))
        rest = rest[12:]
    cells = []
    for r in ROWS:
        for c in range(COLS):
            cells += [f"v(xcell_{r}_{c}.q)", f"v(xcell_{r}_{c}.qb)"]
    while cells:
        out.append(".save " + " ".join(cells[:8]))
        cells = cells[8:]
    return out


def control(stop, step="20p", max_step="20p"):
    return [
        ".option klu",
        f".tran {step} {stop} 0 {max_step}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "* quit, or batch mode runs the whole transient a second time",
        "quit",
        ".endc",
        "",
        ".end",
    ]


def opening(title, gates, sense=False, stress=False, read=False):
    """Title, supplies, sequencer, pins, blocks and the four rows of cells with their start."""
    lines = [title, "* generated by benches/gen_wake.py", ".param vdd=1.32 vret=0.8"]
    lines += includes(sense)
    lines += [""] + supplies() + [""] + sequencer(stress) + [""] + pins(read, stress) + [""] + macro(sense) + [""] + array(gates)
    return lines + [""] + initial() + [""]


def closing(tend):
    return cell_measures(tend) + [""] + control(f"{tend}n")


def wake(gates):
    tend = 170
    lines = opening("GUNDAR wake from sleep with the periphery rail discharged and a write asked for, four rows of cells",
                    gates, stress=True)
    lines += ["* save only what the measures read"] + saves(["v(RWLEN)", "v(WWLEN)"]) + [""]
    lines += ["* highest wordline from sleep to the clamp release, and after it"]
    lines += wordline_measures(0, E4 + 1, "clamped")
    lines += wordline_measures(E4 + 1, tend, "released")
    lines += [
        "",
        "* the rails must have come up, or the wordline figure means nothing and is set to fail",
        f".meas tran vddp_e4 find v(VDDP) at={E4}n",
        f".meas tran vdda_e4 find v(VDDA) at={E4}n",
        ".meas tran wake_vddp_v param='vddp_e4'",
        ".meas tran wake_vdda_v param='vdda_e4'",
        ".meas tran rails_up param='(vddp_e4>0.95*vdd)*(vdda_e4>0.95*vdd)'",
        ".meas tran wake_wordline_mv param='rails_up ? 1000*max(rwl_clamped,wwl_clamped) : 9999'",
        ".meas tran wake_wordline_released_mv param='1000*max(rwl_released,wwl_released)'",
        "",
    ]
    return lines + closing(tend)


def inrush(gates):
    tend = E5 + 30
    lines = opening("GUNDAR wake inrush and array rail droop in the first read, four rows of cells", gates,
                    sense=True, read=True)
    lines += ["* save only what the measures read"]
    lines += saves(["i(VDDsrc)", "i(VRETsrc)", "v(VDD)", "v(CL0)", "v(CR0)", "v(RWL0)", "v(Q0)", "v(READY)"]) + [""]
    lines += [
        "* VDD current at E2 (weak header and rail select) and at E3 (strong header)",
        f".meas tran idd_e2 min i(VDDsrc) from={E2}n to={E3}n",
        f".meas tran idd_e3 min i(VDDsrc) from={E3}n to={E4}n",
        f".meas tran iret_e2 max i(VRETsrc) from={E2}n to={E3}n",
        ".meas tran inrush_e2_ma param='-1000*idd_e2'",
        ".meas tran inrush_e3_ma param='-1000*idd_e3'",
        ".meas tran inrush_e2_vret_back_ma param='1000*iret_e2'",
        f".meas tran inrush_vddp_e3_v find v(VDDP) at={E3}n",
        "",
        "* read of word 0 at E5: the CL/CR lines return through the rail select",
        f".meas tran vdda_before find v(VDDA) at={E5}n",
        f".meas tran vdda_low min v(VDDA) from={E5}n to={E5 + 25}n",
        f".meas tran cl0_low min v(CL0) from={E5}n to={E5 + 25}n",
        f".meas tran idd_read min i(VDDsrc) from={E5}n to={E5 + 25}n",
        f".meas tran qdd_read integ i(VDDsrc) from={E5}n to={E5 + 25}n",
        ".meas tran read_idd_ma param='-1000*idd_read'",
        ".meas tran read_charge_pc param='-1e12*qdd_read'",
        "* a read whose CL/CR pulse never came gives no droop, so it is set to fail",
        ".meas tran read_droop_mv param='cl0_low<0.1*vdd ? 1000*(vdda_before-vdda_low) : 9999'",
        ".meas tran read_vdda_min_v param='vdda_low'",
        "",
    ]
    return lines + closing(tend)


def vret_lead(gates):
    lines = ["GUNDAR power-up with VRET leading VDD, sequencer held in reset",
             "* generated by benches/gen_wake.py",
             ".param vdd=1.2 vret=0.8"]
    lines += includes()
    lines += [
        "",
        "* VRET up over the first microsecond, VDD from 2 to 3 us. VDD is held at 0 V, so it sinks",
        "* whatever VRET feeds back into it. A VDD left floating would rise instead.",
        "VDDsrc vdd_src 0 PWL(0 0 2u 0 3u {vdd})",
        "Rvdd vdd_src VDD 1",
        "VRETsrc vret_src 0 PWL(0 0 1u {vret})",
        "Rvret vret_src VRET 1",
        "",
        "* sequencer in reset on VDD: CLAMP high through a buf_2 as in the macro, header off, rail select on VRET",
        "Vseq seq_src 0 0",
        "xbuf_clamp VDD 0 0 VDD VDD CLAMP sky130_fd_sc_hd__buf_2",
        "xbuf_pre VDD 0 0 VDD VDD PRE_HOLD sky130_fd_sc_hd__buf_1",
        "xbuf_hdr1 seq_src 0 0 VDD VDD HDR_EN1 sky130_fd_sc_hd__buf_1",
        "xbuf_rsel seq_src 0 0 VDD VDD RSEL sky130_fd_sc_hd__buf_1",
        "xbuf_hdr2 seq_src 0 0 VDD VDD HDR_EN2 sky130_fd_sc_hd__buf_1",
        "xbuf_ready seq_src 0 0 VDD VDD READYI sky130_fd_sc_hd__buf_1",
        "",
        "* pins low, driven from VDD",
        "Vidle idle_src 0 0",
    ]
    for p in ["CLK", "CE", "WE", "A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3"]:
        lines.append(f"xbuf_{p.lower()} idle_src 0 0 VDD VDD {p} sky130_fd_sc_hd__buf_2")
    lines += [""] + macro() + [""] + array(gates)
    lines += [
        "",
        "* One p+ diffusion of the rail select's size on VRET in a well held at 0 V, on its own",
        "* source, so that its junction current can be set beside the 0.3 mA of the design review's",
        "* finding 3. Drain and source are both on VRET, so the figure is half the well current.",
        "Vjsrc junction_src 0 PWL(0 0 1u {vret})",
        "Rjsrc junction_src junction 1",
        "Vwell well 0 0",
        "XMJ junction junction junction well sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* every rail starts at 0 V",
        ".ic v(VDDP)=0 v(VDDA)=0",
        "",
        ".save v(VDD) v(VRET) v(VDDA) v(VDDP) v(CLAMPB) v(CLAMPN) i(VDDsrc) i(VRETsrc) i(Vwell)",
        "",
        "* VRET current while VDD is at 0 V, and the current that VRET pushes into VDD",
        ".meas tran iret_lead min i(VRETsrc) from=0 to=2u",
        ".meas tran iret_plateau find i(VRETsrc) at=1.9u",
        ".meas tran idd_back max i(VDDsrc) from=0 to=2u",
        ".meas tran iwell find i(Vwell) at=1.9u",
        ".meas tran vret_lead_ivret_peak_ma param='-1000*iret_lead'",
        ".meas tran vret_lead_ivret_ma param='-1000*iret_plateau'",
        ".meas tran vret_lead_ivdd_back_ma param='1000*idd_back'",
        ".meas tran vret_lead_vdda_v find v(VDDA) at=1.9u",
        ".meas tran vret_lead_vdd_v find v(VDD) at=1.9u",
        ".meas tran vret_lead_junction_ma param='500*iwell'",
        "",
        "* then VDD ramps",
        ".meas tran idd_ramp min i(VDDsrc) from=2u to=4u",
        ".meas tran iret_ramp min i(VRETsrc) from=2u to=4u",
        ".meas tran iret_end find i(VRETsrc) at=4u",
        ".meas tran vret_lead_ivdd_peak_ma param='-1000*idd_ramp'",
        ".meas tran vret_lead_ivret_ramp_ma param='-1000*iret_ramp'",
        ".meas tran vret_lead_ivret_end_ua param='-1e6*iret_end'",
        "",
    ]
    return lines + control("4u", "1n", "5n")


DECKS = {"wake.sp": wake, "inrush.sp": inrush, "vret_lead.sp": vret_lead}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    parser.add_argument("--cell", type=Path, default=CELL_NETLIST, help="netlist that sizes the loads")
    args = parser.parse_args()
    try:
        gates = line_gates(args.cell.read_text())
        decks = {name: deck(gates) for name, deck in DECKS.items()}
    except (BenchError, OSError) as error:
        sys.exit(f"gen_wake: {error}")
    for name, lines in decks.items():
        (args.out / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
