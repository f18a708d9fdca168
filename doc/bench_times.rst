=======================
Virtrim bench run times
=======================

The wall times below were taken from the run folders of a clean-clone run of
the CI script on 22 December 2026, on commit fdf24bc, on an 8-core machine
with nothing else running. signoff ran up to eight benches at once, and the
converter bench runs two single-thread transients at once, so up to eleven
simulations shared the eight cores and each time is somewhat longer than the
same run on an idle core. The whole CI script took 29 minutes, and its
processes used 212 minutes of CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - converter (two transients a run)
     - 3 corners
     - 738 s
     - 701 s
     - 70
   * - offset_gain
     - 30 mismatch samples
     - 224 s
     - 178 s
     - 89
   * - comparator_offset
     - 30 mismatch samples
     - 52 s
     - 43 s
     - 22
   * - sampling
     - 3 corners
     - 373 s
     - 363 s
     - 18
   * - carry
     - fast_hot, three common modes
     - 250 s
     - 230 s
     - 12
   * - power
     - typical and fast_hot
     - 303 s
     - 300 s
     - 10
   * - switch_stress
     - 3 corners and three crossings
     - 76 s
     - 62 s
     - 6
   * - startup
     - fast_hot, two supply orders
     - 177 s
     - 172 s
     - 6
   * - hold_error
     - 3 corners
     - 113 s
     - 105 s
     - 5
   * - comparator_noise
     - 3 corners
     - 44 s
     - 42 s
     - 2
   * - sampling_nyquist
     - slow_cold
     - 102 s
     - 102 s
     - 2

The sum is about 241 core-minutes as measured under that load, and the CPU
time of 212 minutes is the better estimate of what a two-core machine must
run, about 106 minutes there. That is within its two hours but above the 200
core-minutes aimed at. The frame benches now run at reltol 1e-3 with trtol 1
(Virtrim design notes, section 16), which cut the converter from 108 and
offset_gain from 125 core-minutes in the previous clean-clone run, on commit
a526d78, where the whole CI took 37 minutes. offset_gain, with its 30 samples
of a full converter frame bench, is now the largest part.
