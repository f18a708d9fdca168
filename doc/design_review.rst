=======================
Virtrim design review
=======================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through
it. Each finding below was shown by hand calculation or by a behavioural
Monte Carlo run of the plan, not by circuit simulation, and the plan was
changed for each. The table gives the failing case, its severity, the fix and
the test or run that covers it, with the state of that test in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR1
     - The weight solve kept decisions 6 to 11 at nominal, so their summed
       error appears as the same step at all 31 carries and is read as a gain
       error of decisions 1 to 5. A +0.01-unit error on the 8-unit capacitor
       alone doubles a code after calibration.
     - serious
     - Six unknowns (decisions 1 to 5 and one scale for decisions 6 to 11),
       with the weights held to a sum of 1024 LSB.
     - Model row dnl_after_cal over 100 draws at every corner (0.198 LSB
       at typical, 0.173 at slow_cold, 1.0 at fast_hot, where the hold leak
       sets it). Model case with +0.01 unit on the 8-unit capacitor
       (make model-cases, 20 draws at typical, commit a658c06): 0.149 LSB
       after calibration against 0.173 LSB without the error, no CAL_FAIL. The case with every count biased by +1 was worked
       through the solve's step formula only (see case DR8 below).
   * - DR2
     - Ramp windows placed open loop from the nominal equation are cut by a
       converter offset above about 1 LSB, and an 8 LSB offset always gives
       CAL_FAIL.
     - serious
     - Each window is found by a search for the first conversion that returns
       32m-2, then swept (at most 512 steps); only codes with both edges seen
       count, and H comes from the outer codes.
     - Model cases with the offset forced to -8, -3, +3 and +8 LSB and
       VBETA at -3% and +3% (make model-cases, 20 draws each at typical,
       commit a658c06): no CAL_FAIL, all 31 windows found in every draw, DNL
       after calibration 0.145 to 0.189 LSB and ramp DNL error 0.199 to
       0.355 LSB. The weights
       were not compared with the zero-offset run within 1/16 LSB.
   * - DR3
     - Calibration after every reset would make each transistor bench
       simulate about 8,000 conversions.
     - serious
     - Calibration runs after reset only with CAL_EN high, and on CAL_START.
       Transistor benches tie CAL_EN low.
     - The converter bench prints first_valid_frame, which must be 2
       (project row first_valid_frame). Built.
   * - DR4
     - One conversion a ramp step (H = 64) gives a ramp DNL error up to
       0.40 LSB peak to peak at 0.40 mV comparator noise.
     - serious
     - Four conversions a ramp step (H = 256), and an ideal ramp at 1024
       counts a code as the reference.
     - Model row ramp_dnl_error over 100 draws at every corner (0.226 LSB
       at typical, 0.237 at slow_cold, 0.687 at fast_hot, where the hold
       leak sets it). The case at 0.6 mV of comparator noise (20 draws at
       typical, commit a658c06) gave 0.65 LSB against the 0.4 LSB limit,
       so four conversions a step hold the row only for noise up to about
       0.35 mV. The measured noise
       at 0 V common mode is 135 to 296 uV over the corners. Listed as
       ramp_noise_limit in the pending list.
   * - DR5
     - When TOPGND closes while the pattern drops, a weak ground switch lets
       TOPN head for -0.96 V, and the off sampling switch sees about 1.6 V.
     - serious
     - Plates return to VR and TOPGND closes at the rising edge of P0, the
       pattern follows at its falling edge, and top_ground holds the plate
       within 0.2 V.
     - The converter bench prints top_min_v and test_entry_top_min_v
       (project row top_plate_min, at least -0.2 V) at every corner, with
       test mode entered from a normal conversion and VINN at VR. The
       sampling bench's stress run follows the controller's test-entry
       sequence, so switch_voltage counts the switch devices in that state.
       Built. Figures in the README, section 1.
   * - DR6
     - A two-device gate pull-down of the bootstrapped switch puts 1.2 to
       1.5 V across its protection device at slow_cold.
     - minor
     - Three-device stack, or a middle node biased from the boosted
       capacitor.
     - The sampling bench prints the largest terminal voltage of any switch
       device with the input 10% beyond full scale. Built.
   * - DR7
     - An unreset LADDER_EN_B turns the ladder on, and it alone draws 7.8 to
       8.7 uW.
     - minor
     - Reset sets LADDER_EN_B high and every other analog control to its idle
       level. sar_ctrl stores every idle level as zero, so a simulator that
       starts registers at zero also shows them.
     - The power bench prints ladder_off_na (project row ladder_off, at most
       10 nA). The Icarus reset test (logic_unknowns) finds no unknown
       output from the second clock edge of reset on, with CAL_EN low and
       high, and the logic bench checks every analog control's level in
       reset, LADDER_EN_B high among them.
   * - DR8
     - The calibrated-code formula lacked the LSB factor and d_11, and the
       step across a carry was not defined.
     - minor
     - CODE = clip(round(sum d_k W_k + d_11 - 1)) with W_k in LSB, and the
       carry step from the four codes around it.
     - sar_ctrl implements the formula, checked with nominal weights by the
       converter bench. The generator test of the solve recovers planted
       errors of +-0.3 unit on each of the five upper capacitors within
       1/16 LSB. The logic bench plants +0.3 unit on the 128-unit capacitor
       and requires the loaded weights within 0.19 LSB of the expected
       ones. A bias of +1 on every count leaves the numerator of each step
       unchanged and raises H by 1, which shrinks every step by a factor of
       256/257 at H = 256. It was not run as a case.
   * - DR9
     - The step-offset budget was set at 0.05 V common mode, but the late
       decisions happen within a few mV of ground.
     - minor
     - Comparator offset measured at 0.5, 0.25 and 0 V common mode, within
       1 mV in each of 30 mismatch samples.
     - The comparator offset bench finds the trip point at the three common
       modes by binary search (31 uV) in each of 30 mismatch samples, and
       prints the largest shift from the 0.5 V offset (project row
       comparator_offset_shift, at most 1 mV). Built, on the extracted
       comparator.

2 Cases from a second reading
=============================

A second reading of the plan gave five more cases. They were taken with the
first converter and are handled as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Case
     - Failing case
     - State
     - Fix and test
   * - 1
     - The function rows pass with the fine ramp level dead or reversed,
       because the whole fine ramp spans 8 LSB against a 12 LSB limit.
     - fixed
     - The converter bench prints ramp_rise_error_lsb, the worst difference
       between each ramp code's rise from the first ramp code and its ideal
       rise of 0 to 7 LSB. Project row ramp_rise, at most 1 LSB at every
       corner. The post-script tests show a dead fine level reading 7 LSB and
       a reversed one 14 LSB.
   * - 2
     - A second calibration measures codes that already carry the loaded
       weights and loads a wrong correction. On CAL_FAIL after an earlier
       success, nominal weights are not restored.
     - fixed
     - cal_engine computes every calibration code with nominal weights and
       loads nominal weights on CAL_FAIL. The logic bench runs two
       calibrations on one draw and requires equal weights within 0.25 LSB,
       then a third with VBETA removed, which must raise CAL_FAIL and load
       nominal weights.
   * - 3
     - Stopping a window at the first 32m+2 cuts the hits of code 32m+1 and
       biases every carry step by about +0.4 LSB.
     - fixed
     - The stepper continues until a code of 32m+3 or above first appears
       and still counts only codes 32m-2 to 32m+1. The logic bench requires
       the counts of the two outer codes of every window to agree within six
       counts on average, and the planted fault cal_window_stops_early,
       which stops at 32m+2, fails it by 39 to 49 counts.
   * - 4
     - The noise row names no common mode, and 0.5 V is the best case for a
       PMOS preamp, while the last decisions happen near 0 V.
     - fixed
     - noise_uv is the worst of the estimates at 0 V and 0.5 V common mode,
       each with its own integration time. The model will take the 0 V
       figure.
   * - 5
     - CODE_VALID would pulse for calibration frames, which a user reads as
       input samples.
     - fixed
     - CODE_VALID stays low and CODE unchanged in frames run by the
       calibration engine. CAL_DONE falls when a calibration starts and stays
       low with CAL_EN low. Frames requested on the test-pattern pins are
       user frames and raise CODE_VALID. The logic bench checks each of
       these through two calibrations.

3 Findings on the first converter
=================================

The first converter was reviewed from its netlists, benches and CI records,
from ramp-only transistor runs at fast_hot, and from a converter run at DC
levels outside the eight used by the bench. The findings are listed below
with the fix made and the test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - LR1
     - At fast_hot the off sampling switch and top_ground leak 3 to 6 nA,
       and the leak depends on the plate voltage, so the error follows
       decision 1: INL 3.57 LSB, and codes 509 and 515 for the centres of
       511 and 512.
     - serious
     - The sampling switch is a series pair of 1 um devices whose shared
       node floats up in hold and turns the plate-side device off harder
       (0.37 nA against 5.9 nA with 1 V across). top_ground is unchanged,
       because no NMOS with its gate at ground reaches the budget at the
       Ron that test-mode entry needs. Its 2.9 nA stays open.
     - Project rows hold_error (short bench, both signs of decision 1,
       mid-scale, full scale and 10% beyond) and carry_step (codes at the
       centres of 511 and 512) at every corner, with dc_levels_inl and
       ramp_rise. Built. hold_error and carry_step miss at fast_hot and
       stand in the pending list.
   * - LR2
     - driver3's VR switch had its body at VDDA. With VR up before VDDA the
       twenty source junctions forward-bias, 7.97 mA at typical.
     - serious
     - The VR switch sits in its own n-well tied to VR.
     - Start-up bench with VR 10 us ahead of and behind VDDA, at fast_hot:
       CODE_VALID in the second frame, offset and gain of the first two
       conversions, and the VR current while one supply is down (project
       rows startup_first_valid, startup_offset, startup_gain_error and
       startup_vr_current). Built.
   * - LR3
     - The ramp points sat on code transitions, so ramp_rise read 0 or 1 LSB
       by quantisation alone.
     - moderate
     - Fine counts Q = 32, 96, ..., 480, so the ideal codes 508 to 515 fall
       on code centres.
     - ramp_rise at every corner, and the post-script tests for a dead and a
       reversed fine level. Built.
   * - LR4
     - The sampling bench loaded each plate with a linear 15 fF and tied the
       bottom plates to VR.
     - moderate
     - The plates are loaded by the comparator with its clock low, and the
       bottom plates by twenty driver3 instances holding VR.
     - sampling_sfdr at every corner. Built.
   * - LR5
     - switch_voltage read 0.098 to 0.099 V against 0.1 V, ss at 1.32 V and
       -40 C was not run, and the test-entry dip was not counted.
     - moderate
     - The stress run follows the controller's test-entry sequence, and ss
       at 1.32 V and -40 C is a row of its own.
     - switch_voltage at every corner and switch_voltage_high_boost, met
       (0.085 and 0.072 V in the CI run on f4333c7). The crossing sweep added
       switch_voltage_low_supply and switch_voltage_slow_hot, which miss at
       a 1.08 V supply and 85 C and stand in the pending list.
   * - LR6
     - A comparator decision moved with the time step, and the frame benches
       let the step grow to 10 ns.
     - moderate
     - The frame benches hold breakpoints 2 ns apart from 5 ns before to
       21 ns after the rising clock edges of P2 to P13 (design notes 13, 21
       and 30).
     - make step-check: the trip point moves 266 uV under a 10 ns limit and
       16 uV with the windows, against a 25 ps reference (design note 13).
       Run outside CI.
   * - LR7
     - Every bench held the input common mode at VR/2, and a common mode
       50 mV low takes the plates below ground at the end of a conversion.
     - moderate
     - The input common-mode range is stated as 0.475 to 0.55 V. At 0.45 V
       the carry step at fast_hot grew from 2 to 4 LSB (carry bench, block
       runs), and at 0.55 V it fell to 1 LSB.
     - Carry bench at fast_hot with the common mode at both ends: offset,
       gain error and the carry step (project rows common_mode_offset,
       common_mode_gain_error and common_mode_carry_step). Built.
   * - LR8
     - first_valid_frame counted from the first SAMPLE, so dead frames after
       reset passed.
     - minor
     - Frames are counted from the release of RST_N.
     - first_valid_frame and startup_first_valid. Built.

4 Review of the sampling-switch change
======================================

The series-pair sampling switch, with its slow boost and the restored middle
node, and driver3's VR switch on its own n-well were reviewed against the
plan by working cases through them in short transistor runs. The findings
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - SR1
     - The stress run at ss, 1.32 V and -40 C stopped at 0.283 us with a
       time step too small, so switch_voltage_high_boost could not be
       measured. The first switch ran to the end.
     - moderate
     - The stress run's step limit is 20 ns instead of 100 ns.
     - switch_voltage_high_boost. Fixed.
   * - SR2
     - At slow_cold a sample held at -0.1 V followed by an input rising to
       1.1 V leaves the shared node at -0.087 V, and the input-side device
       sees 1.187 V, above VDDA + 0.1 V. The first switch saw about 1.2 V in
       the same case. The stress run never holds a low sample against a high
       input.
     - moderate
     - The smallest MIM capacitor from the input to the shared node, so the
       node rises with the input in hold, and a frame of that case in the
       stress run.
     - switch_voltage at slow_cold covers the frame. The input-side device
       carries 0.70 V in that case (design notes, section 15). Fixed.
   * - SR3
     - The pair's on-resistance at slow_cold is 2.1 to 4.1 kOhm over the
       input range, against the plan's 1 kOhm and Ron x C_T of 5 ns
       (10.8 to 20.6 ns). The plate still settles within 1 uV in 0.4 us of
       the 1.43 us window, and SFDR at 10 kHz is 88 dB or more, but the
       2 kOhm spread with input is about 10 ns of input-dependent delay, which
       a tone near Nyquist would show.
     - moderate
     - Either a near-Nyquist SFDR case and a new tracking budget in the plan,
       or a wider pair with more leakage. The near-Nyquist case was chosen.
     - sampling_sfdr_nyquist at slow_cold, 15 cycles in 32 frames. The pair's
       on-resistance stays above the plan's 1 kOhm.
   * - SR4
     - The switch alone still leaks 0.39 nA into a plate at 0 V with the
       input at 1.0 V at fast_hot (0.40 LSB over 10 us at full scale, against
       0.1 LSB), and 5.0 nA into a plate at -0.1 V with the input at 1.1 V.
       LR1 stays open.
     - serious
     - A defined bias on the shared node in hold (SR2) also gives the
       plate-side device a negative gate-source voltage.
     - hold_error, in the pending list. The switch is now three devices in
       series with a 0.5 um plate-side device, 0.060 LSB at fast_hot with
       top_ground taken out of the hold-error deck against 0.235 LSB for
       the pair (design notes, section 24).

The review found sound: tracking at slow_cold within 1 uV by 0.4 us for steps
from -0.1 to 1.1 V, SFDR of 99.4 dB at slow_cold and 88.4 dB at fast_hot,
charge injection of -0.58 to -0.32 mV at slow_cold and -1.31 to -0.54 mV at
fast_hot over the input range (about half the first switch's, and mostly a
gain term), no disturbance of the held plate by the restoring device, and
every device within VDDA + 0.1 V in the stress run at slow_cold and fast_hot.
It did not run the converter bench or the start-up rows.

5 Review of the second sampling-switch change
=============================================

The switch with XCstep, XClift, XCtop_gate and the 1 um XMtop (design notes,
section 15) was reviewed against the plan in short transistor runs on a
fixture of separate channels, each with the 1 kOhm source, the switch, the
committed top_ground, one array and the plate's wiring and comparator loads.
The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - SR5
     - A low sample held while the input rises to 1.1 V and falls back in the
       same hold. At fast_hot the dummy saw 1.498 V gate-source, 0.178 V over
       VDDA, and 0.205 V at ff, 1.08 V, 85 C. A 0.2 us dwell gave 0.170 V. A
       test frame with the same input gave 0.111 V. Without XCstep the case
       stayed at 0.071 V.
     - serious
     - XMlift_leak holds lift 0.22 to 0.28 V below VDDA at 85 C.
     - Frame 8 of the stress run, under every switch_voltage row. Fixed,
       0.0734 V at fast_hot and at ff, 1.08 V, 85 C.
   * - SR6
     - XCstep puts charge on the held plate when the input moves. At
       fast_hot a rise from -0.1 to 1.1 V 20 ns after the hold edge moved
       the plate by 95 uV by the end of the conversion (0.049 LSB) against a
       channel without XCstep, and a rise and fall by -108 uV. Below 4 uV at
       slow_cold.
     - minor
     - None to the switch alone. The hold budget must count inputs that
       move during the conversion.
     - Not built. A hold_error frame at fast_hot in which the input crosses
       the range. Listed in the pending list.
   * - SR7
     - At fast_hot the plate stays 104 uV above a -0.1 V source and 32 uV
       below a 1.1 V source through the whole sampling window, about 0.1 uA
       from the input node. Inside full scale at most 25 uV, and below
       0.5 uV at slow_cold. The path was not isolated.
     - minor
     - Find the path, probably the boost capacitor's bottom-plate devices
       behind XMinput.
     - Not built. sampling at fast_hot includes the in-range part in its
       SFDR. Listed in the pending list.

The review found sound: tracking at slow_cold within 0.52 uV of the source
from 400 ns to the end of the window for steps both ways between -0.1 and
1.1 V, device voltages within 0.075 V at slow_cold and fast_hot for steady
inputs and single steps either way, the SR2 fix (0.158 V without XCstep),
test-mode entry with the input anywhere from -0.1 to 1.1 V, charge injection
of -0.52 to -0.28 mV at slow_cold and -1.18 to -1.07 mV at fast_hot, and a
kick on the input node of at most 1.167 V as SAMPLE rises. It did not run the
converter, sampling or hold-error benches, mismatch, or start-up.

6 Review of the two-step top_ground
===================================

The third top_ground attempt (design notes, section 8), whose clamp gate
followed a node kicked below ground in two steps, was reviewed in a deck of
both clamps, both switches and the arrays on schematic drivers, with SAMPLE,
TOPGND, the comparator clock and HI driven through the same standard cells
and 0.1 ns edges as in the top level. The findings are listed below. TG1 and
TG2 ended the attempt, and the single clamp with its gate at ground was kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - TG1
     - sar_ctrl launches SAMPLE and every HI from the same edge, and through
       the buffers HI led SAMPLE by 0.05 ns at slow_cold. A plate sampled at
       1.1 V returned within 0.6 ns while the clamp gate took 15 ns to reach
       ground, and the plate stood 0.177 V more than VDDA above the gate at
       slow_cold and 0.121 V at ff, 1.08 V, 85 C.
     - serious
     - A HOLD output from sar_ctrl that falls at the end of the last decision,
       357 ns before HI rises, and is low in reset.
     - Attempt dropped. The fourth attempt (design notes, section 23) holds
       the gate where a 1.1 V plate stays inside the limit at every supply,
       so it needs no HOLD output. Frame 9 of the stress run, with the
       comparator clock running and a frame boundary, is under every
       switch_voltage row.
   * - TG2
     - Reset during a conversion raises every HI while SAMPLE stays low, so
       the gate stayed at the deep level as the plates returned: 0.247 V over
       VDDA at slow_cold, 0.151 V at typical.
     - serious
     - HOLD low in reset, as in TG1.
     - Attempt dropped. Covered in the fourth attempt as TG1 is, and by
       frame 10 of the stress run, cut by reset at P5.
   * - TG3
     - The long diode drew 0.39 uA a cell at typical and 0.75 uA at
       fast_hot. Analog power rose from 0.66 to 1.65 uW at typical, against
       0.2 uW of leakage in the plan.
     - moderate
     - A much weaker bleed.
     - Attempt dropped. The fourth attempt has no static path, 0.69 uW at
       typical (power bench).
   * - TG4
     - The cell's latches were not reset before the first SAMPLE, so the
       first hold after power-up at slow_cold started with the gate at
       +0.037 V instead of -0.046 V.
     - minor
     - A reset from HOLD.
     - Attempt dropped. The fourth attempt restores its level in every track
       phase and test mode, and in block runs its first hold after power-up
       at slow_cold already sat at the designed level.
   * - TG5
     - Without a comparator clock in the hold the gate stayed at the first
       depth, and at ff, 1.08 V, 85 C a plate at -0.1 V took -57 fC. The
       stress and sampling benches hold the clock low, so they never reached
       the deep level.
     - minor
     - Clock the comparator in those benches, as the hold-error bench did
       for this attempt.
     - Attempt dropped. The stress run clocks the comparator in frames 9
       and 10. The sampling benches still hold it low, because they read
       the held plates before P3.
   * - TG6
     - With the top level's 0.1 ns edges into small gates, SAMPLE and TOPGND
       overshot to 1.206 V at slow_cold (VDDA 1.08 V), 0.126 V over VDDA on
       the gates they drive, and an inner inverter of the cell reached
       0.146 V over. The same buffers drive SAMPLE into the switches.
     - moderate
     - Slow the control edges, or load them, and run the stress frames with
       the top level's edges.
     - Fixed. A 5 um square MIM capacitor (about 38 fF) on SAMPLE and on
       TOPGND in virtrim.spice, and the stress run drives every control
       through the top level's cells with 0.1 ns edges. At slow_cold SAMPLE
       stays within 0.041 V of the rails, TOPGND 0.022 V, the clock
       0.063 V and the buffers' inner nodes 0.062 V (design notes,
       section 25).

The review found sound: the two kicks put at most 0.032 LSB on a plate and
0.005 LSB between the plates, the deep level held from -0.276 to -0.261 V
over a conversion at fast_hot, the clamp reached at most 311 Ohm at slow_cold
in test mode with the plate dipping to -0.041 V at worst, and inside the hold
every device of the cell stayed within VDDA + 0.078 V. It did not run the
hold-error, carry, sampling or converter benches with the cell, the crossings
other than ff, 1.08 V, 85 C, supply order or mismatch.

7 Review of the corners, drawn core, model and calibration
==========================================================

The converter after the corners, the drawn core and the model was reviewed
by a clean-clone CI run, by converter runs at DC levels outside the eight of
the function rows (typical and fast_hot, drawn cells extracted), by model runs
with planted capacitor errors after the MisA and MisB configurations of the
reference paper (A Low-Cost Stimulus Design for Linearity Test in SAR ADCs,
section 4.2), by reading the netlists, model and benches, and by DRC, LVS
mutations and extraction of the drawn cells. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - CR1
     - Planted weight errors that the redundancy leaves recoverable are not
       corrected. At typical, -1 unit on the 256-unit group calibrates in 20
       of 20 draws and mends codes 511 and 512 but leaves 0.73 to 0.92 LSB
       of DNL at other codes; +1 unit fails 7 of 20; -2 units on it and
       +-1 or +-2 units on the 64-unit group fail all 20. The failed windows
       end with the fine ramp at its last step, and a code with no hits ends
       the window.
     - serious
     - A stated correction range, windows whose ramp goes on across coarse
       levels, a code of zero width taken as a measurement, and the cause
       of the moves at other codes found.
     - Not yet. Planted-weight cases in make model-cases and a table in the
       datasheet come with the calibration's correction range.
   * - CR2
     - A failed calibration passes every row, because nominal weights are
       loaded and natural mismatch already meets the DNL row. The planted
       ladder slip fails all 100 calibrations and no row catches it.
     - serious
     - A row on failed calibrations and a short ladder row on VBETA.
     - model_cal_failures at every corner, met in the clean-clone run of
       commit 2d9cba1 (0 of 100 draws at each corner). It caught the ladder
       slip at typical (100 of 100 draws, outside CI), which stays a listed
       miss for its CPU time. No ladder row yet.
   * - CR3
     - CI used 229 to 250 CPU-minutes, 115 to 125 minutes on a two-core
       machine against CI's 120.
     - serious
     - Step windows at the decision edges only, 2 ns apart, a 50 ns step
       limit, one capacitor a cdac group, a shorter comparator offset run,
       a model built with a profile and link-time optimisation, a spread
       placement in the flow, shorter offset_gain and carry runs and
       decision windows, sign-off runs one a core up to four, model draws
       in two processes and a direct transient operating point in the
       ground leak run (design notes, sections 21, 28 to 30 and 32).
     - Clean-clone CI time, in the document Virtrim bench run times.
       Not met: 251 CPU-minutes on commit 9bdec8f against 150, in 61
       minutes with four runs at a time on eight cores; about two hours on
       two cores, estimated. Listed in the pending list.
   * - CR4
     - The controller is 5,091 cells at synthesis and 101 to 151 uW by the
       flow's default activity, 150 times the 0.67 uW analog core.
     - serious
     - A smaller controller, the calibration engine idle and clock-gated
       outside calibration, and logic power from simulated activity.
     - Not yet, with the small controller.
   * - CR5
     - The model applies one nominal offset-against-common-mode table to
       all 100 draws, while the transistor bench shows up to 0.375 mV of
       shift across 30 samples.
     - moderate
     - Draw each comparator's shift per draw from the transistor spread.
     - Not yet, with the calibration's correction range.
   * - CR6
     - The model bench's reference ramp spans 5 LSB, so a wider window reads
       a false 3 LSB ramp error, and at fast_hot an 8 LSB offset stops the
       bench in its own reference search.
     - moderate
     - A reference that covers any window the engine can meet.
     - Not yet, with the calibration's correction range.
   * - CR7
     - In the comparator layout the inputs are routed differently (inn beside
       clk, 0.29 against 0.20 fF), the di and out pairs sit on adjacent
       tracks (4.3 and 4.1 fF mutual), clk kicks set by 94 to 107 mV, dec and
       decb differ by 23%, the PMOS latch pair has no dummies, and the driver
       row is drawn but never checked.
     - moderate
     - Route the inputs alike and shield them from clk, a ground track
       between each pair, a mirrored output latch, and a checked driver row
       or none.
     - Not yet. Listed in the pending list.
   * - CR8
     - The noise bench ended the integration where an output crossed
       0.9 VDDA, so out-node wiring lengthened it.
     - minor
     - The integration ends at the latch's onset, 2% below VDDA (design
       notes, section 22).
     - comparator_noise on the extracted comparator at every corner, and
       the same bench with --schematic outside CI: 218 uV extracted and
       243 uV schematic at typical.
   * - CR9
     - The sampling switch's lift node is held by leakage at 85 C, which
       set the 27 mV margin of switch_voltage, and switch_stress never ran
       with mismatch.
     - moderate
     - Mismatch samples of the stress run at fast_hot.
     - switch_voltage_mismatch, five samples at fast_hot: 0.071 to 0.073 V
       in the clean-clone run of commit 2d9cba1, met.
   * - CR10
     - analog_power counts VDDA and VR, while the buf_4 on SAMPLE and the
       forty inverters at the drivers' gates run on VDDD and were counted
       nowhere.
     - minor
     - The power bench measures VDDD apart, with the next stage's loads on
       their own supply, and the datasheet gives both figures.
     - power bench, figure interface_uw: 0.097 uW on VDDD beside 0.69 uW
       of analog power at typical in the clean-clone run of commit 2d9cba1.
   * - CR11
     - The signed index 2'(offset + 2) dropped codes 32m and 32m+1, so
       every built controller raised CAL_FAIL; Verilator calibrated.
     - serious
     - Unsigned index bits (design notes, section 31).
     - model_cal_failures, logic_bench_icarus, netlist_cal_failures: met in
       the CI run of commit 2d9cba1.
