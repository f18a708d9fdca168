Virtrim offset and gain error: two full-scale DC levels through the converter
* ------------------------------------------------------------------------------
* offset_gain.sp    Offset and gain from +0.875 V and -0.875 V
* ------------------------------------------------------------------------------

.include $ROOT/benches/frame_bench.spice
.include $ROOT/benches/test_pins_idle.spice

.param vlevel = 0.875

* ------------------------------------------------------------------------------
* Analog inputs
* ------------------------------------------------------------------------------

* +0.875 V in frame 1, -0.875 V in frame 2
Vinp vinp_src 0 PWL(0 0 1u {vcm+vlevel/2}
+ {t0+0.5*frame} {vcm+vlevel/2} {t0+0.5*frame+1n} {vcm-vlevel/2})
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u {vcm-vlevel/2}
+ {t0+0.5*frame} {vcm-vlevel/2} {t0+0.5*frame+1n} {vcm+vlevel/2})
Rinn vinn_src vinn 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The second code is valid from 24.65 us and is read 0.3 us later, so the
* run stops before the third frame's decisions.
.control
set num_threads=1
tran 10n 25.2u 0 50n
linearize v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
