# GUNDAR

GUNDAR is a 256-bit SRAM hard macro in SKY130 for a power-management chip. It holds the
sequencer's configuration and fault log on a 0.8 V retention rail while the rest of the chip
sleeps, and wakes to a correct read within 250 ns. The array is 16 by 16 PNN-10T cells with 4:1
bit interleaving, organised as 64 words of 4 bits. A read pulses the cells' column switches (CL
and CR) off, so the storage nodes never see the bitline, and a write sets CL and CR from the data
so that the side that must rise loses its pull-down.

In sleep the macro draws 0.036 uA from VDD and VRET together at ff_085C_1v32 with CLK running in the
sleep bench (extracted array and kit cells, schematic periphery, clean-clone CI of commit 3879640),
against 0.83 uA before its header, rail select and Q pin drivers took high-threshold devices. The
bench powers the macro up from 0 V, and most of that is VRET still settling in its window (0.030 uA
of it is drawn from VRET). The breakdown by block, with the rails at their settled levels, gives
0.015 uA (an earlier run, on the kit's plain cell netlists). 256 of the kit's latches on an
always-on 1.32 V rail leak 0.035 uA there (datasheet, Sleep current).

Every block is a SPICE subcircuit of sky130_fd_pr devices in `cells/`, except the input latches
and the wake-up sequencer, which are kit standard cells (the sequencer is synthesised from
`rtl/gundar_seq.sv`). Every bench simulates the kit cells from the kit's layouts as Magic extracts
them, with their junctions and wiring.

## Block diagram

```
              VDD ──────────────┬──────────────────────────┬────────── VRET
                                │                          │
 WAKE, RST_N ──> gundar_seq ──> gundar_power: header VDD->VDDP, rail select VDD|VRET -> VDDA
 CLK ─────────┬─────────────────────────────────────────────────────────────
              v
 CE WE A D ─> gundar_ctrl ──> RA ──> gundar_rowdec ──> RWL[15:0] WWL[15:0] ─┐
 (latches     │  CLKB, CLKD    CA,DL ─> gundar_clcr ──> CL[15:0] CR[15:0] ──┤ (VDDA)
 open while   │  PREN, RDSTART,  WREN     (pulse generator, column drivers) │
 CLK is low)  └─────────────────────> gundar_column ──> BL/BLB[15:0] ───── gundar_array
                                     (precharge, 4:1 mux, write drivers)  16 x 16 PNN-10T
                                         │ SD/SDB[3:0]
                                         v
                                     gundar_sense ──> Q[3:0], READY (isolated by CLAMP)
```

VDDP is the gated periphery rail behind the two-stage PMOS header. VDDA is the array rail, which
the rail select connects to VDD when awake and to VRET in sleep.

## Results

The table below is written by `make results-table` from the `spec/values.csv` files of a whole
signoff run, and the same table stands in the datasheet. The array, the bitcell and the kit cells
are simulated from their extracted layouts (capacitance only) and every other block from its
schematic, with each of its lines carrying its estimated wire from the floorplan (design notes, Wire loads on the
undrawn periphery), so signoff reports the rows of signoff/gundar.toml and signoff/sequencing.toml
as met on the schematic.

<!-- results table, written by scripts/results_table.py; do not edit by hand -->
Made by the clean-clone CI of commit 3879640 on 28 December 2026 (`make test`: `signoff run signoff/gundar.toml -j 5` beside `signoff run signoff/array.toml -j 1` and `signoff run signoff/bitcell.toml -j 2`).

| Row | Limit | tt_025C_1v20 | ss_000C_1v08 | ff_085C_1v32 | sf_000C_1v08 | fs_085C_1v08 | Source |
|---|---|---|---|---|---|---|---|
| function_typical: pattern read errors at the typical corner | at most 0 | 0 |  |  |  |  | extracted array and kit cells, schematic periphery |
| pattern_errors: checkerboard and inverse row, read errors, extracted array | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted array and kit cells, schematic periphery |
| pattern_reads: words read and compared by the pattern | at least 68 | 72 | 72 | 72 | 72 | 72 | extracted array and kit cells, schematic periphery |
| half_select_kept: half-selected cells that lost their data during the pattern | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted array and kit cells, schematic periphery |
| pattern_0v9: pattern read errors at 0.9 V, 25 MHz, typical, 25 C | at most 0 (stretch) | 37 (0.9 V) |  |  |  |  | extracted array and kit cells, schematic periphery |
| read_access: read access from CLK to valid Q at 1.08 V, slow corner | at most 15 ns |  | 14.06 (0 C), 7.708 (85 C) |  |  |  | extracted array and kit cells, schematic periphery |
| read_snm: dynamic read SNM with the CL/CR pulse, mean minus 3 sigma at 1.08 V | at least 100 mV | 375.6 (1.08 V) | 382.6 (1.08 V) | 353.7 (1.08 V) | 378.5 (1.08 V) | 352.6 (1.08 V) | extracted cell, schematic drivers |
| write_margin: write margin, mean minus 3 sigma at 1.08 V, slow corner, 0 C | at least 100 mV |  | 244.2 |  |  |  | extracted cell |
| sa_offset: sense amplifier input offset, sigma, untrimmed | none (stretch) | 20.24 |  |  |  |  | schematic |
| wake_time: WAKE to the first correct read after 10 us at 0.8 V retention, with the sequencer | at most 250 ns | 201.4 | 211 | 199.4 | 211 | 203.4 | extracted array and kit cells, schematic periphery |
| sleep_current: sleep current of VDD and VRET together | at most 1.5 uA |  |  | 0.0361 |  |  | extracted array and kit cells, schematic periphery |
| active_power: active power, reads and writes alternating at 25 MHz | at most 130 uW | 89.36 |  |  |  |  | extracted array and kit cells, schematic periphery |
| model_access: read access of the model against the extracted transistors | at most 20 % | 0.0218 | 0.825 | 0.393 | 1.13 | 0.483 | model against the extracted macro and kit cells |
| seq_bench: failures of the sequencer's self-checking bench around the model | at most 0 | 0 |  |  |  |  | RTL and model, Icarus |
| seq_reset: unknown sequencer outputs after reset, Icarus | at most 0 | 0 |  |  |  |  | kit-cell netlist, Icarus |
| seq_routed: routing and DRC violations of the sequencer after the stock flow | at most 0 | 0 |  |  |  |  | stock OpenROAD flow, kit Liberty |
| seq_setup: worst setup slack of the sequencer at the slow and fast corners, 5% derate | at least 0 ns | 0.406 |  |  |  |  | stock OpenROAD flow, kit Liberty |
| seq_hold: worst hold slack of the sequencer at the slow and fast corners, 5% derate | at least 0 ns | 0.308 |  |  |  |  | stock OpenROAD flow, kit Liberty |
| access_corners: read access from CLK to valid Q, every corner at 0 and 85 C | at most 15 ns | 5.093 (0 C), 3.981 (85 C) | 14.06 (0 C), 7.708 (85 C) | 2.889 (0 C), 2.543 (85 C) | 13.61 (0 C), 6.209 (85 C) | 8.053 (0 C), 6.216 (85 C) | extracted array and kit cells, schematic periphery |
| split_at_sae: sense line split when SAE rises, worse of a read of 1 and of 0, every corner at 0 and 85 C | at least 173 mV | 522.5 (0 C), 352.7 (85 C) | 520.1 (0 C), 318.2 (85 C) | 399 (0 C), 399.4 (85 C) | 529.6 (0 C), 569.2 (85 C) | 249.3 (0 C), 302.6 (85 C) | extracted array and kit cells, schematic periphery |
| write_after_precharge: write driver gate after PREN at half VDD, worse of a write of 1 and of 0, every corner at 0 and 85 C | at least 0 ns | 1.205 (0 C), 0.924 (85 C) | 3.201 (0 C), 1.808 (85 C) | 0.644 (0 C), 0.6 (85 C) | 2.767 (0 C), 1.4 (85 C) | 2.006 (0 C), 1.413 (85 C) | extracted array and kit cells, schematic periphery |
| vret_sourcing: current drawn from VRET in sleep, CLK running | at least 0 uA |  |  | 0.0303 |  |  | extracted array and kit cells, schematic periphery |
| clamp_q_low: sleep entry, CLAMP rising to the last Q below 10% | at most 2 ns | 0.597 | 1.931 | 0.328 | 1.93 | 0.749 | extracted kit cells, schematic periphery |
| wake_wordline: highest RWL or WWL from sleep to the clamp release, periphery rail from 0 V, a write asked for | at most 100 mV |  | 6.592 | 8.747 |  |  | extracted kit cells, schematic periphery, cells loaded from the cell netlist |
| wake_cells_kept: cells of the four simulated rows whose data changed through the wake | at most 0 |  | 0 | 0 |  |  | extracted kit cells, schematic periphery, cells loaded from the cell netlist |
| first_access_e5: edge of the first access after WAKE rises, a read held at the inputs, every corner at 0 and 85 C | exactly 5 | 5 (0 C), 5 (85 C) | 5 (0 C), 5 (85 C) | 5 (0 C), 5 (85 C) | 5 (0 C), 5 (85 C) | 5 (0 C), 5 (85 C) | extracted kit cells, schematic periphery |
| last_access_j3: edges from J to the last access taken in sleep entry, every corner at 0 and 85 C | exactly 3 | 3 (0 C), 3 (85 C) | 3 (0 C), 3 (85 C) | 3 (0 C), 3 (85 C) | 3 (0 C), 3 (85 C) | 3 (0 C), 3 (85 C) | extracted kit cells, schematic periphery |
| ready_setup: READY at the control block's latch output before the latch closes at E5 and at J+4, every corner at 0 and 85 C | at least 2 ns | 16.6 (0 C), 17.53 (85 C) | 7.439 (0 C), 14.82 (85 C) | 18.21 (0 C), 18.54 (85 C) | 5.251 (0 C), 15.13 (85 C) | 16.24 (0 C), 17.14 (85 C) | extracted kit cells, schematic periphery |
| ready_hold: READY at the control block's latch input after the latch closed at E4 and at J+3, every corner at 0 and 85 C | at least 0.3 ns | 2.571 (0 C), 1.734 (85 C) | 13.43 (0 C), 4.92 (85 C) | 1.003 (0 C), 0.866 (85 C) | 12.87 (0 C), 3.586 (85 C) | 3.844 (0 C), 2.593 (85 C) | extracted kit cells, schematic periphery |
| bitline_split: RWL15 at 50% at its driver to a 120 mV split of BL15 and BLB15 at the column end, the column's other 15 cells holding the opposite data, worse of a read of 1 and of 0 | at most 0.6 ns | 0.17 | 0.587 | 0.0716 | 0.428 | 0.263 | extracted array |
| retention_hold: hold noise margin in sleep at VRET, CL and CR at VDDA, wordlines clamped, bitlines at 0 V, lower of a stored 1 and 0, mean minus 3 sigma | at least 100 mV | 274.5 (0 C), 286.4 (85 C) | 288 (0 C), 298.5 (85 C) | 259.6 (0 C), 273.5 (85 C) | 204.7 (0 C), 219 (85 C) | 335.9 (0 C), 330.4 (85 C) | extracted cell |
<!-- end of results table -->

The mismatch rows use 200 fixed seeds on the extracted cell. In every seed the half-selected
write is the lower case of the read SNM bench. The row pattern_0v9 is a stretch row and gates
nothing, and the design notes give what is known of its misses. `signoff run signoff/array.toml`
passed DRC and LVS of both cells. The four planted faults were each caught in that run:

| Fault | Slip | Caught by |
|---|---|---|
| low_vt_header | the second header stage a low-threshold device | sleep_current, 8.07 uA against 1.5 uA at ff_085C_1v32 |
| read_pulse_long_gates | the read pulse generator's first delay stage drawn as two inverters with 0.7 um gates | read_access, 21.42 ns against 15 ns at ss_000C_1v08 and 0 C |
| ready_from_state | READY registered from the state instead of the next state | seq_bench, 933 failures |
| bitline_contact_one_side | the bitline contact on the left half of the cell only | LVS of the array |

The clean-clone CI of commit 3879640 ran with nothing else on the machine (8 cores), with at most
five whole-macro decks at once, and took 104 minutes (6,214 s, rc 0, SIGNOFF PASS in all three
configurations). That is inside CI's limit of 120 minutes but over the 75-minute aim, so CI time
stays open (signoff/pending, and CI time in the attempts record). Its spec check of
`signoff/gundar.toml` took 5,622 s and its faults 585 s. `signoff/array.toml` (one core, spec
check 37 minutes) and `signoff/bitcell.toml` (two cores, 13 minutes) ran beside it and ended first.
The largest ngspice held 3.8 GB. Every run uses one thread. The times below are the wall time of
each run in that CI:

| Bench | Runs | Time |
|---|---|---|
| pattern | 6 | 35 to 44 minutes each, 232 in all (sf_000C_1v08 the longest, the 0.9 V run 35 minutes) |
| rsnm | 1,000 | 3.3 s a sample, 55 minutes in all |
| wm, sa_offset | 200 each | 13 and 40 minutes in all (sa_offset runs both latch states in every seed) |
| model | 5 | 7 minutes each, 34 in all |
| access | 10 | 3 to 5 minutes each, 43 in all |
| sleep, power | 1 each | 7.5 and 9 minutes |
| wake | 2 | 4.5 minutes each |
| wake_ready | 10 | about 1 minute each, 9 in all |
| clamp | 5 | about 1.6 minutes each |
| seq_flow, seq_bench, seq_reset | 1 each | 2.1 minutes, and under 1 s each |
| array_split (array configuration) | 5 | 67 minutes in all, 37 for the configuration |
| retention (bitcell configuration) | 2,000 | 24 minutes in all, 13 for the configuration |

The clean-clone CI of commit cbff50a, on the same decks (only documents changed), took 118 minutes
(7,081 s, rc 0, SIGNOFF PASS in all three configurations) with nothing else on the machine: its
spec check 6,530 s, the pattern runs 36 to 56 minutes each and 283 in all, an rsnm sample 3.5 s.
That is 2 minutes inside CI's limit.
The clean-clone CI of commit 1c6b0f2, whose decks differ from those of cbff50a only in the
second search of sa_offset, passed (rc 0, SIGNOFF PASS in all three configurations) but took 136
minutes (8,188 s) with nothing else on the machine, over CI's limit: its spec check 7,594 s, the
pattern runs 40 to 69 minutes each and 351 in all, an rsnm sample 4.7 s on average.

`make test` now runs the project's own rows of sleep entry and wake in `signoff/sequencing.toml`,
whose decks hold no whole macro, and then `signoff/array.toml` on one core, and
`signoff/bitcell.toml` and then the unit tests on two, beside the macro's configuration. The
clean-clone CI of commit 2c0234d, the first so arranged, took 116 minutes (6,952 s) with nothing
else on the machine but failed (rc 2): the access deck then ended at its last measure by ngspice's
autostop, which also printed error lines, so the access rows had no value. Every other row, fault
and configuration passed, with the figures above. The next commit takes autostop out again. A
clean-clone CI of it was not run; on a clean clone its fault read_pulse_long_gates gave read
accesses of 21.42 ns at 0 C and 10.42 ns at 85 C with no error (CI time in the attempts record).

The datasheet (`doc/datasheet.md`) gives the pins, the operating conditions,
power sequencing, timing, every row at every corner and the main curves.

## Drawn array

The bitcell is drawn by `layout/gundar_bitcell.tcl`, a Magic script whose parameters are the
device sizes of `cells/gundar_bitcell.spice`, and tiled 16 by 16 by `layout/gundar_array.tcl`.
Each half of the cell is one vertical NMOS strip (VSS, PD, NL, SW, Q, PG2, NL, PG1, bitline from
the bottom) beside its pull-up in a shared n-well, mirrored about the vertical axis. Only the
cross-couple differs between the halves: Q reaches the right gate on local interconnect and QB
reaches the left gate on metal 1. Odd rows are flipped so that neighbours share the bitline
contacts at the top edge and the VSS contacts and VDDA line at the bottom edge, and odd columns
are flipped so that they share the VSS line and the substrate taps.

| Layer | Lines |
|---|---|
| metal 1, vertical | VSS (column edges), CL, BL, BLB, CR |
| metal 2, horizontal | VDDA (bottom edge, shared), VSS, WWL, RWL |
| local interconnect | storage nodes, NL straps, contact pads |

The cell is 8.46 by 1.88 um (15.9 um2 at its pitch) and the array 135.4 by 30.1 um. The 2 um
pull-downs make the cell wide and short. `make layout` writes both views to `build/layout/`, and
`make layout-png` draws the pictures below from them.

![bitcell](doc/gundar_bitcell.png)

![lower-left corner of the array](doc/gundar_array_corner.png)

`signoff run signoff/array.toml` checks both cells with Magic's and KLayout's DRC, matches them
against their schematics with Netgen, and extracts capacitance only. The array schematic
(`cells/gundar_array.spice`) is written out flat from the bitcell netlist by `cells/gen_array.py`,
so the nodes of cell R, C are `xcell_R_C_q` and so on in the schematic and in the extracted
netlist alike. Extraction gives 36 fF of wire on each read wordline, 38 fF on each write
wordline, 6 fF on each bitline and 12 fF on each CL or CR line. In `signoff/gundar.toml` both cells
carry their layout, so every bench that instantiates the array or the cell simulates the extracted
netlist. The array's own row is the split time of the far cell (`benches/array_split.sp`): from
RWL at 50% at the decoder's driver to a 120 mV split at the column end, at most 0.6 ns, the
bitline's share of the read budget.

The planted layout fault `bitline_contact_one_side` draws the bitline contact on the left half
only, which leaves every BLB line without its cells. LVS of the array catches it.

## Model and sequencer

`model/gundar_model.sv` is a real-number SystemVerilog model of the macro with its pins. It runs
the sequencer's RTL and composes the rest from block figures of one corner: the access time as the
sum of its path stages, the wake time from the sequencer's edges and the rail ramps, and the
currents of VDD and VRET in sleep and awake. The model bench (`benches/model.py`, a command bench
of `signoff/gundar.toml`) makes those figures at each corner. It simulates the periphery around the
read row of extracted cells, with the other 15 rows as one wide device on each line and each line's
extracted wire, then each block in sleep on a supply of its own. It writes the parameter file, runs
the model in Icarus (`benches/model_read.sv`), reads the whole extracted macro with the access
bench's stimulus, and prints access_error_pct, the model's figures and each stage. Nothing is
cached, so each corner costs about 5 minutes, 4 of them in the whole-macro read.

The sequencer has three command benches with no corners. seq_bench (`benches/seq_bench.sv`) checks
the sequencer inside the model at every half cycle: wake from reset, sleep entry with an access at
every edge until READY falls, WAKE rising and falling at 48 phases of the clock and after every
edge of each sequence, runt pulses of the clock gate, and retention through sleep. The model there
reads `benches/seq_bench.params`, round figures for the logic alone. seq_reset
(`benches/seq_reset.sv`) resets the synthesised netlist in Icarus from nine states and at several
clock phases, with WAKE at 0, 1, unknown and toggling, and counts every unknown output.

seq_flow (`flow/seq/run_flow.sh`) takes the sequencer through the stock OpenROAD-flow-scripts flow
on sky130hd, from synthesis to GDS in `build/seq_flow/`, on a fixed 60 um die. The kit has no
sky130_fd_sc_hd Liberty between 1.08 and 1.32 V, so the flow repairs and we time at ss_n40C_1v28
and ff_n40C_1v56. `flow/seq/constraint.sdc` sets a 25 MHz clock on CLK with a 5% early and late
derate. The clock gate's output is timed as the same clock, RST_N keeps its recovery and removal
checks, and WAKE, which the synchroniser takes, has no hold check and a 5 ns bound. Each corner is
then timed alone on the routed database with the flow's SPEF, and the bench prints the worst setup
and hold slack and the sum of detailed-route, antenna and KLayout DRC violations. The flow's own
synthesis gives a different netlist from `scripts/synth_seq.tcl`, whose netlist the transistor
benches and the hazard check of `tests/seq/tb_gundar_seq.sv` use.

The planted logic fault `ready_from_state` registers READY from the state instead of the next
state, so the first access moves to E6 and an access at J+4 is taken while the clamps return. The planted circuit fault
`read_pulse_long_gates` draws the first delay stage of the read pulse generator as two inverters
with 0.7 um gates, which delays RWL, SAE and Q together. A slip inside the SAE chain or the output
latch's inverters stops the read instead of slowing it, because SAE is high only while the copied
wordline is (design notes).

## Bitcell sizes

| Devices | W/L (um) | Why |
|---|---|---|
| PUL, PUR | 0.42/0.35 | the long channel loses the write contest and cuts the cell's leakage at ff, 85 C from 1.2 nA to 0.04 nA |
| SWL, SWR | 0.64/0.15 | with PGL2 or PGR2 in parallel, the falling side's path into PGL1 or PGR1 in a write |
| PDL, PDR | 2.0/0.15 | 2.4 times PGL1, which holds the row's half-selected cells through a 20 ns write window |
| PGL1, PGR1 | 0.84/0.15 | the access device that sets the write contest, drain shared with the cell above |
| PGL2, PGR2 | 0.64/0.15 | write access, parallel to SWL and SWR |

In the write of the reference's Table 1 (RWL and WWL high, CL or CR low on the side that must
rise) the cut-off of the rising side is real, but the falling side keeps PGR2 in parallel with SWR,
so the write is a contest of the pull-up against the access stack. The first cell, with minimum
devices, missed the write margin by a wide margin (about 30 mV of mean minus 3 sigma at
ss_000C_1v08), and the design notes give the steps from there.

## Recorded runs

These runs are too long or too special for CI, and each is a make target whose output goes to
`build/records/`. Write-modes, vret-lead, inrush and crossings ran on the schematic before the
array was drawn. Setup-hold was run again after the wordline driver was re-sized for the extracted
load (its deck loads the decoder and the column drivers from the cell netlist), and gave the same
figures. Access-corners ran with the lines' wire, the latch drivers of the address and data lines
and device bypass (``signoff sim`` of access at every corner), and sa-offset-corners with the wire.
Wm-column and input-path ran with the wire and before the latch drivers. Every result below but
wake-entry's came from the kit's plain cell netlists, before the kit cells were simulated from their
extracted layouts, and from the sequencer that raised READY at a falling edge. No run uses mismatch
unless a sample count is given.

| Target | What it runs | Result |
|---|---|---|
| `make write-modes` | wm_window (highest BLB that writes inside a 20 ns window), 30 seeds, Table 1's mode against WWL held low | ss_000C_1v08: 234.6 mV against 105.9 mV (mean minus 3 sigma). fs_085C_1v08: 165.5 mV against 29.5 mV. Table 1's mode is kept |
| `make vret-lead` | power-up with VRET reaching 0.8 V while VDD is still 0 V | peak VRET current 0.043 mA at tt_025C_1v20 and 0.242 mA at ff_085C_1v32, 0.158 mA of it through one p+ junction of the rail select at ff |
| `make inrush` | wake from a discharged periphery rail, then a read | with the high-threshold header and rail select: ff_085C_1v32 1.49 mA at E2, 0.26 mA at E3, VDDA 101.8 mV down during the read. ss_000C_1v08: 0.20 mA, 0.24 mA and 34.0 mV. No cell changed. Before the change: 1.59 mA, 0.33 mA and 107 mV at ff |
| `make sleep-breakdown` | each block of the sleeping macro on a supply of its own, CLK running and stopped, ff_085C_1v32 and tt_025C_1v20 | ff_085C_1v32, CLK running: 0.0150 uA, 0.0109 uA of it the 256 cells (0.118 uA before the Q pin drivers took high-threshold PMOS). tt_025C_1v20: 0.0015 uA. The datasheet gives every block |
| `make q-path` | the sense block alone: SAE to Q, CLAMP to Q low and the clamped leakage of its VDD pin, every corner | ss_000C_1v08: 3.23 ns, 1.82 ns. sf_000C_1v08: 2.92 ns, 1.96 ns. ff_085C_1v32: 0.11 nA |
| `make sleep-corners` | the sleep bench at every corner, 0 and 85 C, CLK running and stopped | before the Q pin change: at most 0.142 uA (ff_085C_1v32, 85 C, CLK running), VRET sourcing at every point. The datasheet gives every point |
| `make sleep-checks` | wake and active power after a change to the header or the rail select | wake_wordline 11.1 mV at ff_085C_1v32 and 6.9 mV at ss_000C_1v08 with no cell changed, 67.45 uW at tt_025C_1v20 |
| `make retention-records` | the retention bench at 0.8 V and at 0.76 V, and the data-retention voltage, 200 seeds at every corner, 0 and 85 C, extracted cell | at least 186.9 mV of mean minus 3 sigma at 0.76 V (sf_000C_1v08, 0 C), data-retention voltage at most 438.5 mV |
| `make setup-hold` | setup and hold of A, D, CE and WE at the pins, one direction each | ss_000C_1v08: setup 3.22 to 4.18 ns (D the longest), hold 0.44 ns. ff_085C_1v32: setup 0.07 to 0.13 ns, hold 0.19 ns |
| `make access-corners` | access at every corner, 0 and 85 C, extracted array | read access 2.52 to 13.94 ns (ss_000C_1v08 and 0 C the slowest, sf_000C_1v08 and 0 C 13.67 ns), split at SAE 255.7 mV at fs_085C_1v08 and 0 C and up to 563.6 mV, write drivers 0.63 to 3.17 ns after PREN. The ff section at 1.08 V, before the wire: 6.02 ns and 195.2 mV at 0 C, 4.10 ns and 295 mV at 85 C |
| `make sa-offset-corners` | sa_offset, 200 seeds at every corner, the output latch at 0 and at 1 in every seed | mean and sigma: tt_025C_1v20 -2.00 and 20.24 mV, ss_000C_1v08 -1.68 and 17.82 mV, ff_085C_1v32 -2.47 and 23.39 mV, sf_000C_1v08 -1.33 and 15.04 mV, fs_085C_1v08 -2.25 and 21.50 mV. Both latch states gave the same offset in every seed but one at sf, 1 mV apart |
| `make wm-column` | wm_column, the write of one cell of the real column slice with its floating bitline and 16 extracted cells, the write driver's source lifted until the cell no longer flips, 200 seeds | ss_000C_1v08: mean 173.7 mV, sigma 12.7 mV, mean minus 3 sigma 135.5 mV. fs_085C_1v08: 147.6, 12.0 and 111.7 mV |
| `make input-path` | input_path, the input latches, decoder, word selects and write enables under the pattern's cycles on an ideal periphery rail, at 0.9 V and tt with the inputs 0, 1.5 and 2 ns earlier, and at ss, tt and ff | no word select or write wordline of another word or row above 0.74 mV in any write; hold at the pins at 0.9 V between -0.03 and 0.51 ns; at 0.9 V the latch outputs settle 2.61 ns after the next edge, far sooner than in the whole macro (wake-entry) |
| `make wake-entry` | wake_entry, the whole macro from reset with the array set by initial conditions: a wake, the first reads, the pattern's cycles 67 to 74 and the sleep entry, 24 cycles at 0.9 V and 1.2 V, judged by the pattern's check | with the kit cells extracted and READY rising at E4: 1.2 V no error; 0.9 V 2 errors (the first read after the wake gave 0000 for 1111, and Q was not 0000 within 2 ns of CLAMP), the writes of cycles 13 and 14 lost and cells 15_0, 15_4, 15_8 and 15_12 flipped (design notes, READY missed E5 on the drawn kit cells) |
| `make datasheet-runs` | access at ss_000C_1v08, tt_025C_1v20 and ff_085C_1v32, sleep at ff_085C_1v32 and tt_025C_1v20, each at 0, 25, 50 and 85 C, and wm and rsnm with 200 seeds at ss_000C_1v08, extracted array and cell | the curves of the datasheet, drawn by `make datasheet-plots` (which needs matplotlib) into `doc/`, with every point in `doc/datasheet_curves.csv` |
| `make crossings` | wm, rsnm, sa_offset, clamp and wake at the ff section at 85 C and 1.08 V, the fs section at 0 C and the sf section at 85 C | every block works and every row of these benches holds there (for example wm 335.6, 217.6 and 415.6 mV, rsnm 376, 404 and 376 mV, Q low 0.53, 0.83 and 0.76 ns after CLAMP) |

The 200-seed wm run at fs_085C_1v08, where writes are hardest, gave a mean of 220.7 mV, a sigma of
17.7 mV and 167.7 mV of mean minus 3 sigma (`signoff sim signoff/gundar.toml wm --corner
fs_085C_1v08 --samples 200`). The design has no resistor or capacitor of the kit, so the crossing
of passives against transistors has nothing to move. Its only passives are the estimated wire
loads of the array, which the extracted array replaces.

## Commands

Two commands do all the work, from the repository root:

| Command | What it does |
|---|---|
| `make pattern` | builds the sequencer netlist and the generated files, then runs the pattern at tt_025C_1v20 (the main job) |
| `make test` | builds everything from source and runs the unit tests, the sequencer testbench and `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off tool of this flow (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are still open,
they stand in `signoff/pending` with their reasons, and the verdict is `SIGNOFF OPEN`.

It also needs ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, GNU make and time, and
Python 3 with NumPy and pytest. `.ci/run` installs make, time and the Python packages and runs
`make test`. After a signoff run, `make results-table RESULTS_RUN="..."` writes its figures into the
table of this README and of the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the gate library, and the array generator with its output |
| `layout/` | the Magic scripts of the bitcell and the array |
| `rtl/` | the wake-up sequencer |
| `model/` | the real-number SystemVerilog model of the macro |
| `flow/` | the sequencer's stock OpenROAD flow, its constraints and reports |
| `scripts/` | synthesis of the sequencer and its conversion to a SPICE netlist, pictures of the layout, the datasheet's curves and results table |
| `benches/` | ngspice decks, their stimulus generators, the pattern check, the model bench and the sequencer's benches |
| `signoff/` | the configurations, the locked limits and corners, and the pending list |
| `tests/` | unit tests, the sequencer testbench, and their cases |
| `doc/` | datasheet, design review, design notes, attempts at open aims, pictures |
