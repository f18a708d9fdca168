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
.param window    = 1.4286u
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
* Sample and ground controls
* ------------------------------------------------------------------------------

* Both edges are 1 ns ramps. The extra corners on and after each ramp are
* breakpoints that hold the time step short while the switches move. With
* long steps into an edge a Newton iteration can turn NaN, after which the
* run stops with a time step too small.
Vsample sample_src 0 PWL(0 0 {rise} 0
+ {rise+0.2n} {0.2*vdd} {rise+0.4n} {0.4*vdd} {rise+0.6n} {0.6*vdd} {rise+0.8n} {0.8*vdd} {rise+1n} {vdd}
+ {rise+1.5n} {vdd} {rise+2n} {vdd} {rise+3n} {vdd} {rise+5n} {vdd} {rise+10n} {vdd} {rise+20n} {vdd}
+ {fall} {vdd}
+ {fall+0.2n} {0.8*vdd} {fall+0.4n} {0.6*vdd} {fall+0.6n} {0.4*vdd} {fall+0.8n} {0.2*vdd} {fall+1n} 0
+ {fall+1.5n} 0 {fall+2n} 0 {fall+3n} 0 {fall+5n} 0 {fall+10n} 0 {fall+20n} 0
+ {frame} 0) r=0 td={frame}
Rsample sample_src sample_in 50
Xsample_buffer sample sample_in vdda 0 sg13g2_buf_2

* Test mode only in the stress run: the top plates are grounded in frames 3
* and 5, after the N and then the P input has peaked at 1.1 V. The pulse does
* not repeat, so the low-hold frame keeps its held plates.
.param ground_on  = {rise+2u}
.param ground_off = {rise+9u}
Vground ground_src 0 PWL(0 0 {ground_on} 0
+ {ground_on+0.2n} {0.2*stress*vdd} {ground_on+0.4n} {0.4*stress*vdd} {ground_on+0.6n} {0.6*stress*vdd}
+ {ground_on+0.8n} {0.8*stress*vdd} {ground_on+1n} {stress*vdd}
+ {ground_on+2n} {stress*vdd} {ground_on+5n} {stress*vdd} {ground_on+20n} {stress*vdd}
+ {ground_off} {stress*vdd}
+ {ground_off+0.2n} {0.8*stress*vdd} {ground_off+0.4n} {0.6*stress*vdd} {ground_off+0.6n} {0.4*stress*vdd}
+ {ground_off+0.8n} {0.2*stress*vdd} {ground_off+1n} 0
+ {ground_off+2n} 0 {ground_off+5n} 0 {ground_off+20n} 0
+ {2*frame+ground_on} 0
+ {2*frame+ground_on+0.2n} {0.2*stress*vdd} {2*frame+ground_on+0.4n} {0.4*stress*vdd} {2*frame+ground_on+0.6n} {0.6*stress*vdd}
+ {2*frame+ground_on+0.8n} {0.8*stress*vdd} {2*frame+ground_on+1n} {stress*vdd}
+ {2*frame+ground_on+2n} {stress*vdd} {2*frame+ground_on+5n} {stress*vdd} {2*frame+ground_on+20n} {stress*vdd}
+ {2*frame+ground_off} {stress*vdd}
+ {2*frame+ground_off+0.2n} {0.8*stress*vdd} {2*frame+ground_off+0.4n} {0.6*stress*vdd} {2*frame+ground_off+0.6n} {0.4*stress*vdd}
+ {2*frame+ground_off+0.8n} {0.2*stress*vdd} {2*frame+ground_off+1n} 0
+ {2*frame+ground_off+2n} 0 {2*frame+ground_off+5n} 0 {2*frame+ground_off+20n} 0) td={3*frame}
Rground ground_src ground_in 50
Xground_buffer gnd_en ground_in vdda 0 sg13g2_buf_2

* Every bottom plate holds VR, except in the stress run's test frames. There
* the N array in frame 3, and the P array in frame 5, takes the largest test
* pattern as the controller applies it: every bottom plate falls to VBETA half
* a period after TOPGND rises, goes on to ground half a period later, and is
* back at VR half a period after TOPGND falls. The plate then dips below
* ground while its input still sits near 1.1 V.
.param entry  = {rise+2u+357n}
.param settle = {entry+357n}
.param leave  = {rise+9u+357n}
Vhin hin_src 0 PWL(0 0 1u {vdd}
+ {3*frame+entry} {vdd} {3*frame+entry+1n} {(1-stress)*vdd}
+ {3*frame+leave} {(1-stress)*vdd} {3*frame+leave+1n} {vdd})
Rhin hin_src hin_in 50
Xhin_buffer hin hin_in vdda 0 sg13g2_buf_2
Vmidn midn_src 0 PWL(0 0
+ {3*frame+entry} 0 {3*frame+entry+1n} {stress*vdd}
+ {3*frame+settle} {stress*vdd} {3*frame+settle+1n} 0)
Rmidn midn_src midn_in 50
Xmidn_buffer midn midn_in vdda 0 sg13g2_buf_2
Vhip hip_src 0 PWL(0 0 1u {vdd}
+ {5*frame+entry} {vdd} {5*frame+entry+1n} {(1-stress)*vdd}
+ {5*frame+leave} {(1-stress)*vdd} {5*frame+leave+1n} {vdd})
Rhip hip_src hip_in 50
Xhip_buffer hip hip_in vdda 0 sg13g2_buf_2
Vmidp midp_src 0 PWL(0 0
+ {5*frame+entry} 0 {5*frame+entry+1n} {stress*vdd}
+ {5*frame+settle} {stress*vdd} {5*frame+settle+1n} 0)
Rmidp midp_src midp_in 50
Xmidp_buffer midp midp_in vdda 0 sg13g2_buf_2

* The ladder is on from TOPGND's rise to the return to VR in both test frames.
Vladder ladder_src 0 PWL(0 0 1u {vdd}
+ {3*frame+rise+2u} {vdd} {3*frame+rise+2u+1n} {(1-stress)*vdd}
+ {3*frame+leave} {(1-stress)*vdd} {3*frame+leave+1n} {vdd}
+ {5*frame+rise+2u} {vdd} {5*frame+rise+2u+1n} {(1-stress)*vdd}
+ {5*frame+leave} {(1-stress)*vdd} {5*frame+leave+1n} {vdd})
Rladder ladder_src ladder_in 50
Xladder_buffer ladder_en_b ladder_in vdda 0 sg13g2_buf_1

* comparator clock low
Rlow  low_in 0 50
Xclock_buffer  clk low_in vdda 0 sg13g2_buf_1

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
Xdriver_p9    hip midp bp9 vr vbeta vdda 0 driver3
Xdriver_p8    hip midp bp8 vr vbeta vdda 0 driver3
Xdriver_p7    hip midp bp7 vr vbeta vdda 0 driver3
Xdriver_p6    hip midp bp6 vr vbeta vdda 0 driver3
Xdriver_p5    hip midp bp5 vr vbeta vdda 0 driver3
Xdriver_p4    hip midp bp4 vr vbeta vdda 0 driver3
Xdriver_p3    hip midp bp3 vr vbeta vdda 0 driver3
Xdriver_p2    hip midp bp2 vr vbeta vdda 0 driver3
Xdriver_p1    hip midp bp1 vr vbeta vdda 0 driver3
Xdriver_p0    hip midp bp0 vr vbeta vdda 0 driver3
Xdriver_n9    hin midn bn9 vr vbeta vdda 0 driver3
Xdriver_n8    hin midn bn8 vr vbeta vdda 0 driver3
Xdriver_n7    hin midn bn7 vr vbeta vdda 0 driver3
Xdriver_n6    hin midn bn6 vr vbeta vdda 0 driver3
Xdriver_n5    hin midn bn5 vr vbeta vdda 0 driver3
Xdriver_n4    hin midn bn4 vr vbeta vdda 0 driver3
Xdriver_n3    hin midn bn3 vr vbeta vdda 0 driver3
Xdriver_n2    hin midn bn2 vr vbeta vdda 0 driver3
Xdriver_n1    hin midn bn1 vr vbeta vdda 0 driver3
Xdriver_n0    hin midn bn0 vr vbeta vdda 0 driver3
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
