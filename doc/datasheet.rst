==================
Virtrim datasheet
==================

1 Description
=============

Virtrim is a 10-bit, 100 kS/s fully differential SAR ADC for IHP SG13G2
(sg13_lv devices). It samples a 2 Vpp differential input on the top plates of
two 513-unit cap_cmim arrays through bootstrapped switches, switches the
arrays monotonically with one unit of redundancy, and makes eleven decisions
a conversion with a dynamic two-stage comparator. Three-level bottom-plate
drivers can also reach VBETA = VR/64 from a power-gated rppd ladder, so that
coarse and fine patterns held on the arrays form an embedded ramp. At start-up
the controller steps that ramp across the 31 major carries of the upper five
bits, counts the hits of the codes beside each carry, solves for the weights of
the first five decisions and one scale for the rest, and applies them to every
later code. No analog element is trimmed.

The block diagram is shown below. The controller (sar_ctrl with cal_engine)
is synthesised from SystemVerilog into sg13g2_stdcell cells, and kit buffer
cells sit between the logic and the analog inputs.

::

    VINP --[bootstrap_switch]--+-- TOPP --+-- cdac P (513 units) <-- driver3 x10 --+
                      [top_ground]         +--> comparator --> DEC --> sar_ctrl ----+--> CODE[9:0]
    VINN --[bootstrap_switch]--+-- TOPN --+-- cdac N (513 units) <-- driver3 x10 --+    CODE_VALID
    VR ---> driver3 high level, dummy units, beta_ladder --> VBETA     (cal_engine)      CAL_DONE, CAL_FAIL

Every figure in this datasheet names its source: transistors (the whole
converter in ngspice with the controller under d_cosim, the comparator and
drivers extracted from their layout, every other block schematic), the
model (a real-number SystemVerilog model of the analog path with the real
controller, its parameters taken from block simulations at the same corner)
or the flow (the routed controller). Unless stated otherwise they come from
the clean-clone CI run named in section 4.

2 Pins
======

The pins are listed in the following table. Logic inputs and outputs are at
VDDD levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog input
     - differential input, common mode 0.475 to 0.55 V
   * - VR
     - analog input
     - reference, 1.0 V, sets the full scale to 2 VR peak to peak
   * - CLK
     - input
     - 1.4 MHz clock, 14 periods a conversion
   * - RST_N
     - input
     - asynchronous reset, active low, released on a rising clock edge
   * - CAL_EN
     - input
     - calibration enable, read after reset and on CAL_START; low gives
       nominal weights from the first frame
   * - CAL_START
     - input
     - a rising edge with CAL_EN high starts a new calibration; held for at
       least one clock period
   * - TEST_EN, TEST_C[9:0], TEST_Q[9:0]
     - input
     - test pattern frames (section 6); tie low in normal use
   * - CODE[9:0]
     - output
     - conversion result, held between updates
   * - CODE_VALID
     - output
     - high for one period when CODE has been updated
   * - CAL_DONE
     - output
     - low while a calibration runs, high after it ends, low with CAL_EN low
   * - CAL_FAIL
     - output
     - high after a calibration that failed and loaded nominal weights
   * - VDDA, VDDD, VSS
     - supply
     - analog and logic supplies and ground

3 Operating conditions
======================

The converter is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VR
     -
     - 1.0
     -
     - V
   * - Clock frequency
     -
     - 1.4
     -
     - MHz
   * - Input common mode
     - 0.475
     - 0.5
     - 0.55
     - V
   * - Input source resistance
     -
     - 1
     -
     - kOhm

The supplies and the reference may come up in either order. The corners are
typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and
fast_hot (ff, 1.32 V, 85 C, passives bcs).

4 Electrical characteristics
============================

The figures below come from the clean-clone CI run of commit 2d9cba1
(`signoff run` on signoff/virtrim.toml), over the three corners, or over the
30 mismatch samples at typical where stated. The clean-clone CI run of
commit 9bdec8f gave every row the same figure. The model figures are the worst
of 100 seeded draws at each corner. Min and max are over the corners or
samples; typ is the typical corner without mismatch.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     - 10
     -
     - bits
     -
   * - Sample rate
     -
     - 100
     -
     - kS/s
     -
   * - INL of eight DC levels, before calibration
     - 0.43
     - 0.57
     - 0.57
     - LSB
     - transistors
   * - Offset (30 samples)
     - -3.5
     -
     - 1.5
     - LSB
     - transistors
   * - Gain error (30 samples)
     - 1.12
     -
     - 1.23
     - %
     - transistors
   * - Comparator noise, .noise estimate
     - 140
     - 218
     - 345
     - uV rms
     - transistors (extracted comparator)
   * - SFDR, 10 kHz full-scale sine, 128 samples
     - 83.1
     - 96.3
     - 96.3
     - dB
     - transistors (switch and arrays)
   * - SFDR, 46.9 kHz sine, 32 samples, slow_cold
     - 83.0
     -
     -
     - dB
     - transistors (switch and arrays)
   * - Hold error over a conversion
     - 0.006
     - 0.008
     - 0.062
     - LSB
     - transistors
   * - Peak DNL after calibration
     - 0.18
     - 0.21
     - 0.26
     - LSB
     - model
   * - Ramp DNL error, peak to peak
     - 0.20
     - 0.25
     - 0.51
     - LSB
     - model
   * - ENOB after calibration
     - 9.69
     - 9.81
     - 9.88
     - bits
     - model
   * - Failed calibrations, of 100 draws
     - 0
     - 0
     - 0
     - draws
     - model
   * - Model against transistors, eight DC levels
     - 0
     - 0
     - 0
     - LSB
     - model and transistors
   * - Analog power (VDDA and VR), 100 kS/s, calibration off
     -
     - 0.69
     -
     - uW
     - transistors
   * - Interface cells on VDDD, 100 kS/s
     -
     - 0.097
     -
     - uW
     - transistors

The fast_hot corner misses the specification's ramp DNL error (0.4 LSB).
The comparator's noise there, 345 uV, is more than four conversions a ramp
step can average. The same draws read 0.18 LSB with the noise taken out and
0.44 LSB at 296 uV (model, outside CI). The row stands open in
signoff/pending with its figure. The held plates leak up to 0.17 nA at
fast_hot, and the hold error and carry rows are met at every corner.

The interface cells on VDDD (the buffers on SAMPLE and the controls and the
inverters at the drivers' gates) are counted apart from the analog power,
with the next logic stage on its own supply.

5 Frame timing
==============

A conversion takes 14 clock periods, P0 to P13, as given in the following
table. CODE changes, and CODE_VALID is high, for the period after P13.

.. list-table::
   :header-rows: 1

   * - Period
     - Normal frame
     - Test or calibration frame
   * - P0, P1
     - SAMPLE high, bottom plates at VR, top plates track the inputs
     - TOPGND high, plates back to VR at the rising edge of P0, the pattern
       applied at its falling edge
   * - P2
     - SAMPLE falls at the rising edge
     - TOPGND falls at the rising edge, every plate returns to VR at the
       falling edge
   * - P3 to P13
     - decision k at the rising edge of P(k+2), one driver switched at the
       falling edge
     - as a normal frame

With CAL_EN low, CODE_VALID first rises in the second frame after the release
of RST_N (transistors, every corner).

6 Test mode and calibration
===========================

A frame that starts with TEST_EN high is a test frame. Capacitor i (weight
w_i units) then carries the coarse bit TEST_C[i] and the fine bit TEST_Q[i],
and after the hold step the code is close to

    CODE = (2 - 1/64) C + Q/64,    C = sum TEST_C[i] w_i,  Q = sum TEST_Q[i] w_i

so the fine term steps 1/64 LSB a count. Test frames requested on the pins
raise CODE_VALID as normal frames do.

With CAL_EN high, a calibration runs after reset and on each CAL_START edge.
It owns its frames, so CODE_VALID stays low and CODE holds its value while it
runs, and every code it reads is computed with nominal weights. For each
carry at code 32m (m = 1 to 31) it searches C for the largest pattern that
converts to at most 32m-3, steps Q one conversion a step to the first code
32m-2, then makes four conversions a step until a code of 32m+3 or above
appears, counting codes 32m-2 to 32m+1. The carry step is
(h(32m-1) + h(32m) - h(32m-2) - h(32m+1)) / H with H the mean count of the two
outer codes, so a static error of VBETA drops out. A fixed least-squares map
turns the 31 steps into the weights of decisions 1 to 5 and one scale for
decisions 6 to 10, held to a sum of 1024 LSB in steps of 1/16 LSB. A
calibration takes about 42,000 conversions (0.42 s). In the clean-clone CI
run of commit 2d9cba1 it took 41,771 and 41,736 conversions in the logic
bench in Verilator, 41,520 and 41,729 in Icarus, 41,797 and 41,620 on the
flow's synthesized netlist, and 42,400 under d_cosim around a behavioural
core without noise. None of these calibrations raised CAL_FAIL, and none of
the model's 100 draws at each of the three corners did.

CAL_FAIL is raised, and nominal weights are loaded, when a window is not
found, one of its four codes gets no count, or a weight would move by more
than 2 LSB. The code is then

    CODE = clip(round(sum d_k W_k + d_11 - 1), 0, 1023)

with W_k the loaded weight of decision k in LSB (nominal 512, 256, ..., 2, 2).

The review cases of the calibration were run on the model at typical (make
model-cases on commit a658c06, 20 draws each), with the results in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - CAL_FAIL draws
     - Peak DNL after calibration (LSB)
     - Ramp DNL error (LSB)
   * - nominal
     - 0
     - 0.173
     - 0.223
   * - +0.01 unit on the 8-unit capacitor
     - 0
     - 0.149
     - 0.227
   * - offset forced to -8, -3, +3, +8 LSB
     - 0
     - 0.149 to 0.189
     - 0.199 to 0.355
   * - VBETA -3% and +3%
     - 0
     - 0.145 to 0.157
     - 0.206 to 0.208
   * - comparator noise 0.6 mV
     - 0
     - 0.181
     - 0.650

Four conversions a ramp step keep the ramp DNL error within 0.4 LSB only for
comparator noise below about 0.3 mV (0.44 LSB at 296 uV in 100 draws at
fast_hot), against 140 to 345 uV measured on the extracted comparator, so
fast_hot misses (section 4).

7 Power and figure of merit
===========================

The analog power is 0.69 uW at 100 kS/s at typical, reference charge
included, and the interface cells draw 0.097 uW from VDDD, both from the
power bench (transistors, calibration off, commit 2d9cba1). The logic
draws 171 uW by the flow's power report of the routed controller
at its fast library corner (1.32 V) with the timer's default switching
activity, which is an estimate and not a simulation of the converter's
activity. With the typical ENOB of 9.81 bits from the model, the
Walden figure of merit P / (2^ENOB fs) is 7.7 fJ a conversion step
for the analog power alone and 1.91 pJ with the logic power added.

The controller takes 6,332 cells on a core of 261,845 um2 in
sg13g2_stdcell, routed with no violation, with a worst setup slack of
104.3 ns and a worst hold slack of 0.19 ns over the slow and fast
library corners with a 5% derate (flow, same run).

8 Layout
========

The comparator and a row of twenty driver3 cells are drawn by one KLayout
script from the kit's device cells and pass the kit's DRC and an LVS match.
The matched devices of the comparator sit between dummy devices, and the
input pair's halves and their wiring are mirrored so that both sides carry
the same wiring capacitance.
The arrays, switches, top_ground and ladder are not drawn yet, and their
routing stands in the simulations as estimated wire loads.

.. image:: comparator_layout.png

.. image:: driver3_layout.png

9 Curves
========

The curves below were made by `make datasheet-plots` on commit a658c06.
The DNL and INL of draw 0 of the model at typical are shown before and after
calibration, each from a ramp at 256 counts a code.

.. image:: model_dnl_inl.png

The spectrum of the calibrated 67-cycle sine of the same draw (4096 samples,
model) is shown below.

.. image:: model_spectrum.png

The comparator's input-referred noise against the input common mode, an
estimate from .noise on the extracted comparator, is shown for the three
corners.

.. image:: comparator_noise_cm.png
