=======================
Virtrim bench run times
=======================

The times below come from a clean-clone run of the CI script on 23 December
2026, on commit 40e17d7, with an empty HOME, pinned to two cores of this
machine with taskset, while one or two other single-thread jobs ran on other
cores. signoff ran two benches at a time (SIGNOFF_JOBS = 2), the converter
bench runs its two transients at once, and the flow runs on two threads. The
whole CI script took 104 minutes and used 191 CPU-minutes (11,440 s user and
32 s system, from /usr/bin/time -v). That is above the 150 CPU-minutes aimed
at, so the CI time stands in the pending list.

The following table gives each bench. Core-minutes are the sum of the wall
times of its run folders. With two runs on two cores that is close to one
core a run, but the converter's two transients shared their share with the
other bench, so its longest run took 17.6 minutes of wall time, above the
15 minutes aimed at.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - offset_gain
     - 30 mismatch samples
     - 136 s
     - 82 s
     - 41
   * - converter (two transients and the model's block runs a corner)
     - 3 corners
     - 1056 s
     - 786 s
     - 39
   * - model (block runs, then 100 draws on one thread)
     - 3 corners
     - 418 s
     - 348 s
     - 17
   * - sampling (128 frames a corner, and 32 frames at slow_cold)
     - 4 runs
     - 315 s
     - 254 s
     - 17
   * - flow (two threads)
     - once
     - 826 s
     - 826 s
     - 14
   * - switch_stress
     - 3 corners, three crossings, five mismatch samples
     - 70 s
     - 61 s
     - 11
   * - comparator_offset
     - 30 mismatch samples
     - 28 s
     - 16 s
     - 8
   * - carry
     - fast_hot, three common modes
     - 166 s
     - 142 s
     - 7
   * - power
     - typical and fast_hot
     - 162 s
     - 157 s
     - 5
   * - hold_error
     - 3 corners
     - 95 s
     - 86 s
     - 4
   * - startup
     - fast_hot, two supply orders
     - 88 s
     - 84 s
     - 3
   * - comparator_noise
     - 3 corners
     - 30 s
     - 30 s
     - 1.5
   * - logic (Verilator build and bench, Icarus reset test)
     - once
     - 20 s
     - 20 s
     - 0.3

The planted faults rerun their rows. The capacitor fault reruns the model
bench at three corners (17 core-minutes), the switch fault the stress runs
(3 core-minutes) and the logic fault one logic bench. The builds, lint, unit
tests and the drawn core's own sign-off took the last few minutes.

In that run the sampling bench stopped at slow_cold with a time step too
small, 1.1 ms into its 1.28 ms, so its true time there is a little longer.
The step limit was then halved (Virtrim design notes, section 27), which a
block run at slow_cold put at 326 s of CPU.

The previous record, 229 CPU-minutes on commit a658c06, came from an
eight-core run with up to eight benches at once, whose CPU time a loaded
machine inflates. The largest parts are still offset_gain, whose 30 samples
are each a full converter frame bench, the converter's three corners, and the
real-number model, which with its planted fault runs six times.
