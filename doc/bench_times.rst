=======================
Virtrim bench run times
=======================

The wall times below were taken from the run folders of a clean-clone run of
the CI script on 22 December 2026, on commit a526d78, on an 8-core machine
with nothing else running. signoff ran up to eight benches at once, and the
converter bench runs two single-thread transients at once, so up to eleven
simulations shared the eight cores and each time is somewhat longer than the
same run on an idle core. The whole CI script took 37 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - converter (two transients a run)
     - 3 corners
     - 1,096 s
     - 1,079 s
     - 108
   * - offset_gain
     - 30 mismatch samples
     - 338 s
     - 250 s
     - 125
   * - comparator_offset
     - 30 mismatch samples
     - 39 s
     - 37 s
     - 18
   * - sampling
     - 3 corners
     - 351 s
     - 340 s
     - 17
   * - carry
     - fast_hot, three common modes
     - 304 s
     - 300 s
     - 15
   * - power
     - typical and fast_hot
     - 370 s
     - 367 s
     - 12
   * - startup
     - fast_hot, two supply orders
     - 214 s
     - 206 s
     - 7
   * - hold_error
     - 3 corners
     - 101 s
     - 90 s
     - 5
   * - switch_stress
     - 3 corners and three crossings
     - 43 s
     - 41 s
     - 4
   * - comparator_noise (both configurations)
     - 6 runs
     - 43 s
     - 38 s
     - 4

The sum is about 315 core-minutes as measured under that load. Runs on an
otherwise idle core took 181 s for one offset_gain sample and 12 to 13.5
minutes for each converter transient, which puts the whole CI near 250
core-minutes. That is above the 200 that a two-core machine can run within
its two hours. offset_gain and the converter are the largest parts, and both
slowed by about a third when the drawn cells were first simulated extracted.
An earlier clean-clone run, on commit f4333c7 with two crossing simulations
beside it, took 56 minutes.
