=======================
Virtrim bench run times
=======================

The times below come from a clean-clone run of the CI script on 24 December
2026, on commit 9bdec8f, with an empty HOME, on this eight-core machine
without core pinning and with no other simulation beside it. signoff ran
four benches at a time (SIGNOFF_JOBS, one a core that nproc reports, at
most four), the converter bench runs its two transients at once, the model
bench its draws in two processes, and the flow runs on two threads. The
whole CI script took 61 minutes (1:00:44 by /usr/bin/time -v) and used 251
CPU-minutes (14,983 s user and 97 s system). The CPU time is above the 150
CPU-minutes aimed at, so it stands in the pending list.

A two-core machine runs two benches at a time and needs about half the CPU
time in wall time, so about two hours for this CI. That is an estimate from
this run, not a run on two cores, and it stands in the pending list too. The
run of commit 2d9cba1 with two benches at a time took 121 minutes and 247
CPU-minutes on this machine. Four at a time cost each run some CPU time
through shared caches; the block runs of the model's ground leak at
slow_cold, 170 s shorter a run since then, take about 8.5 CPU-minutes out
of both figures (Virtrim design notes, section 32).

The following table gives each bench of the CI run. For the converter, the
model and the flow the CPU time is the one that the bench printed
(bench_cpu_s, flow_cpu_s). For the other benches, each run is one ngspice or
simulator process, and the CPU time is the sum of the wall times of its run
folders, from the first file written to the last, which with four runs on
eight cores is close to the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (wall)
     - Mean run (wall)
     - CPU-minutes
   * - offset_gain
     - 30 mismatch samples
     - 125 s
     - 107 s
     - 54
   * - converter (two transients and the model's block runs a corner)
     - 3 corners
     - 487 s
     - 476 s
     - 44
   * - sampling (128 frames a corner, and 32 frames at slow_cold)
     - 4 runs
     - 479 s
     - 377 s
     - 25
   * - model (block runs, then 100 draws in two processes)
     - 3 corners
     - 234 s
     - 232 s
     - 22
   * - switch_stress
     - 3 corners, three crossings, five mismatch samples
     - 106 s
     - 91 s
     - 17
   * - flow (two threads, then the netlist check)
     - once
     - 497 s
     - 497 s
     - 13
   * - comparator_offset
     - 30 mismatch samples
     - 27 s
     - 22 s
     - 11
   * - carry
     - fast_hot, three common modes
     - 191 s
     - 174 s
     - 8.7
   * - power
     - typical and fast_hot
     - 233 s
     - 226 s
     - 7.5
   * - hold_error
     - 3 corners
     - 139 s
     - 122 s
     - 6.1
   * - startup
     - fast_hot, two supply orders
     - 121 s
     - 117 s
     - 3.9
   * - comparator_noise
     - 3 corners
     - 48 s
     - 47 s
     - 2.3
   * - logic_icarus (Icarus build and bench)
     - once
     - 122 s
     - 122 s
     - 2.0
   * - cosim_calibration (one calibration under d_cosim)
     - once
     - 91 s
     - 91 s
     - 1.5
   * - logic (Verilator build and bench, Icarus reset test)
     - once
     - 26 s
     - 26 s
     - 0.4

The flow bench printed 756 s of CPU and 441 s of wall time for the flow
itself; the folder's remaining 56 s are its netlist check (two Verilator
builds and two calibrations). The benches of the table took 218
CPU-minutes, the sign-off runs of the bench rows 46 minutes of wall time.

The planted faults rerun their rows, in 12 minutes of wall time. The
capacitor fault reruns the model bench at three corners (1,355 s of CPU
printed by its runs, 23 CPU-minutes), the switch fault the stress runs at
three corners (7.3 CPU-minutes) and the two logic faults one logic bench
each, in Verilator and in Icarus (under a minute together). The builds,
lint, unit tests and the drawn core's own sign-off took the first 2.3
minutes. No run took longer than 9 minutes.

The largest parts are offset_gain, whose 30 samples are each a full
converter frame bench, the converter's three corners, the real-number
model, which with its planted fault runs six times, and the sampling runs.
The profiles of these benches are in the Virtrim design notes, sections 21,
28, 30 and 32.
