Virtrim start-up with the reference leading or lagging the supplies
* ------------------------------------------------------------------------------
* startup.sp    Supply order at start-up, first two conversions
* ------------------------------------------------------------------------------

.include $ROOT/benches/frame_bench.spice
.include $ROOT/benches/test_pins_idle.spice

* vr_lead = 1 brings VR up one frame (10 us) ahead of VDDA and VDDD, and
* vr_lead = -1 one frame behind them.
.param vr_lead   = 1
.param vr_delay  = {vr_lead > 0 ? 0 : frame}
.param vdd_delay = {vr_lead > 0 ? frame : 0}
.param vlevel    = 0.875

* ------------------------------------------------------------------------------
* Analog inputs
* ------------------------------------------------------------------------------

* +0.875 V in the first frame after reset, -0.875 V in the second
Vinp vinp_src 0 PWL(0 0 1u {vcm+vlevel/2}
+ {t0+0.5*frame} {vcm+vlevel/2} {t0+0.5*frame+1n} {vcm-vlevel/2})
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u {vcm-vlevel/2}
+ {t0+0.5*frame} {vcm-vlevel/2} {t0+0.5*frame+1n} {vcm+vlevel/2})
Rinn vinn_src vinn 1k

.save i(vref)

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 37u 0 50n

* reference current while only one of VR and VDDA is up
meas tran i_early avg i(vref) from=2u to=9u
let vr_early_ua = abs(i_early) * 1e6
print vr_early_ua

* frames counted from the release of RST_N
let frame_s = 14 * 714.2857e-9
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_first_valid when v(code_valid)=0.6 rise=1
let first_valid_frame = floor((t_first_valid - t_release) / frame_s) + 1
print first_valid_frame

linearize v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
