=====================
Virtrim design notes
=====================

Each note records a failure met while building the converter, its cause and
its fix.

1 Controller outputs above bit 30 were garbled under d_cosim
============================================================

The wrapper's output vector has 57 bits. ngspice's Verilator shim, which
vlnggen compiles into the d_cosim library, reads and writes port bits with
``(1 << i)`` on an int, so every bit from 31 upwards was wrong (CAL_FAIL
showed a driver control). The Makefile copies the shim into the build folder,
makes the shifts 64-bit and points ngspice's sourcepath at the copy. The build
stops if the installed shim no longer matches the patch.

2 The converter transient took 26 minutes a corner
==================================================

The first converter run with every block on transistors simulated at about
9 s per microsecond, so the 176 us bench would have taken 26 minutes. Almost
all of the time goes into the PSP device evaluations, about 1,000 of them.
The driver was cut from 27 to 15 transistors (break-before-make by skewed
gates instead of a NOR interlock), the driver controls pass kit inverters
instead of buffers with the inversion moved into the d_cosim wrapper, the
test-pattern and calibration pins feed their bridges directly, and the
ladder's upper 63 units became one body. The same bench then ran at about
4.5 s per microsecond. The KLU solver was tried and stalled on tiny time
steps, so the default solver stays.

3 VBETA came out 6% high from the long ladder body
==================================================

With the upper 63 units drawn as one rppd of 63 unit lengths, VBETA was
16.6 mV instead of 15.6 mV, because the body has two heads where 63 units
have 126 and the power gate adds its on-resistance. The body length was set
from the measured unit (247.6 um), which gives 15.63 mV at typical and
15.60 mV at slow_cold.

4 The ramp points rose by half a code a step
============================================

The eight ramp points first climbed 3 codes instead of 7. The bench drove the
fine bits of capacitors 6, 7 and 8, taking index 6 for the 64-unit capacitor,
but capacitor index i holds 2^(i-1) units, so index 6 is the 32-unit one. The
bench now drives fine bits 7, 8 and 9. The ramp-rise row catches this kind of
error, which the 12 LSB code-error row does not.

5 The top plate fell to -0.35 V when a test pattern was applied
===============================================================

Applying the pattern at the falling edge of P0 dropped up to half an array's
bottom plates at once through drivers of about 1 kOhm, while a 2 um ground
switch held the top plate, and the plate fell to -0.35 V at typical with the
ramp pattern (C = 256). Every plate that leaves VR now goes to VBETA first,
so the ladder's 2 kOhm tap limits the total current that the top plate must
sink to about 0.5 mA, and the plates meant for ground follow at the rising
edge of P1, a step of only 15.6 mV.

6 Converter-level runs stopped on a time step too small
=======================================================

The power bench at slow_cold stopped at 41.087 us with a time step of
1e-20 s, and did so again when rerun. Both that run and the next failure
fell on a rising edge of the comparator clock, where a Newton step turned
into NaN. Setting rshunt to 1 TOhm ended the first failure, but the first
clean-clone run then stopped the same way in mismatch sample 13 of the
offset bench, at 23.94 us. On both failing decks, trapezoidal integration and
a 5 ns step limit each ended the failure and gave the same codes (964 and 58
in sample 13), while second-order Gear did not. The frame benches therefore
integrate with the trapezoidal method, which was also 9% faster, and keep
rshunt. Four more mismatch samples and the power bench at slow_cold and
fast_hot ran clean with it. The sampling bench met the same failure at
SAMPLE edges and holds its time step short with breakpoints on those edges.

7 Bootstrapped switch
=====================

The first cuts of the bootstrapped switch failed in the following ways.

* A PMOS pull-up on the gate of the top PMOS, driven by the switch gate,
  could never turn on, because the gate and the boost capacitor's top plate
  were pulled down together. It left a crowbar current and the gate stuck at
  0.58 V. Two PMOS in series from VDDA, driven by SAMPLE, replaced it.
* Grounding the boost capacitor's bottom plate at the hold edge dragged the
  input through the switch, which still conducted. That pull-down now comes
  about 1.5 ns later.
* An NMOS driven by SAMPLE that pulled the top PMOS's gate down saw VDDA
  minus the input, which reaches the voltage limit at -0.1 V input. A short
  start pulse, nor(hold, late), drives it instead.
* The boost capacitor's bottom plate went below ground at the start of
  tracking by charge sharing. A 4 um pull-down holds it.
* The SAMPLE edge kicked control nodes up to 0.15 V beyond the rails. A
  slower hold inverter, small capacitors on two delay nodes and a reordered
  NOR stack keep them inside.
* The gate pull-down stack split the hold-edge voltage unevenly, 1.26 V
  across one device at slow_cold. The stack is now sized 1, 4 and 1 um.
* A slow rise of the top PMOS's gate at the hold edge bent the hold error at
  low input and gave a third harmonic near -69 dBc. A 1 um lower pull-up
  made the error almost symmetric.
* A stacked top_ground left its middle node 0.14 V below ground after the
  gate fell, and at slow_cold the upper device then saw more than VDDA plus
  0.1 V once the plate sampled 1.1 V. A pair also leaked about as much as
  one device at fast_hot, so top_ground is a single device.

8 Off-state leakage at fast_hot
===============================

The first sampling switch leaked 5.9 nA with 1 V across it at fast_hot
(94 pA at typical), and top_ground 2.9 nA from a plate at 0.5 V, against
budgets of 50 and 30 pA. The leak followed decision 1, and the first CI run
missed dc_levels_inl (3.57 LSB) and ramp_rise (5 LSB) at fast_hot. In this
kit longer channels leak more, so the usual remedy fails. Operating points of
the off switch at fast_hot with 1 V across gave the following leaks, with
the on-resistance at slow_cold for inputs from 0 to 1 V.

.. list-table::
   :header-rows: 1

   * - Switch
     - Leak
     - Ron at slow_cold
   * - one 3 um device (first cut)
     - 5.9 nA
     - 0.30 to 0.44 kOhm
   * - one 1 um device
     - 1.54 nA
     - 1.0 to 1.5 kOhm
   * - one 0.3 um device
     - 0.45 nA
     - 3.6 to 5.6 kOhm
   * - 1 um device, 0.5 um and 4 um long
     - 11.4 and 4.8 nA
     - not run
   * - two 1 um devices in series (chosen)
     - 0.37 nA
     - 2.0 to 3.0 kOhm
   * - three 1 um devices in series
     - 0.21 nA
     - 2.9 to 4.4 kOhm
   * - four 0.5 um devices in series
     - 0.075 nA
     - 8 to 11.5 kOhm

In a series pair the shared node floats in hold to where both devices leak
alike, a few tens of mV above the lower terminal, so the device on that side
has a negative gate-source voltage. The pair keeps SFDR near 100 dB. With it
the converter at fast_hot gave INL 0.43 LSB and a ramp-rise error of 1 LSB
(block run of the converter bench at fast_hot).

top_ground could not follow. A pair of the same on-resistance leaks 2.4 nA
from a plate at 0.5 V and three in series 2.8 nA, and a narrower device lets
the plate dip further when a test pattern lands. With its gate at ground it
stays near 2.9 nA, and it now sets the hold error: 5.37 LSB at fast_hot on
the hold-error bench, 2 LSB of error in the mid-scale carry step. Reaching
the budget needs a gate below ground in hold, a shorter conversion, or plates
kept off 0 V, each a change of the plan. Both rows stand in the pending list
with this first attempt.

The second attempt drove the clamp's gate below ground in hold, from a node
kicked by a capacitor when SAMPLE fell and reset while the plates tracked.
It brought hold_error at fast_hot to 1.13 LSB and the carry step to 0, but
its gate sat about 0.2 V below ground while a plate could still hold 1.1 V,
and its stress runs read 0.137 to 0.224 V over VDDA. It was dropped.

The third attempt kicked the gate in two steps. It met the carry rows but was
dropped after its review (Virtrim design review, section 6), so the single
clamp with its gate at ground stays in place. In the table
below the right column comes from block runs at fast_hot on the merged
circuit, the power from the power bench at typical, and the left column gives
the last figures with the gate at ground, from earlier runs. When SAMPLE
falls the gate goes to about -0.045 VDDA, which keeps a 1.1 V plate inside
the limit at a 1.08 V supply. Once the first comparator clock of the hold has
fallen, and with it the first bottom-plate step taken, the gate goes about
0.21 VDDA further down, since the higher plate is then at 0.65 V or less.
top_ground took SAMPLE and the comparator clock as well as VDDA, and SAMPLE
had to rise no later than the drivers' HI inputs, so that the gate was back at
ground before the plates returned to the input. The clamp itself and its
drive in test mode were unchanged. Its off leak at fast_hot with a gate at
0, -0.08, -0.2 and -0.3 V was 2.9 nA, 0.48 nA, 36 pA and 8 pA from a plate
at 0.5 V (operating points of the clamp alone).

.. list-table::
   :header-rows: 1

   * - Figure at fast_hot
     - Gate at ground
     - Two-step gate
   * - hold_error
     - 5.38 LSB
     - 0.357 LSB
   * - carry step at 0.5, 0.475 and 0.55 V common mode
     - 2, 2 and 1 LSB
     - 0, 0 and 0 LSB
   * - switch stress, largest over VDDA
     - 0.073 V
     - 0.085 V
   * - sampling SFDR
     - 88.9 dB
     - 83.9 dB
   * - analog power at typical
     - 0.66 uW
     - 1.65 uW

With the clamp device taken out of the hold-error deck the figure is
0.143 LSB, which is the sampling switch's own leak. Most of the rest was the
clamp's leak in the 1.07 us before the first step, where the gate was only at
the first level and the plates could stand at 1.05 and -0.05 V. The long
diode that held the pull-down's gate a threshold below VDDA drew 0.1 to
0.73 uA a cell, which was most of the rise in analog power. SFDR at fast_hot fell by
5 dB with the third harmonic, which was not traced. A 2 um MIM capacitor on
the set path's middle node (XCdeep_set) took the stress figure at fast_hot
from 0.094 to 0.085 V, after the rising SAMPLE kicked that node to -0.095 V.

A fourth attempt, a single step whose depth follows VDDA - VR, replaced the
single clamp and is described in section 23.

The review found the cause that ended the attempt. sar_ctrl launches SAMPLE
and every HI from the same clock edge, so the plates return to a 1.1 V input
within 0.6 ns while the gate needs about 15 ns to come back to ground, and at
slow_cold the plate stood 0.177 V more than VDDA above the gate. In reset the
HI inputs rise while SAMPLE stays low, which left 0.247 V over VDDA. The
stress run holds the comparator clock low and never reached the deep level,
so it did not show either case. The fix proposed is a HOLD output from
sar_ctrl that falls at the end of the last decision, about 357 ns before the
HI inputs rise, and stays low in reset, in place of the cell's own
nor(SAMPLE, TOPGND). hold_error, carry_step and common_mode_carry_step stay
in the pending list after these three attempts.

The pair brought three failures of its own, all fixed:

* The pair's higher on-resistance let the plate lag the input for some ns
  after SAMPLE rose, and the fast boost put boost and lag together across the
  plate-side device, 0.20 V over the limit at fast_hot and 0.26 V at
  slow_cold. XMinput is now 0.15/25 um, so the boost takes tens of ns.
* The falling gate pulled the shared node to between -0.30 and 0 V, where
  nothing restores it at -40 C, and a later 1.1 V input put 1.26 V across the
  input-side device. The smallest MIM capacitor on that node (2 fF) pushed
  it to +1.2 V, and a dummy device driven from the delayed hold signal put
  1.42 V on its own gate at fast_hot. The dummy is now driven by a node that
  rises after the gate has fallen and stops a threshold below VDDA, which
  leaves the shared node between -0.11 and 0.47 V at slow_cold.
* XMinput's long gate dragged the boost capacitor's bottom plate to -0.16 V
  at the hold edge. A 1 um device driven by the hold signal now holds it.
* At ss, 1.32 V and -40 C the overlap of XMpullup_a kicked top_gate to
  1.385 V as SAMPLE rose. XMpullup_a is now 0.3 um wide.

9 Comparator
============

The first cuts of the comparator failed in the following ways.

* The clocked tail transistor, first drawn long, dumped its channel charge
  into the floating tail node, which fell to -1.04 V (2.2 V drain to source).
  An always-on long-channel PMOS now sets the current, with a minimum-size
  switch in series.
* A NAND set-reset latch loaded the two latch nodes differently depending on
  its state, so inputs of +-0.25 mV always repeated the previous decision.
  Inverters now isolate the latch nodes and load them equally.
* The precharge fought a latch that still conducted at the falling clock
  edge, costing 93 fC a cycle, and the preamplifier charged its nodes to
  VDDA every decision (0.42 pJ in all). The tail now shuts off once the latch
  has decided, and the precharge is minimum width, which gives 0.14 pJ.
* The precharge gate kicked the latch outputs 0.21 V above VDDA. A
  minimum-width precharge brings the kick to about 0.05 V.
* In a NOR set-reset latch the middle of the PMOS stack floated after a
  repeated decision and was kicked to 1.245 V at slow_cold. A weak
  cross-coupled inverter pair pulled down by set or clear replaced it.
* A 2u/2u input pair gave 0.42 mV of noise at typical. An 8.5u/0.7u pair,
  66 fF integration capacitors and a 1u/1u latch input that trips later
  brought the estimate to 233 uV at typical and 358 uV at fast_hot.

10 VR fed VDDA through the drivers at start-up
==============================================

driver3's VR switch had its n-well on VDDA and its source on VR. With VR
brought up 10 us ahead of VDDA, the start-up bench (typical, first driver)
drew 7.97 mA from VR through the source junctions of the twenty switches.
The VR switch now sits in its own n-well tied to VR, as the ladder's gate
already did. The same start-up then draws 7.8 uA at typical and 8.6 uA at
fast_hot, which is the ladder, on while the logic is unpowered. Both supply
orders give CODE_VALID in the second frame and correct codes from it (project
rows startup_first_valid, startup_vr_current, startup_offset and
startup_gain_error).

11 The ladder-off current was read from a voltage
=================================================

The power bench divided the voltage at the top of the ladder's upper body by
its typical 127 kOhm and printed 0.38 nA at fast_hot, while the configuration
claimed well under 1 pA. Neither was measured. The bench now averages the
drain current of the ladder's power gate itself. An operating point of the
gate and ladder at fast_hot, with VR at 1.0 V and LADDER_EN_B at 1.32 V,
gives 37 pA, nearly all of it gate-induced drain leakage and junction
current of the gate, against 8.5 pA of channel current.

12 Comparator layout
====================

The first extracted comparator failed the noise bench, because clk_b ran
beside out_p for about 16 um and coupled 2.4 fF into it. The falling clk_b
kicked out_p 0.16 V low before any integration, below the bench's trip level.
The tracks were reordered and grounded Metal3 shields now run on both sides
of the di and out tracks, which brought that coupling under 1 fF. Before the
shields, di_p carried 12.9 fF of wiring against 9.9 fF on di_n, mostly to the
tail. Flipping the halves of the input pair and mirroring the tracks brought
the two sides within 0.07 fF on di and 0.12 fF on out. The wiring lengthens
the integration time from 7.0 to 8.8 ns at typical, so the extracted
comparator is quieter than its schematic (218 against 243 uV). Of the 25 uV,
9 uV come from the wiring on out_p and out_n, which slows the first fall of
the out nodes, and 16 uV from the rest, mostly the 15 fF of wiring on each di
node. The corners and the way the split was found are given in note 22.

13 Comparator decisions moved with the time step
================================================

The frame benches let the time step grow to 10 ns, and the comparator's trip
point moved with it. In the step check (make step-check, typical, trip point
at 0.25 V common mode, second of two decisions on one input so that the
output latch holds a real state), a 10 ns limit put the trip point at
152 uV against 418 uV with a 25 ps limit. A rerun of the converter bench with
a 2.5 ns limit everywhere stopped at 97.5 us with a time step too small, and
would have cost about twice the time. The frame benches now include a source
whose corners are breakpoints every 1 ns from 5 ns before each rising clock
edge to 25 ns after it. With these windows the trip point is 434 uV under
both a 10 ns and a 2.5 ns limit, within 16 uV of the reference, and the carry
bench at typical took 320 s against 333 s without them.

14 The sampling bench took seven minutes a corner
=================================================

Loading the plates with the comparator and twenty drivers took the sampling
bench from 46 s to about 400 s a corner, 89% of it in device evaluation of
the static drivers. One driver a side in their place gave 107.4 dB of SFDR at
typical against 101.8 dB with twenty, because the twenty drivers' junctions
on the bottom plates distort too, so the twenty drivers stay. The stress run
for the device voltages is now a bench of its own (about 30 s), and the
sine's step limit is 1 us, which changed SFDR by 0.1 dB.

15 Switch stress at a low supply and 85 C
=========================================

The crossing sweep (Virtrim corner crossings, section 2) found the sampling
switch 0.109 V above VDDA at ff, 1.08 V, 85 C and 0.119 V at ss, 1.08 V,
85 C, against 0.1 V. There a 1.1 V input stands above VDDA. At ff the input
node behind the 1 kOhm source reached 1.15 V as SAMPLE rose while the boost
capacitor's bottom plate sat at -0.03 V, so XMinput carried 1.19 V. A 2 um
XMbottom_early in place of 1 um did not change it. Both cases are kept as
rows.

The second attempt mended both and the low-hold case of the review (section
4 of the design review, SR2). The stress run now has a frame in which P
samples -0.1 V and N 1.1 V and both inputs step to the other end 1 us into
the hold. The changes are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Change
     - Cause
   * - XMtop
     - 2 um to 1 um
     - Its fast first step of the gate coupled through XMinput's long gate
       into the input node behind the 1 kOhm source.
   * - XClift
     - about 24 fF from lift to vss
     - As SAMPLE rose, the dummy's channel coupled the climb of switch_mid
       into lift before XMlift_off turned on, 1.199 V at ss, 1.08 V, 85 C.
   * - XCstep
     - the smallest MIM capacitor, from in to switch_mid
     - switch_mid floats in hold, so a low sample left it low while the input
       rose. With it the input-side device carries 0.70 V in that case.
   * - XCtop_gate
     - the smallest MIM capacitor, from top_gate to vss
     - The narrower XMtop loaded top_gate less, and the high-boost figure
       rose from 0.072 to 0.084 V.

The largest device voltage over VDDA in the helper's stress runs of the new
cell is given below, with the worst device.

.. list-table::
   :header-rows: 1

   * - Case
     - First attempt
     - Second attempt
     - Worst device now
   * - typical
     - 0.073 V
     - 0.067 V
     - clamp of top_ground, gate-drain
   * - slow_cold
     - 0.108 V (low-hold case)
     - 0.071 V
     - XMinput, drain-source
   * - fast_hot
     - 0.073 V
     - 0.073 V
     - clamp of top_ground, gate-drain
   * - ff, 1.08 V, 85 C
     - 0.109 V
     - 0.073 V
     - XMinput, drain-source
   * - ss, 1.08 V, 85 C
     - 0.119 V
     - 0.069 V
     - clamp of top_ground, gate-drain
   * - ss, 1.32 V, -40 C
     - 0.072 V
     - 0.066 V
     - XMtop, gate-drain

XCstep costs charge on the held plate when the input moves during the
conversion. A 1 V rise of the input just after the hold edge sends about
0.85 fC more into a plate at 0 V over a conversion at fast_hot (0.443 against
0.387 nA). With a steady input the leak is unchanged (0.390 nA). Sampling
SFDR is 98.09 dB at slow_cold and 89.60 dB at fast_hot, and the pair's
on-resistance at slow_cold is 2.2 to 3.8 kOhm. A near-Nyquist tone (15
cycles in 32 frames, 46.9 kHz) is now the row sampling_sfdr_nyquist at
slow_cold, which covers the pair's input-dependent delay (SR3). 63 cycles in
128 frames (49.2 kHz) gave 93.37 dB at slow_cold.

A review of that change (Virtrim design review, section 5, SR5) found that
XCstep also couples a fall. With a low sample held at 85 C and the input
rising to 1.1 V and falling back within the hold, switch_mid was pushed to
-0.29 V while lift stood 0.11 V below VDDA, and the dummy saw 0.179 V over
VDDA at fast_hot and 0.206 V at ff, 1.08 V, 85 C. The stress run now has that
case as frame 8. XMlift_leak, a 4.8/0.5 um device held off, now sets lift
0.22 to 0.28 V below VDDA at 85 C by its off current, and at -40 C it draws
next to nothing, so the restore is unchanged there. In the helper's runs the
whole stress run then read 0.0734 V at fast_hot and at ff, 1.08 V, 85 C,
0.0708 V at slow_cold, 0.0668 V at typical, 0.0690 V at ss, 1.08 V, 85 C and
0.0661 V at ss, 1.32 V, -40 C. Sampling SFDR at fast_hot fell from 89.56 to
88.92 dB on the same benches, and the near-Nyquist figure at slow_cold rose
from 93.52 to 95.70 dB. A wider XMlift_off also met the stress run, but its
gate would load the node that sets the start pulse.

16 CI time and the frame benches' tolerance
===========================================

The last clean-clone CI run took about 250 core-minutes on idle cores,
above the 200 that a two-core machine runs within two hours. 87% of an
offset_gain run went into device evaluation of the PSP models. The frame
benches (converter, offset_gain, carry, power and startup) now run with
reltol 1e-3 and trtol 1 in place of reltol 1e-4. Runs at typical with the
other work of the session beside them gave the following.

.. list-table::
   :header-rows: 1

   * - Setting
     - offset_gain run
     - Converter transients
     - Step check trip point (25 ps reference 418 uV)
   * - reltol 1e-4
     - 160 s
     - 11.9 and 13.0 min
     - 434 uV
   * - reltol 5e-4
     - 142 s
     - not run
     - 465 uV
   * - reltol 1e-3
     - 106 s
     - not run
     - 473 uV (run of the previous session)
   * - reltol 1e-3, trtol 3
     - 109 s
     - not run
     - 434 and 441 uV
   * - reltol 1e-3, trtol 1 (chosen)
     - 111 s
     - 8.0 and 8.5 min
     - 434 uV under both limits

Every code of the converter bench at typical was the same under both
settings (eight DC levels and nine ramp points), as were the offset_gain
codes (965 and 58) under all five. A tighter chgtol (1e-16) also held the
trip point but took 194 s, and reltol 3e-4 saved nothing (164 s).

17 Every comparator decision drew the same noise
================================================

The first logic-bench run put every DC level one code high, and the codes
did not change with the seed. The model's random generator took its state as
an inout argument of a package function. Built with --timing, Verilator 5.046
did not write that state back when the function was called from an always
block, so the state stayed at its first value and every decision got the same
draw (1.7 mV at a 0.2 mV noise figure). A small standalone test showed the
same mean and deviation (both 1.73 mV). The generator now takes its state by
value, and each caller steps its state with skip() after a draw. The codes
then came out exact, and the calibration length changed with the seed.

18 A window cut at 32m+2 passed the weight checks
=================================================

With the stepper stopped at the first code 32m+2 (case 3 of the second
reading), the logic bench still loaded weights within 0.19 LSB of those
expected at 0.2 mV noise, because the cut biases every carry step by the same
small amount and the solve spreads it thinly. The bench now also compares
the counts of the two outer codes of every window, whose widths are equal.
Their mean difference was -39 to -49 counts with the cut and within the
six-count bound without it, for seeds 1 to 3.

19 The calibration at fast_hot
==============================

The model at fast_hot gave a peak DNL after calibration of 1.0 LSB and a
ramp DNL error of 0.613 LSB, with 3 failed calibrations in 100 draws, in the
first runs of the model bench (0.687 LSB and 6 failed calibrations in the
CI run after the change to the testbench's window search), while typical and slow_cold met both rows
with margin. The block runs at fast_hot put the
largest hold leak into a plate at 4.7 nA against 0.075 nA at typical, mostly
through top_ground's clamp. One draw with the leak tables set to zero gave
0.087 LSB and 9.79 bits, and one with the leak but without mismatch or noise
failed its calibration and left code 511 at a DNL of -0.85. The leak moves a
held plate by an amount that depends on its voltage, so the codes beside the
mid-scale carry move as in the transistor runs' carry_step row (2 LSB), and
the calibration, which corrects labels and not thresholds, cannot remove it.
No fix was made then. The rows stood open with the leak's three
recorded attempts (section 8), and the way forward then was a HOLD output
from sar_ctrl that ends the clamp's hold before the plates return.

With the clamp of section 23 the model bench at fast_hot gave 0.308 LSB of
peak DNL after calibration, a ramp DNL error of 0.364 LSB, 9.73 bits and no
failed calibration in 100 draws.

20 A planted VBETA slip that no model row caught
================================================

The first circuit fault planted for the model drew the ladder's lower
resistor four units long, which puts VBETA near VR/17. At typical every one
of the 100 calibrations failed, most windows at the upper carries were not
found and nominal weights were loaded, yet the model rows passed, with a
peak DNL of 0.198 LSB and a ramp DNL error of 0.356 LSB over the windows
that were found. The unit mismatch of this array is small enough that the
raw DNL meets the row without calibration, so a failed calibration goes
unseen. The patch stays as a listed miss in the pending list. The fault
entry instead types the unit side as 0.5 um in the cdac generator, which
raised the peak DNL at typical to 1.01 LSB and the ramp DNL error to 0.62
LSB. The model testbench's window search had to span the whole input range
for that fault, because the smaller units raise the gain by about a fifth
and moved the codes beyond the first 16 LSB search.

21 CI took too long for a two-core machine
==========================================

A clean-clone CI run used 229 to 250 CPU-minutes, which a two-core machine
would need about two hours for. An offset_gain run (one nominal frame bench,
two conversions after start-up) was profiled with ngspice's rusage at
typical. 88% of its 124 s went into loading the matrix, that is, into the
PSP evaluations of about 580 transistors, and the 10,435 time points
clustered in the 1 ns step windows. Those windows sat at every rising clock
edge, 38 of them, although only the 22 edges of P2 to P13 hold a plate or a
decision, and the 10 ns step limit set one point every 10 ns through the
idle parts of each period. The frame benches now place their windows at P2
to P13 only, space the window corners 2 ns apart over the same 30 ns, and
run tran with a 50 ns limit. The 1,026 cap_cmim subcircuits of the two
arrays became 22 strips, one a group, each with the area and perimeter of
its units. The kit's mismatch model (capacitors_mod_mismatch.lib) scales
each device by 1 + (g - 1)/sqrt(area in um2) with g of sigma 0.01, so one
strip has the spread of the sum of its units. The comparator offset bench
reads its decision at 70 ns instead of 190 ns, 50 ns after the clock edge.

The following table gives the offset_gain run at typical, each figure from
ngspice's rusage on this machine with three other runs beside it.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Iterations
     - CPU time
   * - 1 ns windows at every edge, 10 ns limit (before)
     - 10,435
     - 35,101
     - 124 s
   * - the same with the strips
     - 10,505
     - 35,307
     - 117 s
   * - 1 ns windows at P2 to P13, 50 ns limit, strips
     - 7,160
     - 27,939
     - 90 s
   * - 2 ns windows at P2 to P13, 50 ns limit, strips (chosen)
     - 5,618
     - 24,797
     - 79 s

The step check (make step-check) gave the following trip points against a
25 ps step limit, at 0, 0.25 and 0.5 V common mode: 473, 418 and 363 uV for
the reference, 520, 441 and 379 uV with the chosen windows, and 504, 434 and
387 uV with 1 ns windows. The chosen step control is therefore within 47 uV
(0.024 LSB) of the reference. Coarser windows were worse: 2.5, 3 and 5 ns
spacing over the same 30 ns put the trip point at 0.25 V common mode at 254,
535 and 168 uV, and no window with the 50 ns limit at 215, -316 and -1168 uV.
Windows at the last two decisions only cut the time points to 4,609 but left
the iterations at 24,893, because the decisions then took more Newton
iterations a step. trtol 3 and 7 gave the same time points as trtol 1, since
breakpoints and the step limit set the step in these decks, and trtol stays
at 1 for the trip point. Other Verilator options for the model (no threads,
-O3 throughout, fast X assignment) changed its run time by less than the
scatter of a loaded machine.

30 mismatch samples of offset_gain at typical gave the same worst figures
with the units and with the strips: an offset of 2.5 LSB and a gain error of
1.228%. The offset had a mean of -0.12 and a deviation of 0.95 LSB with the
units, against -0.20 and 0.87 LSB with the strips. The gain error took one
of two codes in every sample, 1.116% in 23 samples with the units and in 16
with the strips, 1.228% in the rest, which a Fisher test does not tell
apart at 5%. The old units gave the same worst samples (28 and 2) under the
new windows as in the last CI run. The offset bench's four samples at
typical gave the same offsets, to the last step of its search, with the
decision read at 70 and at 190 ns.

The DC level at the centre of code 320 converts to 317 with the strips and
to 318 with the units at typical. In a one-frame run of that level the
plate difference at the ninth decision was 553 uV with the strips and
584 uV with the units, and already 25 uV apart at the first decision, and
the comparator decided the first low and the second high. The level therefore
sits within the frame benches' numerical error of a transition, and
dc_levels_inl at typical moves between 0.43 and 0.86 LSB with it.

The clean-clone CI run of commit 40e17d7, on two cores with two sign-off
runs at a time, used 191 CPU-minutes, so the 150 aimed at is still missed.
Three attempts are recorded. The first, above, cut the frame benches' time
points and the arrays' devices. The second ran two sign-off runs at a time
and gave the sampling runs one drive cell a side and the stress run its own
short drive. The third profiled the model, whose 100 draws a corner run six
times with the planted capacitor fault. Its time is spent in Verilator's
scheduling of the controller's two clock edges and of the event-driven real
signals, not in arithmetic, so compiler options did not move it. A faster
evaluation with identical outputs followed in the fourth attempt (section 28).
Shunting top_ground's floating nodes did not shorten the slow_cold leak run
(2,600 iterations either way). The CI time stands in the pending list.

A fourth attempt built the model with a profile and link-time optimisation
(section 28), placed the controller's cells at a density of 0.40 with
padding (section 29), stopped the offset_gain and carry runs once their last
code is read (25.2 us instead of 27 us, and 45.2 us instead of 47 us), ended
the decision windows 21 ns after the edge (section 30) and put the sampling
runs back on a 1 us step limit (section 27). Their block runs gave 26% less
CPU a model draw and 39% less for the flow, and the shorter run and the
shorter windows took 6% and 4% of the time points out of offset_gain. The
clean-clone CI run of commit 41964b3 used 222 CPU-minutes. The machine ran
1.4 to 1.6 times slower during it than before, as the power bench took 250 s
a run against 157 s in the run of commit 40e17d7, with 2% fewer iterations.
That run is green, took 106 minutes and had no run above 11 minutes. The CI
time stays in the pending list. What remains is mostly device evaluation in
the transistor benches, which are at the floor of the step check, and the
model's 468,000 conversions a draw, of which the reference ramps take 34%
and the linearity ramp 56%.

22 The noise bench's integration time grew with out-node wiring
===============================================================

The noise bench ended the integration time where the first latch output fell
through 0.9 VDDA. That point includes the time the foot devices take to pull
the out nodes down by a tenth of the supply, which grows with the wiring on
out_p and out_n. With the 34 wiring capacitors on out_p and out_n taken out
of the extracted netlist, the typical figure rose from 203 to 216 uV, which
is 13 of the 30 uV between schematic and extracted. The integration now ends
at the latch's onset, where the first output has fallen 2% below VDDA. The
comparator_noise bench of the drawn core's configuration gave the following
figures at 0 V common mode, which is the worse of the two at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
     - Extracted, no out-node wiring
   * - typical
     - 242.8 uV, 7.04 ns
     - 218.0 uV, 8.82 ns
     - 227.0 uV, 8.09 ns
   * - slow_cold
     - 153.8 uV, 14.53 ns
     - 140.0 uV, 17.67 ns
     - 143.8 uV, 16.74 ns
   * - fast_hot
     - 396.3 uV, 2.84 ns
     - 345.1 uV, 3.85 ns
     - 387.6 uV, 2.99 ns

The out-node wiring still delays the onset, most at fast_hot (42 of the
51 uV), where the integration is shortest and the time to pull the heavier
out nodes 2% down is the largest part of it.

The weight that a decision really puts on its input was also measured at
typical, with a 5 mV input pulse of 1 ns placed at each nanosecond after clk
rises and the balancing static input found by bisection. The previous
decision was held at 1, because the extracted comparator's trip point moved
with it. The weights sum to one within 0.3%, and their white-noise equivalent
length is 7.8 ns for the schematic, 11.3 ns extracted and 8.9 ns extracted
without the out-node wiring. The input therefore keeps counting after the
onset, and more so with the out-node wiring, so the figures above err high,
by about 5% for the schematic and 13% extracted at typical.

23 A clamp gate below ground, referenced to VR
==============================================

top_ground keeps its single clamp, 2.5/0.13 um and about 370 Ohm at
slow_cold (operating point at 50 mV, gate at 1.08 V), and drives its gate in
hold to a level below ground. A capacitor kicks level from ground by the
step of a node (kick) from VDDA down to VR, and a smaller one lifts it back
by 2.5% of VDDA. level is therefore about 0.93 (VDDA - VR) - 0.025 VDDA below
ground, which leaves a plate at 1.1 V at most VDDA + 0.07 V above the gate at
any supply. The gate may stay down while the plates return to the input at
the frame end and while the HI inputs rise in reset, so no HOLD output from
sar_ctrl is needed and the timing of SAMPLE against HI no longer matters
(design review, TG1 and TG2). level is restored to ground while SAMPLE is
high and through test mode, so it cannot drift over many frames.

The cell gained three ports, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - top
     - top plate
   * - gnd_en
     - TOPGND, clamp on while high
   * - sample
     - SAMPLE, level restored while high
   * - vr
     - reference of the hold level, and the supply of the gates that face
       the negative level
   * - vdda, vss
     - supplies

The hold level and the clamp's leak into a held plate are given below, from
block runs of the cell with its plates forced (the leak at fast_hot is the
model bench's table, run at fast_hot after this change).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate in hold
     - Leak at -0.05, 0.5 and 1.05 V
   * - fast_hot
     - -0.257 V
     - +18, -12 and -39 pA
   * - typical
     - -0.152 V
     - below 4 pA
   * - slow_cold
     - -0.045 V
     - below 0.3 pA
   * - ff, 1.08 V, 85 C
     - -0.044 V
     - 1.1 to 1.8 nA

The three designs first proposed against the leak were weighed, and none was
kept.

* A HOLD output with the two-step gate. Its first step must keep a 1.1 V
  plate inside the limit at a 1.08 V supply, so a fraction of VDDA gives only
  -0.06 V at fast_hot, where the clamp leaks about 1 nA for the 1.07 us
  before the first bottom-plate step. The recorded attempt left 0.357 LSB.
* A series clamp with a deep gate on the ground side. In a block run at
  fast_hot (two 4.6 um devices for 400 Ohm, ground-side gate at -0.3 V,
  a 5.05 pF plate at 0.25 to 1.05 V) each plate lost 1.5 to 1.75 fC in 8.6 us,
  0.15 to 0.18 LSB. The middle node, about 8 fF, must rise about 0.2 V before
  the plate-side device is off, and that charge comes from the plate whatever
  the ground side does. A plate that later falls below the middle node would
  get the charge back, so the error would follow decision 1.
* A middle node driven near the plate. With the plate-side gate at ground
  and the plate near 0 V, 20 pA allows well under 1 mV between the plate
  and the middle node. A follower is off by a threshold, and even a matched
  pair would be off by millivolts, so this needs the feedback amplifier that
  the plan excludes.

The figures of the new cell are given below. hold_error with the switch path
moved to the array side of the meters gives the clamp's share.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
     - Run
   * - hold_error at fast_hot
     - 5.33 LSB
     - 0.224 LSB
     - hold_error bench, fast_hot
   * - clamp's share of hold_error at fast_hot (over-range, full-scale and
       mid-scale inputs)
     - not run
     - 0.027, 0.008 and 0.003 LSB
     - hold_error deck, switch outside the meters
   * - switch's share of hold_error at fast_hot
     - 0.143 LSB (third attempt)
     - 0.232 LSB
     - hold_error deck, clamp outside the meters
   * - hold_error at typical and slow_cold
     - not recorded
     - 0.012 and 0.0002 LSB
     - hold_error bench
   * - carry step at 0.5, 0.475 and 0.55 V common mode, fast_hot
     - 2, 2 and 1 LSB
     - 0, 0 and 0 LSB (codes 511 and 512)
     - carry bench
   * - switch stress, largest over VDDA at fast_hot, typical and slow_cold
     - 0.073, 0.067 and 0.071 V
     - 0.071, 0.062 and 0.071 V
     - switch_stress bench
   * - switch stress at ff 1.08 V 85 C, ss 1.08 V 85 C and ss 1.32 V -40 C
     - 0.073, 0.069 and 0.066 V
     - 0.073, 0.070 and 0.065 V
     - switch_stress, corner crossings
   * - model at fast_hot, DNL after calibration, ramp DNL error and ENOB
     - 1.0 LSB, 0.687 LSB and 9.10 bits
     - 0.308 LSB, 0.364 LSB and 9.73 bits
     - model bench, fast_hot
   * - converter at fast_hot, INL and lowest top plate
     - 0.86 LSB and -0.047 V
     - 0.571 LSB and -0.051 V
     - converter bench, fast_hot
   * - sampling SFDR at fast_hot
     - 88.9 dB
     - 82.3 dB
     - sampling bench, fast_hot
   * - analog power at typical
     - 0.67 uW
     - 0.69 uW
     - power bench, typical

At fast_hot the row hold_error is now set by the sampling switch, whose own
share is 0.232 LSB on this deck. At 1.08 V and 85 C on fast silicon the
hold level can only reach -0.044 V, the clamp leaks 1.1 to 1.8 nA and
hold_error reads 2.05 LSB (2.13 LSB for the clamp alone). A plate at 1.1 V
allows no deeper gate there, and a second, deeper step after decision 1
would again need a HOLD output that ends it before the plates return.

Sampling SFDR at fast_hot fell from 88.9 to 82.3 dB with the third harmonic.
The bench reads each held value 0.57 us after the hold edge, and in that
time the old clamp, with its gate at ground, took up to 3.3 fC from a plate
at 1 V and almost none from a plate at 0 V. With the kick disabled in the
same deck, which leaves the gate at ground, the SFDR was 89.8 dB, and the
held difference against the deck as built fits 434 uV/V plus 178 uV/V3 of
the input, a cubic term that had cancelled part of the switch's own. With
the kick delayed by tens of ns the SFDR stayed at 82.7 dB, so the switch
sets the figure now. The same loss of 5 dB in the third attempt probably
has this cause.

The model's leak table for the clamp comes from a transient of 29 cells, one
for each plate level, through one track phase and the hold that follows,
averaged from 0.2 us into the hold to its end. An operating point would show
the gate at ground. The switch keeps its operating-point sweep.

The cell has 31 MOSFETs and 13 MIM capacitors. The first cuts failed in the
following ways.

* A long PMOS current source next to a floating node drew holes from that
  node as its n-well came up with VDDA, and the stress run's power-up put it
  1.5 V below ground. The source now faces the delay capacitor, which
  absorbs that charge.
* A long NMOS with its gate on VDDA between a switched node and the delay
  capacitor pumped its channel charge into the capacitor when the switched
  node fell, 0.35 V above VDDA. Long devices now have a fixed source.
* The kick node floated between its pull-up turning off and its pull-down
  turning on, and an edge on the offset capacitor in that gap moved level
  and kick together by up to 0.4 V, which put kick at 1.62 V at fast_hot.
  The pull-up now follows held_late, so the pull-down is on first. The
  offset rises fast at the hold edge, before kick falls, and falls slowly at
  the start of tracking, after kick has risen.
* When test mode began, XMdown's channel charge left the clamp gate up to
  17 mV below its hold level while the plate still held its sample. XCgate
  takes that charge, and XMup_c, gated by enable like XMdown, pulls the gate
  up as XMdown opens.
* A fast XMup ran pullup to VDDA while a slow cascode still held the clamp
  gate at the hold level, 1.53 V across XMup_c. XMup is now slower than
  XMup_c.
* restore had no DC anchor at 1.08 V, where level is too shallow to open
  XMrestore, and at slow_cold level stayed at +0.11 V after power-up. A
  partner node kicked by held_b now anchors restore, and restore anchors it.
* With the partner swinging 0.76 VDDA, XMrestore carried 1.44 V gate to
  drain in the first hold after power-up. A load capacitor limits the swing
  to about 0.5 VDDA.
* The slow delay node crossed the NOR's threshold slowly, held rose slowly
  and kick fell while XMlevel still conducted, so level sat 14 mV high in
  test frames. An inverter after the delay node gives held a sharp edge.
* The fast gnd_en edge kicked test_b and slow_mid 0.08 V beyond the rails.
  Small capacitors on both bring that to 0.01 and 0.055 V (block runs at
  fast_hot).

24 The sampling switch's own hold leak
======================================

With the clamp taken out of a copy of the hold-error deck, the series pair
alone gave 0.235 LSB at fast_hot, in the full-scale case, against an aim of
0.07 LSB for the switch. The 0.143 LSB given in section 8 for the same
measurement was not reproduced on the committed pair. A conversion only
lowers the plates, so the leak always runs from the input into a plate below
it, and nearly all of it flows while that plate is within 0.1 V of ground,
where the plate-side device has no negative Vgs. With 1 V across at fast_hot
the pair leaked 372 pA into a plate at 0 V, 98 pA at 50 mV and 26 pA at
0.1 V (operating points). The width of the plate-side device therefore sets
the leak, and a third device lowers it further. The candidates are listed in
the following table, with the hold error from block runs at fast_hot with
the clamp taken out and the on-resistance from operating points at slow_cold
over inputs of 0 to 1 V, with the gate at the input plus 0.93 VDDA.

.. list-table::
   :header-rows: 1

   * - Devices in series, input side first
     - Hold error, switch alone
     - Ron at slow_cold
   * - 1 and 1 um (previous pair)
     - 0.235 LSB
     - 2.1 to 3.2 kOhm
   * - 1 and 0.3 um
     - 0.089 LSB
     - 4.8 to 7.8 kOhm
   * - 1, 1 and 1 um
     - 0.091 LSB
     - 3.1 to 4.7 kOhm
   * - 1, 1 and 0.5 um (chosen)
     - 0.060 LSB
     - 4.3 to 6.7 kOhm
   * - 1, 0.7 and 0.5 um
     - 0.055 LSB
     - 4.8 to 7.6 kOhm
   * - 1, 1 and 0.3 um
     - 0.046 LSB
     - 5.9 to 9.4 kOhm
   * - 1, 0.5 and 0.3 um
     - 0.040 LSB
     - 7.1 to 11.4 kOhm
   * - 1, 0.5, 0.5 and 0.5 um
     - 0.033 LSB
     - 7.8 to 12.3 kOhm

A gate held below ground in hold was tried on the pair with an ideal source
in a block run. It gave 0.102 LSB at -40 mV and 0.062 LSB at -60 mV, while
the device-voltage rule leaves 0.08 V below ground at a 1.08 V supply, so a
negative gate alone would not reach the aim with room. The three devices
with a 0.5 um plate-side device have the least on-resistance that meets the
aim with some room. It leaks 150 pA into a plate at 0 V with 1 V across
at fast_hot, 40 pA at 50 mV and 10 pA at 0.1 V. The changes brought the
following failures, all fixed.

* Twice the on-resistance let the plate lag the boosted gate after SAMPLE
  rose onto a 1.1 V input from a -0.1 V sample, and at slow_cold the
  plate-side device saw 0.201 V over VDDA from gate to plate. A 50 um long
  XMinput brought that case inside the limit, but its larger gate lowered
  the boost (gate minus input 0.89 V against 0.95 V) and kicked the input
  node harder as SAMPLE rose, so that XMinput itself reached 0.094 V over.
  About 100 kOhm of rppd in series with XMinput changed little (0.192 V). A 0.1 pF MIM capacitor from boot_bottom to ground (XCbottom)
  slows the boost without loading the gate, 0.069 V. A 12 um square in its
  place kept boot_bottom high at the hold edge while the stack pulled the
  gate down, and XMstack_a saw 0.356 V over VDDA.
* The falling gate drags the new inner node (switch_inner) to about ground,
  so a 1.1 V sample puts 1.13 V across XMswitch_out. The smallest MIM
  capacitor on that node held it higher but raised the hold error to
  0.115 LSB (0.074 LSB with the capacitor to the plate), because its charge
  leaks into a plate near ground at 85 C. It was dropped.

The figures of the chosen switch are given in the following table. The
sampling benches ran with the new fixture of section 25.

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous pair
     - Three devices
     - Run
   * - hold error, clamp taken out
     - 0.235 LSB
     - 0.060 LSB
     - hold-error deck without top_ground, fast_hot
   * - hold_error, clamp in
     - 5.33 LSB
     - 5.35 LSB
     - hold_error, fast_hot
   * - sampling_sfdr
     - 88.9 dB (fast_hot)
     - 96.15, 95.16 and 89.36 dB
     - sampling at typical, slow_cold and fast_hot
   * - sampling_sfdr_nyquist
     - 95.7 dB
     - 83.89 dB
     - sampling_nyquist, slow_cold
   * - tracking error at the end of the window
     - not run
     - within 1 uV of the source, 17 uV at 0.8 us
     - steps between -0.1 and 1.1 V both ways, slow_cold
   * - offset and gain error
     - 2.5 LSB, 1.23% (CI)
     - -2.5 to 1.5 LSB, 1.12 to 1.23%
     - offset_gain, 30 samples at typical

The on-resistance costs 12 dB of the near-Nyquist SFDR, mostly in the third
harmonic, and leaves 16 dB to the row.

25 Stress frames at the frame end, in reset and on the top level's edges
========================================================================

The stress run now drives every control through the same kit cell as
virtrim.spice, fed with the bridges' 0.1 ns edges, with one inverter for
each driver's HI and MID. Two frames were added after frame 8. Both sample
P at 1.1 V and N at -0.1 V and run the comparator clock from P3. In frame 9
the P array falls in two decisions and returns to VR at the next P0, from
the same edge as SAMPLE. In frame 10 a reset at P5 returns it while SAMPLE
stays low and the clock stops. The bench prints the largest device voltage
in frame 8, at the frame end and after the reset, the dummy's own worst and
the largest excursion of SAMPLE, TOPGND and the clock beyond either rail.
The following failures were met.

* With the kit's buf_4 on SAMPLE and 0.1 ns edges, the cell's own Miller
  kick put SAMPLE 0.128 V over VDDA as it fell and 0.091 V below ground as
  it rose, at slow_cold, and XMhold_n carried 0.128 V over VDDA (review case
  TG6). A buf_1 or buf_2 in its place still gave 0.115 and 0.105 V, because
  the kick is set by the cell's own output capacitance against its load. A
  5 um square MIM capacitor (about 38 fF) on SAMPLE and on TOPGND in
  virtrim.spice holds SAMPLE within 0.041 V of the rails, TOPGND within
  0.022 V and the clock within 0.063 V. It slows the SAMPLE edge to about
  0.1 ns.
* Gear integration stopped with a time step too small at the first rising
  clock edge of frame 9 at slow_cold. The stress deck now caps the step at
  1 ns for 30 ns around each rising edge with the step windows of the frame
  benches.
* With the ten P drivers switched at once, their break-before-make gap left
  the whole P array floating, and the gate kick of the VR switches lifted
  plate and bottom plates together by 70 mV, to 1.173 V at slow_cold. In a
  conversion the other drivers hold the array, so decision 1 now switches
  the largest capacitor alone.

The figures from block runs of the new bench are given in the following
table, with the device that sets each.

.. list-table::
   :header-rows: 1

   * - Case
     - Largest over VDDA
     - Device
     - Frame 8, frame end, reset
   * - typical
     - 0.058 V
     - clamp of top_ground, gate-drain
     - 0.058, 0.055, 0.000 V
   * - slow_cold
     - 0.071 V
     - XMswitch_out, drain-source
     - 0.068, 0.067, 0.049 V
   * - fast_hot
     - 0.073 V
     - clamp of top_ground, gate-drain
     - 0.064, 0.064, 0.000 V
   * - ss, 1.32 V, -40 C
     - 0.064 V
     - XMtop, gate-drain
     - 0.063, 0.064, 0.000 V
   * - ff, 1.08 V, 85 C
     - 0.075 V
     - XMinput, drain-source
     - 0.074, 0.075, 0.020 V
   * - ss, 1.08 V, 85 C
     - 0.066 V
     - XMstack_b, drain-source
     - 0.066, 0.061, 0.020 V

Ten mismatch samples at fast_hot gave 0.072 to 0.076 V, set in every sample
by top_ground's clamp, and the dummy on switch_mid, whose gate is the weakly
held lift, reached 0.019 to 0.047 V over VDDA (sigma 10 mV). Five samples at
ff, 1.08 V, 85 C gave 0.073 to 0.077 V, with the dummy at 0.055 to 0.073 V.
The lift node therefore keeps 53 mV at fast_hot in the worst of ten samples,
and no clamp was added to it. The row switch_voltage_mismatch holds five
samples at fast_hot.

The two frames took the bench from about 20,400 to 38,700 Newton iterations
a corner, roughly twice its former run time. The comparator clock and its
step windows are about two thirds of the increase. Relaxing reltol to 1e-3
saved a further fifth but moved the control-line figure by 6 mV, so it was
kept at 1e-4.

26 The model's plate bias wandered at slow_cold
===============================================

After the clamp gate below ground came in, the model bench stopped at
slow_cold, because its top-plate parasitic run read the plate at 0.56 to
0.66 V against a bias of 0 to 0.5 V through 10 MOhm. The converter bench
stopped with it, since it takes the same block runs for its model. The
level, restore and partner nodes of top_ground are held only by junctions
and channels that are off, so at -40 C the DC operating point did not
converge, and ngspice's transient fallback stopped long before the
10 MOhm bias had charged the plate. That run now puts 1e15 Ohm from every
node to ground, which gives each a DC path. The plate then sits within
0.1 mV of its bias at each of the three levels, and the model bench passed
at slow_cold with a peak DNL after calibration of 0.176 LSB, a ramp DNL
error of 0.202 LSB and an ENOB of 9.88 bits (signoff sim, model bench,
slow_cold, commit 40e17d7).

27 The sampling run stopped 1.1 ms in
=====================================

After the static controls of the sampling run moved to one kit cell a side,
its 128-frame run at slow_cold stopped 1.1 ms in, in the middle of a hold,
with a time step too small at node vr (clean-clone CI run of commit
40e17d7). The typical and fast_hot runs and the 32-frame run at slow_cold
finished. A 1e12 Ohm shunt on every node made it stop during the supply ramp
instead. With the step limit halved to 0.5 us the run finished at 95.88 dB,
in 326 s of CPU, against 315 s for the failing run up to its stop, and the
32-frame run at slow_cold read 83.75 dB against 83.61 dB before (block runs
outside CI). This did not mend the cause. In the clean-clone CI run of commit
8abe41a the slow_cold run finished at 95.88 dB, but the typical run stopped
the same way at 1.0996 ms. Both stops lie just before the frame boundary at
1.1 ms, which points at the repeating SAMPLE source of the sampling fixture.

A rerun of the typical deck on this machine stopped at the same instant,
1.09959 ms, with a last accepted point 0.41 us before the frame boundary at
1.1 ms, a breakpoint of that source. SAMPLE and its short-step corners (0.5
to 20 ns after each edge) then came from pulse sources in place of one PWL
source repeated with r=0, with the same corners in every frame, and the step
limit went back to 1 us. The runs then finished at every corner, at 95.80 dB
for slow_cold, 96.26 dB for typical and 83.14 dB for fast_hot, and the
32-frame tone read 82.98, 91.09 and 80.0 dB (signoff sim, sampling bench,
block runs on the working tree after commit 3b39b7a). How ngspice's PWL repeat
failed there was not traced further. The frame benches' step windows also
repeat a PWL source, over at most ten periods, and have not stopped.

28 The model's draws took 3.1 s each
====================================

The model bench runs 100 draws a corner, and the planted capacitor fault
runs it again at every corner, so about 600 draws fall in one CI run. A
profile placed the time in Verilator's scheduling of the two clock edges and
of the event-driven real signals, not in arithmetic. `make model` now builds
the C++ twice. The first build is instrumented and runs one draw at typical
(seed 1, parameters from a typical block run kept in the model folder), and
the second is built with that profile and with link-time optimisation. No
flag relaxes floating point, and every output file (ten draws, the nine
review cases and the levels mode, at all three corners, 132 files) compared
equal with cmp before and after. Twenty draws at typical took 62.6 s of CPU
before and 46.2 s after, 3.13 and 2.31 s a draw, and the build takes about
65 s of CPU instead of 30 s. Leakage written as continuous assignments in
place of event-driven blocks gave the same outputs but took 74 s for the
twenty draws, so it was left event-driven.

29 The flow's routing took most of its time
===========================================

The flow of the controller used 1113 s of CPU on two threads (commit
3b39b7a), 833 s of it in detailed routing and 107 s in global routing. Pin
access ran twice at about 80 s each, and the first detailed-routing pass left
1692 violations, nearly all Metal2 spacing and shorts, which three repair
passes then cleared. Placement at a density of 0.40 with one site of padding
either side of each cell cut pin access to about 16 s and left 1400
violations after the first pass, which the repair passes cleared faster. The
whole flow bench then used 680 s of CPU, with zero routing violations and a
worst setup and hold slack of 103.59 and 0.18 ns. The longer wires raised the
cell count from 5712 to 5797 and the power at the fast corner from 151 to
176 uW. The following table gives the placements that were tried, each with
two threads on a loaded machine, with the detailed-routing time from the
flow's log and the time of the flow's own steps.

.. list-table::
   :header-rows: 1

   * - Placement
     - Detailed routing
     - Flow steps
   * - density 0.35, no padding
     - 7:02
     - 701 s
   * - density 0.55, padding 2
     - 6:22
     - 588 s
   * - density 0.40, padding 1 (chosen)
     - 5:34
     - 544 s

Placement without its timing-driven and routability-driven modes routed
worse (1428 violations after the first pass) and was dropped, and one thread
cost as much CPU in detailed routing as two.

30 Time points at the clock edges of the frame benches
======================================================

An offset_gain run at typical (nominal, rusage after tran, commit 3b39b7a)
took 5,689 accepted and 1,096 rejected time points and 25,404 Newton
iterations, 92% of its time in loading the matrix. A decision period held
about 170 points. About 60 came from the step windows, because ngspice
restarts the step at order 1, at a tenth of the smaller of the previous step
and the gap to the next breakpoint, at every window corner, so each 2 ns
step costs four points. About 35 came at the rising edge and about 50 at the
falling edge, from the clock's corners, one restart for a bridge event and
the switching of the kit cells. The rest is the doubling of the step back to
the 50 ns limit.

The step check showed that corners later than 21 ns after the edge do not
move the trip point, so the frame benches and the step check now end their
windows there (decision_window, 13 corners). The stress bench keeps its
30 ns windows. The following table gives the trip points at 0, 0.25 and
0.5 V common mode against the 25 ps reference of 473, 418 and 363 uV, from
the windowed setting of the step check alone.

.. list-table::
   :header-rows: 1

   * - Window
     - Trip points (uV)
     - offset_gain points (accepted, rejected) and iterations
   * - -5 to +25 ns (before)
     - 519.5, 441.4, 378.9
     - 5,689, 1,096 and 25,404
   * - -5 to +21 ns (chosen)
     - 519.5, 441.4, 378.9
     - 5,462, 1,099 and 24,885
   * - -5 to +17 ns
     - 519.5, 441.4, 386.7
     - not run
   * - -5 to +13 ns
     - 496.1, 316.4, 207.0
     - not run
   * - -1 to +25 ns
     - 175.8, 160.2, 121.1
     - not run

The offset_gain codes at typical (964 and 58) and every DC and ramp code of
the converter bench at typical were the same with both windows. The saving,
4% of the points and 2% of the iterations, was within the scatter of CPU time
on a loaded machine. A triangle source, whose breakpoints are temporary, put
the trip point within 24 uV of the reference with 1 ns corners but took 27%
more points, and with 2 ns corners stopped with a time step too small 41 ns
in. abstol 1e-10 and vntol 1e-5 cut the iterations by 3.3% and 1.4% and saved
no measurable CPU time, so both stay at their defaults.

31 Every controller that the flow built failed its calibration
===============================================================

In the COUNT state the hit counter was written as
``hits[2'(offset + 2)]``. offset is signed, and a size cast keeps the
signedness of its operand (IEEE 1800-2017, section 6.24.1), so codes 32m and
32m+1 gave the indices -2 and -1. Both lie outside ``hits[0:3]``, and a write
to an out-of-range index of an unpacked array does nothing (section 7.4.6).
hits[2] and hits[3] stayed zero, the first window was not counted, and the
engine loaded nominal weights with CAL_FAIL raised after about 1,300
conversions. Icarus and the slang front end of the flow's synthesis read the
cast so. Verilator takes the cast's bits as unsigned, and every run that
reached a window was built by Verilator (the logic bench, the model and the
cosim library), so the engine calibrated in every bench while the built
controller never did. No row counted failed calibrations, and nominal
weights meet the DNL and ENOB rows, so nothing failed.

The index is now ``offset[1:0] + 2'd2``. The only other size cast inside an
index, ``4'(QUOTIENT_BITS - 1) - bit_count`` in the step multiplier, was
unsigned in effect because bit_count is unsigned, and it is now the unsigned
constant LAST_STEP_BIT. Four checks were added with the fix, and each failed
on the RTL before it (runs at typical, commit f379dbd) and passes after it
(commit 81000fd).

.. list-table::
   :header-rows: 1

   * - Check
     - Before the fix
     - After the fix
   * - model_cal_failures, the model's controller elaborated by the flow's
       front end
     - 100 of 100 draws, no window counted
     - 0 of 100 draws, 31 windows in every draw
   * - logic_bench_icarus, the logic bench in Icarus
     - 6 failures, CAL_FAIL after 1,273 conversions
     - 0 failures
   * - netlist_cal_failures, the synthesized netlist in Verilator
     - 2 of 2, after 1,297 and 1,277 conversions
     - 0 of 2
   * - netlist_agreement, that netlist against the RTL in Verilator
     - 19 lines differ
     - 0 lines differ

The model bench stopped on the missing ramp DNL error before the fix, so its
figures before the fix were read from the same draws by the figure code that
now reports calibration failures when a draw has no counted window. With
nominal weights those draws still gave 0.177 LSB of peak DNL and 9.80 bits.
After the fix the model's draws were byte-identical to those of a model built
from the RTL (four draws at typical), as expected, because Verilator already
read the index as the fix writes it.

The elaborated controller costs the model time. One whole draw at typical
took 33.4 billion instructions against 24.6 billion with the controller
built from the RTL (callgrind, both with the profile-guided build), 35% more.
Yosys packs unrelated bits into unnamed vectors, which Verilator took for
combinational loops and evaluated again, so those vectors are split for
Verilator, which saved about 7% of the instructions of a short run. Without
pmuxtree the short run took another 3%.

The flow's earlier figures were those of a controller whose counters for
codes 32m and 32m+1 synthesis had removed as constant. With the fix the
routed controller has 6,332 cells instead of 5,797 (flow bench at typical,
commit 81000fd).

The cosim library had calibrated all along, since Verilator builds it. A
bench now runs a calibration under d_cosim as well (cosim_calibration, with a
behavioural core), which took 42,400 conversions with CAL_FAIL low (signoff
sim at typical, commit 2d9cba1). The core shares the library with the
controller's wrapper, because ngspice 45 stopped with a segmentation fault
before the transient on each deck tried with a second d_cosim instance.

Icarus and Verilator give different calibration lengths for the same draw
(41,520 and 41,771 conversions). With the noise off both give 42,399. Icarus
starts the controller's registers at x, so the gated comparator clock makes
edges before reset that Verilator does not, and each shifts the comparator's
noise stream.

32 CI did not finish within two hours at two runs at a time
===========================================================

The landing of commit 9c85145 stopped at CI's limit of 7,200 s, in the
planted faults. signoff ran two benches at a time (SIGNOFF_JOBS = 2), so
that CI would take on this eight-core machine what it takes on a two-core
one, and the clean-clone run of commit 2d9cba1 here had taken 121 minutes
and 247 CPU-minutes. At two at a time no machine runs CI faster than about
half its CPU time. The faults took 23 of those minutes, most of it the
planted capacitor fault's three model runs, which ran one after the other,
and its slow_cold run spent 3 minutes in block runs, nearly all of them in
one.

Three changes followed.

- SIGNOFF_JOBS is now the number of cores that nproc reports, at most four,
  so two on a two-core machine. Four fill eight cores, since the converter's
  transients, the model's draws and the flow each take two at once.
- The model bench runs its 100 draws a corner in two processes of 50
  consecutive draws (model_tb's first_draw option). A draw's random numbers
  depend on the seed and its index alone, and all 100 draw files at typical
  and at slow_cold were byte for byte those of the run of 2d9cba1 (signoff
  sim, commit 9884d3d). A model run took 3.5 to 4.5 minutes of wall time
  instead of 7 to 9.
- The ground leak block run at slow_cold took 198 s, 170 s of it in a
  direct operating point, gmin stepping and source stepping that all failed
  before ngspice's transient operating point succeeded. The deck now takes
  the transient operating point at once (optran 0 0 0 100n 10u 0): 27 s at
  slow_cold, 22 s at typical and 20 s at fast_hot (198, 19 and 21 s before,
  one run each on an idle machine). The leak read moved by 0.05% or less at
  typical and fast_hot, and by up to 8% at slow_cold, where it is 1e-14 A.
  Three such block runs fall in a CI run (converter, model and the
  capacitor fault), so this saves about 8.5 CPU-minutes.

The clean-clone CI run of commit 9bdec8f then took 61 minutes and 251
CPU-minutes with four benches at a time, and every row figure was that of
the run of 2d9cba1; of all the figures the benches print, only the model's
largest hold leak at slow_cold moved (0.000197 to 0.0001981 nA). The faults
took 12 minutes. On a two-core machine this CI would take about two hours,
which that run does not show, and the CPU time stays above 150 minutes.

The following were measured in this round and not taken.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Measured
     - Why not taken
   * - Model's controller from the RTL instead of the flow's front end
     - two draws in 5.58 s against 7.62 s (builds without a profile)
     - the model would again calibrate as Verilator reads the RTL, not as
       the built controller does (section 31)
   * - Elaboration without pmuxtree and bwmuxmap
     - Yosys leaves $bwmux cells that its Verilog writer cannot express
     - Verilator does not read the netlist
   * - Verilator --inline-mult -1 on the elaborated controller
     - two draws in 7.53 s against 7.62 s
     - within the scatter
   * - Reference ramps at 256 instead of 1,024 steps a code
     - 10% less time a draw; the worst ramp DNL error of 20 draws rose from
       0.215 to 0.295 LSB at typical and from 0.515 to 0.595 LSB at
       fast_hot
     - the reference histogram's own noise enters the figure
   * - switch_stress at reltol 1e-3 instead of 1e-4
     - 38% less CPU time; at typical the largest device voltage over VDDA
       read 7 mV lower at 1.32 V and the control lines' excursion 17 mV
       lower
     - the coarser steps miss peaks, so the row would read low
   * - A fixed step limit in place of the decision windows (step check
       fixture, 25 ps reference 473, 418 and 363 uV)
     - 2 ns: -4, 520 and -113 uV; 1 ns: 543, 434 and 395 uV
     - ngspice has no step limit for part of a period, and a limit over the
       whole period would add points
   * - The transient operating point at once in hold_error at slow_cold
     - the run stopped with empty vectors
     - the deck's own operating point is left as it is
   * - Comparator offset search without the direct operating point
       (noopiter)
     - the same offsets, 6% less time a run
     - under a CPU-minute a CI run; not worth a change after this CI run
   * - Building the kit's PSP model with OpenVAF here
     - for a generic CPU the file is byte for byte the kit's; a build for
       the host's CPU would not run on every CI machine
     - no faster model to use
