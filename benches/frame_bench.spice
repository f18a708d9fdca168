* ------------------------------------------------------------------------------
* frame_bench.spice    Supplies, clock, reset and converter for benches
* ------------------------------------------------------------------------------

.include $ROOT/analog/sar_core.spice
.include $ROOT/analog/virtrim.spice

.model virtrim_logic d_cosim simulation="$ROOT/build/cosim/virtrim_cosim.so" delay=100p

* Runs with Gear integration stopped on NaN at comparator clock edges, with
* a time step too small. The decks that include this file integrate with the
* trapezoidal method, and 1 TOhm to ground on every node gives nodes that
* float for a moment a DC path. It adds 0.5 pA on a top plate at 0.5 V.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Rising clock edges fall at period/2 + n*period. RST_N rises 3 us after the
* later supply, just before edge 4, and the first P0 is edge 6, behind the
* two-flop synchroniser. A deck that delays a supply redefines vr_delay or
* vdd_delay after including this file, in whole frames, so that the edges
* keep their places.
.param period    = 714.2857n
.param frame     = {14*period}
.param vr_delay  = 0
.param vdd_delay = 0
.param tstart    = {max(vr_delay, vdd_delay)}
.param trelease  = {3u+tstart}
.param t0        = {period/2+6*period+tstart}
.param vcm       = {vref/2}
.param lsb       = {2*vref/1024}

* step windows at every rising clock edge
* The including decks run with reltol 1e-3 and trtol 1, about a third faster
* than reltol 1e-4. With these the step check (make step-check) puts the trip
* point within 16 uV of a 25 ps reference under both a 10 ns and a 2.5 ns
* limit. The default trtol of 7 left it 55 uV off.
.param window_start  = {period/2-5n}
.param window_step   = 1n
.param window_period = {period}
.include $ROOT/benches/step_windows.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda  vdda   0 PWL(0 0 1u {vdd})  td={vdd_delay}
Vddd  vddd   0 PWL(0 0 1u {vdd})  td={vdd_delay}
Vref  vr_src 0 PWL(0 0 1u {vref}) td={vr_delay}
Rref  vr_src vr 10

* ------------------------------------------------------------------------------
* Clock, reset and calibration controls
* ------------------------------------------------------------------------------

Vclk  clk_src 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk  clk_src clk 50
Vrst  rst_src 0 PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
Rrst  rst_src rst_n 50
Rcen  cal_en    0 50
Rcst  cal_start 0 50

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

XTOP vinp vinn vr clk rst_n cal_en cal_start test_en
+ test_c9 test_c8 test_c7 test_c6 test_c5 test_c4 test_c3 test_c2 test_c1 test_c0
+ test_q9 test_q8 test_q7 test_q6 test_q5 test_q4 test_q3 test_q2 test_q1 test_q0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid cal_done cal_fail vdda vddd 0 virtrim

* next logic stage
XL9 l9 code9      vddd 0 sg13g2_buf_1
XL8 l8 code8      vddd 0 sg13g2_buf_1
XL7 l7 code7      vddd 0 sg13g2_buf_1
XL6 l6 code6      vddd 0 sg13g2_buf_1
XL5 l5 code5      vddd 0 sg13g2_buf_1
XL4 l4 code4      vddd 0 sg13g2_buf_1
XL3 l3 code3      vddd 0 sg13g2_buf_1
XL2 l2 code2      vddd 0 sg13g2_buf_1
XL1 l1 code1      vddd 0 sg13g2_buf_1
XL0 l0 code0      vddd 0 sg13g2_buf_1
XLV lv code_valid vddd 0 sg13g2_buf_1
XLD ld cal_done   vddd 0 sg13g2_buf_1
XLF lf cal_fail   vddd 0 sg13g2_buf_1

.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
.save v(code1) v(code0) v(code_valid) v(xtop.topp) v(xtop.topn) v(xtop.sample_a) v(rst_n)
