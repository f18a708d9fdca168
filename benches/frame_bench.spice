* ------------------------------------------------------------------------------
* frame_bench.spice    Supplies, clock, reset and converter for benches
* ------------------------------------------------------------------------------

.include $ROOT/analog/sar_core.spice
.include $ROOT/analog/virtrim.spice

.model virtrim_logic d_cosim simulation="$ROOT/build/cosim/virtrim_cosim.so" delay=100p

* 1 TOhm to ground on every node gives nodes that float for a moment a DC
* path. It adds 0.5 pA on a top plate at 0.5 V.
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

* ------------------------------------------------------------------------------
* Integration and step control
* ------------------------------------------------------------------------------

* Gear integration stopped on NaN at comparator clock edges, with a time step
* too small, so these benches integrate with the trapezoidal method. reltol
* 1e-3 with trtol 1 is a third faster than reltol 1e-4, and the default trtol
* of 7 moved the comparator's trip point by 55 uV. The decks run tran with a
* 50 ns step limit.
.option method=trap reltol=1e-3 trtol=1

* Step windows at the rising edges of P2 to P13, where the plates are held and
* the comparator decides. Idle edges in P0, P1 and before the first frame get
* none. Under the 50 ns limit the step check (make step-check) puts the trip
* point within 47 uV of a 25 ps reference.
.param window_step = 2n
Xwindow2  decision_window start={t0+2*period-5n}  repeat={frame}
Xwindow3  decision_window start={t0+3*period-5n}  repeat={frame}
Xwindow4  decision_window start={t0+4*period-5n}  repeat={frame}
Xwindow5  decision_window start={t0+5*period-5n}  repeat={frame}
Xwindow6  decision_window start={t0+6*period-5n}  repeat={frame}
Xwindow7  decision_window start={t0+7*period-5n}  repeat={frame}
Xwindow8  decision_window start={t0+8*period-5n}  repeat={frame}
Xwindow9  decision_window start={t0+9*period-5n}  repeat={frame}
Xwindow10 decision_window start={t0+10*period-5n} repeat={frame}
Xwindow11 decision_window start={t0+11*period-5n} repeat={frame}
Xwindow12 decision_window start={t0+12*period-5n} repeat={frame}
Xwindow13 decision_window start={t0+13*period-5n} repeat={frame}
.include $ROOT/benches/step_windows.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda  vdda   0 PWL(0 0 1u {vdd})  td={vdd_delay}
Vddd  vddd   0 PWL(0 0 1u {vdd})  td={vdd_delay}
Vload vload  0 PWL(0 0 1u {vdd})  td={vdd_delay}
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

* next logic stage, on its own supply so that VDDD feeds only the interface
* cells of the top level
XL9 l9 code9      vload 0 sg13g2_buf_1
XL8 l8 code8      vload 0 sg13g2_buf_1
XL7 l7 code7      vload 0 sg13g2_buf_1
XL6 l6 code6      vload 0 sg13g2_buf_1
XL5 l5 code5      vload 0 sg13g2_buf_1
XL4 l4 code4      vload 0 sg13g2_buf_1
XL3 l3 code3      vload 0 sg13g2_buf_1
XL2 l2 code2      vload 0 sg13g2_buf_1
XL1 l1 code1      vload 0 sg13g2_buf_1
XL0 l0 code0      vload 0 sg13g2_buf_1
XLV lv code_valid vload 0 sg13g2_buf_1
XLD ld cal_done   vload 0 sg13g2_buf_1
XLF lf cal_fail   vload 0 sg13g2_buf_1

.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
.save v(code1) v(code0) v(code_valid) v(xtop.topp) v(xtop.topn) v(xtop.sample_a) v(rst_n)
