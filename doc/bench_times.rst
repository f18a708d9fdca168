=======================
Virtrim bench run times
=======================

The times below come from a clean-clone run of the CI script on 24 December
2026, on commit 2d9cba1, with an empty HOME, on this machine without core
pinning and with no other simulation beside it. signoff ran two benches at a
time (SIGNOFF_JOBS = 2), the converter bench runs its two transients at once,
and the flow runs on two threads. The whole CI script took 121 minutes and
used 247 CPU-minutes (14,716 s user and 98 s system, from /usr/bin/time -v).
Both are above the 120 minutes and 150 CPU-minutes aimed at, so the CI time
stands in the pending list.

Since the run of commit 41964b3 (106 minutes, 222 CPU-minutes) CI has gained
the Icarus logic bench, the d_cosim calibration and the flow's netlist check,
and the model's controller is now elaborated by the flow's synthesis front
end, which costs 35% more instructions a draw (Virtrim design notes, section
31). The model runs six times, three corners and three for the planted
capacitor fault.

The following table gives each bench of the CI run. Core-minutes are the sum
of the wall times of its run folders, from the first file written to the
last. With two runs on two busy cores that is close to one core a run,
except for the converter, whose two transients run at once, and the flow,
which runs on two threads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Mean run
     - Core-minutes
   * - offset_gain
     - 30 mismatch samples
     - 121 s
     - 104 s
     - 52
   * - model (block runs, then 100 draws on one thread)
     - 3 corners
     - 641 s
     - 529 s
     - 26
   * - sampling (128 frames a corner, and 32 frames at slow_cold)
     - 4 runs
     - 524 s
     - 385 s
     - 26
   * - converter (two transients and the model's block runs a corner)
     - 3 corners
     - 591 s
     - 475 s
     - 24
   * - switch_stress
     - 3 corners, three crossings, five mismatch samples
     - 89 s
     - 76 s
     - 14
   * - comparator_offset
     - 30 mismatch samples
     - 24 s
     - 19 s
     - 9.5
   * - flow (two threads, then the netlist check)
     - once
     - 474 s
     - 474 s
     - 8
   * - carry
     - fast_hot, three common modes
     - 157 s
     - 154 s
     - 8
   * - power
     - typical and fast_hot
     - 217 s
     - 215 s
     - 7
   * - hold_error
     - 3 corners
     - 135 s
     - 124 s
     - 6
   * - startup
     - fast_hot, two supply orders
     - 140 s
     - 129 s
     - 4
   * - comparator_noise
     - 3 corners
     - 48 s
     - 43 s
     - 2
   * - logic_icarus (Icarus build and bench)
     - once
     - 115 s
     - 115 s
     - 1.9
   * - cosim_calibration (one calibration under d_cosim)
     - once
     - 91 s
     - 91 s
     - 1.5
   * - logic (Verilator build and bench, Icarus reset test)
     - once
     - 28 s
     - 28 s
     - 0.5

The flow bench reported 716 s of CPU and 419 s of wall time for the flow
itself; its netlist check (two Verilator builds and two calibrations) took
the remaining 55 s of the folder.

The planted faults rerun their rows. The capacitor fault reruns the model
bench at three corners (22 minutes from its first file to its last), the
switch fault the stress runs (4 minutes) and the two logic faults one logic
bench each, in Verilator and in Icarus (under a minute together). The
builds, lint, unit tests and the drawn core's own sign-off took the last
few minutes. No run took longer than 11 minutes.

The largest parts are offset_gain, whose 30 samples are each a full
converter frame bench, the real-number model, which with its planted fault
runs six times, the sampling runs and the converter's three corners. The
profiles of these benches are in the Virtrim design notes, sections 21, 28
and 30.
