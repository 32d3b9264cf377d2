Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan, and a second reading of the plan followed with further cases. The table keeps each finding
that held, in our own terms, with the test or run that covers it. A finding marked open has no
covering run yet and stands on the pending list (signoff/pending). Figures are from the
schematic unless they say otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - In the write of the reference's Table 1 the data-aware cut-off is bridged, because PGR2 sits
       in parallel with SWR while WWL is high. QB keeps a pull-down through PGR2 and PDR until Q
       has fallen, so the write is a ratioed contest of PUL against the access stack.
     - serious
     - The cell is sized for that contest (see R1 below). The second write mode, with WWL held
       low, was compared with Table 1's on the write window and lost at both corners, so Table
       1's mode is kept.
     - wm at ss_000C_1v08 (the write_margin row, 200 seeds) and a recorded 200-seed wm run at
       fs_085C_1v08. The wm_window bench in both modes at ss_000C_1v08 and fs_085C_1v08, 30
       seeds each (design notes, "Write modes compared"). The pattern in the second mode was not
       run, because its periphery was not built once the mode lost on the margin.
   * - 2
     - An access taken at the first edge of sleep entry would lose its wordline or its Q when the
       clamps arrive a few ns later.
     - serious
     - Sleep entry takes three edges: READY low, then CLAMP and PRE_HOLD, then the header and
       the rail select.
     - pattern: writes on every edge until READY falls (addresses 62 and 63 land in that window)
       and a read of 1111 at the edge where READY falls, all read back after wake.
   * - 3
     - VRET leading VDD at power-up forward-biases the rail-select well.
     - serious
     - VDD must rise first and fall last, with VRET never more than 0.3 V above VDD. The access,
       sleep and power benches ramp VDD first.
     - ``make vret-lead``: VRET up to 0.8 V over 1 us with VDD at 0 V. The peak VRET current is
       0.242 mA at ff_085C_1v32 and 0.043 mA at tt_025C_1v20, and one p+ junction of the rail
       select carries 0.158 mA at ff, about half of the 0.3 mA the review estimated (schematic).
   * - 4
     - A kit flop takes 2.3 ns from CLK to Q at ss, 0 C and 1.08 V, so a registered front end
       leaves too little of the read budget.
     - serious
     - The input latches are transparent while the clock is low, so the address is decoded
       before the edge and only the enables wait on CLK.
     - access at ss_000C_1v08, 0 and 85 C, printing each step of the read path beside tacc_ns.
   * - 5
     - The whole-macro pattern run costs more than its CPU budget.
     - serious
     - The wake time comes from the pattern run itself. The deck uses KLU, a 2 ns maximum step
       and saves only the nodes the check reads. It first used bypass, which flips cells (R8), so
       that is gone.
     - The CPU time of the pattern at tt_025C_1v20, in the README.
   * - 6
     - An rsnm sample costs 4 to 5 s, not 2 s.
     - serious
     - The rsnm deck keeps the column as its wire and junction load, loads each line with 15
       more cells as one wide device, and bisects to 4 mV.
     - rsnm at every corner, 200 seeds each. A sample costs 3.8 to 4.2 CPU seconds, so the 1,000
       samples of the row take about 66 CPU minutes.
   * - 7
     - A NAND isolation gate would drive Q high in sleep, and the output latches would come up
       random.
     - minor
     - Q is an AND of the output latch and CLAMPN on VDD, and the latch is cleared while CLAMP
       is high.
     - pattern: a Q other than 0000 while CLAMP is high counts as an error.
   * - 8
     - Two lines of the active-power budget were low (CL/CR lines and bitlines).
     - minor
     - The budget reads 2.4 pJ a cycle.
     - power at tt_025C_1v20.
   * - 9
     - A flop on the free-running clock costs about 0.4 uA at 25 MHz and 1.32 V.
     - minor
     - Only the sequencer's clock-gate cell sees CLK in sleep.
     - sleep at ff_085C_1v32 with CLK running.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - In Table 1's mode a write holds RWL and WWL high on the whole row, so the 12 half-selected
       cells see a 6T-style read disturb for the full write window. No bench combines that with
       mismatch.
     - serious
     - The rsnm bench also runs a half-selected write for the full 20 ns window in every seed
       and reports the lower margin.
     - rsnm at every corner, 200 seeds: the half-selected write is the lower case in every
       sample, at least 348.8 mV of mean minus 3 sigma (fs_085C_1v08).
   * - 2
     - The input latches open at the end of a write. If the wordlines fall last, the next
       address and data reach the write drivers and overwrite a neighbour.
     - serious
     - The latches and precharge wait for CLKD, which falls three delay stages after the clock, and the
       write wordlines follow the clock itself, so they are low before the latches open.
     - pattern: inputs change 2 ns after each edge, and on row 7 every write is followed by a
       read of its neighbour with the inverse data on D.
   * - 3
     - A read taken at the edge where READY falls would return 0000 if Q were forced low by READY.
     - serious
     - Q is forced low by CLAMP, which rises one edge later, so that read is delivered.
     - pattern: a read of 1111 at that edge must read 1111 at the next edge.
   * - 4
     - The wake time can pass without a real read and at a favourable clock phase. A state machine
       registered behind the synchroniser moves first at E3, which gives 255 ns.
     - serious
     - RSEL and header stage 1 move at E2. The first read after wake expects 1111, and WAKE rises
       0.5 ns after a rising edge.
     - pattern: twake_ns from that read. The sequencer bench checks the E2 outputs.

Review of the first cut
-----------------------

The first cut of the whole macro was read with the specification and the plan, and single-cell
and short decks were run on it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The cell missed its write margin. The DC write trip of Table 1's write was 155 mV at
       ss_000C_1v08 and 39 mV at fs_085C_1v08, and mean minus 3 sigma at ss_000C_1v08 was about
       30 mV against 100 mV.
     - serious
     - Pull-ups with a 0.35 um channel, the access stack widened (PGL1 0.84 um, SWL and PGL2 0.64
       um) and PDL at 2.0 um to keep the half-select ratio.
     - wm at ss_000C_1v08, 200 seeds (write_margin): 239.2 mV. Recorded wm at fs_085C_1v08, 200
       seeds: 167.7 mV. rsnm at every corner for the half-selected write, and retention_hold
       for hold at 0.8 V. The pattern at fs_085C_1v08 without bypass: no error.
   * - R2
     - The corner comments had the skews backwards: the kit's sf section is fast NMOS and slow
       PMOS, and fs slow NMOS and fast PMOS.
     - minor
     - The corner comments, the notes and finding 1 say so.
     - none needed
   * - R3
     - The wordline clamp holds a line only against leakage, because a driver's PMOS beats it.
     - minor
     - The always-on CLAMPN gates the wordline enables and the word selects, through an inverse
       made on the array rail.
     - wake bench at ff_085C_1v32 and ss_000C_1v08 with the control block asking for a write
       through the whole ramp (rows wake_wordline and wake_cells_kept): highest wordline 9.6 mV
       and 3.5 mV, no cell changed. The clcr block before the change gave 971 mV in the same
       stress at ff.
   * - R4
     - Q fell 3.4 ns after CLAMP at ss_000C_1v08 (clamp bench, without bypass), against the
       pattern check's 2 ns.
     - serious
     - A buf_2 of its own drives the clamp buffers from CLAMP, and the isolation inverter trips
       early on the flop's slow edge (wn 2 um, wp 0.42 um).
     - clamp bench at every corner (row clamp_q_low, at most 2 ns): 1.78 ns at ss_000C_1v08 and
       1.92 ns at sf_000C_1v08, the worst. The pattern at every corner.
   * - R5
     - The rail select lifts VDDA and the CL/CR lines at once at E2, and every read returns the
       CL/CR charge through it.
     - minor
     - The shared pull-up of each CL/CR driver went from 3 um to 1 um, so the 32 lines return
       their charge more slowly, and the rail select from 30 um to 60 um. The rail select is not
       staged, since the E2 peak stays under 2 mA.
     - ``make inrush``. Before the change, VDDA drooped 281 mV during a read at ff_085C_1v32 and
       107 mV at ss_000C_1v08. After it, 107 mV and 46 mV, with E2 peaks of 1.59 mA and 0.26 mA
       and E3 peaks of 0.33 mA and 0.16 mA. No cell changed in either run.
   * - R6
     - The input setup time was not known.
     - minor
     - Measured. The README gives the setup and hold that the pins must meet.
     - ``make setup-hold`` (control, row decoder, clcr and column blocks, pins through kit
       buffers). At ss_000C_1v08 the setup is 3.66 ns for A, 4.18 ns for D, 3.22 ns for CE and
       3.32 ns for WE, and the hold 0.44 ns. At ff_085C_1v32 the setup is 0.07 to 0.13 ns and the
       hold 0.19 ns. At the A setup the old row's wordlines stay below 0.3 mV. Only one direction
       of each input was run.
   * - R7
     - A whole-macro deck holds about 3.5 GB, so six at once fill the machine.
     - minor
     - At most five whole-macro decks run at once (signoff run -j 5), and failures are found
       first in short benches.
     - CI wall time and peak memory, in the README.
   * - R8
     - The bypass option flips cells that hold (55 cells at the first wake at tt).
     - serious
     - No bench uses bypass, and every figure was made again without it.
     - every bench, in CI

Review of the finished specification
------------------------------------

The whole macro was read again once every row of the specification was met, with the sense
amplifier's offset rerun in both latch states, the write margin at fs_085C_1v08 with 200 seeds,
the write path's timing from a copy of the access bench, and each rail of the sleep bench. A
finding marked open stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The sense amplifier's offset depends on the last read, because the output latch's gates
       hang on OUT and OUTN (seed 1 at fs_085C_1v08: -3.5 mV with the latch at 0, -37.5 mV with
       it at 1). The SAE chain is PMOS-limited, so SAE comes 4.4 ns after the 120 mV split at
       sf_000C_1v08 and only 0.18 ns after it at fs_085C_1v08.
     - serious
     - Two small inverters on each of OUT and OUTN carry the latch's gates, so both sides see
       the same load whatever the latch holds. The SAE chain copies the read wordline's path
       from RWLR into one row's load and then discharges a node through a copy of the cell's
       PGL1 and PDL, so SAE follows the wordline at slow PMOS and the cell current at slow NMOS.
     - sa_offset sets the latch to 0 and to 1 in every seed and reports the worse. split_at_sae
       in signoff/gundar.toml holds the split at SAE at every corner, 0 and 85 C, against the
       worst mean plus 6 sigma plus 30 mV of 200 seeds at every corner (170 mV, from ff_085C_1v32: mean -2.5 mV, sigma 22.8 mV), and
       access_corners holds the read access there at 15 ns. The access bench at the ff section
       at 1.08 V gave 195.2 mV at 0 C and 295 mV at 85 C (``signoff sim``).
   * - R10
     - No periphery net carries a wire load. Read access at sf_000C_1v08 and 0 C (14.53 ns) and
       clamp_q_low at sf_000C_1v08 (1.92 ns) sit close to their limits without them.
     - serious
     - Every net longer than a few gates carries its wire as a capacitor beside its driver, its
       length from the floorplan (135 um along the column periphery, 30 um up the driver column,
       40 um in the corner) at 0.27 fF/um. The CLAMP flop could not drive its share, so synthesis
       maps it to a dfstp_4 and the isolation enable and Q clamp drive are doubled.
     - access at every corner, 0 and 85 C (read access at most 13.95 ns, ss_000C_1v08 and 0 C),
       clamp at every corner (clamp_q_low at most 1.76 ns, ss_000C_1v08), power (81.4 uW), sleep,
       wake, the model at ss_000C_1v08 and the bitline split at ss_000C_1v08, all in ``signoff
       sim`` with the wire (design notes, Wire loads on the undrawn periphery), and the pattern at
       every corner in CI
   * - R11
     - The write drivers turn on 0.77 ns before the precharge turns off at ss_000C_1v08, and
       the write margin is measured with the undriven bitline held by an ideal source.
     - minor
     - The write enable waits for PREN, so the drivers turn on only once the precharge is
       off. The wm_column bench writes a cell of the real column slice with its floating line.
     - write_after_precharge in signoff/gundar.toml: the write driver's gate after PREN, both
       at half VDD, at least 0 at every corner, 0 and 85 C (0.45 to 1.89 ns in ``signoff
       sim``). ``make wm-column``, 200 seeds: mean minus 3 sigma 135.5 mV at ss_000C_1v08 and
       111.7 mV at fs_085C_1v08, beside the write_margin row's 244.2 mV (design notes, Write
       margin on the column slice).
   * - R12
     - Retention at 0.8 V was never checked with mismatch, and a design note claimed the rsnm
       bench had checked hold at 0.8 V, although it runs at 1.08 V.
     - serious
     - A retention bench of its own, and the note corrected.
     - retention_hold in signoff/bitcell.toml: hold noise margin of the extracted cell in its
       sleep state, 200 seeds at every corner, 0 and 85 C, at least 100 mV of mean minus 3
       sigma. The lowest is 204.7 mV at sf_000C_1v08 and 0 C. Recorded at 0.76 V (186.9 mV
       there) and the data-retention voltage of each corner, at most 438.5 mV (datasheet, Data
       retention).
   * - R13
     - The sleep-current row added the two rails with their signs, and VRET sank 0.064 uA at
       ff_085C_1v32 because the rail select leaked VDD into the array rail.
     - minor
     - The sleep bench prints each rail and the row takes the sum of the magnitudes. The header
       stages and the rail select are high-threshold PMOS, three times as wide (XMSV leaks 0.1
       nA at ff_085C_1v32 and 85 C), the power block's gates that sit off in sleep and the READY
       driver take high-threshold PMOS, and CLK reaches the sequencer's clock gate through an OR
       gate that is parked once the gate has closed. The Q pin drivers take high-threshold
       PMOS with an NMOS clamp beside each.
     - sleep_current and vret_sourcing (VRET at least 0 uA) at ff_085C_1v32: 0.142 uA, VRET
       sourcing 0.030 uA (schematic periphery, extracted array), 0.0386 uA once the Q pin
       drivers changed (``signoff sim``), and 0.0455 uA (VRET sourcing 0.0355 uA) once the bench
       started the macro unpowered (CI of 516e516). The breakdown and every corner
       at 0 and 85 C, CLK running and stopped, are recorded in the datasheet. ``make inrush``
       after the change: 1.49 mA at E2 and 101.8 mV of read droop at ff_085C_1v32.
   * - R14
     - The 0.9 V stretch row fails (1 error in the last run) and was not listed.
     - serious
     - Listed as pattern_0v9 in the pending list until it passes. The wake_entry bench, the
       whole macro through a wake, the first reads, the last writes and the sleep entry, found the address and data
       latches settling after the next edge at 0.9 V once their lines carried wire, so a write
       began on the previous word's select and ended before DL3 arrived. Each latch now drives
       its line through two inverters. The same bench shows Q falling 3.0 ns after CLAMP at 0.9
       V against the check's 2 ns, which needs the isolation to start before the CLAMP flop's
       output and is still open.
     - wake_entry (design notes, Late address and data at 0.9 V); open (pending pattern_0v9 and
       setup_hold_corners)
   * - R15
     - The README did not open with the block diagram and the results, and a reset while awake
       drops the header, rail select and clamps in one step, which nothing covered.
     - minor
     - The README opens with what the macro is, its block diagram and the results table. The
       datasheet states that RST_N is asserted only at power-up or while the macro sleeps.
     - none needed (no bench runs a reset while awake, as the datasheet says)
   * - R16
     - From extracted kit cells, READY reached the control block's latch after E5 at
       ss_000C_1v08 and sf_000C_1v08, 0 C, moving the first access to E6.
     - serious
     - READY is registered at E4 from the next state.
     - wake_ready rows, pattern
   * - R17
     - With A, D, CE and WE valid only 4.5 ns before to 1 ns after CLK and complemented
       outside, reads are lost at ss_000C_1v08 and sf_000C_1v08.
     - serious
     - The datasheet gives the searched corners and this failure.
     - open (setup_hold_corners)
