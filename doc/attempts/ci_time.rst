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
