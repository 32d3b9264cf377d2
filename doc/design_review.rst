Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan, and a second reading of the plan followed with further cases. The table keeps each finding
that held, in our own terms, with the test or run that covers it. A finding marked open has no
covering run yet and stands on the pending list (signoff/pending).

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
     - The cell is sized for that contest (PUL at minimum width, two parallel paths SWL and PGL2
       into PGL1). The second write mode, with WWL late and the half-selected columns pulsed, is
       not built yet.
     - Open: wm at ss_000C_1v08 and the pattern at sf_000C_1v08 in both modes. The pattern in
       Table 1's mode runs at every corner in CI.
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
     - Open: the recorded power-up run with VRET leading, and its peak current.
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
     - The wake time comes from the pattern run itself. The deck uses KLU, bypass, a 2 ns
       maximum step and saves only the nodes the check reads.
     - The CPU time of the pattern at tt_025C_1v20, in the README.
   * - 6
     - An rsnm sample costs 4 to 5 s, not 2 s.
     - serious
     - The rsnm deck keeps the column as its wire and junction load and bisects to 4 mV.
     - Open: the rsnm bench is not built yet.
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
     - The rsnm bench will also run a half-selected write for the full window in every seed and
       report the lower margin, which also decides the write mode.
     - Open: rsnm is not built yet. The pattern counts half-selected flips without mismatch.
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
