# GUNDAR 256-bit retention SRAM, SKY130

GUNDAR is a 256-bit SRAM hard macro for a power-management chip, organised as 64 words of 4 bits.
It holds the chip's configuration and fault log on a 0.8 V retention rail while the periphery is
switched off, and wakes to a correct read within 250 ns of WAKE. The array is 16 by 16 PNN-10T cells
with 4:1 bit interleaving. A read pulses the cells' column switches (CL and CR) off, so the storage
nodes never see the bitline, and a write sets CL and CR from the data so that the side that must
rise loses its pull-down.

Every figure below names the run that made it and says whether it comes from the SystemVerilog
model, a schematic or an extracted layout. Unless a figure says otherwise, the array and the
bitcell are simulated from their extracted layouts (capacitance only) and the periphery from its
schematic. The kit standard cells (the sequencer, the input latches and the CLAMP buffer) are
simulated from their extracted layouts in the clean-clone CI of commit 3879640 and in every run
that names it. The recorded runs made before it used the kit's plain cell netlists.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | access supply, 1.08 to 1.32 V, present in sleep, rises first and falls last |
| VRET | supply | retention rail, 0.8 V, never more than 0.3 V above VDD |
| VSS | ground | |
| CLK | input | 25 MHz, 50% duty, may run or stop in sleep |
| RST_N | input | asynchronous reset of the sequencer, low active, leaves the macro asleep, asserted only at power-up or in sleep |
| WAKE | input | high requests the awake state, asynchronous to CLK |
| CE, WE | input | access and write enables, taken at a rising CLK edge where READY is high |
| A[5:0], D[3:0] | input | word address (A[5:2] row, A[1:0] word) and write data, latched at the rising edge |
| Q[3:0] | output | read data, held until the next read, forced low while the clamps are on; CLK to Q is given for one sky130_fd_sc_hd__inv_2 input and 10 fF on each pin, and a heavier load makes it longer |
| READY | output | high while accesses are taken, changes after the rising CLK edges E4 and J+3 |

Bit b of word w sits in column 4b + w, so a physical checkerboard is the word 0000 or 1111 by the
parity of row plus word.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VRET | | 0.8 | | V |
| VRET above VDD, at any time | | | 0.3 | V |
| Temperature | 0 | 25 | 85 | C |
| CLK frequency | | 25 | | MHz |
| CLK duty cycle | | 50 | | % |

The signoff corners are tt_025C_1v20, ss_000C_1v08 (high R and C), ff_085C_1v32 (low R and C),
sf_000C_1v08 and fs_085C_1v08, all with VRET at 0.8 V. The kit's sf section is fast NMOS and slow
PMOS, and its fs section slow NMOS and fast PMOS.

## Power sequencing

VDD must rise first and fall last, and VRET must never be more than 0.3 V above VDD. The rail-select
PMOS sit in an n-well on VDD, so VRET leading VDD forward-biases their p+ diffusions. A recorded
power-up with VRET at 0.8 V and VDD at 0 V (`make vret-lead`, schematic) drew a peak of 0.242 mA
from VRET at ff_085C_1v32.

RST_N low puts the sequencer in sleep: headers off, the array on VRET, wordlines clamped, CL and CR
forced high and Q isolated. The macro leaves reset asleep and wakes only on WAKE. RST_N must be
asserted only at power-up or while the macro sleeps, that is at least five CLK edges after WAKE
fell. Asserted while the macro is awake, it turns the header off, moves the array to VRET and
clamps the wordlines in one step, without the three-edge sleep entry, so an access in flight is
lost. No bench runs a reset while the macro is awake. CLK may run
through sleep, because only the OR gate at the sequencer's clock entry sees it there.

## Operation

The high phase of CLK is the access phase and the low phase precharges. The input latches are
open while CLK is low and close at the rising edge, where CE, WE, A and D are taken. A read starts
the pulse generator, which pulls every CL and CR low. The row's RWL then rises, the bitline pair
splits, and SAE fires after its fixed inverter chain. That chain copies the wordline's path and
load and then a cell's read stack, so SAE follows the split across process and temperature. RWL
falls at the end of the pulse and CL and
CR return only after it, so a read never exposes a cell's storage node to the bitline. Q keeps the
read data through the precharge phase and until the next read. A write raises RWL and WWL of the
row for the write window, and the selected columns' CL or CR is set from the data. The write
drivers turn on only once the precharge is off.

An access clocked while READY is low is ignored. READY changes a few ns after a rising edge, so an
edge takes the level that READY held through the low phase before it. A read held at the inputs is
taken at the first rising edge with READY high.

### Wake and sleep

WAKE passes a two-stage synchroniser behind the clock gate before any output moves. Edges are
rising CLK edges after WAKE rises (E1 the first):

| Edge | What happens |
|---|---|
| E1 | synchroniser first stage |
| E2 | array to VDD, weak header stage on (limits the inrush) |
| E3 | strong header stage on |
| E4 | clamps and precharge hold released, READY rises |
| E5 | first access taken |

When WAKE falls, the synchroniser clears in two edges (J+1, J+2). READY falls after J+3, and the
access taken at J+3 still completes. The clamps and Q isolation return at J+4, and the header and
the rail select turn off at J+5. A WAKE that falls during the wake sequence starts sleep entry at
once.

```
CLK     _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
edge      E1  E2  E3  E4  E5               J+1 J+2 J+3 J+4 J+5
WAKE    ‾‾ (rose before E1) ‾‾‾‾‾‾‾‾‾      ‾‾\_(fell before J+1)____
HDR_EN1 ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
HDR_EN2 ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
CLAMP   ‾‾‾‾‾‾‾‾‾‾‾‾\_______________      ____________/‾‾‾‾‾‾‾‾‾‾‾‾
READY   ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾      ‾‾‾‾‾‾‾‾\_________________
access                    X read              X   X   X (last)
Q       ______________________<data>      <data>______ (low with CLAMP)
```

## Timing

| Parameter | Value | Corner | Run and source |
|---|---|---|---|
| CLK to Q, read | 14.06 ns at 0 C, 7.708 ns at 85 C (limit 15 ns) | ss_000C_1v08 | CI of 3879640, access bench, extracted array and kit cells |
| CLK to Q, read, every corner at 0 and 85 C | 2.543 to 14.06 ns (limit 15 ns) | ss_000C_1v08, 0 C the slowest | CI of 3879640, access bench, extracted array and kit cells |
| sense line split when SAE rises | 249.3 mV at least (split_at_sae, 173 mV) | fs_085C_1v08, 0 C | CI of 3879640, access bench, extracted array and kit cells |
| write drivers on after PREN | 0.6 ns at least | ff_085C_1v32, 85 C | CI of 3879640, access bench, extracted array and kit cells |
| WAKE to first correct read | 211.0 ns at most (limit 250 ns) | sf_000C_1v08 | CI of 3879640, pattern bench, extracted array and kit cells |
| READY at its latch output before the close at E5 and J+4 | 5.25 ns at least (ready_setup, 2 ns) | sf_000C_1v08, 0 C | CI of 3879640, wake_ready bench, extracted kit cells |
| READY leaving the sequencer after the close at E4 and J+3 | 0.87 ns at least (ready_hold, 0.3 ns) | ff_085C_1v32, 85 C | CI of 3879640, wake_ready bench, extracted kit cells |
| CLAMP to Q low at sleep entry | 1.931 ns at most (limit 2 ns) | ss_000C_1v08 | CI of 3879640, clamp bench, extracted kit cells |
| sleep entry, WAKE falling to header off | 5 edges | all | sequencer RTL and seq_bench |
| input setup to the rising CLK edge, required | 4.5 ns | ss_000C_1v08 and ff_085C_1v32, one input and one direction at a time; with every input changing, not met at ss_000C_1v08 and sf_000C_1v08 (below) | the measured rows below, rounded up |
| input setup, measured | 3.22 (CE) to 4.18 ns (D) | ss_000C_1v08 | `make setup-hold`, schematic, earlier netlist, one direction each |
| input setup, measured | 0.07 (WE) to 0.13 ns (D) | ff_085C_1v32 | `make setup-hold`, schematic, earlier netlist, one direction each |
| input hold after the rising CLK edge, required | 1 ns | ss_000C_1v08 and ff_085C_1v32, one input and one direction at a time; with every input changing, not met at ss_000C_1v08 and sf_000C_1v08 (below) | the measured rows below, rounded up |
| input hold, measured | 0.44 ns | ss_000C_1v08 | `make setup-hold`, schematic, earlier netlist, one direction each |
| input hold, measured | 0.19 ns | ff_085C_1v32 | `make setup-hold`, schematic, earlier netlist, one direction each |

Q counts as valid when its last bit is within 10% of its final rail, each Q pin driving one
sky130_fd_sc_hd__inv_2 input and 10 fF, the load that every macro bench puts on each Q and READY
pin. A heavier load on Q makes CLK to Q longer. The access path is CLK to RDSTART, the pulse
generator, the wordline, the bitline split and the sense amplifier. The model bench prints each
stage (see the model below).

4.5 ns of setup with 1 ns of hold fails at ss_000C_1v08 and sf_000C_1v08: with A, D, CE and WE
all valid only from 4.5 ns before to 1 ns after their rising CLK edge and complemented outside that
window, reads are lost (review finding R17). The required rows rest only on the measured ones,
which searched A2, D0, CE and WE at the pins one at a time, one direction each, with the
schematic array's loads on the decoder and column drivers and the kit's plain cell netlists. That
netlist is an earlier one: the write drivers did not yet wait for PREN, and the address and data
latches did not yet drive their lines through two inverters. Setup and hold were not searched
again since, nor with the kit cells extracted.

## Characteristics

Every row of the specification at every corner where it is judged. The rows access_corners,
split_at_sae, write_after_precharge, vret_sourcing, clamp_q_low, wake_wordline, wake_cells_kept,
first_access_e5, last_access_j3, ready_setup and ready_hold are the project's own. The seven from
clamp_q_low on stand in the configuration of the sequencing blocks (`signoff/sequencing.toml`),
bitline_split is the row of the array's own configuration, and retention_hold that of the bitcell's.
An empty cell means the row is not judged at that corner.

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

The mismatch rows (read_snm, write_margin, sa_offset) use 200 fixed seeds. The sense amplifier
has no trim, and its offset is given untrimmed.

## Data retention

In sleep the array sits on VRET. The column drivers hold CL and CR at VDDA, so both column switches
conduct and each pull-down reaches its storage node. The clamps hold RWL and WWL at VSS, and the
bitlines sit discharged at about 0 V because their precharge runs from the gated periphery rail.
Each cell is then a plain cross-coupled latch whose high node is held up by a 0.42/0.35 um pull-up
against the leakage of the off pull-down and of the read access device into the grounded bitline.

VRET must stay within 5% of 0.8 V, that is 0.76 to 0.84 V. The hold margin rises with VRET, so
retention was run at 0.8 V and at the low end, 0.76 V. Nothing was run at 0.84 V, the sleep current
included.

The hold margin is Seevinck's static noise margin of the cell in that state: the DC noise, in series
with the latch gates and of the worse polarity, that flips it, taken for a stored 1 and a stored 0
and the lower kept. The retention bench (`benches/retention.py`) takes it from the butterfly of the
extracted cell, whose latch loop it cuts in a copy, with 200 fixed seeds. The row retention_hold of
`signoff/bitcell.toml` holds mean minus 3 sigma at 0.8 V to at least 100 mV at every corner, at 0 and
85 C. The data-retention voltage is the lowest VRET at which every one of the 200 seeds keeps both
values against 1 mV of noise. The bench's search finds it for each seed from its margin at every
20 mV of VRET between 60 and 700 mV, and the table gives the greatest over the seeds, with their
mean in parentheses.

| Corner | Temperature | Margin at 0.8 V: mean, sigma, mean minus 3 sigma (mV) | Margin at 0.76 V (mV) | Data-retention voltage (mV) |
|---|---|---|---|---|
| tt_025C_1v20 | 0 C | 298.3, 8.0, 274.5 | 281.5, 8.0, 257.6 | 353.1 (309.8) |
| tt_025C_1v20 | 85 C | 308.3, 7.3, 286.4 | 292.5, 7.2, 270.9 | 181.6 (136.7) |
| ss_000C_1v08 | 0 C | 311.7, 7.9, 288.0 | 294.0, 7.9, 270.2 | 381.0 (339.4) |
| ss_000C_1v08 | 85 C | 319.5, 7.0, 298.5 | 303.5, 6.9, 282.9 | 179.5 (138.6) |
| ff_085C_1v32 | 0 C | 283.4, 7.9, 259.6 | 267.2, 8.0, 243.3 | 322.3 (278.2) |
| ff_085C_1v32 | 85 C | 295.9, 7.5, 273.5 | 280.3, 7.4, 258.1 | 196.7 (145.9) |
| sf_000C_1v08 | 0 C | 229.2, 8.2, 204.7 | 211.6, 8.2, 186.9 | 438.5 (399.7) |
| sf_000C_1v08 | 85 C | 243.0, 8.0, 219.0 | 227.2, 8.0, 203.2 | 317.2 (270.3) |
| fs_085C_1v08 | 0 C | 350.5, 4.9, 335.9 | 332.3, 4.7, 318.2 | 306.3 (255.8) |
| fs_085C_1v08 | 85 C | 343.0, 4.2, 330.4 | 324.1, 4.2, 311.5 | 265.8 (192.8) |

All figures come from the extracted cell (capacitance only). The margins at 0.8 V are from
`signoff sim signoff/bitcell.toml retention --corner` with all five corners `--at temp=0,85 --samples
200 -j 2`, the run that `make retention-0v8` repeats. Those at 0.76 V are from `make retention-low`
and the data-retention voltages from `make retention-drv`. Each target writes its table to
`build/records/retention/`. The corner's own temperature is replaced by 0 and 85 C in each run.

The margin is lowest with slow PMOS and fast NMOS in the cold (sf_000C_1v08 at 0 C), where it is
204.7 mV of mean minus 3 sigma at 0.8 V and 186.9 mV at 0.76 V. The data-retention voltage is higher
at 0 C than at 85 C at every corner, and highest at sf_000C_1v08 and 0 C, at 438.5 mV, which leaves
the low end of VRET 320 mV above it. A direct run of the retention bench there with the same seeds
(`--at vret=0.42,0.44`) agreed seed by seed. Every seed held at 440 mV (least margin 1.7 mV), and
at 420 mV exactly the 18 seeds whose search gave more than 420 mV failed.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` from the runs of `make datasheet-runs`
(`make datasheet-plots`), with the array and the cell extracted and the periphery from its schematic.
Every plotted point and the run that made it is in `datasheet_curves.csv`.

![read access against temperature](datasheet_access.png)

Read access falls as the temperature rises at all three corners. At 1.08 V the slow corner's
transistors run close to their threshold, where the falling threshold outweighs the falling
mobility, so the slow corner at 0 C is the slowest case of the three (12.38 ns at 0 C, 6.99 ns at 85 C; 4.23 ns at tt and 25 C; 2.15 ns at ff and 85 C). These points were run before the Q pin drivers took high-threshold PMOS, which added 0.8 ns at ss_000C_1v08 and 0 C (Timing).

![sleep current against temperature](datasheet_sleep.png)

The sleep current of VDD and VRET together rises with temperature, from 0.15 uA at 0 C to
0.71 uA at 85 C at ff_085C_1v32, and stays between 0.13 and 0.21 uA at tt_025C_1v20. The header
and the rail select leak from VDD, so at 85 C and the fast corner VDDA sits a little above VRET and
returns 0.06 uA into it. The array on VRET draws a few nanoamperes.

![write margin distribution](datasheet_wm.png)

![read SNM distribution](datasheet_rsnm.png)

At ss_000C_1v08 and 200 seeds, the write margin has a mean of 296.9 mV and a sigma of 17.5 mV, so
mean minus 3 sigma is 244.2 mV against 100 mV. The dynamic read SNM at 1.08 V has a mean of
403.0 mV and a sigma of 5.7 mV (386.0 mV mean minus 3 sigma). Its bisection step is 4 mV, which
is close to that sigma, so the sigma is known only roughly. It does not matter against 100 mV.


## Sleep current

In sleep the header and the rail select are off, the array sits on VRET through XMSR, and the
wordline, CL/CR and Q clamps hold. What stays on VDD is the sequencer, the CLAMP buffer, the gate
drivers of the power block, the Q isolation with the Q and READY pin drivers, and the leakage of the
off header and rail select. VRET feeds the 256 cells and the CL/CR drivers. The header stages and
the rail select are high-threshold PMOS (sky130_fd_pr__pfet_01v8_hvt), and so are the PMOS of the
power block's gates that sit off through sleep. At 1.32 V and 85 C a 0.15 um standard PMOS of the
fast corner leaks about 10 nA/um and a high-threshold one a few pA/um. The sequencer's
clock reaches its clock gate through an OR gate that parks the gate's input high once the gate has
closed, so CLK can run through sleep at no cost. A closed clock gate alone draws 0.14 uA at
ff_085C_1v32 from its internal clock nodes.

| Device | W/L (um) | Why |
|---|---|---|
| XMH1, weak header stage | 10/0.15, high threshold | about the drive of the 4 um standard device before it, so the inrush at E2 stays |
| XMH2, strong header stage | 180/0.15, 36 fingers, high threshold | a high-threshold um carries a third of a standard one at ff and 85 C, so three times the 60 um before it |
| XMSV, rail select to VDD | 180/0.15, 36 fingers, high threshold | leaks 0.1 nA into VDDA at ff and 85 C, far under the array's draw, so VRET only sources, and holds the read droop |
| XMSR, rail select to VRET | 4/0.15 | unchanged, on in sleep |
| PMOS of xnr, xdv1, xdr2, xic1, xic3 | as before, high threshold | these gates hold their output low through sleep |
| PMOS of the READY driver xrd2 (sense block) | 2/0.15, high threshold | READY is low through sleep |

The breakdown below puts each block and device group of the sleeping macro on a supply of its own
(`make sleep-breakdown` on the netlist of this datasheet, schematic periphery, two extracted cells
standing for the array, CLK at 25 MHz and then held low). The header runs with VDDP held at 0 V and the rail select with VDDA held at
VRET, so both are upper bounds. The input pins' figure is what their drivers push into the
control block's periphery rail, held at 0 V, and counts in neither rail. Figures are in nA.

| Block | ff_085C_1v32, CLK running | ff_085C_1v32, CLK stopped | tt_025C_1v20, CLK running | tt_025C_1v20, CLK stopped | earlier netlist, ff_085C_1v32, CLK running |
|---|---|---|---|---|---|
| Header stages XMH1, XMH2 (VDDP at 0 V) | 0.44 | 0.44 | 0.003 | 0.003 | 536 |
| Header gate inverters | 0.036 | 0.036 | 0.003 | 0.003 | 0.036 |
| Rail select XMSV, XMSR (VDDA at VRET) | 0.12 | 0.12 | 0.001 | 0.001 | 80.1 |
| Rail-select drivers | 0.11 | 0.11 | 0.010 | 0.010 | 73.2 |
| Clamp inverters of the power block | 0.068 | 0.068 | 0.004 | 0.004 | 49.8 |
| CLAMP buffer (buf_2) | 0.049 | 0.049 | 0.004 | 0.004 | 0.049 |
| Sequencer flops and gates | 2.04 | 2.03 | 0.26 | 0.25 | 1.68 |
| Clock entry and clock gate | 0.69 | 0.21 | -0.054 | 0.081 | 141 |
| Input pins into the control block (signed) | -0.77 | 0.31 | -0.63 | -0.009 | -0.15 |
| Q isolation, Q clamps and Q pin drivers | 0.089 | 0.089 | 0.012 | 0.012 | 103 |
| READY driver | 0.021 | 0.021 | 0.0024 | 0.0024 | 25.2 |
| CL/CR drivers (VRET) | 0.46 | 0.46 | 0.031 | 0.031 | 0.46 |
| Array, 256 cells (VRET) | 10.9 | 10.9 | 1.20 | 1.20 | 10.9 |
| **VDD total** | 3.67 | 3.19 | 0.25 | 0.37 | 1010 |
| **VRET total** | 11.3 | 11.3 | 1.23 | 1.23 | 11.3 |
| **Both rails** | 15.0 | 14.5 | 1.48 | 1.60 | 1022 |

The sleep bench runs the whole macro with the extracted array (`make sleep-corners`, CLK at 25 MHz
or held low with clock_running=0). It prints the current drawn from each rail, with VRET positive
when it sources, and the row sleep_current judges the sum of the magnitudes at ff_085C_1v32 and
85 C with CLK running. The rows at 85 C of ff_085C_1v32 and
fs_085C_1v08 are from `signoff sim signoff/gundar.toml sleep --corner ff_085C_1v32,fs_085C_1v08
--at temp=85 --at clock_running=1,0` on the netlist of this datasheet. The other rows are from
`make sleep-corners` before the READY driver took its high-threshold PMOS, which moves VDD by
less than 0.1 nA at those corners in the breakdown.

| Corner | Temperature | CLK | VDD (uA) | VRET (uA) | both (uA) |
|---|---|---|---|---|---|
| tt_025C_1v20 | 0 C | running | 0.0005 | 0.0233 | 0.0238 |
| tt_025C_1v20 | 0 C | stopped | 0.0004 | 0.0233 | 0.0237 |
| tt_025C_1v20 | 85 C | running | 0.0189 | 0.0202 | 0.0391 |
| tt_025C_1v20 | 85 C | stopped | 0.0186 | 0.0199 | 0.0385 |
| ss_000C_1v08 | 0 C | running | -0.0004 | 0.0415 | 0.0418 |
| ss_000C_1v08 | 0 C | stopped | -0.0005 | 0.0414 | 0.0419 |
| ss_000C_1v08 | 85 C | running | 0.0028 | 0.0166 | 0.0194 |
| ss_000C_1v08 | 85 C | stopped | 0.0032 | 0.0165 | 0.0197 |
| ff_085C_1v32 | 0 C | running | 0.0048 | 0.0130 | 0.0178 |
| ff_085C_1v32 | 0 C | stopped | 0.0023 | 0.0130 | 0.0153 |
| ff_085C_1v32 | 85 C | running | 0.1118 | 0.0298 | 0.1415 |
| ff_085C_1v32 | 85 C | stopped | 0.1078 | 0.0298 | 0.1376 |
| sf_000C_1v08 | 0 C | running | -0.0003 | 0.0399 | 0.0402 |
| sf_000C_1v08 | 0 C | stopped | -0.0013 | 0.0657 | 0.0670 |
| sf_000C_1v08 | 85 C | running | 0.0048 | 0.0197 | 0.0245 |
| sf_000C_1v08 | 85 C | stopped | 0.0052 | 0.0196 | 0.0249 |
| fs_085C_1v08 | 0 C | running | 0.0006 | 0.0125 | 0.0131 |
| fs_085C_1v08 | 0 C | stopped | 0.0011 | 0.0125 | 0.0137 |
| fs_085C_1v08 | 85 C | running | 0.0442 | 0.0252 | 0.0693 |
| fs_085C_1v08 | 85 C | stopped | 0.0436 | 0.0251 | 0.0686 |

Most of the VRET figure is the array rail and the periphery rail still settling in the bench's
window. A copy of the sleep bench that prints each rail in shorter windows (same netlist, same
stimulus) gave the following. At ff_085C_1v32 and 85 C, VRET drew 119, 65, 43, 32 and 27 nA in
the windows ending at 0.5, 1, 1.5, 2 and 2.5 us, while the periphery rail VDDP fell from 0.099 to
0.025 V and the bitlines from 0.072 to 0.038 V. At tt_025C_1v20 and 0 C, VRET drew 311, 203, 74,
30 and 17 nA while VDDA climbed from 0.754 to 0.799 V through the 4 um retention switch, and VDDP
stayed at 0.20 V. The breakdown holds VDDP and the bitlines at 0 V and VDDA at VRET, and gives the
settled draw of each block under those levels. The cold figures at ss_000C_1v08 and sf_000C_1v08,
where the macro draws more from VRET at 0 C than at 85 C, are likely the same settling. There VDD
also returns 0.3 to 1.3 nA, with CLK running or stopped, which has not been traced. VRET sources
at every corner run, so a regulator that can only source holds it.

The Q pin drivers set the sleep current until they took high-threshold PMOS with an NMOS clamp
beside each (design notes, Q pin drivers on high-threshold PMOS). Q sits low through sleep, and a
standard 2 um PMOS of the fast corner leaks about 25 nA there at 1.32 V and 85 C. At
ff_085C_1v32 and 85 C with CLK running the sleep bench read 0.0386 uA (VDD 0.0088 uA, VRET
0.0298 uA) against 0.142 uA before, and the breakdown 0.0150 uA against 0.118 uA. The bench now
starts the macro unpowered, with no operating point, and reads 0.0455 uA (VDD 0.0099 uA, VRET
0.0355 uA, `signoff sim`), since the cells and the sequencer then settle from another state
within its window. 256 of the
kit's latches on an always-on 1.32 V rail leak 0.035 uA there. The breakdown's settled figure is
less than half of that, while the row's bench, whose window still holds the settling above, reads
a little more. The corner table above was run before this change. On it the Q path moves VDD at
ff_085C_1v32 and fs_085C_1v08 at 85 C (103 nA of VDD at ff in the breakdown), and by less than
0.3 nA elsewhere. On the netlist before the header, rail select and Q path changes, the same bench
gave 0.833 uA (VDD 0.769 uA, VRET -0.064 uA) at ff_085C_1v32 with CLK running, and 0.677 uA with
CLK stopped. The sleep curve above was drawn on that earlier netlist.

## Model

`model/gundar_model.sv` is a real-number SystemVerilog model of the macro with its pins. It runs
the sequencer's RTL itself and models the rest with block figures of one corner, read from a
parameter file that the model bench writes. The bench (`benches/model.py`) simulates the periphery
around the read row of extracted cells (the other rows as one wide device a line, and each line's
extracted wire), then each block in sleep on its own supply, writes the parameter file, runs the
model in Icarus, and reads the whole extracted macro at the same corner.

| Quantity | Equation |
|---|---|
| SAE | t_clk_rdstart + t_rdstart_sae |
| 120 mV split at the sense amplifier | t_clk_rdstart + t_rdstart_clcr + t_clcr_rwl + t_rwl_split |
| read correct | split before SAE, else Q is unknown |
| CLK to Q | SAE + t_sae_q |
| VDDP ready | HDR_EN1 rising + t_vddp_ramp |
| VDDA on VDD | RSEL rising + t_vdda_ramp |
| sleep current of VDD | header and rail select + sequencer + Q isolation and CLAMP buffer |
| sleep current of VRET | 256 cells + CL/CR drivers |
| idle current of VDD | 256 cells + periphery + sequencer, CLK stopped |

An access taken before both rails are ready gives unknown data. Data is kept while VDDA is at
least VRET's level. Dynamic current is not modelled.

The model against the transistors, from the model bench at each corner in the clean-clone CI of
commit 3879640. The transistor access is the whole macro with the extracted array and kit cells,
and the transistor wake and sleep figures are the pattern and sleep rows of the characteristics
table.

| Figure | tt_025C_1v20 | ss_000C_1v08 | ff_085C_1v32 | sf_000C_1v08 | fs_085C_1v08 |
|---|---|---|---|---|---|
| model CLK to Q (ns) | 4.582 | 13.94 | 2.553 | 13.76 | 6.187 |
| transistor CLK to Q (ns) | 4.583 | 14.06 | 2.543 | 13.6 | 6.217 |
| access_error_pct (limit 20%) | 0.0218 | 0.825 | 0.393 | 1.13 | 0.483 |
| model WAKE to first correct read (ns) | 201.6 | 210.9 | 199.6 | 210.8 | 203.2 |
| transistor WAKE to first correct read (ns) | 201.4 | 211.0 | 199.4 | 211.0 | 203.4 |
| model sleep current, VDD and VRET (uA) | 0.00144 | 0.00151 | 0.0152 | 0.00159 | 0.00592 |
| transistor sleep current (uA) | | | 0.0361 | | |
| model sleep current of VRET (uA) | 0.00123 | 0.00109 | 0.0113 | 0.00123 | 0.00339 |
| model idle current, CLK stopped (uA) | 0.041 | 0.0371 | 3.62 | 0.032 | 1.29 |

| Stage (ns) | tt_025C_1v20 | ss_000C_1v08 | ff_085C_1v32 | sf_000C_1v08 | fs_085C_1v08 |
|---|---|---|---|---|---|
| CLK to RDSTART | 0.594 | 1.724 | 0.328 | 1.595 | 0.84 |
| RDSTART to CL and CR low | 1.361 | 3.766 | 0.817 | 3.209 | 1.922 |
| CL low to RWL at 50% | 0.781 | 2.775 | 0.335 | 3.923 | 0.664 |
| RWL to 120 mV at the sense amplifier | 0.289 | 1.027 | 0.14 | 0.863 | 0.412 |
| RDSTART to SAE | 2.693 | 8.179 | 1.457 | 8.422 | 3.319 |
| SAE to Q | 1.295 | 4.037 | 0.768 | 3.742 | 2.028 |
| HDR_EN1 to VDDP at 90% | 12.83 | 44.36 | 6.236 | 43.66 | 12.19 |
| RSEL to VDDA at 90% of VDD | 3.004 | 8.964 | 1.961 | 6.658 | 4.669 |

The model reads the access time within 1.2% of the extracted macro at every corner, and the wake
time within 0.3 ns. Its sleep current at ff_085C_1v32, 0.015 uA, is below the whole macro's 0.036
uA, because the sleep bench powers the macro up from 0 V and most of its figure is VRET still
settling in its window. The block breakdown of the sleep current, with the rails at their settled
levels, gives 0.015 uA there (Sleep current, above).

## Sequencer

The wake-up sequencer (`rtl/gundar_seq.sv`) is synthesised to sky130_fd_sc_hd cells and simulated
in every transistor bench as its kit-cell netlist, each kit cell from its layout as Magic extracts
it (capacitance only).

| Bench | What it runs | Result |
|---|---|---|
| seq_bench | the RTL inside the model, Icarus, checked at every half cycle: wake from reset, sleep entry with an access at every edge, WAKE at 48 phases of the clock and after every edge of each sequence, runt clock-gate pulses, retention | 0 failures in 16,769 checks |
| seq_reset | the synthesised kit-cell netlist, Icarus, reset from nine states at several clock phases with WAKE at 0, 1, unknown and toggling | 0 unknown outputs, 0 wrong values in 153 checks |
| seq_flow | stock OpenROAD-flow-scripts flow on sky130hd, timed at ss_n40C_1v28 and ff_n40C_1v56 with a 5% derate | 0 violations, worst setup slack 0.406 ns (slow), worst hold slack 0.308 ns (fast) |

The kit has no sky130_fd_sc_hd Liberty between 1.08 and 1.32 V, so the flow uses the nearest
corners, and the sequencer's function at 1.08 V is covered by the transistor benches, which
simulate its kit cells from their extracted layouts with their junctions and wiring. The worst
setup path is WAKE into the clock gate's enable against its 5 ns bound, and the worst hold path is the synchroniser's first stage into its second at the
fast corner. These figures are from the clean-clone CI of commit 3879640.

## Layout

The bitcell is 8.46 by 1.88 um and the array 135.4 by 30.1 um. Both are drawn in Magic by
`layout/gundar_bitcell.tcl` and `layout/gundar_array.tcl`, are DRC clean under Magic's and
KLayout's rules, and match their schematics in Netgen.

![bitcell](gundar_bitcell.png)

![lower-left corner of the array](gundar_array_corner.png)
