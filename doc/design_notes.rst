Design notes
============

Each entry is a failure met while the macro was built, with its cause and the change that fixed it.

Row and word address swapped
----------------------------

The first simulation of the macro at tt_025C_1v20 read back every word correctly but stored it in
the wrong cells: address 1 landed in row 1, word 0. The input latches had taken A[3:0] as the row
and A[5:4] as the word, while the array puts the word in A[1:0]. Reads and writes shared the
mistake, so only the cell nodes showed it. The latches now give A[1:0] to the column select and
A[5:2] to the row decoder, and the pattern check reads the cell nodes of every write.

Parameter name of the gate library
----------------------------------

The gate library first named its channel-length parameter ``ln``, which ngspice takes as the
natural logarithm, so every gate that used it failed to parse. It is now ``lgate``.

Input latches never opened at ss and 0 C
----------------------------------------

In the access bench at ss_000C_1v08 and 0 C no read returned. CLKD, which keeps the input latches
closed and precharge off until the wordlines are down, was made by a chain of six inverters with
0.6 um channels. At 1.08 V and 0 C that chain took longer than the 20 ns low phase, so CLKD never
fell and the latches held the first access forever. The chain is now three delay stages of two
inverters with 0.25 um channels, the stage of the read pulse chain, and the access bench reads
correctly with it at ss_000C_1v08 and 0 C.

Periphery rail too slow through the weak header
-----------------------------------------------

In the same run VDDP stayed below half of VDD until header stage 2 came on at E3, because stage 1
was a 2 um by 0.5 um device. Stage 1 is now 4 um by 0.15 um, a fifteenth of the header, and the
access and pattern benches at ss_000C_1v08 run correctly with it. Its inrush at E2, with the
rail select lifting the array rail at the same edge, is 1.45 mA at ff_085C_1v32 (``make
inrush``, schematic).

CL and CR returned before the read wordline was low
---------------------------------------------------

At ss_000C_1v08 and 85 C the access bench showed CL and CR back above 10% 0.1 ns before RWL had
fallen below 10%, which would let the bitline reach the storage node at the end of every read.
Both edges came from neighbouring taps of the pulse chain, one delay stage apart, while the
wordline path has three more gates. CL and CR now return two stages after the wordline ends, and
the access bench prints that margin (clcr_after_rwl_ns). In the clean-clone run without bypass it
was 0.33 ns at ss_000C_1v08 and 85 C and 1.00 ns at 0 C.

Every deck ran its transient twice
----------------------------------

A deck with a .control block that calls run is run again by ngspice's batch mode after the block
ends, which doubled the CPU time of every bench. The pattern deck now ends its control block with
quit, and the other decks have no control block.

Operating point of the pattern bench
------------------------------------

With 512 cell nodes fixed by .ic, the operating point of the whole macro was still in gmin stepping
after ten minutes. The pattern bench starts from its initial conditions (uic) instead, with the
array rail, the rail-select gates, the clamp buffers and the CL/CR lines given their sleep levels,
so that no cell loses its charge in the first picoseconds.

WAKE caught one edge early at ss and 0 C
----------------------------------------

In the first signoff run the read taken at the edge where READY falls returned 0000 at
ss_000C_1v08 only, because CLAMP rose one edge early. The bench dropped WAKE 0.5 ns after a rising
edge, as the latest case that the edge should miss. At ss and 0 C the sequencer's gated clock
arrives more than 0.5 ns after the pin's edge, so that edge caught WAKE and sleep entry started a
cycle early. The macro did what an asynchronous WAKE allows, and the bench's cycle count was wrong.
The pattern bench now moves WAKE 3 ns after the edge, so every corner misses it. The wake time
measured this way can be short of the true worst case by up to the clock gate's delay. In the
clean-clone run without bypass that read returned 1111 at every corner.

Bypass flipped cells that hold
------------------------------

The first benches all ran with ngspice's ``bypass`` option, which skips the evaluation of a device
whose terminal voltages have barely moved. In the pattern deck at tt_025C_1v20, cut at 450 ns, 55
cells flipped at the first wake with bypass and none without it, and in a wake from a discharged
periphery rail at ff_085C_1v32 a flipped cell had an internal node at 1.51 V on a 1.32 V rail. A
cell that holds sits exactly in the state bypass leaves alone, so the option is wrong for this
design, and it saved only about 17% of a wake run. Every bench now runs without it, and every
figure of the first runs was made again. The entries below that were open on the first runs are
judged on the new ones.

Cells flipped at the first wake at tt
-------------------------------------

The 55 cells that changed state at the first wake of the clean-clone run at tt_025C_1v20 were an
artifact of bypass (above). Without it the pattern at tt_025C_1v20 flips no cell. We still took the
always-on CLAMPN into the wordline enables and the word selects, because a wordline driver's 2 um
PMOS beats its 0.42 um clamp by about 1.5 times, so the clamp alone holds a line only against
leakage. A NOR of the enable with the inverse of CLAMPN, made on the array rail, now keeps RWLEN
and WWLEN low while the macro is clamped, whatever the periphery logic powers up to. The wake
bench (header, rail select, clamps, control, row decoder and four rows of cells, VDDP from 0 V)
shows it. With the control block asking for a write through the whole ramp (READY, CE and WE
high, PRE_HOLD low), the highest wordline before the clamp release is 9.6 mV at ff_085C_1v32 and
3.5 mV at ss_000C_1v08, and no cell changes. The clcr block before the change gave 971 mV on a
wordline in the same stress at ff_085C_1v32. With idle inputs the old block also stayed low, which
is why the bench asks for a write.

Column half-selected cells flipped at fs_085C_1v08 once
-------------------------------------------------------

A run of the first cut at fs_085C_1v08 flipped about twenty cells of the columns written with 1,
all holding 0, and two later writes did not land. The next run did not repeat it. Both runs used
bypass and the first cell. Note that the kit's fs section is slow NMOS and fast PMOS (the first
notes called it a fast-NMOS corner, which was wrong), so fs_085C_1v08 is the hardest write and the
weakest pull-down. The pattern at fs_085C_1v08 without bypass, on the re-sized cell, gave no
error and no flip, and the rsnm bench's half-selected write holds at least 348.8 mV (mean minus 3
sigma) there. We count this entry as closed.

Write margin of the first cell
------------------------------

The first cell had minimum devices except PDL and PDR (0.84 um). Its DC write trip in Table 1's
write (Q from 0 to 1, CL = 0, CR = 1, RWL = WWL = VDD, BLB swept down) was 253 mV at tt_025C_1v20,
155 mV at ss_000C_1v08, 381 mV at sf_000C_1v08 and only 39 mV at fs_085C_1v08, and 200 seeds at
ss_000C_1v08 gave 30.8 mV of mean minus 3 sigma against the 100 mV of the specification. In this
write the falling node QB is pulled down through SWR and PGR2 in parallel, then PGR1 to BLB, while
PUR holds it up. PDR is off, because Q is low. The contest is therefore PUR against that stack, and
a stack of three minimum devices beat a minimum pull-up by too small a ratio. Weaker pull-ups alone
got about 106 mV at ss in a 60-seed trial and not enough at fs.

The cell now has a 0.35 um pull-up channel, SWL, SWR, PGL2 and PGR2 at 0.64 um, and PGL1 and PGR1
at 0.84 um. PDL and PDR grew to 2.0 um to keep the half-select ratio (2.4 over PGL1) for the
row half-selected cells, which see RWL and WWL for the whole write window. The long pull-up also
cuts the cell's leakage at ff, 85 C and 0.8 V from 1.2 nA to 0.04 nA. With 200 seeds the wm bench
gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean minus 3 sigma
   * - ss_000C_1v08
     - 297.2 mV
     - 19.3 mV
     - 239.2 mV
   * - fs_085C_1v08
     - 220.7 mV
     - 17.7 mV
     - 167.7 mV

(``signoff sim signoff/gundar.toml wm --corner C --samples 200``, schematic.) The half-selected
write was checked again with the rsnm bench, which holds at least 348.8 mV at every corner. That
bench runs the cell at 1.08 V, so it did not check hold at 0.8 V. Hold on the retention rail is
checked with mismatch by the retention bench and its row retention_hold in signoff/bitcell.toml (see
"Latch solved from scratch at every point of a DC sweep" below).

Write modes compared
--------------------

Table 1's write raises RWL and WWL together, so the cut-off is bridged and the write is a ratioed
contest. The other mode holds WWL low, so the falling side keeps only SWR into PGR1. We compared
the two with the wm_window bench, a transient bisection of the highest BLB that still writes the
cell inside a 20 ns window, 30 seeds each (``signoff sim signoff/gundar.toml wm_window --corner C
--samples 30 --at write_mode=1,2``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Table 1's mode (mean, sigma, mean minus 3 sigma)
     - WWL held low
   * - ss_000C_1v08
     - 291.0, 18.8, 234.6 mV
     - 165.9, 20.0, 105.9 mV
   * - fs_085C_1v08
     - 217.7, 17.4, 165.5 mV
     - 98.4, 23.0, 29.5 mV

Table 1's mode is kept. With WWL low the write at fs_085C_1v08 has no margin left in mismatch,
and its half-selected columns would also need pulsed CL/CR, which the periphery does not have.
The pattern was therefore not run in the second mode. A mode whose write margin is 29.5 mV at
fs_085C_1v08 cannot meet the specification's 100 mV, so no pattern result could make it the one kept,
and the comparison is closed on the write margin alone.

Row half-selected cells flip at 0.9 V (stretch)
-----------------------------------------------

At 0.9 V and tt (the stretch row) the first cut's write to row 3, word 3 flipped cells of word 2 in
the same row, and ten reads failed. These are row half-selected cells, which see RWL and WWL for the
whole write window with their bitlines floating from the precharge level, the 6T-style disturb of
Table 1's mode. That run used bypass and the first cell, whose PDL to PGL1 ratio was 2.

Without bypass and with the re-sized cell the row still misses: 19 errors and 56 flipped cells in
the clean-clone run. The flips are all cells of the word next to the one written, in the cycle of
the write (for example the write to row 1 flipped the four cells of word 2 of row 1), and not the
other half-selected words of the row. That points at the next address reaching the word selects
while WREN is still high, since the pattern changes the inputs 2 ns after the edge and the kit
latch is much slower at 0.9 V, rather than at a disturb of the cell, whose half-selected write
holds 390 mV of noise at 1.08 V. A short testbench of the input path has since ruled out the
latches and the word selects (see "Input path at 0.9 V" below). The row is a stretch row and
gates nothing.

Q isolation too slow at sleep entry
-----------------------------------

At sf_000C_1v08 in the first cut, and later at ss_000C_1v08, the pattern check found Q still high
2 ns after CLAMP rose at sleep entry. Without bypass the ss run showed it again, and the clamp
bench (from the sequencer's CLAMP flop to Q, with every real CLAMP load) put it at 3.37 ns. The
flop is a dfstp_1 whose edge takes 2.9 ns from 10% to 90% at ss and 0 C, and it drove about 12
um of gate. Buffering every load behind it barely helped, because the buffer waits for that slow
edge. The clamp buffers of the power block now hang on a buf_2 of their own, so the flop drives
little else, and the isolation inverter has a 2 um NMOS against a 0.42 um PMOS, so ISON falls
early on the flop's edge. Q is now low 1.78 ns after CLAMP at ss_000C_1v08 and 1.92 ns at
sf_000C_1v08, the worst corner, and the clamp bench holds this as a row (clamp_q_low, at most 2
ns at every corner). The margin at sf is small, so a later change to the output path must rerun
that bench.

Sense amplifier offset depends on the last read
-----------------------------------------------

The sa_offset bench found a mean offset of -10 to -28 mV, and at ff_085C_1v32 the nominal offset
moved from -30.5 mV to +12.5 mV with the state of the output latch. The latch loaded OUTN with a
NAND2 and OUT with a NAND3. Both are now NAND3 of the same size, which brought the nominal offset
at ff_085C_1v32 to -20.5 mV. Some of it is still the latch's state coupling back through the gate
capacitance while the amplifier resolves. With a sigma of 17 to 26 mV the amplifier needs 135
to 188 mV of split (6 sigma plus 30 mV), more than the plan's budget of 120 mV. The access bench
now prints the split at the moment SAE rises. Run once at every corner, at 0 and 85 C, it gives
246 mV or more everywhere but at fs_085C_1v08 and 85 C, where it is only 122 mV against the 170 mV
that fs needs. There the bitline is slow (slow NMOS, hot) while the SAE chain of inverters is
not. With the drawn array and the faster wordline path (below) the split at SAE is 247 mV at
fs_085C_1v08 and 85 C and 383 mV or more elsewhere (``make access-corners``), above 6 sigma plus
30 mV at the largest sigma seen. The SAE chain still does not track the bitline, and a replica
bitline would.

The latch's gates now hang on two small inverters on each of OUT and OUTN, which are in the same
state at the start of every read whatever the latch holds. The sa_offset bench sets the latch to 0
and to 1 before each search and reports the worse. In its 200-seed runs at every corner (``signoff
sim``, schematic) the two states gave the same offset in every seed. The sigma is 14.6 to 22.8 mV
and the mean -1.5 to -2.5 mV, so the amplifier needs 169.1 mV of split (the worst mean, 6 sigma
and 30 mV, at ff_085C_1v32), which the row split_at_sae holds at 170 mV.

Array rail droop during a read
------------------------------

The inrush run found VDDA 281 mV down during a read at ff_085C_1v32 (107 mV at ss_000C_1v08). At
the end of the read pulse all 32 CL/CR lines return at once, about 3 pC in under 0.5 ns, and the
rail select passed only about 1.4 mA with 0.28 V across it. No cell changed, but every cell of
the array sat on that dip. The shared pull-up of each column driver is now 1 um instead of 3 um,
which spreads the return over a longer time, and the rail select is twice as wide (60 um). The
droop is now 107 mV at ff_085C_1v32 and 46 mV at ss_000C_1v08 (``make inrush``, schematic).

Input latches slower than planned at ss
---------------------------------------

The setup and hold run found the kit latch (dlxtn_1) taking about 3.5 ns from D to Q at
ss_000C_1v08 and 0 C, so a row address that changes less than about 4 ns before the edge reaches
the decoder at about the time WREN rises. Finding 4 of the plan assumed the address would be
predecoded before the edge. The latch check decides every setup, and the old row's wordline never
rose above 0.3 mV at the reported setup, so no wrong row is written. The pins must therefore
settle 4.2 ns before the edge at ss (0.13 ns at ff_085C_1v32), which the 20 ns low phase at 25
MHz allows easily. An own latch with standard-threshold devices would shorten it, and has not been
tried.

Read wordline slower on the extracted array
-------------------------------------------

The first pattern and access runs on the extracted array read correctly, but at ss_000C_1v08 and
85 C the split at the moment SAE rose fell from 464 mV to 47 mV, and at fs_085C_1v08 and 85 C to
60 mV. SAE had fired before RWL reached 90%. The drawn cell is 8.46 um wide rather than the 3 um
of the estimate, and Magic found 42 fF of wire on each read wordline against the 7 fF that the
driver was sized for. About 17 fF of it couples to the read wordline of the mirrored row across
the shared edge and 16 fF to the row's own write wordline. Both are held low during a read, so
they load the driver as ground would. The SAE chain starts from the same enable and does not see
this load.

The wordlines on metal 2 are now minimum width and sit on the lower edge of their via pads, which
brought the wire to 36 fF. The driver is now 2 um and 5 um (was 1 um and 2 um), and its NAND3 takes
the late enable on the input next to the output, with a 1.26 um stack. With the enable on the
input next to ground, the two inner nodes of the stack had to be discharged too, which cost most
at slow NMOS. The split at SAE is now 270 mV at ss_000C_1v08 and 85 C and 247 mV at
fs_085C_1v08 and 85 C (access bench, extracted array, schematic periphery). The bitline itself is
lighter than estimated (6 fF of wire against 12 fF), so the array's own bench gives 0.587 ns from
RWL at 50% to a 120 mV split at ss_000C_1v08, inside the 0.6 ns of the read budget.

Cell nodes missing in the extracted array
-----------------------------------------

The pattern bench starts every cell from an .ic on its storage nodes and saves them to count
half-select flips. The extracted array is one flat subcircuit in which the schematic's
``xcell_3_12.q`` becomes ``xcell_3_12_q``, and ngspice only warned that each .ic named a node that
does not exist. The array schematic is now written out flat by its generator with the same node
names, so the schematic and the extracted array are probed by the same names. A missing node still
ends the pattern check with an error, because the saved vector is absent.

Planted circuit fault missed once the cell was drawn
----------------------------------------------------

The fault narrow_write_access set PGL1 and PGR1 to 0.42 um in the cell's schematic. Once the cell
carried its layout, every bench simulated the extracted cell, so the patch no longer reached the
simulated netlist and write_margin did not move. The fault failed in CI. A planted slip in a drawn
block must be made in both views, and the strip layout cannot draw PG1 narrower than PG2. Two
slips that it can draw were tried by hand on a copy with 30 seeds at ss_000C_1v08, and neither
was caught: pull-ups at 0.15 um long gave 179.5 mV of write margin (mean minus 3 sigma), and SW
and PG2 at 0.42 um gave 212.6 mV. The cell's write margin is robust to both. The circuit fault is
now low_vt_header, a low-threshold second header stage (60 um, 0.35 um long) in the power block,
which the faults check catches with 4.14 uA of sleep current at ff_085C_1v32 against 1.5 uA.

Split before the wordline in the model bench
--------------------------------------------

The first cut of the model bench timed the wordline to 90% of VDD, as the access bench's step
list does, and at ss_000C_1v08 the 120 mV split at the sense amplifier came 31 ps before RWL15
reached 90%. Its stage from the wordline to the split was then negative, and the bench stopped on
its order check. The split follows the wordline's middle, not its top, so the bench now times RWL
at 50%. The access stays the sum of CLK to RDSTART, RDSTART to SAE and SAE to Q, which the split
only has to beat.

A planted slip that stops the read gives the model nothing to move
------------------------------------------------------------------

The first planted sense fault drew the first SAE inverter with a 3.5 um gate for 0.35 um. At tt it
swallowed the read pulse, so SAE never rose, and at ss_000C_1v08 SAE fired after the wordline was
off and the read of 0000 never reached Q. The access row failed as unmeasured, and the model bench
stopped with no figure, so it could not show what the slip does to the model. The fault is now
0.5 um gates on the four delay stages of the chain. The read still works, the model's access at
ss_000C_1v08 moves from 12.38 to 15.46 ns, and read_access misses with 15.46 ns against 15 ns.

Delay cells on the sequencer's ports in the stock flow
------------------------------------------------------

The stock sky130hd flow buffered the sequencer's ports with clkdlybuf4s50_1 delay cells, which
gave 4.6 to 5.4 ns a port and 2.1 ns of slew at ss_n40C_1v28. The flow's config now keeps the
delay cells out (DONT_USE_CELLS), as our own synthesis does. The platform's KLayout deck also
runs four threads and leaves the front-end rules off, so the flow script runs a copy of it with one
thread and every section on.

Model sleep current above the macro's
-------------------------------------

The model bench runs the header block with VDDP held at 0 V, so the header leaks across the whole
of VDD, and the model gives 1.02 uA of sleep current at ff_085C_1v32 against 0.71 uA for the whole
macro. In the macro VDDP floats up to where the header's leakage meets the periphery's. The model's
sleep figure is kept as an upper bound, and no row judges it.

Metastable cells in the sleep, access and power benches
-------------------------------------------------------

The sleep bench powered the macro up in sleep with no .ic on the cells, so both storage nodes of
every cell started at 0 V and rose together on the retention rail. Many cells then sat near their
metastable point for microseconds, each drawing its crowbar current, inside the bench's window
from 1.5 to 2.5 us. The sleep current against temperature showed it: 0.726 uA at tt_025C_1v20,
0.608 uA of it from VRET, against 0.707 uA at ff_085C_1v32. With every cell started from a
checkerboard, tt_025C_1v20 gives 0.134 uA and ff_085C_1v32 0.706 uA (`signoff sim
signoff/gundar.toml sleep`, extracted array). The row was met both times, but its margin rested
on a figure that was partly the start-up. The access and power benches had the same start, so
`benches/gen_stimulus.py` now writes the checkerboard .ic into all three stimulus files. The read
access at ss_000C_1v08 and 0 C moved from 12.405 to 12.377 ns.

Floating ground in the first retention deck
-------------------------------------------

The first retention deck named the cell's VSS port but never tied that net to ground, so the
sources and bodies of every NMOS floated. At sf_000C_1v08 qb sat at 0.31 V while q held 0.8 V,
which no cell in sleep does. The deck now drives VSS from a source of its own, and the deck test
looks for that line.

Latch solved from scratch at every point of a DC sweep
------------------------------------------------------

The first retention bench copied the cell with the rsnm bench's noise sources in series with the
latch gates and swept the noise in DC, up from -VRET for a stored 1 and down from +VRET for a
stored 0. Each sweep so started where the cell has a single state and was meant to follow that
state to its flip. Run by hand it gave 248 mV at sf_000C_1v08 and 85 C. Under signoff the same
deck at sf_000C_1v08 lost the stored 1 at -234 mV, a level of noise that helps it, found it again
further up, and logged more than a thousand rounds of gmin stepping. The bench's own check (a
value that flips back is an error) stopped the run.

signoff's ngspice init sets HSPICE compatibility (``ngbehavior=hsa``), and in that mode ngspice
solves every point of a DC sweep from scratch instead of starting from the point before. A latch
inside its bistable range then lands on any of its three solutions, the metastable one included.
We kept signoff's init and changed the method. The bench now cuts the latch loop in its copy of
the cell, sweeps both halves together as two separate inverters, whose every point has a single
solution, and takes the hold margin from the butterfly. Moving the curve of one inverter by
(vn, vn) against the other is exactly what the two series sources do, so the figure is Seevinck's
noise margin. The tests hold the two methods together on the schematic cell at tt and 85 C,
outside compatibility mode, where the DC sweep of the closed latch flips within 2 mV of the
butterfly's figure. Each sample costs 0.7 s of CPU through signoff.

The sleep-current row added the rails with their signs
------------------------------------------------------

The sleep bench printed -(IVDD + IVRET). At ff_085C_1v32 the 60 um standard-threshold rail select
leaked more from VDD into the array rail than the array draws, so VDDA sat above VRET and pushed
current back into it. The row then read 0.706 uA where the two rails drew 0.833 uA in magnitude
(VDD 0.769 uA, VRET -0.064 uA, CLK running, sleep bench on the earlier netlist). A retention
regulator that can only source would have been pushed up by that current. The bench now prints
each rail as drawn current (ivdd_ua, and ivret_ua positive when VRET sources) and judges the sum
of the magnitudes, and the row vret_sourcing holds VRET's current at zero or above at
ff_085C_1v32. With the rail select on high-threshold PMOS (below), VRET sources at every corner.

Most of the sleep current was leakage of short standard PMOS and the clock gate
-------------------------------------------------------------------------------

The breakdown bench (``make sleep-breakdown``) put each block and device group of the sleeping
macro on a supply of its own. At ff_085C_1v32 with CLK running, on the earlier netlist, the two
header stages drew 0.536 uA with VDDP held at 0 V, the rail select 0.080 uA, their drivers and the
clamp inverters 0.123 uA, and the sequencer's clock gate 0.141 uA. At 1.32 V and 85 C a 0.15 um
standard PMOS of the fast corner leaks about 10 nA/um, while the NMOS and the kit cells (which use
high-threshold PMOS) leak well under a hundredth of that. The header stages and the rail select are now
high-threshold PMOS, and so are the PMOS of the power block's gates that sit off through sleep
(xnr, xdv1, xdr2, xic1, xic3). The clock gate's internal clock nodes toggled with CLK even while
it was closed, so CLK now enters through an OR gate that parks the gate's input high once the gate
has latched a 0 (see the sequencer's header comment).

A high-threshold um of PMOS carries a third of a standard one
-------------------------------------------------------------

The first high-threshold rail select and header were sized from a device bench on the kit's binned
ngspice library, run without the start-up file that signoff writes (``set ngbehavior=hsa``). It
gave a 4 um high-threshold PMOS 78% of a standard one's current at ff, 85 C and 50 mV of drop, so
both devices were drawn twice as wide (120 um). The inrush bench at ff_085C_1v32 then showed the
array rail 139 mV down during the read, against 107 mV before. Signoff simulates the kit's
continuous models with that start-up file, and there 120 um of high-threshold PMOS in 5 um fingers
passes 0.43 mA at 50 mV against 0.63 mA for the 60 um standard device at ff and 85 C, a third per
um, and 0.41 of a standard um at ss and 0 C. The rail select and the strong header stage are now
180 um and the weak stage 10 um, and the inrush bench gives 101.8 mV of droop at ff_085C_1v32. A
device bench outside signoff must use the same models and start-up file.

WAKE's bound ran through the clock entry into the tree
------------------------------------------------------

With the OR gate ahead of the clock gate, the stock flow's first timing after clock-tree synthesis
reported -4.99 ns at a clock-tree load cell. WAKE's 5 ns bound (set_max_delay from WAKE) followed
WAKE through the OR gate's enable input and down the clock tree, and OpenROAD's repair_timing then
stopped with a segmentation fault while trying to mend that path. The enable only changes while
CLK is high or with WAKE, which the clock gate's latch resolves, so the constraints now declare a
false path through the OR gate's output. seq_flow then passed with no violation, a worst setup
slack of 0.321 ns (WAKE into the clock gate's enable, slow corner) and a worst hold slack of
0.304 ns (fast corner).

The synthesis check named the clock entry without its module
------------------------------------------------------------

The new check in ``scripts/synth_seq.tcl`` that there is exactly one OR gate called clock_entry
first matched nothing, because Yosys reads a bare name in a selection as a module. It now selects
``*/clock_entry``.

The sequencer returns CLK's charge to VDD in sleep
--------------------------------------------------

With the clock entry parked, the sequencer's sleep current with CLK running is so small that the
charge which CLK's edges couple through the OR gate's input into VDD shows. The model bench's
block run at tt_025C_1v20 read -0.27 nA for the sequencer and stopped, because it checks that every
block draws from its rail. The model bench now counts a sequencer that returns less than 1 nA in
sleep as drawing nothing, and the breakdown allows the same 1 nA back from its clock-entry group.
In the breakdown the input pins, with the control block's periphery rail held at 0 V, also push a
fraction of a nanoampere into that rail from their drivers. Their figure is printed with its sign
and counted in neither rail.

Retention voltage read across the knee
--------------------------------------

The first search for a cell's data-retention voltage took the margin at every 20 mV of VRET and
placed the crossing on the line between the last level that failed and the first that held. Below
the retention voltage the margin does not go negative but stays within microvolts of zero, because
neither inverter swings any more, and above it the margin rises almost linearly. The line across
that knee put the nominal cell at fs_085C_1v08 and 85 C at 163 mV, where a 5 mV grid gave 171 mV.
The search now extends the line through the two lowest levels that hold down to 1 mV of margin,
which gives 172 mV there, and counts a level as held only from 1 mV up, since the flat tail
takes either sign. A direct run of the retention bench at 420 and 440 mV with the same 200 seeds at
sf_000C_1v08 and 0 C agreed with the search seed by seed.

A high-threshold Q driver slowed the read
-----------------------------------------

Once the header and the rail select were cut, the four Q pin drivers and the Q isolation drew
0.103 uA of the 0.142 uA left at ff_085C_1v32 in sleep, because Q sits low and each driver's 2 um
PMOS is off. The same inverter with a high-threshold PMOS brought the sleep bench there to
0.041 uA, but the access bench at 0 C (extracted array) then gave 13.73 ns at ss_000C_1v08 against
12.38 ns, and 16.29 ns at sf_000C_1v08 against 14.53 ns, since Q rose 4.3 ns after SAE. The Q
drivers kept their standard PMOS until the Q path was changed around them (see Q pin drivers on
high-threshold PMOS). The READY driver, which no read waits for, kept its high-threshold PMOS (25.2 nA to
0.02 nA in the breakdown).

Q pin drivers on high-threshold PMOS
------------------------------------

With the header and rail select cut, the Q path was the largest sleep draw. The Q pin bench
(``make q-path``: the sense block, its CLAMP flop and the clamp buffers, the Q pins into a kit
inverter and 10 fF, the block's VDD pin on a source of its own) gave 103.0 nA at ff_085C_1v32,
since each 2 um standard PMOS of the four pin drivers sits off with Q low through sleep.

A high-threshold header in series with each driver's PMOS, turned off by an inverter from CLAMPN,
was tried first. It kept the standard drivers, but its leakage grew with its width in that bench
(6.1, 15.2 and 29.6 nA at 4, 12 and 24 um a bit), while the read edge gained 1.4, 0.41 and 0.20 ns
at ss_000C_1v08, so no width gave both. The drivers now take a high-threshold PMOS of 4.5 um
instead. A wider driver loads qn, whose rise ends the clamp at sleep entry, and the clamp row was
already at 1.91 of 2 ns at sf_000C_1v08. So each Q pin also gets an NMOS clamp of its own (XMQC,
1 um), driven by an inverter from ISON, which pulls Q low before the driver's gate has turned. A
clamp driven through two inverters straight from CLAMP was slower (2.05 ns at sf), because the
CLAMP flop is weak and every gate on CLAMP slows its edge, and a wider xison NMOS was slower for
the same reason. The output latch's NAND3 gates take 1 um PMOS for the ql edge at sf.

.. list-table:: Q pin bench, sense block alone, schematic
   :header-rows: 1

   * - Corner
     - SAE to Q at 90%, before (ns)
     - after (ns)
     - CLAMP to Q at 10%, before (ns)
     - after (ns)
     - clamped leakage, before (nA)
     - after (nA)
   * - ss_000C_1v08
     - 2.48
     - 3.23
     - 1.85
     - 1.82
     - 0.013
     - 0.013
   * - sf_000C_1v08
     - 2.33
     - 2.92
     - 1.96
     - 1.96
     - 0.014
     - 0.013
   * - ff_085C_1v32
     - 0.58
     - 0.67
     - 0.37
     - 0.34
     - 103.0
     - 0.11

In the access bench (whole macro, extracted array, 0 C) the read access became 12.70 ns at
ss_000C_1v08 against 11.93 ns in the clean-clone CI of commit 0236829, and 14.92 ns at
sf_000C_1v08. The clamp bench gives 1.914 ns at sf_000C_1v08 as before. The sleep bench at
ff_085C_1v32 on the netlist before the NAND3 change drew 8.8 nA from VDD against 112 nA.

A sampled row ran at the typical corner only
--------------------------------------------

The first retention_hold row named no corners. A row with samples and no corners runs at the
typical corner alone, so the first clean-clone run of the bitcell's configuration judged 400
samples at tt_025C_1v20 (0 and 85 C) instead of 2,000 at every corner, and took 121 s. The row
now lists all five corners, as the read SNM row does.

SAE late at slow PMOS and early at slow NMOS
-------------------------------------------

The chain of four 0.35 um inverters that timed SAE from RWLR was limited by its PMOS, while the
bitline split is limited by the cell's NMOS stack. In the access bench SAE came 4.4 ns after the
120 mV split at sf_000C_1v08 and 0.18 ns after it at fs_085C_1v08, so the split at SAE ran from
209 mV to over 1 V across the corners, and sf was the slowest read (14.53 ns at 0 C).

Replacing the delay stages by stages that fall through a copy of the cell's PGL1 and PDL was not
enough on its own. The row's wordline also rises through two PMOS-limited edges (the wordline
enable's NOR2 and the driver), and at 1.08 V and 0 C these are near threshold, so RWL15 came 2.9
ns after RWLR at ss_000C_1v08 and 1.3 ns at fs_085C_1v08 and 85 C. A chain of NMOS stacks then
fired before the wordline at the cold corners. The chain now copies the wordline's own path from
RWLR, the enable's NOR2 stages, a NAND3 and the 2/5 um driver into the gate and wire load of one
row, and then discharges a node through the copy of the cell's read stack, whose gate is that
copied wordline. Three inverters follow it to SAE. In the access bench at every corner at 0 and
85 C (``signoff sim``, extracted array, schematic periphery) the split at SAE is now 236.7 to
412.8 mV, SAE comes 0.14 to 0.51 ns after the 120 mV split, and the read access at sf_000C_1v08
and 0 C is 11.57 ns. At the ff section at 1.08 V the split at SAE is 195.2 mV at 0 C and 295 mV at
85 C, with 6.02 and 4.10 ns of access.

SAE is high only while the copied wordline is, so every stage after the copied read stack, and
the output latch behind the amplifier, must finish inside the read pulse. A planted slip of 0.7 um
gates on the inverters after the stack, or on the new inverters of OUT and OUTN, stopped the read
at ss_000C_1v08 instead of slowing it, as the 3.5 um slip did in the old chain. The planted
circuit fault is now in the read pulse generator's first stage, which delays RWL, SAE and Q
together.

Write drivers on before the precharge was off
---------------------------------------------

The write enable came from CLK through four gates, and the precharge turned off only after six,
the last one driving 90 fF. At ss_000C_1v08 the write driver's gate rose 0.77 ns before PREN, so
each write began against the precharge (review finding R11). No data was at risk, since the
wordlines rose 1.6 ns later, but the current was wasted. The write enable's NAND3 now takes PREN
in place of the access flag, which PREN already holds. The access bench prints the write driver's
gate against PREN, both at half VDD, and at every corner at 0 and 85 C the driver now follows PREN
by 0.45 to 1.89 ns.

WAKE inside the sequencer's sampling window at 0.9 V
----------------------------------------------------

At 0.9 V the sequencer's gated clock follows CLK by about 5 ns (5.2 ns in the sequencer's smoke
deck run at 0.9 V and tt), so the pattern's WAKE fall 3 ns after its CLK edge reached the
sequencer's flops close to their clock edge, and the sleep entry's cycle depended on it. The
pattern now drops WAKE 10 ns after its edge, clear of that edge at every corner. WAKE still rises 3
ns after its edge.

A slow read after alternating data at sf
----------------------------------------

The pattern at sf_000C_1v08 reads word 30 at cycle 402, after a write and three reads of
alternating data. Q0 falls through half VDD about 15 ns after its CLK edge with a 2 ns maximum
step and 0.8 ns sooner with 10 ns, while every other read edge moved by under 0.1 ns (pattern
benches of the third CI-time attempt, extracted array, schematic periphery). The pattern samples Q
39 ns after the edge, so no row fails. We take the cause to be the sense enable, which at sf fires
4.4 ns after a 120 mV split, so the amplifier resolves a small input slowly and its time follows
small differences in the sense lines' state. No run has shown that yet. The fix is the tracking
enable of review finding R9, and the case stays in its pending row until then.

Input path at 0.9 V
-------------------

The flips of the pattern at 0.9 V (see "Row half-selected cells flip at 0.9 V (stretch)" above)
were suspected to be the next address passing the input latches before they close, since the
kit latch is slow at 0.9 V and the pattern changes its inputs 2 ns after the edge. We checked this
in a short testbench, the input_path bench. It contains gundar_ctrl whole, the row predecoder and
the 16 write wordline drivers, the word select decode and the word write selects, with capacitors
in place of the gates and lines left out (60 fF on each write wordline). It replays cycles 10 to
17, 66 to 72 and 393 to 399 of the pattern through the pattern's pin drivers and timing, and for
every write it prints the highest word select (WS) and write wordline of a word or row not
addressed while WREN is above 10% of VDD. The parameter advance moves every input change earlier.

At 0.9 V and tt no such line rose above 0.1 mV in any of the 17 writes, so the bench does not
reproduce the overwrite. The first input pin crosses half VDD 2.01 ns after CLK. CLKD rises 2.36
ns after CLK and the latch's inner gate (a_193_47# of the kit dlxtn_1) 3.55 ns after it, so the
pins change while the latch is still open, but the latch's input stage is slower still. With the
inputs 1.5 ns earlier (advance=1.5e-9, first pin 0.51 ns after CLK) no latch output moved. With
them 2 ns earlier (first pin 0.03 ns before CLK) the WE latch of the write-to-read cycles kept
only part of its charge and its output sagged towards the falling edge, and still no other word
or row was selected. The hold at the pins at 0.9 V and tt therefore lies between -0.03 and 0.51
ns, and the pattern leaves at least 1.5 ns of margin. The write enable as it was before it waited
for PREN (review finding R11) gave the same result, at most 0.07 mV, in a copy of the deck. The
suspected hold failure is ruled out and the input path is unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Other WS, other WWL
     - CLK to CLKD, to the latch gate
     - First input pin after CLK
     - Latch outputs settled
     - CLK falling to CLKD falling
   * - tt_025C_1v20 at 0.9 V
     - 0.04, 0.05 mV
     - 2.36, 3.55 ns
     - 2.01 ns
     - 2.61 ns after the edge
     - 9.81 ns
   * - ss_000C_1v08
     - 0.05, 0.09 mV
     - 1.41, 2.17 ns
     - 2.02 ns
     - 7.00 ns before the edge
     - 4.55 ns
   * - tt_025C_1v20
     - 0.09, 0.25 mV
     - 0.50, 0.73 ns
     - 2.13 ns
     - 16.88 ns before the edge
     - 1.63 ns
   * - ff_085C_1v32
     - 0.13, 0.74 mV
     - 0.31, 0.41 ns
     - 2.10 ns
     - 18.40 ns before the edge
     - 0.87 ns

(``make input-path``, schematic.) "Latch outputs settled" is the last time in the cycle that a
latch output stood more than 10% of VDD from its level at the falling edge. What 0.9 V does
change is the low phase. CLKD falls 9.81 ns after CLK falls, because the three delay stages are
slow there, and the kit latch then takes 5.7 to 7.2 ns to raise an output through its two
high-threshold PMOS in series (2.2 to 2.5 ns to lower one, from a copy of the deck that saved its
waveforms). A rising address bit therefore settles only 2.6 ns after the next edge. A write is not
exposed to that, since WREN rises 7.4 ns after CLK at 0.9 V, but the margin is small and it is
the first thing to look at if a slower condition than tt at 0.9 V is ever required. The cause of
the flips at 0.9 V lies outside the input path and stays open.

Wire loads on the undrawn periphery
-----------------------------------

Until the periphery is drawn, every net longer than a few gates carries its estimated wire as a
capacitor beside its driver, with the length in the comment. The lengths come from the floorplan
of the plan's "Wire loads until drawn": lines along the column periphery (PREN, WREN, CLKD, RP, the
word selects WS, CS and CSN, SAE, ISON, QCLAMP, CLAMPN) run 135 um, the lines up the driver column
(RWLEN, WWLEN, the predecoded PA and PB, CLAMPB) 30 um, and the nets between the control, the
sequencer and the power block in the lower-left corner 40 um. Each bit's data lines (DL, DN, DB)
run to the far side of its four columns, and its sense lines SD and SDB span the three column
pitches between its four mux outputs (25.4 um). Every line takes the extracted 0.27 fF/um of a
metal-2 line between neighbours, the larger of the two figures, since these lines run in bundles.
Nets inside a block's few gates carry none. Benches that copy part of the top level (clamp,
q_path, wake, inrush, vret_lead, sa_offset, rsnm and the model bench's periphery deck) carry the
same capacitors on the nets they drive themselves.

The CLAMP flop was the one driver that could not take its wire. The 10.8 fF of the corner's 40 um
stretched the dfstp_1's rising edge from 2.7 to 5.7 ns (10% to 90%) at ss_000C_1v08, and with 36.5
fF more on ISON and on QCLAMP Q fell 3.87 ns after CLAMP there and 3.80 ns at sf_000C_1v08,
against the 2 ns of clamp_q_low. Synthesis now maps that flop to a dfstp_4, and the isolation
enable and the Q clamp drive were doubled (4/0.84 and 0.42/4 um). The clamp bench then gives 1.76
ns at ss_000C_1v08, 1.72 ns at sf_000C_1v08, 0.56 ns at tt, 0.32 ns at ff and 0.71 ns at fs
(``signoff sim``, schematic periphery). The clamp and q_path benches now load CLAMP with the gates
of the synthesised netlist (a clkinv_1, nand3b_1, and3b_1, nor3b_1, nor4b_1 and the PRE_HOLD
buffer), which had drifted from the ones they copied.

With the wire loads the read is slower at every corner, and every row still holds (``signoff
sim``, extracted array, schematic periphery):

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Read access, before and with the wire (ns)
     - Split at SAE, before and with the wire (mV)
     - SAE after the 120 mV split, before and with the wire (ns)
   * - tt_025C_1v20, 0 C and 85 C
     - 4.37, 4.99 and 3.44, 3.95
     - 412.8, 533.9 and 289.6, 380.1
     - 0.28, 0.35 and 0.17, 0.26
   * - ss_000C_1v08, 0 C and 85 C
     - 11.96, 13.95 and 6.83, 7.65
     - 334.1, 521.0 and 334.5, 375.4
     - 0.51, 0.83 and 0.42, 0.53
   * - ff_085C_1v32, 0 C and 85 C
     - 2.47, 2.86 and 2.25, 2.52
     - 352.4, 385.8 and 340.0, 419.8
     - 0.16, 0.18 and 0.14, 0.21
   * - sf_000C_1v08, 0 C and 85 C
     - 11.57, 13.65 and 5.28, 6.15
     - 238.0, 534.2 and 326.4, 441.7
     - 0.38, 0.77 and 0.27, 0.45
   * - fs_085C_1v08, 0 C and 85 C
     - 7.18, 7.93 and 5.53, 6.09
     - 236.7, 255.5 and 292.8, 302.3
     - 0.34, 0.44 and 0.30, 0.36

The "before" figures are those of the clean-clone CI of 5b56735. At ss_000C_1v08 and 0 C the
read lost 2.0 ns: 0.23 ns to RDSTART, 0.38 ns to the CL/CR pulse behind RP's 36.5 fF, 0.80 ns
from CL low to RWL (the enables and predecoded lines up the driver column), 0.32 ns from the split
to SAE behind SAE's own 36.5 fF, and 0.15 ns from SAE to Q. SAE now waits longer after the split,
so the split at SAE grew, and the read at ss_000C_1v08 and 0 C (13.95 ns) keeps 1.05 ns under the
15 ns of read_access. The sense amplifier's offset with SAE's wire, 200 seeds at ff_085C_1v32, has
a mean of -2.5 mV and a sigma of 23.4 mV (22.8 mV before), so split_at_sae now asks for 173 mV,
and the lowest split at SAE is 255.5 mV at fs_085C_1v08 and 0 C. Active power at tt_025C_1v20
rose from 69.2 to 81.4 uW, sleep current at ff_085C_1v32 is 0.039 uA with VRET sourcing 0.031
uA, the highest wordline through the wake is 9.5 mV, the model bench at ss_000C_1v08 reads the
access within 0.34%, and the bitline split at ss_000C_1v08 is 0.587 ns against the array's 0.6
ns (0.581 ns before, the sense lines' wire reaching the bitline through the mux).

The amplifier's offset with SAE's wire was then run with 200 seeds at the other corners
(``signoff sim`` of sa_offset, schematic, ff from the run above). The two states of the output
latch gave the same offset in every seed but one at sf_000C_1v08, where they differed by 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner, 200 seeds
     - Mean (mV), latch at 0 and at 1
     - Sigma (mV), latch at 0 and at 1
     - Worst mean plus 6 sigma plus 30 mV
   * - tt_025C_1v20
     - -2.00, -2.00
     - 20.24, 20.24
     - 153.4
   * - ss_000C_1v08
     - -1.68, -1.68
     - 17.82, 17.82
     - 138.6
   * - ff_085C_1v32
     - -2.47 (worse state)
     - 23.39 (worse state)
     - 172.8
   * - sf_000C_1v08
     - -1.33, -1.32
     - 15.04, 15.04
     - 121.6
   * - fs_085C_1v08
     - -2.25, -2.25
     - 21.50, 21.50
     - 161.2

ff_085C_1v32 stays the widest, so split_at_sae keeps its 173 mV.

Write margin on the column slice
--------------------------------

The write_margin row keeps the usual definition, in which the bitline that stays high is held at
VDD by an ideal source. In the macro that line floats from its precharge level, and the cell's
low side drains it through PGL1 and PDL while the write goes on. The wm_column bench writes one
cell of a real column: the selected column slice and the bit's three other slices, the write driver,
the word select and CL/CR drivers, the written row's wordline drivers and the column's 16
extracted cells, with the enables from ideal sources timed as the control block times them at
ss_000C_1v08 and used unchanged at fs_085C_1v08. The source of the write driver's pull-down is lifted to VW, and VW is bisected to 2.5
mV for the highest level at which the cell still flips and holds once the wordlines fall. The
figure reads like the usual margin, the bitline level at which the cell still flips, on the real
column.

.. list-table::
   :header-rows: 1

   * - Corner, 200 seeds
     - Column slice: mean, sigma, mean minus 3 sigma (mV)
     - write_margin bench: mean minus 3 sigma (mV)
   * - ss_000C_1v08
     - 173.7, 12.7, 135.5
     - 244.2 (clean-clone CI of 5b56735)
   * - fs_085C_1v08
     - 147.6, 12.0, 111.7
     - 173.3 (Design review, Review of the finished specification)

The column's margin is 70 to 110 mV below the standard one, and most of the gap is the floating
line: at tt, holding BL0 at VDD in the column bench raised the figure from 237.5 to 347.5 mV, while
5 kohm in the driver's source lowered it by only 17.5 mV. Both corners keep the specification's 100
mV with their 200 seeds, but fs_085C_1v08 does so by 11.7 mV, so a change to the cell's pull-ups
or the column's timing must rerun ``make wm-column``. These runs use the extracted cell and the
schematic periphery with the sense lines' wire.

Late address and data at 0.9 V
------------------------------

At 0.9 V and tt the input latches open only when CLKD falls, 11.4 ns after CLK falls, and the kit
latch (dlxtn_1) raises its output through high-threshold PMOS. Once the address and data lines
carried their wire, the latch outputs settled after the next rising edge. In the write of address
61 (the pattern's cycle 69) CA0 reached 90% only 11.7 ns after CLK, so the previous word's select
WS0 stood at 0.80 V for about 2 ns after WWL15 rose, and WS1 took over 17.2 ns after CLK, while WREN
rises 11.2 ns after it. This is the overwrite of the word beside the one written that the pattern
at 0.9 V showed in earlier runs (cells 15_0, 15_4, 15_8 and 15_12 in cycle 69). DL3 was later
still, 90% at 27.8 ns, after the write window had closed, so bit 3 of a 1111 written after 0000
was written 0. At 1.2 V the same lines settle 16 to 17 ns before the edge.

The input_path bench (see "Input path at 0.9 V" above) had not shown this. It feeds the blocks
from an ideal periphery rail and puts capacitors in place of the gates that the lines drive, and
it settled the latch outputs 2.6 ns after the edge. The wake_entry bench (``make wake-entry``)
found it. It runs the whole macro from reset with the array set by initial conditions: a wake,
the first reads as in the pattern's cycles 329 to 332, then the pattern's cycles 67 to 74 (the
last writes, WAKE falling, the read of address 1 and the ignored writes) and the sleep entry, 24
cycles in about 10 minutes, judged by the pattern's own check.

Each address and data latch now drives one minimum inverter, and a standard-threshold inverter
drives the line (wn 0.84 um, wp 1.68 um for CA and RA, wn 1 um, wp 2 um for DL). At 0.9 V DL3
reaches 90% 6.1 ns after CLK and the word select switches 10.4 ns after it, before WREN, and the
other word selects stay under 1 mV. At 1.2 V the Q edges of the short bench moved by under 0.01
ns and DL3 settles 1.5 ns sooner.

The same short bench shows a second fault at 0.9 V, which stays open: Q falls 3.0 ns after CLAMP
at sleep entry, against the 2 ns that the pattern's check allows. CLAMP leaves the dfstp_4 12.8 ns
after the gated clock with a 3.25 ns edge, and ISON, the Q clamp's gate and Q follow it 1.6, 2.3
and 3.0 ns after its half point. Low-threshold devices and wider isolation gates brought it to
2.0 ns at best, so the isolation must start earlier than the CLAMP flop's output, from a flop of
its own or from the first edge with READY low, which is a change of the sequencer.

The first read after the wake was the third fault at 0.9 V. READY, then registered at a falling
edge, crossed half VDD 1.8 ns before the edge of that read, its latch closed 4.4 ns after the edge
and the latch output rose only 7.8 ns after it, so the read started about 10 ns late. In
``make wake-entry`` the read gave 0000 for 1111, as in the clean-clone CI of 5b56735 (cycle 329).
READY now rises at E4, and the read still fails at 0.9 V for another reason (READY missed E5 on
the drawn kit cells, below). It stays open under review finding R14, like the clamp.

The whole pattern at 0.9 V in the clean-clone CI of c981c58, with the latch drivers, passed its
first read after the wake but gave 2 errors and 12 flipped cells. The clamp error is the one above.
The inverse-row write of 0000 to address 28 (cycle 393) did not land. Cells of row 0 flipped in
cycles 7 to 9, around the first writes after the first wake. The last two have no short bench yet.

READY missed E5 on the drawn kit cells
--------------------------------------

The benches used to simulate the kit's standard cells from their plain SPICE netlists, which have no
junction areas and no wiring. From their extracted layouts the sequencer's path from the falling
CLK edge to READYI took 18.4 ns at ss_000C_1v08 and 0 C (8.3 ns to the gated clock, 10.1 ns through
the dfrtn_1), against 10.6 ns on the plain netlists, and the control block's READY latch, a kit
dlxtn_1, needs several ns more from its input to its output. READY then came from the falling edge
after E4 and reached the latch output only after the latch had closed at E5. The first access
after a wake moved to E6 at ss_000C_1v08 and sf_000C_1v08 at 0 C, and the wake took 252 ns.

READY is now registered at the rising edge from the next state, so it rises at E4 and falls at J+3
and has a whole cycle to pass the latch. The latch closes at E4 and at J+3 before READY moves,
because the sequencer's clock entry, clock gate and flop are slower than the control block's CLKD
buffer. The wake_ready bench (sequencer, power, control and sense blocks, the kit cells extracted)
holds both sides at every corner at 0 and 85 C. On the old sequencer it gave the first access at E6
and READY 32.6 ns after the close at E5 at ss_000C_1v08 and 0 C. Now READY reaches the latch output
5.25 ns before the close at E5 at sf_000C_1v08 and 0 C, its least, and leaves its flop 0.87 ns
after the close at E4 at ff_085C_1v32 and 85 C (``signoff sim`` of wake_ready).

Every bench now simulates the kit cells from their extracted layouts, capacitance only. The control
block and the sequencer are included by the decks rather than listed as blocks in
signoff/gundar.toml, because a listed block is simulated from its schematic with the kit's plain
cells inside it. Between the clean-clone CIs of c981c58 (plain cells) and 3879640 (extracted cells
and this sequencer) the figures that run through kit cells moved: clamp_q_low from 1.756 to 1.931 ns
at ss_000C_1v08 and from 1.717 to 1.930 ns at sf_000C_1v08 (limit 2 ns), the read access at
ss_000C_1v08 and 0 C from 13.94 to 14.06 ns, and the active power at tt_025C_1v20 from 81.8 to
89.4 uW. Every row still holds.

At 0.9 V (stretch) the extracted cells are slower still. The wake_entry bench at 0.9 V gave 2
errors, 2 lost writes and 4 flipped cells with this sequencer, and 3 errors, 3 lost writes and 8
flipped cells with the old one, both on the extracted cells. The write of address 61 in cycle 13
again flips cells 15_0, 15_4, 15_8 and 15_12, as before the latch drivers, so the latch outputs
settle late again at 0.9 V. The first read after the wake still gives 0000 for 1111, although
wake_ready at 0.9 V and 25 C takes that read at E5 with READY 3.9 ns ahead of the close, so that
read now fails for another reason, which has no short bench yet.
