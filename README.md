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

## Results

All figures below come from the schematic (no block is drawn yet), simulated in ngspice with the
kit's models through `signoff`. Each names the run that made it.

RESULTS_TABLE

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
