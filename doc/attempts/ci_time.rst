CI time
=======

CI must finish well inside its 120-minute limit, and we aim at 75 minutes on a quiet 8-core
machine with at most five whole-macro decks at once. The clean-clone CI of commit 7e20c2a took 97
minutes. Each attempt below gives what was changed, how it was checked and what it gave.

Attempt 1: cheaper benches and configurations side by side
----------------------------------------------------------

The array's configuration now runs beside the macro's on one core of its own, and the bitcell's
retention row in a configuration of its own on two more, so their 40 and 23 CPU minutes no longer
follow the macro's check. The rsnm bench runs both stored values in one ngspice run and searches
from a starting level on the bisection's own grid. Over 110 samples at all five corners (40 seeds
each at tt_025C_1v20 and ss_000C_1v08, 10 at the others) it printed the same figures as before, and
its CPU time fell from 4.81 to 3.95 s a sample with signoff's own overhead.

The pattern was timed phase by phase on a copy of its deck at tt_025C_1v20 (2 ns maximum step,
17,712 accepted time points, 2,257 CPU seconds, 3.69 GB):

.. list-table::
   :header-rows: 1

   * - Phase
     - Simulated (ns)
     - Time points
     - CPU (s)
   * - set-up
     -
     -
     - 73.9
   * - reset and first wake
     - 0 to 340
     - 485
     - 68.5
   * - checkerboard writes
     - 340 to 2780
     - 4,842
     - 716.4
   * - writes until READY falls, clock stops
     - 2780 to 3220
     - 707
     - 94.6
   * - retention with CLK stopped
     - 3220 to 12740
     - 4,763
     - 256.5
   * - CLK restarts, WAKE low
     - 12740 to 12980
     - 276
     - 31.3
   * - wake
     - 12980 to 13180
     - 283
     - 37.7
   * - read-back
     - 13180 to 15740
     - 5,401
     - 837.2
   * - inverse row, output written
     - 15740 to 16220
     - 955
     - 141.1

The retention holds 27% of the time points but 11% of the CPU time, at about two Newton
iterations a point. The 136 clocked cycles take the rest, at about 5 iterations a point, with 64%
of the analysis time in loading the matrix and 25% in factoring it.

A 10 ns maximum step was tried against the 2 ns one, with ``benches/pattern_compare.py`` (every
figure of the post check and every Q edge of a read, on the deck's 1 ns output grid):

- tt_025C_1v20, circuit of commit 407f29f: every figure the same, 216 Q edges each, the largest
  shift 1.3 ps, CPU 1,960 s against 2,309 s.
- sf_000C_1v08, the header and rail select of this change: errors, reads and flips the same, but
  twake_ns 212.188 ns against 212.163 ns, and one Q edge (cycle 358, Q0) 850 ps later on the output
  grid.

The setting was therefore not adopted, since it must leave every figure of the pattern unchanged
at every corner.

Result: the clean-clone CI of commit 0236829 took 5,784 s (96 minutes), against 97 for 7e20c2a.
The array's and the bitcell's checks ended inside the macro's, but the macro's spec check took 85
minutes, because its runs were slower with five decks and the array's deck sharing the machine
(rsnm 4.2 s a sample, the pattern 36 to 52 minutes a run). The macro's check stays CPU-bound at
five slots and its faults follow it, so the next attempt must cut CPU time of the macro's own
benches.

Attempt 2: fewer trials in the sampled benches, unit tests beside the sign-off
------------------------------------------------------------------------------

The sampled benches were timed one at a time and cut where the result could not move:

- rsnm starts each search at a level taken per corner from the medians of seeds 1 to 40 at
  tt_025C_1v20 and ss_000C_1v08 and 1 to 10 at the other corners, instead of bisecting the read
  case. A start only changes the number of transient trials, which fell from 16.9 to 11.6 a
  sample. The same 110 samples printed the same figures, and a sample took 6.46 s of CPU against
  7.56 s side by side on a loaded machine.
- wm sweeps BLB from VDD to 0.25 V first and sweeps the whole range after a reset only when the
  cell still holds there. The points past the flip needed gmin stepping and took about 40% of the
  Newton iterations. 40 seeds at ss_000C_1v08 printed the same write margin (seed 20 took the
  second sweep), at 5.7 s of CPU a sample against 10.6 s. The crossing is interpolated from the
  sweep at full precision, since the value that a control-mode meas leaves keeps only seven
  digits and moved the printed figure by one digit in 3 of 40 samples.
- The model bench's periphery and block decks read the netlist without the extracted array,
  which they do not use. That saved about 1% of a run. Its macro deck, 881 of the 1,080 CPU
  seconds of a run at tt, is unchanged.
- sa_offset was not changed. Its bisection on a 1 mV grid is close to the least number of trials,
  and its last trial at tt, seed 1, was still undecided at the end of its window, so a shorter
  window cannot be shown to give the same figure.

The unit tests and the sequencer's logic benches (about three minutes) now run beside the
sign-off instead of before it.

These cut the second wave of the macro's check, not the pattern. Its six runs on five slots
still take two waves, so the pattern's own CPU sets CI's length.

The access bench also saves only the nodes that its measures read. At tt_025C_1v20, 0 and 85 C,
it printed the same 31 measures as before, in 769 s against 861 s of wall time side by side with
five whole-macro decks on the machine. Its memory stayed at 3.6 GB, which is the kit's model bins
and not the saved waveforms. The model bench's macro deck and the sleep and power benches still
save every node, and the same change there is not yet compared.

Result: the clean-clone CI of commit 66065c3 ran on a machine about 1.8 times slower than the
one before (rsnm 7.6 s a sample against 4.2 s, wm 10.6 s against 5.4 s). Its spec check took
152 minutes and the run was stopped in the fault check, and the landing check of the next
commit did not end within its 120 minutes. On that machine the pattern runs took 65 to 86
minutes each, and set-up alone, before the first time point, took about 7 minutes of every
whole-macro deck against 74 s on the quiet machine. The first wave of five pattern runs ended
after 65 minutes and the 0.9 V run after 118. The five model runs started only after the
sampled benches, whose rows come first in the specification, and took two waves at the end.

Attempt 3: a longer maximum step in the pattern, one thread in the model bench
------------------------------------------------------------------------------

The pattern's maximum step went from 2 ns to 10 ns. Each run at 10 ns was compared with the
run at 2 ns of the CI of commit 66065c3, on the same circuit, by ``benches/pattern_compare.py``:

.. list-table::
   :header-rows: 1

   * - Corner
     - errors, reads, flips
     - twake_ns at 2 ns
     - twake_ns at 10 ns
     - largest Q edge shift
     - CPU at 10 ns
   * - tt_025C_1v20
     - 0, 72, 0 in both
     - 201.380
     - 201.384
     - 19.6 ps (cycle 329, Q3)
     - 63 minutes
   * - ss_000C_1v08
     - 0, 72, 0 in both
     - 210.264
     - 210.293
     - 89.5 ps (cycle 329, Q3)
     - 59 minutes
   * - ff_085C_1v32
     - 0, 72, 0 in both
     - 199.403
     - 199.403
     - 0.2 ps (cycle 384, Q3)
     - 56 minutes
   * - sf_000C_1v08
     - 0, 72, 0 in both
     - 212.283
     - 212.279
     - 812 ps (cycle 402, Q0)
     - 88 minutes
   * - fs_085C_1v08
     - 0, 72, 0 in both
     - 202.401
     - 202.401
     - 5.4 ps (cycle 339, Q3)
     - 48 minutes

Every run found the same 216 Q edges in the reads. At tt and ss the largest shift is at cycle
329, the first read after the wake, where the rails come out of 9.5 us of stopped-clock
retention that the longer step integrates more coarsely. twake_ns moved by at most 29 ps against
its limit of 250 ns. At sf_000C_1v08 one edge moved by 0.81 ns: Q0 of the read at cycle 402,
which falls about 15 ns after its CLK edge at 2 ns and 0.8 ns sooner at 10 ns. That read
follows a write and three reads of alternating data, and at sf the sense amplifier fires 4.4 ns
after a 120 mV split (review finding R9), so the time it takes to resolve follows small
differences in the sense lines' state. The pattern samples Q 39 ns after the edge, so no figure
moved, and the read access rows come from the access bench, whose maximum step stays 0.5 ns. The
five runs shared the machine with little but each other, one core each, so their CPU times are
the cost of a run at 10 ns on this machine. The saving against 2 ns was measured once, on one corner of an earlier
circuit, at 15% of the CPU (first attempt). The runs at 2 ns of the CI shared the machine with
eight processes, so their wall times are no measure of it.

The model bench's three decks ran on two threads, since ngspice's default is two where a deck
does not set num_threads. They now run on one, as every other run does, and the macro deck saves
only the five nodes that its measures read. This costs the bench slot time in exchange for the
cores it took from its neighbours. A model run cannot start its macro deck beside its block decks
to save wall time, because five macro decks of 3.5 GB and five periphery decks of 1.5 GB at once
would not fit in 24 GB. The sleep and power benches save only the two supply currents that they
measure, which leaves their figures as they were, since a saved vector does not change the
solution.

Result: the clean-clone CI of commit 8726814 passed in 8,088 s (135 minutes) on the slower
machine. Its spec check took 6,984 s (116 minutes) against 9,144 s for the same circuit in the CI
of 66065c3 on the same machine, and its faults 18 minutes. The pattern runs took 41 to 80 minutes
(sf_000C_1v08 the longest), and the model runs 12 to 13 minutes each on one thread, against 14 to
16 on two. Every figure of the spec check is the same as in the CI of 66065c3 but twake_ns, which
moved as in the table above, and the 0.9 V pattern kept its two read errors. The spec check still
ends with the second wave of model runs, which start after the sampled benches. The landing check
of commit 8726814 did not end within its 120 minutes either.

Attempt 4: no operating point in the access, power and model decks, a 40 ns step in the pattern
--------------------------------------------------------------------------------------------------

Where the time went, from the run folders of the clean-clone CI of commit 8726814 (wall time of
each run, five to eight runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes
     - Started, ended (minutes into the spec check)
   * - pattern
     - 6
     - 325
     - 0, 89
   * - access
     - 2
     - 24
     - 49, 63
   * - rsnm
     - 1,000
     - 67
     - 57, 82
   * - wm
     - 200
     - 14
     - 82, 86
   * - sa_offset
     - 200
     - 22
     - 86, 91
   * - sleep, power
     - 1 each
     - 12, 14
     - 91, 105
   * - model
     - 5
     - 65
     - 91, 116
   * - seq_flow, clamp, wake
     - 1, 5, 2
     - 3, 8, 10
     - 103, 112

The five slots were busy for about 564 of the 580 slot minutes that the 116 minutes offered, so
only less CPU in the macro's own runs can shorten it. The faults followed for 18 minutes, of
which the sleep run of the low-threshold header took 13.

Measured on this machine, quiet but for the runs named:

- The access deck at ss_000C_1v08 and 0 C spent 522 of its 591 s in the analysis, and 42% of the
  run in the operating point at the start. Every supply of the macro but VIO starts at 0 V there,
  so the macro starts unpowered, and a transient from uic gave tacc_ns 12.6968 ns, as before,
  in 345 s. The two runs ran at the same time, beside six other simulations.
- uic in the power deck at tt_025C_1v20 gave pactive_uw 67.5951 against 67.5948 in the CI, and in
  the model bench's macro deck at tt_025C_1v20 the same transistor access as the CI (4.168 ns) and
  access_error_pct (2.11%), in 485 s for the whole bench beside four pattern runs.
- uic in the sleep deck at ff_085C_1v32 moved isleep_ua from 0.0386 to 0.0455 uA and ivret_ua from
  0.0298 to 0.0355 uA, since the bench's window (1.5 to 2.5 us) is not settled and its figure
  follows the state that the start gives the cells and the sequencer. The sleep deck keeps its
  operating point, so that its figure stays comparable with the earlier ones until the bench
  measures a settled state.
- Set-up of a whole-macro deck (reading, subcircuit expansion and the first time point) took 60 s
  alone and 80 s with five at once. The kit's FET subcircuits hold their binned model cards, so
  ngspice copies every bin for every instance: 770 kB an instance, 3.5 GB for the macro's 4,400
  transistors, and a search over those copies that grows with the square of the count (a test deck
  of nFETs with the kit models took 7.8 s with 2,000 and 23.7 s with 4,000). The model cards are
  the kit's, loaded by signoff, so the project cannot change this.
- A window of the pattern deck from 0 to 1.5 us (reset and the first writes) took 2,885 time points
  and 5.35 Newton iterations a point at tt_025C_1v20, and 2,740 points and 7.1 iterations a point
  at sf_000C_1v08, 16% more analysis time at sf. In the write cycles at tt, 27 of the 73 points of
  a cycle fall in the three 0.2 ns ramps of the stimulus and the 0.3 ns after each, where ngspice
  cuts its step at the breakpoints; the circuit's own switching takes most of the rest.
- The array's bitline-split deck at ss_000C_1v08 took 755 s, of which 263 s in the last analysis;
  it runs twice (a read of 1 and of 0), each from an operating point with 512 fixed cell nodes.

The access and power decks and the model bench's macro deck now start from uic. The sleep deck
does not (above).

The pattern's maximum step went from 10 ns to 40 ns. Each corner was run with ``signoff sim`` at
40 ns, five runs at once, and compared with the run at 10 ns of the clean-clone CI of commit
8726814 by ``benches/pattern_compare.py``:

.. list-table::
   :header-rows: 1

   * - Corner
     - errors, reads, flips
     - twake_ns at 10 ns
     - twake_ns at 40 ns
     - largest Q edge shift
     - time points at 10 and 40 ns
     - wall time at 40 ns
   * - tt_025C_1v20
     - 0, 72, 0 in both
     - 201.384
     - 201.384
     - 0 ps
     - 12,822 and 12,111
     - 41 minutes
   * - ss_000C_1v08
     - 0, 72, 0 in both
     - 210.293
     - 210.266
     - 85 ps (cycle 329, Q3)
     - 12,281 and 11,620
     - 47 minutes
   * - ff_085C_1v32
     - 0, 72, 0 in both
     - 199.403
     - 199.403
     - 0 ps
     - 13,028 and 12,326
     - 50 minutes
   * - sf_000C_1v08
     - 0, 72, 0 in both
     - 212.279
     - 212.279
     - 527 ps (cycle 363, Q0)
     - 12,730 and 12,067
     - 74 minutes
   * - fs_085C_1v08
     - 0, 72, 0 in both
     - 202.401
     - 202.401
     - 0 ps
     - 12,221 and 11,510
     - 36 minutes

At ss the 40 ns run is nearer the 2 ns one (210.264 ns) than the 10 ns run was. The sf edge is a
slow read at sf (review finding R9), long before Q is sampled. The 0.9 V run was not compared
before the CI. The saving is about 5% of the points, since the clocked cycles, not the quiet
spans, hold most of them. The sf run is the longest single job, at 74 minutes with five runs at
once, so the spec check cannot end sooner than that however the rest is packed.


Result: the clean-clone CI of commit 1278da9 passed with rc 0 in 7,500 s (125 minutes) on the
machine of this project, over CI's limit of 120 minutes. Its spec check took 6,696 s (112
minutes) against 6,984 s for commit 8726814 on this machine the day before, its faults 792 s
against 1,092 s, and the array's configuration 69 minutes. Every figure of the spec check is the
one of the CI of 8726814 but twake_ns at ss_000C_1v08 (210.266 ns) and active power (67.5951 uW),
as in the comparisons above; the 0.9 V pattern kept its two read errors, and the faults printed
5.80 uA, 19.60 ns and 578 failures. The wall time of each run, from its run folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes
     - Started, ended (minutes into the spec check)
   * - pattern
     - 6
     - 325 (ff 47, ss 66, fs 53, tt 48, sf 69, tt at 0.9 V 43)
     - 0, 90
   * - access
     - 2
     - 12
     - 48, 59
   * - rsnm
     - 1,000
     - 79 (4.7 s a sample)
     - 53, 82
   * - wm
     - 200
     - 17
     - 82, 86
   * - sa_offset
     - 200
     - 24
     - 86, 92
   * - sleep, power
     - 1 each
     - 15, 12
     - 92, 106
   * - model
     - 5
     - 39
     - 92, 107
   * - seq_flow, clamp, wake
     - 1, 5, 2
     - 3, 9, 9
     - 101, 111

The access and model runs took half their earlier time. The pattern runs, though they took 5%
fewer points, took the same 325 slot minutes as at 10 ns, and the sampled benches took more than
in the CI of 8726814 (rsnm 4.7 s a sample against 4.0; one sample alone took 2.8 s), so the machine's
load rather than the step sets the pattern's wall time; the runs at 40 ns outside CI, five at
once, took 36 to 74 minutes.

What sets the length now:

- The five slots were busy for 542 of the 558 slot minutes that the 112 minutes offered, 325 of
  them in pattern runs, so the CPU of the macro's own runs still sets the length, and a better
  order could win a few minutes at most.
- The six pattern runs take two waves on five slots: the 0.9 V run starts when the first run ends
  (47 minutes) and ends at 90, and sf ends at 69. No packing ends the spec check before about
  90 minutes unless a pattern run gets cheaper.
- signoff starts the runs in the order of the specification's rows. The sampled benches (120 slot
  minutes) fill the slots that the pattern runs free, and the long single runs (sleep 15 minutes,
  power 12, model 8 each) start only after them, at 92 minutes, so 22 minutes follow the last
  pattern run.
- The faults follow the spec check, and the sleep run of the low-threshold header (13 minutes, from
  an operating point) sets their length.

Leads for the next attempt, not yet tried in CI: the sleep deck from uic (its figure moves, above,
so the bench should first measure a settled state), which would cut about 6 minutes from both the
spec check's tail and the faults; fewer pattern points in the clocked cycles, where the stimulus
ramps and ngspice's breakpoints hold a third of them; and the cause of the extra Newton iterations
at sf_000C_1v08. Three settings of the solver were run on the pattern's window from 0 to 1.5 us after
this CI, five runs at once, and none is worth taking:

.. list-table::
   :header-rows: 1

   * - Window, setting
     - Time points
     - Newton iterations
   * - tt_025C_1v20, as the deck is
     - 2,885
     - 15,435
   * - tt_025C_1v20, gear integration
     - 4,048
     - 20,056
   * - tt_025C_1v20, trtol 10
     - 2,516
     - 14,430
   * - sf_000C_1v08, as the deck is
     - 2,740
     - 19,498
   * - sf_000C_1v08, gear integration
     - 4,302
     - 25,181
   * - sf_000C_1v08, trtol 10
     - 2,555
     - 21,547
   * - sf_000C_1v08, abstol 1e-11
     - 2,742
     - 19,689

A looser current tolerance leaves the iterations at sf as they were, so they do not come from
currents near abstol, and a looser truncation error saves 7% of the iterations at tt and costs 10%
more at sf, before any check of its figures.

The sleep deck at ff_085C_1v32 was also run to 6.5 us, from its operating point and from uic, side by
side after this CI, with the supply currents averaged over each microsecond from 1.5 us:

.. list-table::
   :header-rows: 1

   * - Window (us)
     - VDD, VRET from the operating point (nA)
     - VDD, VRET from uic (nA)
   * - 1.5 to 2.5
     - 8.9, 29.8
     - 9.9, 35.5
   * - 2.5 to 3.5
     - 7.3, 21.6
     - 8.3, 26.6
   * - 3.5 to 4.5
     - 14.5, 17.1
     - 15.2, 21.2
   * - 4.5 to 5.5
     - 16.4, 14.6
     - 16.7, 17.2
   * - 5.5 to 6.5
     - 11.8, 13.2
     - 12.0, 14.7

VRET's current falls for microseconds after the start and VDD's moves between 7 and 17 nA, so the
bench's window (1.5 to 2.5 us) catches a settling macro; the two starts approach each other, but
their VRET currents are still 11% apart at 6.5 us. In both, the window gives the largest sum of
the five, so the row's figure is the higher side of what the macro draws later. The run took
1,062 s from the operating point and 804 s from uic.


Attempt 5: huge pages for the simulator, no operating point in the sleep deck
----------------------------------------------------------------------------

The Makefile now sets ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, so glibc's allocator asks the
kernel for transparent huge pages (the machine's setting is ``madvise``). A whole-macro deck keeps
3.6 GB of the kit's model copies, and each Newton iteration reads the ones in use across all of
that memory. We presume the gain below comes from fewer misses in the address translation, which
was not profiled. The sleep deck now starts from uic, as the access and power decks do.

Measured on this machine, quiet but for the runs named, on the pattern deck cut at 0.7 us
(reset, wake and the first writes) at tt_025C_1v20:

.. list-table::
   :header-rows: 1

   * - Runs at once
     - Allocator
     - Wall time of each run (s, set-up included)
   * - 2
     - as before, huge pages
     - 277, 260
   * - 5
     - as before (2 runs), huge pages (3 runs)
     - 261, 275 and 230, 224, 236

Both allocators wrote the same ``pattern.dat``, byte for byte. With five runs at once, huge pages
saved 14% of the wall time, set-up included. In the same window ngspice spent 94.5 of its 147 s of
analysis loading the devices, at 5.4 Newton iterations a point (6,624 iterations, 1,224 points,
127 of them rejected).

The sleep deck at ff_085C_1v32 from uic, with huge pages, gave isleep_ua 0.045452 and ivret_ua
0.035514 (as in the comparison of attempt 4) in 4 minutes 20 s, against 1,062 s from the
operating point without huge pages. The row's figure is the higher one of the two starts, and the
higher one of every microsecond up to 6.5 us (attempt 4).

Tried on the same window and not taken:

- The stimulus as behavioural sources (``pwl(time, ...)``), which set no breakpoints: 258 points
  against 1,096, but 6,246 iterations against 6,624 and 139 s of analysis against 147 s. Without
  breakpoints ngspice steps across the input edges and rejects its way back, so the edges are no
  longer resolved as the ramps are drawn.
- ``itl4`` at 20 (tt_025C_1v20 and sf_000C_1v08) and 40 (tt_025C_1v20): the same iterations and
  points as the default (8,746 iterations and 1,163 points at sf), so the rejected points fail on
  the truncation error, not on Newton's limit.
- ``rshunt=1e12``: 6,642 iterations at tt and 8,545 at sf, against 6,624 and 8,746.

Also tried and not taken:

- A 2 ns maximum step in the access deck at ss_000C_1v08: 18% less CPU for both temperatures, but
  tacc_ns 12.871 against 12.697 at 0 C, because the measures interpolate Q's crossing between
  wider steps. The 0.5 ns step stays.
- A 0.5 ns maximum step in the rsnm trials (0.2 ns before): 15% less CPU on 110 samples (40 each at
  tt_025C_1v20 and ss_000C_1v08, 10 at each other corner, all at 1.08 V), but 64 of the 110
  samples printed another read or half-select figure, by up to 12 mV. The 0.2 ns step stays.

Result: the clean-clone CI of commit 516e516 passed with rc 0 in 4,225 s (70 minutes) on the
machine of this project, with nothing else running. Its spec check took 3,788 s (63 minutes), its
faults 429 s, the array's configuration 1,700 s of spec (28 minutes, one core) and the bitcell's
670 s (11 minutes, two cores). Memory in use, read every 30 s, was at most 21.1 GB, and the
largest single process held 3.7 GB. Every figure of the three configurations is the one of the CI
of 1278da9 but sleep_current (0.0455 uA) and vret_sourcing (0.0355 uA), as in the sleep run above.
The 0.9 V pattern kept its two read errors, and the faults printed 5.80 uA, 19.60 ns and 578
failures. The wall time of each run, from its run folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes
     - Started, ended (minutes into the spec check)
   * - pattern
     - 6
     - 185 (ff 28, ss 33, fs 26, tt 29, sf 42, tt at 0.9 V 27)
     - 0, 53
   * - access
     - 2
     - 6
     - 28, 32
   * - rsnm
     - 1,000
     - 47 (2.8 s a sample)
     - 31, 46
   * - wm
     - 200
     - 10
     - 46, 49
   * - sa_offset
     - 200
     - 11
     - 49, 52
   * - sleep, power
     - 1 each
     - 5, 7
     - 52, 58
   * - model
     - 5
     - 24
     - 52, 61
   * - seq_flow, clamp, wake
     - 1, 5, 2
     - 2, 4, 7
     - 57, 63

The spec check used 306 slot minutes against 542 in the CI of 1278da9. Huge pages account for
part of that, 14% of a whole-macro run in the comparison above. The rest is the machine, which
ran faster than during the CI of 1278da9 a few hours earlier: the rsnm samples, small decks, took
2.8 s against 4.7 s. CI's length on this machine therefore still follows its speed at the time,
from 70 minutes here to 125 for nearly the same work. The six pattern runs took two waves as
before. The 0.9 V run started when fs ended (26 minutes) and ended at 53, and the sf run, the
longest at 42 minutes, no longer set the end.

A second clean-clone CI, of commit 18ae0ec (the same work, with only a comment of the Makefile
changed), passed with rc 0 in 4,544 s (76 minutes) on the same machine, again with nothing else
running: spec check 4,141 s, faults 395 s, the array's spec 1,955 s and the bitcell's 720 s, at
most 20.9 GB in use. Every figure of the three configurations was the one of the CI of 516e516.
The pattern runs took 204 slot minutes and the spec check 335 in all. The aim of 75 minutes is
therefore met in one run and missed by a minute in the next, and it stays open.

The clean-clone CI of commit 5b56735 passed with rc 0 in 5,713 s (95 minutes). That commit adds
the read access at every corner at 0 and 85 C (ten access runs in place of two) and runs both
latch states in every sample of sa_offset. Other simulations ran beside this CI for most of its
length, so it is no quiet-machine figure: short benches on one or two cores through its first
hour, a 200-sample write margin run for four minutes, and two whole-macro access runs and an
extracted array run in its last half hour. The spec check took 5,376 s and the faults 329 s. The
pattern runs took 246 slot minutes (37 to 51 minutes each, against 26 to 42 in the CI of 516e516),
access 29, sa_offset 41 (11 with one latch state), rsnm 58, wm 16 and model 26. The 0.9 V pattern
started when the first of the five corners ended, at 37 minutes, and ended at 78, so the two
pattern waves still set the length. A quiet run of the same work is still to be made.

Attempt 6: device bypass in the whole-macro decks
-------------------------------------------------

The clean-clone CI of commit a8e4cf0, which gives every periphery net its wire, ended with its
machine before it finished. Its five corner patterns had passed by then, in 36 to 47 minutes each
on a quiet machine, 15 to 30% more than before the wires, so its spec check would have run for
about 90 minutes. The landing check of commit 971244e did not end within its 120 minutes.

Where a whole-macro run spends its time was read from ngspice's ``rusage`` on copies of the
pattern deck cut at 1 us (reset, wake and the first writes) at tt_025C_1v20. The set-up is small:
the access deck at ss_000C_1v08 spent 28 s of its 249 s outside the analysis. Note that a copy of
a deck run without signoff's start-up file spent 286 s in subcircuit expansion, so such copies
must be run with ``SPICE_USERINIT_DIR`` set to signoff's ``spice`` folder. In the analysis,
loading the devices took 57%, factoring the matrix (24,707 equations) 32% and the rest 11%, at
5.2 Newton iterations a point.

Four settings were run on that window and compared with the deck as it was, on every saved node
(Q0 to Q3, CLAMP, VDDA, VDD and the 256 cell nodes), by the time of each crossing of half its
swing:

.. list-table::
   :header-rows: 1

   * - Setting
     - Newton iterations
     - Time points
     - Analysis
     - Largest edge shift
   * - as the deck was
     - 12,774
     - 2,475
     - 324 s
     -
   * - bypass
     - 12,891
     - 2,482
     - 273 s
     - 1.4 ps
   * - bypass, reltol 2e-3
     - 10,410
     - 1,830
     - 255 s, with more runs beside it
     - 170 ps
   * - bypass, trtol 10
     - 11,135
     - 2,017
     - 270 s, with more runs beside it
     - 32.5 ps

The first two ran side by side with nothing else. Device bypass lets ngspice reuse a transistor's
last evaluation when its terminal voltages moved less than the tolerances since the previous
Newton iteration, which most of the array's 2,560 transistors do in any cycle. It took 16% off
the analysis with the same iterations and points. The looser tolerances cut the iterations too,
but moved edges by up to 170 ps in the first microsecond. Input ramps of 0.5 ns in place of 0.2 ns
saved 3% of the iterations on a window to 0.62 us and were not taken either.

Bypass was then set in the pattern, access and power decks and in the model bench's macro deck,
and each was run with ``signoff sim`` and compared with the runs without it:

.. list-table::
   :header-rows: 1

   * - Run
     - Without bypass
     - With bypass
   * - pattern, ff_085C_1v32
     - 0 errors, 72 reads, 0 flips, twake_ns 199.4
     - the same, twake_ns 199.405
   * - pattern, fs_085C_1v08
     - the same, twake_ns 203.3
     - the same, twake_ns 203.269
   * - pattern, ss_000C_1v08
     - the same, twake_ns 211.3
     - the same, twake_ns 211.308
   * - pattern, sf_000C_1v08
     - the same, twake_ns 210.7
     - the same, twake_ns 210.886
   * - access, ss_000C_1v08, 0 C
     - tacc_ns 13.946, split_sae_mv 520.963, write_after_pren_ns 3.17411
     - 13.9456, 520.214, 3.17423
   * - access, ss_000C_1v08, 85 C
     - 7.64886, 375.41, 1.74832
     - 7.64201, 370.959, 1.74821
   * - power, tt_025C_1v20
     - pactive_uw 81.4
     - 81.4635
   * - model, ss_000C_1v08
     - access_error_pct 0.344
     - 0.337

The pattern figures without bypass are those of the interrupted CI of a8e4cf0, which were read to
0.1 ns. The largest change is the split at SAE at ss and 85 C, 4.45 mV (1.2%), where the read
wordline arrived 9 ps later, against a limit of 173 mV. The two access runs without bypass took
221 and 214 s of analysis and those with it 144 and 143 s, the latter with more runs beside them.
The pattern runs at the four corners took 38 to 46 minutes with four to six other runs on the
machine, about what the interrupted CI's runs took without bypass, so the machine's speed at the
time again hides a saving of this size in wall time. The sleep deck keeps its evaluation of every
device, since its figure is a leakage current of a few nA.

Result: the clean-clone CI of commit c981c58, which adds bypass and the latch drivers of the
address and data lines, took 8,567 s (143 minutes, rc 0, SIGNOFF PASS in all three configurations), over CI's limit of 120
minutes. Nothing else ran on the machine until its faults, beside which two whole-macro runs of
the wake_entry bench ran. Its spec check took 7,631 s, and its five slots were busy for 618 of
the 635 slot minutes that this offered:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes
     - Started, ended (minutes into the spec check)
   * - pattern
     - 6
     - 311 (ff 46, fs 46, tt 51, ss 56, sf 59, tt at 0.9 V 54)
     - 0, 99
   * - access
     - 10
     - 64
     - 46, 123
   * - rsnm
     - 1,000
     - 74 (4.4 s a sample)
     - 51, 74
   * - wm
     - 200
     - 16
     - 74, 78
   * - sa_offset
     - 200
     - 52
     - 78, 91
   * - sleep, power
     - 1 each
     - 10.5, 14.1
     - 91, 105
   * - model
     - 5
     - 50
     - 91, 111
   * - seq_flow, clamp, wake
     - 1, 5, 2
     - 3, 11, 14
     - 102, 127

Every bench took longer than in the CI of 5b56735, by about the same factor, bypass or not: the
rsnm samples, small decks that neither the wire nor bypass touch, took 4.4 s against 3.5 s there
and 2.4 s for a sample run alone on this machine the same morning, and the model runs 10 minutes
against 5 to 6. The machine ran slower with eight busy cores on this day, and the saving of bypass
cannot be read from these wall times. The macro's own CPU time sets CI's length, as before. The
0.9 V pattern gave 2 errors and 12 flipped cells (signoff/pending).

Leads for the next attempt, not yet tried: the model bench's macro deck repeats the access deck of
the same corner and temperature at four of the five corners; the sequencer's flops toggle on every
cycle while the macro is awake, although only the synchroniser needs the clock then; the
stopped-clock retention of the pattern still steps about every 2.4 ns; and the second latch state
of sa_offset could search near the first state's offset, since the two agree in every seed but one.
The aim of 75 minutes stays open, and so does the limit of 120 minutes.

The clean-clone CI of commit 3879640, the first to simulate the kit cells from their extracted
layouts and the first with the wake_ready bench, passed with rc 0 in 6,214 s (104 minutes) with
nothing else on the machine. Its spec check took 5,622 s: the pattern runs 35 to 44 minutes each
(232 slot minutes), rsnm 55, sa_offset 40, access 43, model 34, wm 13, wake_ready 9, wake 9,
power 9, clamp 8, sleep 7.5 and seq_flow 2. The rsnm samples took 3.3 s against 4.4 s in the CI of
c981c58, so this machine ran faster on this day, and the extracted kit cells and the ten short
wake_ready runs (2% of the slot minutes) cannot be told apart in these wall times. The limit of 120
minutes was kept, the aim of 75 minutes was not.

The clean-clone CI of commit cbff50a, whose decks are those of 3879640 (only documents changed
between them), passed with rc 0 in 7,081 s (118 minutes) with nothing else on the machine. Its
spec check took 6,530 s, the faults 542 s and pytest 564 s. The pattern runs took 44 to 56
minutes each at the five corners (ss_000C_1v08 56, sf_000C_1v08 55) and 36 minutes at 0.9 V, 283
slot minutes against 232; the rsnm samples took 3.5 s each (median) against 3.3 s. The same
decks thus ran 6% to 22% longer than in the CI of 3879640, and the limit of 120 minutes was kept by
2 minutes only. The aim of 75 minutes was not met, and the limit is at risk.

The landing check of commit c5f6944, whose decks are those of cbff50a, did not end within its 120
minutes.

Attempt 7: a narrower second search in sa_offset, and what the whole-macro decks spend
--------------------------------------------------------------------------------------

Where the time went, from the run folders of the clean-clone CI of commit cbff50a (wall time of
each run, five runs at once), 531 slot minutes, the first run's start to the last run's end
6,496 s of the 6,530 s spec check:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes
   * - pattern
     - 6
     - 283
   * - rsnm
     - 1,000
     - 67
   * - access
     - 10
     - 48
   * - sa_offset
     - 200
     - 47
   * - model
     - 5
     - 31
   * - wm
     - 200
     - 13
   * - power, wake_ready, wake, clamp, sleep, seq_flow
     - 1, 10, 2, 5, 1, 1
     - 10, 9, 8, 7, 6, 2

Measured on this machine, on copies of the CI's decks run with signoff's start-up file:

- The pattern deck at tt_025C_1v20 cut at 1 us, alone: 25,054 equations with 275,448 non-zeroes
  after fill-in, for 4,627 transistors (2,560 in the array, 473 in the sequencer). Most equations
  are the internal nodes that each of the kit's FETs brings (body network, drain and source
  resistance). 2,002 accepted and 339 rejected points, 11,989 Newton iterations, 307 s of analysis,
  of which 172 s loading the devices and 98 s factoring the matrix.
- The same window with three decks at once took the same iterations (11,933 with the inputs moved,
  below) but 204 s of factoring. The machine's 8 MiB of L3 cache is shared by all cores, so a
  whole-macro run slows with every other whole-macro run beside it.
- The access inputs changing at CLK's falling edge instead of 2 ns after its rising edge: 11,933
  iterations against 11,989. Not taken.
- A copy of the pattern that sleeps after four writes, with CLK stopped from 800 ns, stepped at
  the 40 ns maximum from 1.5 to 2.5 us. The stopped-clock retention costs little since attempt 4;
  the clocked cycles set the pattern's length.
- The access deck at ss_000C_1v08 and 0 C spends 843 of its 1,482 points before 340 ns (power-up,
  reset and wake, at its 0.5 ns maximum step).
- The model bench's macro deck is the access deck at the corner's own temperature, so at four
  corners it repeats an access run: transistor_access_ns 14.06, 2.543, 13.6 and 6.217 ns against
  tacc_ns 14.0559, 2.54298, 13.6057 and 6.21592 ns at ss, ff, sf and fs. At tt it took 262 s of
  the bench's 383 s. A bench cannot read another bench's run, so this stays.

A relative tolerance of 2e-3, twice ngspice's default, was tried in the pattern deck. On the first
microsecond at sf_000C_1v08 it took 1,521 accepted and 215 rejected points against 1,906 and 460,
and 13,651 Newton iterations against 14,543. The whole pattern at sf_000C_1v08, the two decks side
by side and nothing else on the machine, compared by ``benches/pattern_compare.py``:

.. list-table::
   :header-rows: 1

   * - reltol
     - Accepted points
     - Wall time
     - twake_ns
     - Largest Q edge shift
   * - 1e-3 (as in CI)
     - 15,045
     - 48 minutes
     - 211.045
     -
   * - 2e-3
     - 10,940
     - 60 minutes
     - 211.559
     - 2.2 ns (cycle 371, Q1)

Errors, reads and flips were the same (0, 72, 0). The looser run took fewer points but longer,
and it moved a Q edge by 2.2 ns, so it was not taken. The run at 1e-3 printed exactly the figures
and Q edges of the sf run of the CI of cbff50a. Note that the sequencer's own bench
(``benches/seq_smoke.sp``) already needs a tighter tolerance than the default to keep its flops'
handoff.

sa_offset now searches the second latch state first 4 mV either side of the first state's result,
on the same 1 mV grid: both ends and three halvings, five trials against eight, and over the whole
bracket when the amplifier reads alike at an end. 24 samples at tt_025C_1v20 printed the offsets
of the CI of cbff50a, each with 13 trials against 16, and none needed the whole bracket. That is
about a fifth of the bench's trials, or an estimated 9 of its 47 slot minutes.

Leads not yet tried: fewer clocked idle cycles in the pattern (CLK runs eight cycles after the
last access before sleep and six before the second WAKE); a shorter power-up and reset in the
access, power and model decks, whose first 340 ns take most of their points; and fewer
transistors outside the array, where the periphery, the sequencer and the bench's pin cells hold
2,067 of the 4,627.

Result: the clean-clone CI of commit 1c6b0f2 passed with rc 0 and SIGNOFF PASS in all three
configurations, but took 8,188 s (136 minutes) with nothing else on the machine, over CI's limit
of 120 minutes. Its spec check took 7,594 s, the faults 585 s and pytest 676 s. Every figure of
the spec check is the one of the CI of cbff50a, sa_offset's sigma (20.2411 mV at tt_025C_1v20)
among them, and the 0.9 V pattern kept its 37 read errors. The wall time of each run, from its run
folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes, this CI
     - Slot minutes, CI of cbff50a
   * - pattern
     - 6
     - 351 (ff 52, fs 58, sf 64, tt 66, ss 69, tt at 0.9 V 40)
     - 283
   * - rsnm
     - 1,000
     - 78
     - 67
   * - access
     - 10
     - 48
     - 48
   * - sa_offset
     - 200
     - 48
     - 47
   * - model
     - 5
     - 35
     - 31
   * - wm
     - 200
     - 14
     - 13

The same pattern decks ran 24% longer than in the CI of cbff50a, and the sf run that took 48
minutes beside one other deck in this attempt took 64 here with four others. sa_offset's fifth
fewer trials do not show against a machine that ran this much slower, so the saving is known from
the trial counts only. The limit of 120 minutes is missed, and CI's length follows the machine's
speed on the day by more than any change made so far. What remains open is a cut of about a third
of the macro's CPU time, which needs fewer clocked cycles or fewer transistors in the whole-macro
decks rather than other solver settings.


Attempt 8: the sequencing blocks' rows on the free cores, a shorter sa_offset and access run
--------------------------------------------------------------------------------------------

The macro's configuration runs at most five whole-macro decks at once, and its runs start in the
order of the rows, the specification's first. Its first wave is therefore five pattern runs, and
the machine's other three cores served only the array's and the bitcell's configurations and the
unit tests, which ended within 40 minutes. The project's own rows of sleep entry and wake
(clamp_q_low, wake_wordline, wake_cells_kept, first_access_e5, last_access_j3, ready_setup and
ready_hold) simulate blocks of the macro and never the whole of it: 1.0 GB for a clamp deck,
0.9 GB for a wake_ready deck and 1.8 GB for a wake deck. They now stand in a configuration of their
own, ``signoff/sequencing.toml``, which shares its cells and benches with ``signoff/gundar.toml``
through ``signoff/gundar_common.toml``, so both simulate the same netlists. Its seven rows are those
of the macro's configuration, key for key, and its first run passed them all (SIGNOFF PASS, spec
check 633 s on three cores beside the sa_offset runs below). Their 24 slot minutes in the CI of
cbff50a leave the macro's five slots.

``make test`` now runs two chains beside the macro's configuration, one core each: the bitcell's
configuration (two cores) and then the unit tests, and the sequencing blocks' configuration and
then the array's. The unit tests no longer start as a ninth process beside the first wave, and the
array's 2.4 GB deck starts after the sequencing rows, so it meets fewer of the first pattern runs.
One deck of the sequencing blocks or of the array fits beside five whole-macro decks at a time, so
that configuration runs on one core.

sa_offset searches its first latch state 64 mV either side, about three sigma at tt, and the whole
128 mV bracket when an end reads alike, and its first trial runs to 10 ns instead of 20 ns (SAE
rises at 4.4 ns at tt, and the other trials stop 1.5 ns after it). Over the 200 samples of the row,
run side by side with the bench as it was, every offset was the same and so was the sigma
(20.2411 mV). The trials fell from 2,600 to 2,409, one sample (72.5 mV) took the whole bracket, and
the runs took 2,387 s against 2,626 s of wall time, 9% less.

ngspice's autostop, which ends a run once every measure has its value, was tried in the access
deck. At ss_000C_1v08 and 0 C the run ended at 514 ns instead of 560 ns with every figure the same
(tacc_ns 14.0559, split_sae_mv 520.110, write_after_pren_ns 3.20099), but ngspice also printed
"Error: scale vector time, frequency or dc has no data" once for each of its 19 measures before
the first time point. That comparison read the figures only, and signoff rightly takes an error
line as a failed run. In the model bench's macro deck, whose transient runs from a control
section, autostop ended the run at 0 s with every measure at 0. The access deck is again the one
of commit 1c6b0f2, and ``signoff sim`` of it at ss_000C_1v08 and 0 C printed the same three
figures with no error.

Measured on this machine and not taken:

- vntol at 1e-5 and 1e-4 V in the pattern deck cut at 1 us at tt_025C_1v20: 11,774 and 11,454
  Newton iterations against 11,989, and no shorter analysis.
- The stimulus as behavioural sources, with and without a 0.1 ns RC before each pin buffer: 9,869
  and 10,935 iterations against 11,989, but the sequencer's flops no longer worked (CLAMP fell
  and rose again, and the first writes were lost), since ngspice then steps across the clock
  edges. The kit flops need the clock's breakpoints.
- KLU in the rsnm deck: 3.16 s against 2.93 s a sample, since the matrix is small.

In the write cycles of that window (from 340 ns) a cycle took 93 accepted points: about 9 in the
first 0.5 ns after each clock edge, 9 in the 0.5 ns from the input change 2 ns after the rising
edge, and 31 from 2 ns to 10 ns after the falling edge. Which nodes set the steps there was not
read out.

Result: the clean-clone CI of commit 2c0234d, which still had autostop in the access deck, failed
(rc 2) in 6,952 s (116 minutes) with nothing else on the machine. Every access run printed the 19
error lines, so read_access, access_corners, split_at_sae and write_after_precharge had no value,
and the fault read_pulse_long_gates, aimed at read_access, could catch nothing. Everything else
passed: the macro's other 16 rows with the figures of the CI of cbff50a (sa_offset's sigma
20.2411 mV among them), the faults low_vt_header and ready_from_state, the sequencing blocks'
configuration (spec check 1,710 s, ended after 29 minutes), the bitcell's (14 minutes), the
array's (ended after 75 minutes) and the 299 unit tests (after 23 minutes). The macro's spec check
took 6,406 s and its faults 537 s. The wall time of each run, from its run folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Slot minutes, this CI
     - Slot minutes, CI of cbff50a
   * - pattern
     - 6
     - 313 (fs 44, ss 49, ff 50, tt 61, sf 71, tt at 0.9 V 37)
     - 283
   * - rsnm
     - 1,000
     - 68
     - 67
   * - access
     - 10
     - 44
     - 48
   * - sa_offset
     - 200
     - 36
     - 47
   * - model
     - 5
     - 35
     - 31
   * - wm
     - 200
     - 14
     - 13
   * - power, sleep, seq_flow
     - 1 each
     - 9, 7, 2
     - 10, 6, 2
   * - clamp, wake, wake_ready (sequencing configuration, one core)
     - 5, 2, 10
     - 15, 16, 24
     - 7, 8, 9 (in the macro's configuration)

The macro's slots held 527 slot minutes against 531 in the CI of cbff50a. The 24 slot minutes of the
sequencing rows and 11 of sa_offset that this attempt took out of them came back as pattern runs
that took 30 slot minutes more, on a slower day (an rsnm sample 3.6 s, median, against 3.5 s). The
sequencing rows took twice their earlier time beside the first wave, but on a core of their own. In
the quiet CI of 516e516 the typical pattern runs at 1.2 V and 0.9 V took 29 and 27 minutes. Here the
one at 1.2 V, beside four other whole-macro decks, took 61 minutes, and the one at 0.9 V, which
started when the first of the first wave ended and ran beside small decks, 37 minutes. The
whole-macro runs thus slow each other down, as attempt 7 measured for the factorisation, and the
first wave sets most of CI's length. The run ended 4 minutes inside CI's limit; without autostop the
access runs simulate 46 ns more of their 560 ns, at their 0.5 ns maximum step. The aim of 75 minutes
stays out of reach. A clean-clone CI of the commit that takes autostop out (05a8f23) was not run. On
a clean clone of it, ``signoff run signoff/gundar.toml --only faults`` ran the fault
read_pulse_long_gates, whose two access runs at ss_000C_1v08 printed no error and gave tacc_ns 21.42
ns at 0 C, the figure that the README gives for this fault, and 10.42 ns at 85 C. That run was then
stopped, since the faults' clean reference is the whole spec check.
