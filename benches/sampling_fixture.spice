* ------------------------------------------------------------------------------
* sampling_fixture.spice    Switches, plates and controls for sampling benches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing and levels
* ------------------------------------------------------------------------------

* A coherent tone, 13 cycles in 128 frames of 10 us unless the including deck
* redefines cycles and frames. The stress run instead puts the peaks of a
* 25 kHz sine, 10% beyond full scale, in the middle of the sampling windows.
.param frame     = 10u
.param period    = 714.2857n
.param window    = {2*period}
.param rise      = 0.5u
.param fall      = {rise+window}
.param stress    = 0
.param cycles    = 13
.param frames    = 128
.param tone      = {cycles/(frames*frame)}
.param vcm       = {vref/2}
.param amplitude = {stress > 0 ? 0.6*vref : 0.5*vref}
.param frequency = {stress > 0 ? 1/(4*frame) : tone}
.param phase     = {stress > 0 ? rise+window/2 : 0}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

Vdda  vdda   0 PWL(0 0 1u {vdd})
Vref  vr_src 0 PWL(0 0 1u {vref})
Rref  vr_src vr 10

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

Vinp  inp_sine 0 SIN({vcm} {amplitude} {frequency} {phase})
Binp  inp_src inp_sine V = v(reverse) * ({vcm+amplitude} - v(inp_sine)) + v(swap) * ({vcm-amplitude} - v(inp_sine))
Rinp  inp_src inp 1k
Vinn  inn_sine 0 SIN({vcm} {-amplitude} {frequency} {phase})
Binn  inn_src inn_sine V = v(reverse) * ({vcm-amplitude} - v(inn_sine)) + v(swap) * ({vcm+amplitude} - v(inn_sine))
Rinn  inn_src inn 1k

* Low-hold frames, stress run only. Frame 7 samples P at -0.1 V and N at
* 1.1 V from the sine. 1 us into the hold both inputs step to the other end
* and stay there, the case in which the input-side device could carry the
* whole 1.2 V between the held sample and the input. The steps come from PWL
* sources so that their corners are breakpoints.
*
* Frame 8 samples P at 1.1 V and N at -0.1 V. 1 us into the hold the inputs
* swap ends and 2 us later swap back, so N holds a low sample while its input
* rises and falls again. The fall couples switch_mid below the held plate.
.param reverse_at = {7*frame+fall+1u}
.param swap_at    = {8*frame+fall+1u}
.param swap_back  = {swap_at+2u}
Vreverse reverse 0 PWL(0 0 {reverse_at} 0 {reverse_at+1n} {stress}
+ {swap_at} {stress} {swap_at+1n} 0 {swap_back} 0 {swap_back+1n} {stress})
Vswap    swap    0 PWL(0 0 {swap_at} 0 {swap_at+1n} {stress} {swap_back} {stress} {swap_back+1n} 0)

* ------------------------------------------------------------------------------
* Controls, as at the top level
* ------------------------------------------------------------------------------

* SAMPLE passes the same kit cell as in virtrim.spice, fed with the bridges'
* 0.1 ns edges, and carries the same capacitor. It rises from the second
* frame on, from P0 to P2.
.param edge = 0.1n
Vsample sample_l 0 PULSE(0 {vdd} {frame+rise} {edge} {edge} {window-edge} {frame})

* Breakpoints 0.5, 1, 2, 5, 10 and 20 ns after each SAMPLE edge hold the time
* step short while the switches move. With long steps into an edge a Newton
* iteration can turn NaN, after which the run stops with a time step too
* small. The corners come from pulse sources, since a repeating PWL source
* stopped the run 1.1 ms in (Virtrim design notes, section 27).
Vsettle_rise  settle_rise 0           PULSE(0 1 {frame+rise+0.5n} 0.5n 1n 3n {frame})
Vsettle_hold  settle_hold settle_rise PULSE(0 1 {frame+rise+10n} 10n {window-19.5n} 0.5n {frame})
Vsettle_fall  settle_fall settle_hold PULSE(0 1 {frame+fall+2n} 3n 5n 10n {frame})
Rsettle       settle_fall 0 1k

Xsample_cell sample sample_l vdda 0 sg13g2_buf_4
Xsample_load sample 0 cap_cmim w=5u l=5u

* TOPGND (gnd_en), the comparator clock (clk), LADDER_EN_B and the HI and
* MID input of every driver are driven by the including deck.

* ------------------------------------------------------------------------------
* Switches and top-plate loads
* ------------------------------------------------------------------------------

Xswitch_p     inp  topp sample vdda 0 bootstrap_switch
Xswitch_n     inn  topn sample vdda 0 bootstrap_switch
Xground_p     topp gnd_en sample vr vdda 0 top_ground
Xground_n     topn gnd_en sample vr vdda 0 top_ground
Xcomparator   topp topn clk dec decb vdda 0 comparator
Xdec_load     dec_out  dec  vdda 0 sg13g2_buf_1
Xdecb_load    decb_out decb vdda 0 sg13g2_buf_1
Xwiring_p     topp 0 cparasitic c=25f
Xwiring_n     topn 0 cparasitic c=25f

Xladder       vr ladder_en_b vbeta 0 beta_ladder

* ------------------------------------------------------------------------------
* Arrays and bottom-plate drivers
* ------------------------------------------------------------------------------

Xarray_p      topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vr cdac
Xarray_n      topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vr cdac
Xdriver_p9    hip9   midp9  bp9  vr vbeta vdda 0 driver3
Xdriver_p8    hip8   midp8  bp8  vr vbeta vdda 0 driver3
Xdriver_p7    hip7   midp7  bp7  vr vbeta vdda 0 driver3
Xdriver_p6    hip6   midp6  bp6  vr vbeta vdda 0 driver3
Xdriver_p5    hip5   midp5  bp5  vr vbeta vdda 0 driver3
Xdriver_p4    hip4   midp4  bp4  vr vbeta vdda 0 driver3
Xdriver_p3    hip3   midp3  bp3  vr vbeta vdda 0 driver3
Xdriver_p2    hip2   midp2  bp2  vr vbeta vdda 0 driver3
Xdriver_p1    hip1   midp1  bp1  vr vbeta vdda 0 driver3
Xdriver_p0    hip0   midp0  bp0  vr vbeta vdda 0 driver3
Xdriver_n9    hin9   midn9  bn9  vr vbeta vdda 0 driver3
Xdriver_n8    hin8   midn8  bn8  vr vbeta vdda 0 driver3
Xdriver_n7    hin7   midn7  bn7  vr vbeta vdda 0 driver3
Xdriver_n6    hin6   midn6  bn6  vr vbeta vdda 0 driver3
Xdriver_n5    hin5   midn5  bn5  vr vbeta vdda 0 driver3
Xdriver_n4    hin4   midn4  bn4  vr vbeta vdda 0 driver3
Xdriver_n3    hin3   midn3  bn3  vr vbeta vdda 0 driver3
Xdriver_n2    hin2   midn2  bn2  vr vbeta vdda 0 driver3
Xdriver_n1    hin1   midn1  bn1  vr vbeta vdda 0 driver3
Xdriver_n0    hin0   midn0  bn0  vr vbeta vdda 0 driver3
Xwire_p9      bp9 0 cparasitic c=30f
Xwire_p8      bp8 0 cparasitic c=20f
Xwire_p7      bp7 0 cparasitic c=10f
Xwire_p6      bp6 0 cparasitic c=10f
Xwire_p5      bp5 0 cparasitic c=10f
Xwire_p4      bp4 0 cparasitic c=10f
Xwire_p3      bp3 0 cparasitic c=10f
Xwire_p2      bp2 0 cparasitic c=10f
Xwire_p1      bp1 0 cparasitic c=10f
Xwire_p0      bp0 0 cparasitic c=10f
Xwire_n9      bn9 0 cparasitic c=30f
Xwire_n8      bn8 0 cparasitic c=20f
Xwire_n7      bn7 0 cparasitic c=10f
Xwire_n6      bn6 0 cparasitic c=10f
Xwire_n5      bn5 0 cparasitic c=10f
Xwire_n4      bn4 0 cparasitic c=10f
Xwire_n3      bn3 0 cparasitic c=10f
Xwire_n2      bn2 0 cparasitic c=10f
Xwire_n1      bn1 0 cparasitic c=10f
Xwire_n0      bn0 0 cparasitic c=10f
