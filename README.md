# GUNDAR

GUNDAR is a 256-bit SRAM hard macro in SKY130 for a power-management chip. It holds the
sequencer's configuration and fault log on a 0.8 V retention rail while the rest of the chip
sleeps, and wakes to a correct read within 250 ns. The array is 16 by 16 PNN-10T cells with 4:1
bit interleaving, organised as 64 words of 4 bits. A read pulses the cells' column switches (CL
and CR) off, so the storage nodes never see the bitline, and a write sets CL and CR from the data
so that the side that must rise loses its pull-down.

Every block is a SPICE subcircuit of sky130_fd_pr devices in `cells/`, except the input latches
and the wake-up sequencer, which are kit standard cells (the sequencer is synthesised from
`rtl/gundar_seq.sv`).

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

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | access supply, 1.08 to 1.32 V, present in sleep, rises first and falls last |
| VRET | supply | retention rail, 0.8 V, never more than 0.3 V above VDD |
| VSS | ground | |
| CLK | input | 25 MHz, 50% duty, may run or stop in sleep |
| RST_N | input | asynchronous reset of the sequencer, low active, leaves the macro asleep |
| WAKE | input | high requests the awake state, asynchronous to CLK |
| CE, WE | input | access and write enables, taken at a rising CLK edge while READY is high |
| A[5:0], D[3:0] | input | word address (A[5:2] row, A[1:0] word) and write data, latched at the rising edge |
| Q[3:0] | output | read data, valid 15 ns after the edge at most, held until the next read, forced low while CLAMP is high |
| READY | output | high while accesses are taken, changes at falling CLK edges |

The input latches are open while CLK is low. An input must settle 4.5 ns before the rising edge and
be held for 1 ns after it (measured at ss_000C_1v08: 4.18 ns of setup for D and 0.44 ns of hold,
with `make setup-hold`). After WAKE rises, the sequencer switches the array to VDD and turns on the
weak header stage at the second rising edge (E2), the strong stage at E3, and releases the clamps
at E4. READY rises at the falling edge after E4, and the first access is taken at E5. When WAKE
falls, READY drops after the third edge (an access taken at that edge still completes), the
clamps return at the fourth, and the header and rail select turn off at the fifth. Q is forced low
by the clamp, not by READY, so a read taken at the edge where READY falls is still delivered.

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

## Results

The table was made by `make test` on a clean clone of commit ecceb7e with an empty HOME, on 24
December 2026 (`signoff run signoff/gundar.toml -j 5`, then `signoff run signoff/array.toml -j 5`).
The array and the bitcell are simulated from their extracted layouts (capacitance only) and every
other block from its schematic, so signoff reports the rows of signoff/gundar.toml as met on the
schematic. The bitline_split row of the array's own configuration is wholly extracted. The last
two verdicts were `SIGNOFF OPEN gundar`, because the rows of the model and the sequencer's flow have
no bench yet, and `SIGNOFF PASS array`. An earlier run of commit 9a11f4f gave the same figures
and failed only on its planted fault (see the design notes).

| Row | Limit | tt_025C_1v20 | ss_000C_1v08 | ff_085C_1v32 | sf_000C_1v08 | fs_085C_1v08 |
|---|---|---|---|---|---|---|
| pattern read errors, typical (function_typical) | 0 | 0 | | | | |
| pattern read errors (pattern_errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| words read by the pattern (pattern_reads) | 68 or more | 72 | 72 | 72 | 72 | 72 |
| half-selected cells that lost data (half_select_kept) | 0 | 0 | 0 | 0 | 0 | 0 |
| WAKE to first correct read (wake_time) | 250 ns | 201.4 ns | 210.0 ns | 199.4 ns | 212.3 ns | 202.4 ns |
| read access at 1.08 V (read_access), 0 and 85 C | 15 ns | | 12.40, 6.98 ns | | | |
| dynamic read SNM at 1.08 V, mean minus 3 sigma (read_snm) | 100 mV or more | 378.8 mV | 386.0 mV | 356.2 mV | 381.1 mV | 354.3 mV |
| write margin, mean minus 3 sigma (write_margin) | 100 mV or more | | 244.2 mV | | | |
| sleep current, both rails (sleep_current) | 1.5 uA | | | 0.71 uA | | |
| active power, 25 MHz (active_power) | 130 uW | 66.8 uW | | | | |
| sense amplifier offset, sigma (sa_offset, stretch) | none | 22.8 mV | | | | |
| pattern at 0.9 V (pattern_0v9, stretch) | 0 | 1 error | | | | |
| CLAMP to Q low at sleep entry (clamp_q_low, own row) | 2 ns | 0.52 ns | 1.78 ns | 0.30 ns | 1.92 ns | 0.68 ns |
| highest wordline through a wake (wake_wordline, own row) | 100 mV | | 10.5 mV | 24.2 mV | | |
| cells changed through a wake (wake_cells_kept, own row) | 0 | | 0 | 0 | | |
| far-cell bitline split time (array: bitline_split, own row) | 0.6 ns | 0.168 ns | 0.581 ns | 0.071 ns | 0.423 ns | 0.258 ns |

The mismatch rows use 200 fixed seeds on the extracted cell. In every seed the half-selected
write is the lower case of the read SNM bench. The write margin has a mean of 296.8 mV and a sigma
of 17.5 mV. The row pattern_0v9 is a stretch row and gates nothing, and the design notes give what
is known of its misses. `signoff run signoff/array.toml` passed DRC and LVS of both cells, and its
planted fault bitline_contact_one_side was caught by LVS of the array. The planted circuit fault
low_vt_header (the second header stage a low-threshold device) was caught by sleep_current, at
4.14 uA against 1.5 uA at ff_085C_1v32.

CI took 84 minutes of wall time on 8 cores (about 8 of them for `signoff/array.toml`), with at
most five whole-macro decks at once, and the machine used 18.2 GB at its peak. Each run uses one thread, so
its wall time is close to its CPU time. The pattern decks on the extracted array (14,000 capacitors)
took about 40% longer than on the schematic array:

| Bench | Runs | Time |
|---|---|---|
| pattern | 6 | 32 to 51 minutes each (sf_000C_1v08 the longest) |
| rsnm | 1,000 | about 4 s a sample |
| sa_offset, wm | 200 each | about 9 minutes each in all |
| access | 2 | 3 minutes each |
| sleep, power | 1 each | 5 and 6 minutes |
| wake | 2 | 3 minutes each |
| clamp | 5 | under 1 minute each |
| array_split (array configuration) | 5 | about 6 minutes each |

### Bitcell sizes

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

### Recorded runs

These runs are too long or too special for CI, and each is a make target whose output goes to
`build/records/`. All but access-corners ran on the schematic before the array was drawn, without
mismatch unless a sample count is given.

| Target | What it runs | Result |
|---|---|---|
| `make write-modes` | wm_window (highest BLB that writes inside a 20 ns window), 30 seeds, Table 1's mode against WWL held low | ss_000C_1v08: 234.6 mV against 105.9 mV (mean minus 3 sigma). fs_085C_1v08: 165.5 mV against 29.5 mV. Table 1's mode is kept |
| `make vret-lead` | power-up with VRET reaching 0.8 V while VDD is still 0 V | peak VRET current 0.043 mA at tt_025C_1v20 and 0.242 mA at ff_085C_1v32, 0.158 mA of it through one p+ junction of the rail select at ff |
| `make inrush` | wake from a discharged periphery rail, then a read | ff_085C_1v32: 1.59 mA at E2, 0.33 mA at E3, VDDA 107 mV down during the read. ss_000C_1v08: 0.26 mA, 0.16 mA and 46 mV. No cell changed |
| `make setup-hold` | setup and hold of A, D, CE and WE at the pins, one direction each | ss_000C_1v08: setup 3.22 to 4.18 ns (D the longest), hold 0.44 ns. ff_085C_1v32: setup 0.07 to 0.13 ns, hold 0.19 ns |
| `make access-corners` | access at every corner, 0 and 85 C, extracted array | read access 2.15 to 14.53 ns (sf_000C_1v08 and 0 C the slowest), split at SAE 247 mV at fs_085C_1v08 and 85 C, 383 mV or more elsewhere |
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

It also needs ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, the sky130A kit under `$PDK_ROOT`,
and Python 3 with NumPy and pytest. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the gate library, and the array generator with its output |
| `layout/` | the Magic scripts of the bitcell and the array |
| `rtl/` | the wake-up sequencer |
| `scripts/` | synthesis of the sequencer and its conversion to a SPICE netlist, pictures of the layout |
| `benches/` | ngspice decks, their stimulus generators and the pattern check |
| `signoff/` | the configuration, the locked limits and corners, and the pending list |
| `tests/` | unit tests, the sequencer testbench, and their cases |
| `doc/` | design review and design notes |
