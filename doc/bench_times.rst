=======================
Virtrim bench run times
=======================

The wall times below were taken from the run folders of a clean-clone run of
the CI script on 22 December 2026, on commit a658c06, on an 8-core machine
with nothing else running. signoff ran up to eight benches at once, the
converter bench runs two single-thread transients at once, and the flow runs
on two threads, so each time is somewhat longer than the same run on an idle
core. The whole CI script took 38 minutes, and its processes used 229
minutes of CPU time (228 user and 1 system).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - offset_gain
     - 30 mismatch samples
     - 182 s
     - 149 s
     - 75
   * - converter (two transients and the model's block runs a corner)
     - 3 corners
     - 619 s
     - 608 s
     - 61
   * - comparator_offset
     - 30 mismatch samples
     - 54 s
     - 46 s
     - 23
   * - model (block runs, then 100 draws on one thread)
     - 3 corners
     - 328 s
     - 326 s
     - 17
   * - flow (two threads, 937 s of CPU)
     - once
     - 597 s
     - 597 s
     - 16
   * - sampling
     - 3 corners
     - 321 s
     - 308 s
     - 15
   * - carry
     - fast_hot, three common modes
     - 243 s
     - 209 s
     - 10
   * - power
     - typical and fast_hot
     - 267 s
     - 256 s
     - 9
   * - switch_stress
     - 3 corners and three crossings
     - 56 s
     - 52 s
     - 5
   * - startup
     - fast_hot, two supply orders
     - 145 s
     - 144 s
     - 5
   * - hold_error
     - 3 corners
     - 97 s
     - 93 s
     - 5
   * - sampling_nyquist
     - slow_cold
     - 107 s
     - 107 s
     - 2
   * - comparator_noise
     - 3 corners
     - 34 s
     - 34 s
     - 2
   * - logic (Verilator build and bench, Icarus reset test)
     - once
     - 22 s
     - 22 s
     - 0.4

The planted faults rerun their rows and took the rest: the model fault three
model runs (about 17 core-minutes), the switch fault the stress runs, and the
logic fault one logic bench. The CPU time of 229 minutes is the estimate for
a two-core machine, about 115 minutes there, within its two hours but above
the 200 core-minutes aimed at. The model, the flow and the model fault added
about 50 core-minutes to the 178 of the previous run. The largest parts are
offset_gain, whose 30 samples are each a full converter frame bench, and
the converter's three corners.
