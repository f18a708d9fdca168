Virtrim sampling: full-scale sine sampled on both arrays
* ------------------------------------------------------------------------------
* sampling.sp    Sampled sine on both arrays, SFDR
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

.include $ROOT/benches/sampling_fixture.spice

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------

* Test mode off, the ladder off, the clock low and every bottom plate at VR.
* One cell a side drives every driver's HI or MID through its wiring.
Rlow   low_l  0 50
Vhigh  high_l 0 PWL(0 0 1u {vdd})
Rhigh  high_l high_in 50
Xground_cell gnd_en      low_l   vdda 0 sg13g2_buf_2
Xground_load gnd_en      0       cap_cmim w=5u l=5u
Xclock_cell  clk         low_l   vdda 0 sg13g2_buf_2
Xladder_cell ladder_en_b high_in vdda 0 sg13g2_buf_1
Xhip_cell    hip         low_l   vdda 0 sg13g2_inv_1
Xmidp_cell   midp        high_in vdda 0 sg13g2_inv_1
Xhin_cell    hin         low_l   vdda 0 sg13g2_inv_1
Xmidn_cell   midn        high_in vdda 0 sg13g2_inv_1
Rhip9  hip       hip9  1
Rhip8  hip       hip8  1
Rhip7  hip       hip7  1
Rhip6  hip       hip6  1
Rhip5  hip       hip5  1
Rhip4  hip       hip4  1
Rhip3  hip       hip3  1
Rhip2  hip       hip2  1
Rhip1  hip       hip1  1
Rhip0  hip       hip0  1
Rmidp9 midp      midp9 1
Rmidp8 midp      midp8 1
Rmidp7 midp      midp7 1
Rmidp6 midp      midp6 1
Rmidp5 midp      midp5 1
Rmidp4 midp      midp4 1
Rmidp3 midp      midp3 1
Rmidp2 midp      midp2 1
Rmidp1 midp      midp1 1
Rmidp0 midp      midp0 1
Rhin9  hin       hin9  1
Rhin8  hin       hin8  1
Rhin7  hin       hin7  1
Rhin6  hin       hin6  1
Rhin5  hin       hin5  1
Rhin4  hin       hin4  1
Rhin3  hin       hin3  1
Rhin2  hin       hin2  1
Rhin1  hin       hin1  1
Rhin0  hin       hin0  1
Rmidn9 midn      midn9 1
Rmidn8 midn      midn8 1
Rmidn7 midn      midn7 1
Rmidn6 midn      midn6 1
Rmidn5 midn      midn5 1
Rmidn4 midn      midn4 1
Rmidn3 midn      midn3 1
Rmidn2 midn      midn2 1
Rmidn1 midn      midn1 1
Rmidn0 midn      midn0 1

.csparam frames = {frames}

.save v(vdda) v(inp) v(inn) v(topp) v(topn) v(sample)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Sampled sine
* ------------------------------------------------------------------------------

* The held difference is read 0.57 us after SAMPLE has fallen in frames 1 to
* frames. The 10 us step puts linearize on exactly those instants. The switch
* edges set their own, much shorter steps.
let stop = 12.5u + (frames - 1)*10u
tran 10u $&stop 12.5u 1u uic
let held = v(topp) - v(topn)
linearize held
wrdata samples.txt held
.endc

.end
