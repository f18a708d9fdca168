Virtrim calibration under d_cosim: the cosim wrapper around a behavioural core
* ------------------------------------------------------------------------------
* cosim_calibration.sp    A calibration of the controller under d_cosim
* ------------------------------------------------------------------------------
*
* The controller is the cosim wrapper of the transistor benches, built as
* their library is, with the behavioural core of tb/cosim_core.sv beside it
* in the same library (tb/cosim_calibration.sv). ngspice gives the clock,
* reset and controls. The calibration runs from reset and takes about 0.43 s.

.param vdd      = 1.2
.param period   = 714.2857n
.param frame    = {14*period}
.param trelease = 3u

.model virtrim_cal d_cosim simulation="$ROOT/build/cosim/cosim_calibration.so" delay=100p
.model to_digital  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog   dac_bridge out_low=0 out_high=1

* ------------------------------------------------------------------------------
* Clock, reset and calibration controls
* ------------------------------------------------------------------------------

* RST_N rises 3 us in, before the fifth rising clock edge. CAL_EN is high and
* CAL_START low throughout.
Vclk   clk_a   0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Vrst   rst_a   0 PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
Vcal   cal_a   0 {vdd}
Vstart start_a 0 0
Aclk [clk_a rst_a cal_a start_a] [clk rst_n cal_en cal_start] to_digital

* ------------------------------------------------------------------------------
* Controller and core
* ------------------------------------------------------------------------------

* Node lists start at the top bit (tb/cosim_calibration.sv).
Acal [cal_start cal_en rst_n clk]
+    [cal_fail cal_done code_valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] virtrim_cal

Aout [cal_done cal_fail] [done_a fail_a] to_analog

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* The run stops at 0.45 s. Conversions are counted from reset (3 us) to
* CAL_DONE, 14 clock periods each. A calibration that has not ended by the
* stop time leaves t_done without a value, and the run fails. The outputs are
* kept at the 1 us output step only (interp), which is within a tenth of a
* conversion.
.option interp
.control
set num_threads=1
save done_a fail_a
tran 1u 0.45 0 10u
meas tran done   find v(done_a) at=0.45
meas tran fail   find v(fail_a) at=0.45
meas tran t_done when v(done_a)=0.5 rise=1
let failures    = (done lt 0.5) + (fail gt 0.5)
let conversions = floor((t_done - 3e-6) / (14 * 714.2857e-9))
echo "cosim_cal_failures = $&failures"
echo "cosim_cal_conversions = $&conversions"
.endc

.end
