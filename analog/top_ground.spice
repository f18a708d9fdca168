* ------------------------------------------------------------------------------
* top_ground.spice    Test-mode clamp of the top plate to ground
* ------------------------------------------------------------------------------
* In hold the clamp's gate sits below ground by about 0.93 (VDDA - VR) less
* 2.5% of VDDA, about -0.26 V at fast_hot and -0.045 V at 1.08 V. The depth
* comes from kick stepping from VDDA down to VR, so a plate at 1.1 V stays
* within VDDA + 0.1 V of the gate at any supply. The gate may therefore stay
* down while the plates return to the input, and in reset.
*
* level is restored to ground while SAMPLE is high and through test mode,
* and kicked when held rises. Its own leakage moves it by about 5 mV over a
* conversion at fast_hot. restore, which opens XMlevel, and partner anchor
* each other, because at 1.08 V level is too shallow to anchor restore.
*
* At the end of test mode the clamp gate's charge goes into level, so held
* rises only after late_b, a slow node, has let XMlevel restore it.

.subckt top_ground top gnd_en sample vr vdda vss

* test mode and its late copy
XMtest_p     test_b      gnd_en      vdda        vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtest_n     test_b      gnd_en      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCtest_b     test_b      vss         cap_cmim w=2u l=2u                                                         $ the fast gnd_en edge kicked test_b 0.08 V past VDDA
XMslow_p     slow_mid    gnd_en      vdda        vdda   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMslow_r     late_b      vss         slow_mid    vdda   sg13_lv_pmos w=0.15u l=4u    as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the delay; next to XCslow, whose charge its channel draws at power-up
XCslow_mid   slow_mid    vss         cap_cmim w=1.14u l=1.15u                                                  $ smallest MIM, against the kick from gnd_en
XMslow_n     late_b      gnd_en      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslow       late_b      vss         cap_cmim w=8u l=8u                                                         $ 50 to 200 ns, several time constants of the level restore
XMlate_p     ground_late late_b      vdda        vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_n     ground_late late_b      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* held, nor(sample, ground_late), and two later copies
XMheld_p1    held_mid    sample      vdda        vdda   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMheld_p2    held        ground_late held_mid    vdda   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMheld_n1    held        sample      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_n2    held        ground_late vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_bp    held_b      held        vdda        vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMheld_bn    held_b      held        vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_lp    held_late   held_b      vdda        vdda   sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ fast rise, the offset lands before kick falls
XMheld_ln    held_late   held_b      late_fall   vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_lr    late_fall   vdda        vss         vss    sg13_lv_nmos w=0.15u l=4u    as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow fall, the offset leaves after kick has risen
XCheld_late  held_late   vss         cap_cmim w=6u l=6u                                                         $ keeps held_late stiff against the step of level

* gates in the VR domain
XMenable_p   enable      gnd_en      vr          vr     sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMenable_n   enable      gnd_en      vss         vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ enable falls fast and rises slowly
XMguard_p    guard_gate  vdda        vr          vr     sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMguard_n    guard_gate  vdda        vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCenable     enable      vss         cap_cmim w=8u l=8u

* kick, VDDA while tracking and VR in hold
XMkick_up    kick_mid    held_late   vdda        vdda   sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMkick_guard kick        guard_gate  kick_mid    kick   sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ off while VDDA is down, so VR cannot feed VDDA
XMkick_down  kick        held_b      vr          kick   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCkick       level       kick        cap_cmim w=13.4u l=13.4u                                                   $ about 0.93 of level's capacitance
XCoffset     level       held_late   cap_cmim w=2.2u l=2.2u                                                     $ lifts the hold level by 2.5% of VDDA

* level restore
XMlevel      level       restore     vss         vss    sg13_lv_pmos w=0.15u l=0.4u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ n-well on vss; restores level in tens of ns, leaks 5 mV into it over a hold
XMrestore    restore     partner     vss         vss    sg13_lv_pmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpartner    partner     restore     vss         vss    sg13_lv_pmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCrestore    restore     held        cap_cmim w=3u l=3u
XCrestore_load restore   vss         cap_cmim w=1.7u l=1.7u                                                     $ restore swings about 0.72 VDDA
XCpartner    partner     held_b      cap_cmim w=2u l=2u
XCpartner_load partner   vss         cap_cmim w=1.6u l=1.6u                                                     $ partner swings about 0.5 VDDA, enough to anchor restore

* clamp gate
XMup         pullup      test_b      vdda        vdda   sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow, so pullup never runs VDDA + 0.26 V ahead of clamp_gate
XMup_c       clamp_gate  enable      pullup      vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_off     pullup      test_b      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCpullup     pullup      vss         cap_cmim w=3u l=3u
XMdown       clamp_gate  enable      level       vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate at VR, so level at -0.26 V stays inside the limit
XCgate       clamp_gate  vss         cap_cmim w=3u l=3u                                                         $ takes XMdown's channel charge as test mode starts

XMclamp      top         clamp_gate  vss         vss    sg13_lv_nmos w=2.5u  l=0.13u as=0.85p  ad=0.85p  ps=5.68u pd=5.68u $ 370 Ohm at slow_cold

.ends top_ground
