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
access and pattern benches at ss_000C_1v08 run correctly with it. Its inrush has not been measured
yet.

CL and CR returned before the read wordline was low
---------------------------------------------------

At ss_000C_1v08 and 85 C the access bench showed CL and CR back above 10% 0.1 ns before RWL had
fallen below 10%, which would let the bitline reach the storage node at the end of every read.
Both edges came from neighbouring taps of the pulse chain, one delay stage apart, while the
wordline path has three more gates. CL and CR now return two stages after the wordline ends, 0.51
ns after it at ss and 85 C and 1.45 ns at ss and 0 C in the first signoff run, and the access
bench prints that margin (clcr_after_rwl_ns).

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
measured this way can be short of the true worst case by up to the clock gate's delay.

Column half-selected cells flipped at fs_085C_1v08 once (open)
--------------------------------------------------------------

In the same run, at fs_085C_1v08, the write of 1111 to row 11, word 0 flipped about twenty cells
of the same columns in other rows, all of them holding 0, and two later writes did not land. In
Table 1's mode CL of a column written with 1 is low for the whole write window, so every cell of
that column holding 0 keeps its storage node Q with no pull-down for about 20 ns. Earlier writes of
the same kind did not flip any cell, so the cause is not settled yet. The candidates are the length
of that window, a leak into the floating node at the fast-NMOS, hot corner, and the second write
mode, which pulses the half-selected columns instead. The next run, after the two changes below
(WAKE 3 ns after the edge, and the Q isolation enable), showed no flip at fs_085C_1v08. Neither
change touches a write, so the event is marginal rather than mended, and it stays in this list
until the corner work explains it.

Row half-selected cells flip at 0.9 V (stretch, open)
-----------------------------------------------------

At 0.9 V and tt (the stretch row) the write to row 3, word 3 flipped cells of words 2 in the same
row, and ten reads failed. These are row half-selected cells, which see RWL and WWL for the whole
write window with their bitlines floating from the precharge level, the 6T-style disturb of Table
1's mode. At 0.9 V the PDL to PGL1 ratio of 2 is not enough. It is left for the second write mode
and the cell sizing of the corner work.

Q isolation too slow at sf and 0 C
----------------------------------

At sf_000C_1v08 the pattern check found Q still high 2 ns after CLAMP rose at sleep entry. The
isolation gates took their enable from CLAMPN, the buffer that also drives the 32 column drivers,
and at slow NMOS and 0 C that net was too slow. The sense block now makes its own isolation enable
from CLAMP with one inverter. In the next run sf_000C_1v08 passed, but ss_000C_1v08 showed the same
miss, Q still high 2 ns after CLAMP rose, so this is not mended yet (pattern_errors stays open). The
path from CLAMP is now an inverter, a NAND2 and the output inverter into its load, and at 1.08 V and
0 C that is still slower than the check's 2 ns. A faster path, or a clamp that leads the sleep-entry
edge, is left for the corner work.

Cells flip at the first wake at tt (open)
-----------------------------------------

In the clean-clone run at tt_025C_1v20, 55 cells of rows 0 and 1 changed state about 20 ns after
E2 of the first wake, at the falling clock edge while the periphery rail was still coming up through
header stage 1. No write had been taken yet and the checkerboard writes later rewrote every one, so
no read failed, but half_select_kept counts them. The earlier run, with the weaker stage 1, had no
flip. Our leading suspect is a glitch of the wordline enables while VDDP ramps (the ss run of the
access bench showed RDSTART and WREN pulses at that moment), which a wordline driver wins against
its 0.42 um clamp while the bitlines are still near 0 V. Taking the always-on CLAMPN into the
wordline NAND, so that no driver can rise while the macro is clamped, is the planned fix. It has not
been simulated yet.
