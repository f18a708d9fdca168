* ------------------------------------------------------------------------------
* top_ground.spice    Test-mode clamp from the top plate to ground
* ------------------------------------------------------------------------------
* Off, the clamp's gate sits below ground, which cuts its leak at fast_hot
* from about 3 nA to under 0.1 nA. The gate follows level, which is kicked to
* about -0.045 VDDA when SAMPLE falls and to about -0.21 VDDA once the first
* comparator clock in hold has fallen. The first depth keeps the gate-drain
* voltage inside VDDA + 0.1 V with a plate sampled at 1.1 V and VDDA at
* 1.08 V. The second waits for the first bottom-plate step, after which the
* higher plate is at 0.65 V or less.
*
* The plates return towards the sampled input when the bottom plates go back
* to VR. level must be back at ground by then, so SAMPLE must rise no later
* than the HI inputs of the drivers.
*
* Every device on level has its gate at or below its source in hold, so level
* keeps its charge through the conversion. The PMOS pair XMlevel and
* XMrestore resets it to ground while the plates track or are grounded.

.subckt top_ground top gnd_en sample clk vdda vss

* hold and the control inverters
XMheld_p1   held_mid   sample     vdda       vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMheld_p2   held       gnd_en     held_mid   vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMheld_n1   held       sample     vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMheld_n2   held       gnd_en     vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrelease_p release    held       vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrelease_n release    held       vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMclock_p   clock_b    clk        vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclock_n   clock_b    clk        vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMtest_p    test_b     gnd_en     vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtest_n    test_b     gnd_en     vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first clock high in hold
XMseen_reset seen_b    held       vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMseen_set  seen_b     clk        vss        vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ alone, the clock only runs in hold; a stacked middle node was kicked 0.15 V below ground
XMseen_p    seen       seen_b     vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMseen_n    seen       seen_b     vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMseen_kp   seen_b     seen       vdda       vdda sg13_lv_pmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, weaker than the set and reset paths
XMseen_kn   seen_b     seen       vss        vss  sg13_lv_nmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u

* its falling edge, the deep level
XMdeep_reset deep_b    held       vdda       vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMdeep_set1 deep_b     seen       deep_set   vss  sg13_lv_nmos w=0.15u l=4u    as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow, level falls after the plate; on top, so deep_set never floats beside its long gate
XMdeep_set2 deep_set   clock_b    vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCdeep_set  deep_set   vss        cap_cmim w=2u l=2u                                                         $ the rising SAMPLE kicked deep_set to -0.095 V at fast_hot
XMdeep_p    deep       deep_b     vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdeep_n    deep       deep_b     vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdeep_kp   deep_b     deep       vdda       vdda sg13_lv_pmos w=0.15u l=8u    as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weaker still, against the slow set path
XMdeep_kn   deep_b     deep       vss        vss  sg13_lv_nmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u

* negative level and its reset
XMlevel     level      restore    vss        vss  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ n-well on vss, so its junctions stay reverse biased
XMrestore   restore    level      vss        vss  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCrestore   held       restore    cap_cmim w=3u l=3u
XCrestore_load restore vss        cap_cmim w=2u l=2u                                                         $ restore swings about 0.6 VDDA, enough to open XMlevel and no more
XCstore     level      vss        cap_cmim w=15u l=15u                                                       $ with the kick capacitors sets both depths
XCfirst     release    level      cap_cmim w=3.5u l=3.5u                                                     $ first depth, with a 1.1 V plate 20 mV inside the limit at ss and ff, 1.08 V
XCsecond    deep_b     level      cap_cmim w=7u l=7u

* clamp gate driver
XMenable    enable     vdda       test_b     vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ enable stops a threshold below VDDA, so XMdown stays inside the limit
XMbleed     enable     enable     vss        vss  sg13_lv_nmos w=0.15u l=16u   as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stops enable creeping up to VDDA
XMup        pullup     test_b     vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_c      clamp_gate vss        pullup     vdda sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cascode, long so its off current into level is small
XMup_off    pullup     test_b     vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds pullup at ground, so XMup never sees VDDA minus level
XCpullup    pullup     vss        cap_cmim w=2u l=2u                                                         $ the falling test_b kicked pullup 0.11 V below ground at slow_cold
XMdown      clamp_gate enable     level      vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, its overlap kicks clamp_gate down when enable falls
XCgate      clamp_gate vss        cap_cmim w=2u l=2u

XMclamp     top        clamp_gate vss        vss  sg13_lv_nmos w=2.5u  l=0.13u as=0.85p  ad=0.85p  ps=5.68u pd=5.68u $ about 0.3 kOhm at slow_cold

.ends top_ground
