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

The figures below come from the clean-clone run of the CI script
(`bash .ci/run`, which ends in `signoff run signoff/virtrim.toml` with
signoff 1.6c) on 21 December 2026, on commit a7dce9e.
Every block is on transistors as a schematic with estimated wire loads, and
the logic runs under d_cosim. No layout is drawn yet, so no figure comes from
an extracted netlist, and the real-number model does not exist yet. Worst
means the worst of the typical, slow_cold and fast_hot corners, or of 30
mismatch samples at typical. The verdict of that run was SIGNOFF OPEN, with
every failing row in signoff/pending.

| Row | Limit | Worst | Where | Source | State |
|---|---|---|---|---|---|
| function_typical, code error | at most 12 LSB | 5 LSB | typical | schematic | met |
| function, code error | at most 12 LSB | 6.5 LSB | fast_hot | schematic | met |
| dc_levels_inl | at most 3 LSB | 3.57 LSB | fast_hot | schematic | missed at fast_hot, 0.43 LSB at typical |
| offset | -8 to 8 LSB | -2 LSB | sample 10 | schematic | met |
| gain_error | -2 to 2% | 1.23% | sample 10 | schematic | met |
| comparator_noise | at most 600 uV | 358 uV | fast_hot, 0 V CM | schematic, .noise estimate | met on the schematic, extraction pending |
| sampling_sfdr | at least 68 dB | 84.3 dB | fast_hot | schematic | met |
| analog_power | at most 5 uW | 0.50 uW | typical | schematic | met |
| dnl_after_cal, ramp_dnl_error, enob_after_cal, model_agreement | | | | model | model not built |
| logic_bench, logic_unknowns, flow_setup, flow_hold, flow_route | | | | | not built |

The project adds rows of its own, from the design review. They are listed in
the following table, from the same run.

| Row | Limit | Worst | Where | State |
|---|---|---|---|---|
| ramp_rise | at most 1 LSB | 5 LSB | fast_hot | missed at fast_hot, 1 LSB at typical and slow_cold |
| top_plate_min | at least -0.2 V | -0.063 V | fast_hot | met, -0.050 V at slow_cold |
| first_valid_frame | exactly 2 | 2 | every corner | met |
| ladder_off | at most 10 nA | 0.38 nA | fast_hot | met |
| switch_voltage | at most 0.1 V above VDDA | 0.099 V | fast_hot | met |

Both misses at fast_hot come from the off-state leakage of the sampling switch
and the top-plate ground switch, about 6 and 5 nA at 85 C in the ff corner.
Note that each ramp point lies exactly on a code transition (its ideal code
from the ramp equation ends in .5), so a ramp-rise error of 1 LSB can come
from quantisation alone.

## 2 Use

The converter bench at the typical corner, transistors with the logic under
ngspice's d_cosim. Its sixteen frames run as two transients at once, one for
the DC levels and one for the ramp:

    make converter

The drawn core (comparator and driver3, and a row of twenty drivers) is built
into build/gds by one KLayout script, and `make layout-png` redraws the
pictures in doc/:

    make layout

The test command that CI runs (Verilator lint, unit tests of the measurement
scripts, then `signoff run` on every configuration in signoff/):

    make test

Two sweeps run outside CI. `make -j8 crossings` runs the shortest bench of
each block at the corner crossings of sweeps/sweeps.toml, and `make
step-check` finds the comparator's trip point under the frame benches' time
step control and under a 25 ps reference.

The project needs ngspice 45 with d_cosim, Verilator, Python 3 with pytest,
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
| rtl/ | sar_ctrl and its d_cosim wrapper |
| layout/ | the KLayout script that draws the comparator and driver3 |
| benches/ | ngspice testbenches |
| tools/ | measurement scripts that benches run, the cdac netlist generator and the layout picture script |
| tests/ | unit tests of the measurement scripts, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | the crossing corners and the step check, run outside CI |
| doc/ | design review, design notes, bench run times and layout pictures |
