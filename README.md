# Virtrim

Virtrim is a 10-bit, 100 kS/s differential SAR ADC for the housekeeping
channel of a power-management chip on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 85 C). Two 513-unit cap_cmim arrays sample the input on their
top plates through bootstrapped switches and are switched monotonically, one
capacitor a decision, so a conversion makes eleven decisions with one unit of
redundancy. Three-level bottom-plate drivers can also reach VBETA = VR/64 from
a power-gated rppd divider, which lets coarse and fine patterns held on the
arrays form an embedded piecewise-linear ramp for a start-up calibration of
the capacitor weights. No analog element is trimmed. A 1.0 V reference and a
1.4 MHz clock come from outside and give a 2 Vpp differential full scale.

```
 VINP --[bootstrap_switch]--+-- TOPP --+-- cdac P (513 units) <-- driver3 x10 --+
                  [top_ground]         +--> comparator --> DEC --> sar_ctrl -----+--> CODE[9:0]
 VINN --[bootstrap_switch]--+-- TOPN --+-- cdac N (513 units) <-- driver3 x10 --+    CODE_VALID
 VR ---> driver3 high level, dummy units, beta_ladder --> VBETA --> driver3 middle level
```

## 1 Results

The figures below come from a clean-clone run of the CI script (`bash
.ci/run` with an empty HOME, which ends in `signoff run` on
signoff/core.toml and signoff/virtrim.toml with signoff 1.6c) on 24 December
2026, on commit 2d9cba1. The run of commit 9bdec8f gave every row the same
figure. It took 61 minutes with four sign-off runs at a time on eight cores
and 251 CPU-minutes, above the 150 CPU-minutes aimed at; on a two-core
machine it would take about two hours, above the 120 minutes aimed at. Both
are listed in signoff/pending (Virtrim bench run times). The comparator and the twenty
drivers are drawn, and every converter-level bench simulates them extracted
from their layout, with capacitance, while the switches, top_ground, arrays
and ladder stay schematic with estimated wire loads. In the Source column,
extracted means that the comparator and drivers came from their layouts and
every other block from its schematic. The logic runs under d_cosim, and the
model rows come from the real-number model with the real controller, 100
seeded draws a corner, its parameters taken from block runs at the same
corner. The model's controller is the RTL as the flow's synthesis front end
reads it. Worst means the worst of the typical, slow_cold and fast_hot
corners, or of 30 mismatch samples at typical. The verdict was SIGNOFF PASS
for the drawn core and SIGNOFF OPEN for the converter, whose only failing
row, ramp_dnl_error at fast_hot, stands in signoff/pending. All four planted faults were caught.

| Row | Limit | Worst | Where | Source | State |
|---|---|---|---|---|---|
| function_typical, code error | at most 12 LSB | 5 LSB | typical | extracted | met |
| function, code error | at most 12 LSB | 5 LSB | every corner | extracted | met |
| dc_levels_inl | at most 3 LSB | 0.57 LSB | typical and slow_cold | extracted | met, 0.43 LSB at fast_hot |
| offset | -8 to 8 LSB | -3.5 LSB | sample 20 | extracted | met |
| gain_error | -2 to 2% | 1.23% | sample 1 | extracted | met, 0.77% margin |
| comparator_noise | at most 600 uV | 345 uV | fast_hot | extracted, .noise estimate | met |
| sampling_sfdr | at least 68 dB | 83.1 dB | fast_hot | extracted comparator and drivers as loads | met, 96.3 dB at typical, 95.8 dB at slow_cold |
| analog_power | at most 5 uW | 0.69 uW | typical | extracted | met |
| dnl_after_cal | at most 0.5 LSB | 0.26 LSB | fast_hot | model, 100 draws | met, 0.21 at typical, 0.18 at slow_cold |
| ramp_dnl_error | at most 0.4 LSB | 0.51 LSB | fast_hot | model, 100 draws | missed at fast_hot, pending; 0.25 at typical, 0.20 at slow_cold |
| enob_after_cal (stretch) | at least 9.3 bits | 9.69 bits | fast_hot | model, 100 draws | met, 9.81 at typical, 9.88 at slow_cold |
| model_agreement | at most 1 LSB | 0 LSB | every corner | model and extracted | met |
| logic_bench | 0 failures | 0 | | model and RTL | met |
| logic_unknowns | 0 outputs | 0 | | RTL in Icarus | met |
| flow_setup | at least 0 ns | 104.34 ns | slow and fast | routed controller | met |
| flow_hold | at least 0 ns | 0.19 ns | slow and fast | routed controller | met |
| flow_route | 0 violations | 0 | | routed controller | met |

The drawn core's own configuration passed DRC and LVS for both cells. The
project adds rows of its own, from the design reviews and the crossing
sweep. They are listed in the following table, from the same run.

| Row | Limit | Worst | Where | State |
|---|---|---|---|---|
| ramp_rise | at most 1 LSB | 0 LSB | every corner | met |
| top_plate_min | at least -0.2 V | -0.056 V | fast_hot | met |
| first_valid_frame | exactly 2 | 2 | every corner | met |
| ladder_off | at most 10 nA | 0.037 nA | fast_hot | met |
| switch_voltage | at most 0.1 V above VDDA | 0.071 V | fast_hot | met |
| switch_voltage_high_boost | at most 0.1 V above VDDA | 0.063 V | ss, 1.32 V, -40 C | met |
| switch_voltage_low_supply | at most 0.1 V above VDDA | 0.075 V | ff, 1.08 V, 85 C | met |
| switch_voltage_slow_hot | at most 0.1 V above VDDA | 0.070 V | ss, 1.08 V, 85 C | met |
| switch_voltage_mismatch | at most 0.1 V above VDDA | 0.073 V | fast_hot, sample 1 of 5 | met |
| sampling_sfdr_nyquist | at least 68 dB | 83.0 dB | slow_cold, 46.9 kHz | met |
| comparator_offset_shift | at most 1 mV | 0.375 mV | sample 2 | met |
| carry_step | at most 1 LSB | 0 LSB | fast_hot | met |
| hold_error | at most 0.1 LSB | 0.062 LSB | fast_hot | met, 0.008 at typical, 0.006 at slow_cold |
| startup_first_valid, startup_offset, startup_gain_error | 2, -8 to 8 LSB, -2 to 2% | 2, 0 LSB, 1.23% | fast_hot, VR 10 us ahead and behind | met |
| startup_vr_current | at most 20 uA | 8.7 uA | fast_hot, VR ahead | met |
| common_mode_offset, common_mode_gain_error | -8 to 8 LSB, -2 to 2% | 0 LSB, 1.23% | fast_hot, 0.475 and 0.55 V | met |
| common_mode_carry_step | at most 1 LSB | 0 LSB | fast_hot, 0.475 and 0.55 V | met |
| model_cal_failures | at most 0 draws | 0 | every corner, 100 draws each | met |
| logic_bench_icarus | 0 failures | 0 | the logic bench in Icarus | met |
| cosim_cal_failures | at most 0 calibrations | 0 | under d_cosim, behavioural core | met |
| netlist_cal_failures | at most 0 calibrations | 0 of 2 | the flow's synthesized netlist | met |
| netlist_agreement | at most 0 lines | 0 | that netlist against the RTL | met |

The held plates leak little enough at every corner since top_ground's clamp
gate sits below ground in hold, kicked from VDDA down to VR, and the sampling
switch became three devices in series (Virtrim design notes, sections 23 and 24). The
ramp DNL error still misses at fast_hot because of the comparator's noise
there, 345 uV, which four conversions a ramp step do not average enough. At
the crossing ff, 1.08 V, 85 C the clamp gate can reach only -0.044 V within
the device-voltage rule, and hold_error reads 2.05 LSB there, a listed item.
The crossing results are in the document Virtrim corner crossings, and the
bench times in Virtrim bench run times. The converter's characteristics for
a user, with its pins, timing and calibration, are in the document Virtrim
datasheet.

## 2 Use

The converter bench at the typical corner, transistors with the logic under
ngspice's d_cosim. Its sixteen frames run as two transients at once, one for
the DC levels and one for the ramp:

    make converter

The drawn core (comparator and driver3, and a row of twenty drivers) is built
into build/gds by one KLayout script, and `make layout-png` redraws the
pictures in doc/:

    make layout

The logic bench runs in Verilator and in Icarus, and a calibration runs
under d_cosim around a behavioural core (`signoff sim signoff/virtrim.toml
logic logic_icarus cosim_calibration --corner typical`, after `make cosim`).

The test command that CI runs (Verilator lint, unit tests of the measurement
scripts, then `signoff run` on every configuration in signoff/):

    make test

The model is built by `make model` (Verilator) and run by the model bench,
which first makes its block simulations at the corner. `make model-cases`
runs the review cases of the calibration on the model at typical, `make flow`
runs the OpenROAD flow of the controller into build/flow, and `make
datasheet-plots` makes the datasheet's curves in doc/ (it needs matplotlib).

Two sweeps run outside CI. `make -j8 crossings` runs the shortest bench of
each block at the corner crossings of sweeps/sweeps.toml, and `make
step-check` finds the comparator's trip point under the frame benches' time
step control and under a 25 ps reference.

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys
with read_slang, OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, Python 3
with NumPy and pytest,
a Python with KLayout's module (`$PYTHON_EXE`), the IHP SG13G2 PDK under
$PDK_ROOT, and the sign-off command `signoff`, which is installed on the build
machine and not part of this repository and runs KLayout, Magic and Netgen
for the drawn cells. `signoff run` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

## 3 Layout of the repository

The following table lists the folders.

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, sar_core and the top level virtrim |
| rtl/ | sar_ctrl, cal_engine, the generated solve package and the d_cosim wrapper |
| model/ | real-number SystemVerilog model of the analog path, one module a block, and its testbench |
| tb/ | the controller's self-checking bench around the model, the Icarus reset test, the port-level calibration bench for RTL and netlist, and the behavioural core of the d_cosim calibration |
| flow/ | settings, constraints and script of the stock OpenROAD flow for the controller |
| layout/ | the KLayout script that draws the comparator and driver3 |
| benches/ | ngspice testbenches |
| tools/ | command benches and measurement scripts, the cdac and solve generators, the layout and datasheet picture scripts |
| tests/ | unit tests of the measurement scripts, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | the crossing corners, the step check and the datasheet's noise sweep, run outside CI |
| doc/ | datasheet, design review, design notes, bench run times and pictures |
