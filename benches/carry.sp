Virtrim mid-scale carry, offset and gain at a shifted input common mode
* ------------------------------------------------------------------------------
* carry.sp    Mid-scale carry codes, offset and gain
* ------------------------------------------------------------------------------

.include $ROOT/benches/frame_bench.spice
.include $ROOT/benches/test_pins_idle.spice

.param vlevel = 0.875
.param vshift = 0
.param vmid   = {vcm+vshift}
.param vlow   = {-0.5*lsb}
.param vhigh  = {0.5*lsb}

* ------------------------------------------------------------------------------
* Analog inputs
* ------------------------------------------------------------------------------

* +0.875 V, -0.875 V, then the centres of codes 511 and 512, each level set
* in the middle of the frame before
Vinp vinp_src 0 PWL(0 0 1u {vmid+vlevel/2}
+ {t0+0.5*frame} {vmid+vlevel/2} {t0+0.5*frame+1n} {vmid-vlevel/2}
+ {t0+1.5*frame} {vmid-vlevel/2} {t0+1.5*frame+1n} {vmid+vlow/2}
+ {t0+2.5*frame} {vmid+vlow/2}   {t0+2.5*frame+1n} {vmid+vhigh/2})
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u {vmid-vlevel/2}
+ {t0+0.5*frame} {vmid-vlevel/2} {t0+0.5*frame+1n} {vmid+vlevel/2}
+ {t0+1.5*frame} {vmid+vlevel/2} {t0+1.5*frame+1n} {vmid-vlow/2}
+ {t0+2.5*frame} {vmid-vlow/2}   {t0+2.5*frame+1n} {vmid-vhigh/2})
Rinn vinn_src vinn 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The fourth code is valid from 44.65 us and is read 0.3 us later, so the
* run stops before the fifth frame's decisions.
.control
set num_threads=1
tran 10n 45.2u 0 50n
linearize v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
