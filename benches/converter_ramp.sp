Virtrim converter: eight embedded-ramp points after a normal frame
* ------------------------------------------------------------------------------
* converter_ramp.sp    Whole converter with its logic, embedded ramp
* ------------------------------------------------------------------------------

.include $ROOT/benches/frame_bench.spice

.param vd8 = {(960-511.5)*lsb}

* ------------------------------------------------------------------------------
* Analog inputs
* ------------------------------------------------------------------------------

* The centre of code 960 in frame 1, then VINN at VR through the ramp frames,
* so that test mode is entered from a normal conversion with VINN high
Vinp vinp_src 0 PWL(0 0 1u {vcm+vd8/2} {t0+0.5*frame} {vcm+vd8/2} {t0+0.5*frame+1n} 0)
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u {vcm-vd8/2} {t0+0.5*frame} {vcm-vd8/2} {t0+0.5*frame+1n} {vref})
Rinn vinn_src vinn 1k

* ------------------------------------------------------------------------------
* Ramp patterns
* ------------------------------------------------------------------------------

* One coarse pattern (C = 256, capacitor 9) and fine counts Q = 32, 96, ...,
* 480 in frames 2 to 9, so that every point falls on a code centre. Fine bit
* 6 (32 units) stays set with TEST_EN, and bits 7 (64 units), 8 (128) and 9
* (256) count.
Vten  ten_src 0 PWL(0 0 {t0+0.5*frame} 0 {t0+0.5*frame+1n} {vdd})
Rten  ten_src test_en 50
Rc9   ten_src test_c9 50
Rc8   test_c8 0 50
Rc7   test_c7 0 50
Rc6   test_c6 0 50
Rc5   test_c5 0 50
Rc4   test_c4 0 50
Rc3   test_c3 0 50
Rc2   test_c2 0 50
Rc1   test_c1 0 50
Rc0   test_c0 0 50

Vq7 q7_src 0 PWL(0 0
+ {t0+1.5*frame} 0     {t0+1.5*frame+1n} {vdd}
+ {t0+2.5*frame} {vdd} {t0+2.5*frame+1n} 0
+ {t0+3.5*frame} 0     {t0+3.5*frame+1n} {vdd}
+ {t0+4.5*frame} {vdd} {t0+4.5*frame+1n} 0
+ {t0+5.5*frame} 0     {t0+5.5*frame+1n} {vdd}
+ {t0+6.5*frame} {vdd} {t0+6.5*frame+1n} 0
+ {t0+7.5*frame} 0     {t0+7.5*frame+1n} {vdd})
Rq7 q7_src test_q7 50
Vq8 q8_src 0 PWL(0 0
+ {t0+2.5*frame} 0     {t0+2.5*frame+1n} {vdd}
+ {t0+4.5*frame} {vdd} {t0+4.5*frame+1n} 0
+ {t0+6.5*frame} 0     {t0+6.5*frame+1n} {vdd})
Rq8 q8_src test_q8 50
Vq9 q9_src 0 PWL(0 0
+ {t0+4.5*frame} 0     {t0+4.5*frame+1n} {vdd})
Rq9 q9_src test_q9 50
Rq6 ten_src test_q6 50
Rq5 test_q5 0 50
Rq4 test_q4 0 50
Rq3 test_q3 0 50
Rq2 test_q2 0 50
Rq1 test_q1 0 50
Rq0 test_q0 0 50

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 96u 0 50n

* top plates after start-up, and in the first test frame
let frame_s = 14 * 714.2857e-9
meas tran t_first_sample when v(xtop.sample_a)=0.6 rise=1
meas tran topp_min min v(xtop.topp) from=5u
meas tran topn_min min v(xtop.topn) from=5u
let top_min_v = min(topp_min, topn_min)
print top_min_v
let entry_from = t_first_sample + frame_s
let entry_to = entry_from + frame_s
meas tran entry_p min v(xtop.topp) from=$&entry_from to=$&entry_to
meas tran entry_n min v(xtop.topn) from=$&entry_from to=$&entry_to
let test_entry_top_min_v = min(entry_p, entry_n)
print test_entry_top_min_v

linearize v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
