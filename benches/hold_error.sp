Virtrim hold error: leaked charge on the held top plates over a conversion
* ------------------------------------------------------------------------------
* hold_error.sp    Leaked top-plate charge over six conversions
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Timing and levels
* ------------------------------------------------------------------------------

* Six frames after start-up: the centres of codes 512 and 511 (both signs of
* decision 1), full scale and 10% beyond full scale. SAMPLE falls at the start
* of P2 and the bottom plates step at the falling edges of P3 to P12 along the
* path that an ideal converter takes for each input.
.param period = 714.2857n
.param frame  = {14*period}
.param start  = 2u
.param vcm    = {vref/2}
.param lsb    = {2*vref/1024}
.param vd0 = {0.5*lsb}  vd1 = {-0.5*lsb}  vd2 = {vref}
.param vd3 = {-vref}    vd4 = {1.1*vref}   vd5 = {-1.1*vref}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

Vdda  vdda   0 PWL(0 0 1u {vdd})
Vref  vr_src 0 PWL(0 0 1u {vref})
Rref  vr_src vr 10

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Each level is set at the start of its frame, while the plates track.
Vinp inp_src 0 PWL(0 {vcm+vd0/2}
+ {start+1*frame} {vcm+vd0/2} {start+1*frame+1n} {vcm+vd1/2}
+ {start+2*frame} {vcm+vd1/2} {start+2*frame+1n} {vcm+vd2/2}
+ {start+3*frame} {vcm+vd2/2} {start+3*frame+1n} {vcm+vd3/2}
+ {start+4*frame} {vcm+vd3/2} {start+4*frame+1n} {vcm+vd4/2}
+ {start+5*frame} {vcm+vd4/2} {start+5*frame+1n} {vcm+vd5/2})
Rinp inp_src inp 1k
Vinn inn_src 0 PWL(0 {vcm-vd0/2}
+ {start+1*frame} {vcm-vd0/2} {start+1*frame+1n} {vcm-vd1/2}
+ {start+2*frame} {vcm-vd1/2} {start+2*frame+1n} {vcm-vd2/2}
+ {start+3*frame} {vcm-vd2/2} {start+3*frame+1n} {vcm-vd3/2}
+ {start+4*frame} {vcm-vd3/2} {start+4*frame+1n} {vcm-vd4/2}
+ {start+5*frame} {vcm-vd4/2} {start+5*frame+1n} {vcm-vd5/2})
Rinn inn_src inn 1k

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* SAMPLE is high from 5 ns into P0 to the start of P2 in every frame. The
* corners on and after each 1 ns ramp are breakpoints that keep the time step
* short while the switches move, as in the sampling bench.
.param rise = 5n
.param fall = {2*period}
Vsample sample_src 0 PWL(0 0 {rise} 0
+ {rise+0.2n} {0.2*vdd} {rise+0.4n} {0.4*vdd} {rise+0.6n} {0.6*vdd} {rise+0.8n} {0.8*vdd} {rise+1n} {vdd}
+ {rise+1.5n} {vdd} {rise+2n} {vdd} {rise+3n} {vdd} {rise+5n} {vdd} {rise+10n} {vdd} {rise+20n} {vdd}
+ {fall} {vdd}
+ {fall+0.2n} {0.8*vdd} {fall+0.4n} {0.6*vdd} {fall+0.6n} {0.4*vdd} {fall+0.8n} {0.2*vdd} {fall+1n} 0
+ {fall+1.5n} 0 {fall+2n} 0 {fall+3n} 0 {fall+5n} 0 {fall+10n} 0 {fall+20n} 0
+ {frame} 0) r=0 td={start}
Rsample sample_src sample_in 50
Xsample_buffer sample sample_in vdda 0 sg13g2_buf_2

* test mode, comparator clock and every MID stay low, the ladder stays off
Rlow     low_in  0 50
Xground_buffer  gnd_en low_in vdda 0 sg13g2_buf_1
Xclock_buffer   clk    low_in vdda 0 sg13g2_buf_1
Xmid_buffer     mid    low_in vdda 0 sg13g2_buf_2
Rhigh    high_src high_in 50
Vhigh    high_src 0 PWL(0 0 1u {vdd})
Xladder_buffer  ladder_en_b high_in vdda 0 sg13g2_buf_1

* HI of every driver: high (VR) from P0, low from the falling edge of the
* period that switches it
Vhip9 hip9_src 0 PWL(0 {vdd}
+ {start+0*frame+3.5*period} {vdd} {start+0*frame+3.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+2*frame+3.5*period} {vdd} {start+2*frame+3.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+3.5*period} {vdd} {start+4*frame+3.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip9 hip9_src hip9_in 50
Vhip8 hip8_src 0 PWL(0 {vdd}
+ {start+1*frame+4.5*period} {vdd} {start+1*frame+4.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+4.5*period} {vdd} {start+2*frame+4.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+4.5*period} {vdd} {start+4*frame+4.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip8 hip8_src hip8_in 50
Vhip7 hip7_src 0 PWL(0 {vdd}
+ {start+1*frame+5.5*period} {vdd} {start+1*frame+5.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+5.5*period} {vdd} {start+2*frame+5.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+5.5*period} {vdd} {start+4*frame+5.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip7 hip7_src hip7_in 50
Vhip6 hip6_src 0 PWL(0 {vdd}
+ {start+1*frame+6.5*period} {vdd} {start+1*frame+6.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+6.5*period} {vdd} {start+2*frame+6.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+6.5*period} {vdd} {start+4*frame+6.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip6 hip6_src hip6_in 50
Vhip5 hip5_src 0 PWL(0 {vdd}
+ {start+1*frame+7.5*period} {vdd} {start+1*frame+7.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+7.5*period} {vdd} {start+2*frame+7.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+7.5*period} {vdd} {start+4*frame+7.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip5 hip5_src hip5_in 50
Vhip4 hip4_src 0 PWL(0 {vdd}
+ {start+1*frame+8.5*period} {vdd} {start+1*frame+8.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+8.5*period} {vdd} {start+2*frame+8.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+8.5*period} {vdd} {start+4*frame+8.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip4 hip4_src hip4_in 50
Vhip3 hip3_src 0 PWL(0 {vdd}
+ {start+1*frame+9.5*period} {vdd} {start+1*frame+9.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+9.5*period} {vdd} {start+2*frame+9.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+9.5*period} {vdd} {start+4*frame+9.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip3 hip3_src hip3_in 50
Vhip2 hip2_src 0 PWL(0 {vdd}
+ {start+1*frame+10.5*period} {vdd} {start+1*frame+10.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+10.5*period} {vdd} {start+2*frame+10.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+10.5*period} {vdd} {start+4*frame+10.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip2 hip2_src hip2_in 50
Vhip1 hip1_src 0 PWL(0 {vdd}
+ {start+1*frame+11.5*period} {vdd} {start+1*frame+11.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+11.5*period} {vdd} {start+2*frame+11.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+11.5*period} {vdd} {start+4*frame+11.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip1 hip1_src hip1_in 50
Vhip0 hip0_src 0 PWL(0 {vdd}
+ {start+1*frame+12.5*period} {vdd} {start+1*frame+12.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+2*frame+12.5*period} {vdd} {start+2*frame+12.5*period+1n} 0 {start+3*frame} 0 {start+3*frame+1n} {vdd}
+ {start+4*frame+12.5*period} {vdd} {start+4*frame+12.5*period+1n} 0 {start+5*frame} 0 {start+5*frame+1n} {vdd})
Rhip0 hip0_src hip0_in 50
Vhin9 hin9_src 0 PWL(0 {vdd}
+ {start+1*frame+3.5*period} {vdd} {start+1*frame+3.5*period+1n} 0 {start+2*frame} 0 {start+2*frame+1n} {vdd}
+ {start+3*frame+3.5*period} {vdd} {start+3*frame+3.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+3.5*period} {vdd} {start+5*frame+3.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin9 hin9_src hin9_in 50
Vhin8 hin8_src 0 PWL(0 {vdd}
+ {start+0*frame+4.5*period} {vdd} {start+0*frame+4.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+4.5*period} {vdd} {start+3*frame+4.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+4.5*period} {vdd} {start+5*frame+4.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin8 hin8_src hin8_in 50
Vhin7 hin7_src 0 PWL(0 {vdd}
+ {start+0*frame+5.5*period} {vdd} {start+0*frame+5.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+5.5*period} {vdd} {start+3*frame+5.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+5.5*period} {vdd} {start+5*frame+5.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin7 hin7_src hin7_in 50
Vhin6 hin6_src 0 PWL(0 {vdd}
+ {start+0*frame+6.5*period} {vdd} {start+0*frame+6.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+6.5*period} {vdd} {start+3*frame+6.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+6.5*period} {vdd} {start+5*frame+6.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin6 hin6_src hin6_in 50
Vhin5 hin5_src 0 PWL(0 {vdd}
+ {start+0*frame+7.5*period} {vdd} {start+0*frame+7.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+7.5*period} {vdd} {start+3*frame+7.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+7.5*period} {vdd} {start+5*frame+7.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin5 hin5_src hin5_in 50
Vhin4 hin4_src 0 PWL(0 {vdd}
+ {start+0*frame+8.5*period} {vdd} {start+0*frame+8.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+8.5*period} {vdd} {start+3*frame+8.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+8.5*period} {vdd} {start+5*frame+8.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin4 hin4_src hin4_in 50
Vhin3 hin3_src 0 PWL(0 {vdd}
+ {start+0*frame+9.5*period} {vdd} {start+0*frame+9.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+9.5*period} {vdd} {start+3*frame+9.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+9.5*period} {vdd} {start+5*frame+9.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin3 hin3_src hin3_in 50
Vhin2 hin2_src 0 PWL(0 {vdd}
+ {start+0*frame+10.5*period} {vdd} {start+0*frame+10.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+10.5*period} {vdd} {start+3*frame+10.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+10.5*period} {vdd} {start+5*frame+10.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin2 hin2_src hin2_in 50
Vhin1 hin1_src 0 PWL(0 {vdd}
+ {start+0*frame+11.5*period} {vdd} {start+0*frame+11.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+11.5*period} {vdd} {start+3*frame+11.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+11.5*period} {vdd} {start+5*frame+11.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin1 hin1_src hin1_in 50
Vhin0 hin0_src 0 PWL(0 {vdd}
+ {start+0*frame+12.5*period} {vdd} {start+0*frame+12.5*period+1n} 0 {start+1*frame} 0 {start+1*frame+1n} {vdd}
+ {start+3*frame+12.5*period} {vdd} {start+3*frame+12.5*period+1n} 0 {start+4*frame} 0 {start+4*frame+1n} {vdd}
+ {start+5*frame+12.5*period} {vdd} {start+5*frame+12.5*period+1n} 0 {start+6*frame} 0 {start+6*frame+1n} {vdd})
Rhin0 hin0_src hin0_in 50

Xhip9 hip9 hip9_in vdda 0 sg13g2_buf_1
Xhip8 hip8 hip8_in vdda 0 sg13g2_buf_1
Xhip7 hip7 hip7_in vdda 0 sg13g2_buf_1
Xhip6 hip6 hip6_in vdda 0 sg13g2_buf_1
Xhip5 hip5 hip5_in vdda 0 sg13g2_buf_1
Xhip4 hip4 hip4_in vdda 0 sg13g2_buf_1
Xhip3 hip3 hip3_in vdda 0 sg13g2_buf_1
Xhip2 hip2 hip2_in vdda 0 sg13g2_buf_1
Xhip1 hip1 hip1_in vdda 0 sg13g2_buf_1
Xhip0 hip0 hip0_in vdda 0 sg13g2_buf_1
Xhin9 hin9 hin9_in vdda 0 sg13g2_buf_1
Xhin8 hin8 hin8_in vdda 0 sg13g2_buf_1
Xhin7 hin7 hin7_in vdda 0 sg13g2_buf_1
Xhin6 hin6 hin6_in vdda 0 sg13g2_buf_1
Xhin5 hin5 hin5_in vdda 0 sg13g2_buf_1
Xhin4 hin4 hin4_in vdda 0 sg13g2_buf_1
Xhin3 hin3 hin3_in vdda 0 sg13g2_buf_1
Xhin2 hin2 hin2_in vdda 0 sg13g2_buf_1
Xhin1 hin1 hin1_in vdda 0 sg13g2_buf_1
Xhin0 hin0 hin0_in vdda 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Converter front end
* ------------------------------------------------------------------------------

* The 0 V sources carry every path by which charge can leave or reach a held
* plate other than the arrays and the comparator's gates.
Xswitch_p     inp   leakp sample vdda 0 bootstrap_switch
Xswitch_n     inn   leakn sample vdda 0 bootstrap_switch
Xground_p     leakp gnd_en sample vr vdda 0 top_ground
Xground_n     leakn gnd_en sample vr vdda 0 top_ground
Vmeter_p      leakp topp 0
Vmeter_n      leakn topn 0

Xarray_p      topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vr cdac
Xarray_n      topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vr cdac
Xcomparator   topp topn clk dec decb vdda 0 comparator
Xdec_load     dec_out  dec  vdda 0 sg13g2_buf_1
Xdecb_load    decb_out decb vdda 0 sg13g2_buf_1
Xladder       vr ladder_en_b vbeta 0 beta_ladder
Xwire_topp    topp 0 cparasitic c=25f
Xwire_topn    topn 0 cparasitic c=25f

Xdriver_p9 hip9 mid bp9 vr vbeta vdda 0 driver3
Xdriver_p8 hip8 mid bp8 vr vbeta vdda 0 driver3
Xdriver_p7 hip7 mid bp7 vr vbeta vdda 0 driver3
Xdriver_p6 hip6 mid bp6 vr vbeta vdda 0 driver3
Xdriver_p5 hip5 mid bp5 vr vbeta vdda 0 driver3
Xdriver_p4 hip4 mid bp4 vr vbeta vdda 0 driver3
Xdriver_p3 hip3 mid bp3 vr vbeta vdda 0 driver3
Xdriver_p2 hip2 mid bp2 vr vbeta vdda 0 driver3
Xdriver_p1 hip1 mid bp1 vr vbeta vdda 0 driver3
Xdriver_p0 hip0 mid bp0 vr vbeta vdda 0 driver3
Xdriver_n9 hin9 mid bn9 vr vbeta vdda 0 driver3
Xdriver_n8 hin8 mid bn8 vr vbeta vdda 0 driver3
Xdriver_n7 hin7 mid bn7 vr vbeta vdda 0 driver3
Xdriver_n6 hin6 mid bn6 vr vbeta vdda 0 driver3
Xdriver_n5 hin5 mid bn5 vr vbeta vdda 0 driver3
Xdriver_n4 hin4 mid bn4 vr vbeta vdda 0 driver3
Xdriver_n3 hin3 mid bn3 vr vbeta vdda 0 driver3
Xdriver_n2 hin2 mid bn2 vr vbeta vdda 0 driver3
Xdriver_n1 hin1 mid bn1 vr vbeta vdda 0 driver3
Xdriver_n0 hin0 mid bn0 vr vbeta vdda 0 driver3

Xwire_p9 bp9 0 cparasitic c=30f
Xwire_p8 bp8 0 cparasitic c=20f
Xwire_p7 bp7 0 cparasitic c=10f
Xwire_p6 bp6 0 cparasitic c=10f
Xwire_p5 bp5 0 cparasitic c=10f
Xwire_p4 bp4 0 cparasitic c=10f
Xwire_p3 bp3 0 cparasitic c=10f
Xwire_p2 bp2 0 cparasitic c=10f
Xwire_p1 bp1 0 cparasitic c=10f
Xwire_p0 bp0 0 cparasitic c=10f
Xwire_n9 bn9 0 cparasitic c=30f
Xwire_n8 bn8 0 cparasitic c=20f
Xwire_n7 bn7 0 cparasitic c=10f
Xwire_n6 bn6 0 cparasitic c=10f
Xwire_n5 bn5 0 cparasitic c=10f
Xwire_n4 bn4 0 cparasitic c=10f
Xwire_n3 bn3 0 cparasitic c=10f
Xwire_n2 bn2 0 cparasitic c=10f
Xwire_n1 bn1 0 cparasitic c=10f
Xwire_n0 bn0 0 cparasitic c=10f

* one unit capacitor, charged to 1 V to measure its value at this corner
Vunit unit 0 PWL(0 0 1u 1)
Xunit unit 0 cap_cmim w=2.5u l=2.5u

.save v(topp) v(topn) v(sample) i(vmeter_p) i(vmeter_n) i(vunit)

.control
set num_threads=1

tran 2n 62u 0 20n
let finish = time[length(time)-1]
let unit_charge = 0
meas tran unit_charge integ i(vunit) from=0 to=1u

* ------------------------------------------------------------------------------
* Leaked charge
* ------------------------------------------------------------------------------

* A plate step moves the junctions and overlaps of the devices behind the
* meters, so 2 ns before to 40 ns after each driver edge is left out of the
* integral. Those windows, 5% of the hold, are counted at the mean current of
* the rest.
let period = 714.2857e-9
let frame = 14 * period
let start = 2e-6
let quiet = (time ge 0)
let index = 0
while index < 6
  let step = 1
  while step < 11
    let edge = start + index * frame + (step + 2.5) * period
    let quiet = quiet & ((time lt edge - 2e-9) | (time gt edge + 40e-9))
    let step = step + 1
  end
  let index = index + 1
end

* plate capacitance: the array and 50 fF of wiring, comparator and switches
let plate_c = 513 * abs(unit_charge) + 50e-15
let lsb_v = 2 * 1.0 / 1024

* ------------------------------------------------------------------------------
* Differential error of each conversion
* ------------------------------------------------------------------------------

* Charge into the P plate raises the held difference, into the N plate lowers
* it. Each conversion is integrated on its own from 20 ns after SAMPLE falls
* to the end of P13.
set cases = ( mid_up mid_down full_up full_down over_up over_down )
let complete = (finish gt 61.9e-6) & (abs(unit_charge) gt 1e-15)
let worst = 0
let index = 0
foreach case $cases
  let hold = start + index * frame + 2 * period
  let window = quiet & (time gt hold + 20e-9) & (time lt hold + 12 * period)
  let span = integ(window)
  let scale = (12 * period - 20e-9) / span[length(span)-1]
  let error = integ((i(vmeter_p) - i(vmeter_n)) * window) * scale / plate_c / lsb_v
  let largest = vecmax(abs(error))
  let final = error[length(error)-1]
  if largest > worst
    let worst = largest
  end
  if complete
    echo "hold_error_{$case}_lsb = $&final"
  end
  let index = index + 1
end

* A run that stopped early, or a unit capacitor that was not measured, would
* understate the figure, so none is printed then.
if complete
  echo "hold_error_lsb = $&worst"
else
  echo "incomplete run, stopped at $&finish s"
end
.endc

.end
