=======================
Virtrim bench run times
=======================

The wall times below were taken from the run folders of the clean-clone run
of the CI script on 22 December 2026, on commit f4333c7, on an 8-core machine.
signoff ran up to eight benches at once, the converter bench runs two
single-thread transients at once, and the crossing sweep ran two more
simulations beside it, so up to thirteen simulations shared the eight cores
and every time below is longer than the same run on an idle core. The whole
CI script took 56 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - converter (two transients a run)
     - 3 corners
     - 1,563 s
     - 1,558 s
     - 156
   * - offset_gain
     - 30 mismatch samples
     - 503 s
     - 364 s
     - 182
   * - comparator_offset
     - 30 mismatch samples
     - 87 s
     - 63 s
     - 31
   * - sampling
     - 3 corners
     - 582 s
     - 506 s
     - 25
   * - carry
     - fast_hot, three common modes
     - 557 s
     - 459 s
     - 23
   * - power
     - typical and fast_hot
     - 634 s
     - 613 s
     - 20
   * - startup
     - fast_hot, two supply orders
     - 323 s
     - 303 s
     - 10
   * - hold_error
     - 3 corners
     - 166 s
     - 163 s
     - 8
   * - switch_stress
     - 3 corners and two crossings
     - 83 s
     - 66 s
     - 6
   * - comparator_noise (both configurations)
     - 6 runs
     - 52 s
     - 43 s
     - 4

Runs on an otherwise idle machine during the work took 181 s for one
offset_gain sample, 12 to 13.5 minutes for each converter transient, 123 s for
the sampling bench with one driver a side and about 400 s with twenty, 320 s
for the carry bench, 30 s for switch_stress and 80 to 94 s for hold_error.
From those, the whole CI needs about 250 core-minutes, above the 200 that a
two-core machine can run within its two hours. offset_gain (about 90
core-minutes) and the converter (about 75) are the largest parts, and both
slowed by about a third when the drawn cells were first simulated extracted.
