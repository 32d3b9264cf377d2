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

## Results

All figures come from the schematic (no block is drawn yet), simulated in ngspice with the kit's
models. They were made by `make test` (which runs `signoff run signoff/gundar.toml`) on a clean
clone of commit 4713963, on 24 December 2026. The rows that need a bench not built yet, and the
rows still missed, are open in `signoff/pending`.

| Row | Limit | tt_025C_1v20 | Worst corner | Status |
|---|---|---|---|---|
| pattern read errors, typical (function_typical) | 0 | 0 | | met |
| pattern read errors (pattern_errors) | 0 | 0 | 1 at ss_000C_1v08 (Q late after CLAMP) | missed at ss (open) |
| words read by the pattern (pattern_reads) | 68 or more | 72 | 72 | met |
| half-selected cells that lost data (half_select_kept) | 0 | 55 (at the first wake) | 55 at tt_025C_1v20 | missed at tt (open) |
| WAKE to first correct read (wake_time) | 250 ns | 201.4 ns | 212.0 ns at sf_000C_1v08 | met |
| read access at 1.08 V, slow corner (read_access) | 15 ns | | 11.80 ns at ss, 0 C (6.87 ns at 85 C) | met on the schematic |
| sleep current, both rails (sleep_current) | 1.5 uA | | 1.02 uA at ff_085C_1v32 | met |
| active power, 25 MHz (active_power) | 130 uW | 64.4 uW (2.58 pJ a cycle) | | met |
| pattern at 0.9 V (pattern_0v9, stretch) | 0 | 10 errors, 32 flips | | missed, gates nothing |
| read SNM, write margin, offset, model, sequencer rows | | | | no bench yet (open) |

An earlier run of the same benches, before the last two changes in the design notes, missed
pattern_errors and half_select_kept at fs_085C_1v08 instead and had no flips at tt. Runs that
differ this much between small changes point at a marginal event, and the design notes list both.

One pattern run at tt_025C_1v20 takes about 45 minutes of CPU on one core (ngspice 45 with KLU),
within the plan's 60 minutes, and holds about 3.5 GB. In the earlier run the read path at
ss_000C_1v08 and 0 C, as the access bench prints it, was 1.50 ns from CLK to RDSTART, 3.33 ns to CL
and CR below 10%, 1.93 ns to RWL above 90%, 0.35 ns to a 120 mV split, 2.45 ns to SAE and 2.37 ns
to Q, with the read pulse ending 0.94 ns after SAE. In the clean-clone run the pulse ended 1.14 ns
after SAE there, and CL and CR returned 1.19 ns (0 C) and 0.49 ns (85 C) after RWL was low.

## Commands

Two commands do all the work, from the repository root:

| Command | What it does |
|---|---|
| `make pattern` | builds the sequencer netlist and the generated files, then runs the pattern at tt_025C_1v20 (the main job) |
| `make test` | builds everything from source and runs the unit tests, the sequencer testbench and `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off tool of this flow (`signoff help`). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are still open,
they stand in `signoff/pending` with their reasons, and the verdict is `SIGNOFF OPEN`.

It also needs ngspice, Yosys (with read_slang), Icarus Verilog, the sky130A kit under `$PDK_ROOT`,
and Python 3 with NumPy and pytest. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the gate library, and the array generator with its output |
| `rtl/` | the wake-up sequencer |
| `scripts/` | synthesis of the sequencer and its conversion to a SPICE netlist |
| `benches/` | ngspice decks, their stimulus generators and the pattern check |
| `signoff/` | the configuration, the locked limits and corners, and the pending list |
| `tests/` | unit tests, the sequencer testbench, and their cases |
| `doc/` | design review and design notes |
