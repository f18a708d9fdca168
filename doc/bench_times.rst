=======================
Virtrim bench run times
=======================

The times below come from a clean-clone run of the CI script on 23 December
2026, on commit 41964b3, with an empty HOME, on this machine without core
pinning, with four short single-thread runs of other work beside it for
about ten minutes. signoff ran two benches at a time
(SIGNOFF_JOBS = 2), the converter bench runs its two transients at once, and
the flow runs on two threads. The whole CI script took 106 minutes and used
222 CPU-minutes (13,262 s user and 86 s system, from /usr/bin/time -v). That
is above the 150 CPU-minutes aimed at, so the CI time stands in the pending
list.

The machine ran 1.4 to 1.6 times slower during that run than in the run of
commit 40e17d7 (191 CPU-minutes). The power bench, whose deck changed only by
its shorter decision windows (2% fewer iterations), took 250 s a run against
157 s, and the offset_gain deck of commit 3b39b7a took 114 s beside the CI
run against 82 s earlier that day. The run therefore does not show the
cuts made since commit 40e17d7, which block runs measured as follows.

.. list-table::
   :header-rows: 1

   * - Change
     - Block run
     - Before
     - After
   * - model build with profile and link-time optimisation
     - 20 draws at typical
     - 62.6 s
     - 46.2 s
   * - flow placement at density 0.40, one site of padding
     - whole flow bench
     - 1113 s
     - 680 s
   * - offset_gain stops at 25.2 us instead of 27 us
     - time points after 25.2 us in a 27 us run
     - 5,689 points
     - 359 fewer
   * - decision windows end 21 ns after the edge
     - offset_gain at typical
     - 25,404 iterations
     - 24,885
   * - sampling step limit back to 1 us
     - slow_cold, 128 frames
     - 326 s with 0.5 us
     - not timed apart

The flow bench itself reported 653 s of CPU in the CI run.

The following table gives each bench of the CI run. Core-minutes are the sum
of the wall times of its run folders. With two runs on two busy cores that is
close to one core a run, except for the converter, whose two transients run
at once, and the flow, which runs on two threads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - offset_gain
     - 30 mismatch samples
     - 123 s
     - 95 s
     - 48
   * - sampling (128 frames a corner, and 32 frames at slow_cold)
     - 4 runs
     - 506 s
     - 385 s
     - 26
   * - converter (two transients and the model's block runs a corner)
     - 3 corners
     - 592 s
     - 479 s
     - 24
   * - model (block runs, then 100 draws on one thread)
     - 3 corners
     - 511 s
     - 402 s
     - 20
   * - switch_stress
     - 3 corners, three crossings, five mismatch samples
     - 104 s
     - 77 s
     - 14
   * - comparator_offset
     - 30 mismatch samples
     - 25 s
     - 18 s
     - 9
   * - power
     - typical and fast_hot
     - 252 s
     - 250 s
     - 8
   * - carry
     - fast_hot, three common modes
     - 159 s
     - 157 s
     - 8
   * - flow (two threads)
     - once
     - 391 s
     - 391 s
     - 7
   * - hold_error
     - 3 corners
     - 127 s
     - 119 s
     - 6
   * - startup
     - fast_hot, two supply orders
     - 91 s
     - 89 s
     - 3
   * - comparator_noise
     - 3 corners
     - 39 s
     - 37 s
     - 2
   * - logic (Verilator build and bench, Icarus reset test)
     - once
     - 35 s
     - 35 s
     - 0.6

The planted faults rerun their rows. The capacitor fault reruns the model
bench at three corners (25 core-minutes, longest run 641 s at slow_cold), the
switch fault the stress runs (6 core-minutes) and the logic fault one logic
bench. The builds, lint, unit tests and the drawn core's own sign-off took
the last few minutes. No run took longer than 11 minutes.

The largest parts are still offset_gain, whose 30 samples are each a full
converter frame bench, the sampling runs, the converter's three corners, and
the real-number model, which with its planted fault runs six times. The
profiles of these benches are in the Virtrim design notes, sections 21, 28
and 30.
