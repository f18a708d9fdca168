Virtrim analog power at 100 kS/s, calibration off
* ------------------------------------------------------------------------------
* power.sp    VDDA, VR and VDDD power over four conversions
* ------------------------------------------------------------------------------
* The ladder current with LADDER_EN_B high is the drain current of the
* ladder's power gate, read from the device itself.

.include $ROOT/benches/frame_bench.spice
.include $ROOT/benches/test_pins_idle.spice

* ------------------------------------------------------------------------------
* Analog inputs
* ------------------------------------------------------------------------------

* a mid-range level that switches capacitors on both sides
Vinp vinp_src 0 PWL(0 0 1u {vcm+0.1})
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u {vcm-0.1})
Rinn vinn_src vinn 1k

.save v(vdda) i(vdda) v(vddd) i(vddd) v(vr) i(vref) @n.xtop.xcore.xlad.xmen.nsg13_lv_pmos[ide]

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 55u 0 50n

* four conversions after the start-up frame
let frame_s = 14 * 714.2857e-9
let t_from = 6.5 * 714.2857e-9 + frame_s
let t_to = t_from + 4 * frame_s
let p_analog = -v(vdda) * i(vdda) - v(vr) * i(vref)
meas tran p_avg avg p_analog from=$&t_from to=$&t_to
let analog_uw = p_avg * 1e6
print analog_uw

meas tran p_vdda avg i(vdda) from=$&t_from to=$&t_to
meas tran p_vr avg i(vref) from=$&t_from to=$&t_to
let vdda_ua = -p_vdda * 1e6
let vr_ua = -p_vr * 1e6
print vdda_ua vr_ua

* the interface cells of the top level on VDDD, counted apart from the analog row
let p_interface = -v(vddd) * i(vddd)
meas tran p_interface_avg avg p_interface from=$&t_from to=$&t_to
let interface_uw = p_interface_avg * 1e6
print interface_uw

meas tran i_ladder avg @n.xtop.xcore.xlad.xmen.nsg13_lv_pmos[ide] from=$&t_from to=$&t_to
let ladder_off_na = abs(i_ladder) * 1e9
print ladder_off_na
.endc

.end
