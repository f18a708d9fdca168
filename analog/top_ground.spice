* ------------------------------------------------------------------------------
* top_ground.spice    Test-mode clamp of the top plate to ground
* ------------------------------------------------------------------------------

.subckt top_ground top gnd_en sample vr vdda vss

* test mode and its late copy
XMtest_p     test_b      gnd_en      vdda        vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtest_n     test_b      gnd_en      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCtest_b     test_b      vss         cap_cmim w=2u l=2u
XMslow_p     slow_mid    gnd_en      vdda        vdda   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMslow_r     late_b      vss         slow_mid    vdda   sg13_lv_pmos w=0.15u l=4u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslow_mid   slow_mid    vss         cap_cmim w=1.14u l=1.15u
XMslow_n     late_b      gnd_en      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCslow       late_b      vss         cap_cmim w=8u l=8u
XMlate_p     ground_late late_b      vdda        vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_n     ground_late late_b      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* held, nor(sample, ground_late), and two later copies
XMheld_p1    held_mid    sample      vdda        vdda   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMheld_p2    held        ground_late held_mid    vdda   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMheld_n1    held        sample      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_n2    held        ground_late vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_bp    held_b      held        vdda        vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMheld_bn    held_b      held        vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_lp    held_late   held_b      vdda        vdda   sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMheld_ln    held_late   held_b      late_fall   vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_lr    late_fall   vdda        vss         vss    sg13_lv_nmos w=0.15u l=4u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCheld_late  held_late   vss         cap_cmim w=6u l=6u

* gates in the VR domain
XMenable_p   enable      gnd_en      vr          vr     sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMenable_n   enable      gnd_en      vss         vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMguard_p    guard_gate  vdda        vr          vr     sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMguard_n    guard_gate  vdda        vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCenable     enable      vss         cap_cmim w=8u l=8u

* kick, VDDA while tracking and VR in hold
XMkick_up    kick_mid    held_late   vdda        vdda   sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMkick_guard kick        guard_gate  kick_mid    kick   sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMkick_down  kick        held_b      vr          kick   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCkick       level       kick        cap_cmim w=13.4u l=13.4u
XCoffset     level       held_late   cap_cmim w=2.2u l=2.2u

* level restore
XMlevel      level       restore     vss         vss    sg13_lv_pmos w=0.15u l=0.4u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrestore    restore     partner     vss         vss    sg13_lv_pmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpartner    partner     restore     vss         vss    sg13_lv_pmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCrestore    restore     held        cap_cmim w=3u l=3u
XCrestore_load restore   vss         cap_cmim w=1.7u l=1.7u
XCpartner    partner     held_b      cap_cmim w=2u l=2u
XCpartner_load partner   vss         cap_cmim w=1.6u l=1.6u

* clamp gate
XMup         pullup      test_b      vdda        vdda   sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_c       clamp_gate  enable      pullup      vdda   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_off     pullup      test_b      vss         vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCpullup     pullup      vss         cap_cmim w=3u l=3u
XMdown       clamp_gate  enable      level       vss    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCgate       clamp_gate  vss         cap_cmim w=3u l=3u

XMclamp      top         clamp_gate  vss         vss    sg13_lv_nmos w=2.5u  l=0.13u as=0.85p  ad=0.85p  ps=5.68u pd=5.68u

.ends top_ground
