Virtrim converter: eight DC levels
* ------------------------------------------------------------------------------
* converter_dc.sp    Whole converter with its logic, DC levels
* ------------------------------------------------------------------------------

.include $ROOT/benches/frame_bench.spice
.include $ROOT/benches/test_pins_idle.spice

.param vd1 = {(64-511.5)*lsb}   vd2 = {(192-511.5)*lsb} vd3 = {(320-511.5)*lsb}
.param vd4 = {(448-511.5)*lsb}  vd5 = {(576-511.5)*lsb} vd6 = {(704-511.5)*lsb}
.param vd7 = {(832-511.5)*lsb}  vd8 = {(960-511.5)*lsb}

* ------------------------------------------------------------------------------
* Analog inputs
* ------------------------------------------------------------------------------

* DC levels at the centres of codes 64, 192, ..., 960, each set in the middle
* of the frame before
Vinp vinp_src 0 PWL(0 0 1u {vcm+vd1/2}
+ {t0+0.5*frame} {vcm+vd1/2} {t0+0.5*frame+1n} {vcm+vd2/2}
+ {t0+1.5*frame} {vcm+vd2/2} {t0+1.5*frame+1n} {vcm+vd3/2}
+ {t0+2.5*frame} {vcm+vd3/2} {t0+2.5*frame+1n} {vcm+vd4/2}
+ {t0+3.5*frame} {vcm+vd4/2} {t0+3.5*frame+1n} {vcm+vd5/2}
+ {t0+4.5*frame} {vcm+vd5/2} {t0+4.5*frame+1n} {vcm+vd6/2}
+ {t0+5.5*frame} {vcm+vd6/2} {t0+5.5*frame+1n} {vcm+vd7/2}
+ {t0+6.5*frame} {vcm+vd7/2} {t0+6.5*frame+1n} {vcm+vd8/2}
+ {t0+7.5*frame} {vcm+vd8/2})
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u {vcm-vd1/2}
+ {t0+0.5*frame} {vcm-vd1/2} {t0+0.5*frame+1n} {vcm-vd2/2}
+ {t0+1.5*frame} {vcm-vd2/2} {t0+1.5*frame+1n} {vcm-vd3/2}
+ {t0+2.5*frame} {vcm-vd3/2} {t0+2.5*frame+1n} {vcm-vd4/2}
+ {t0+3.5*frame} {vcm-vd4/2} {t0+3.5*frame+1n} {vcm-vd5/2}
+ {t0+4.5*frame} {vcm-vd5/2} {t0+4.5*frame+1n} {vcm-vd6/2}
+ {t0+5.5*frame} {vcm-vd6/2} {t0+5.5*frame+1n} {vcm-vd7/2}
+ {t0+6.5*frame} {vcm-vd7/2} {t0+6.5*frame+1n} {vcm-vd8/2}
+ {t0+7.5*frame} {vcm-vd8/2})
Rinn vinn_src vinn 1k

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 86u 0 50n

* frames counted from the release of RST_N, so dead frames after reset count
let frame_s = 14 * 714.2857e-9
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_first_valid when v(code_valid)=0.6 rise=1
let first_valid_frame = floor((t_first_valid - t_release) / frame_s) + 1
print first_valid_frame

* top plates after start-up
meas tran topp_min min v(xtop.topp) from=5u
meas tran topn_min min v(xtop.topn) from=5u
let top_min_v = min(topp_min, topn_min)
print top_min_v

linearize v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
