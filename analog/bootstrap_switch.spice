* ------------------------------------------------------------------------------
* bootstrap_switch.spice    Bootstrapped NMOS sampling switch onto the top plate
* ------------------------------------------------------------------------------
* The pull-down of the boosted gate is a three-device stack whose upper gate
* is the boost capacitor's top plate, so the middle node rides one threshold
* below the gate while tracking and no device sees much more than VDDA.
* The capacitor's bottom plate is grounded hard only after a delay, once the
* gate has fallen, because grounding it earlier drags the input through the
* still conducting switch.
*
* The switch is three devices in series. In hold each inner node floats to
* where its two devices leak alike, a few tens of mV above the node below,
* so every device but the lowest has a negative Vgs. A conversion only
* lowers the plates, so the leak runs from the input into a plate that ends
* near ground, and the narrow plate-side device sets it. Longer channels leak
* more in this kit (halo implants), so the devices stay at minimum length.
*
* With the higher on-resistance the plate lags the input for some ns after
* SAMPLE rises, and a fast boost would put the boost and that lag together
* across the plate-side device. XMinput is therefore long and XCbottom loads
* the bottom plate of the boost capacitor, so that plate, and with it the
* gate, climbs slowly enough for the plate to follow. XMinput is not made
* longer still, because its gate is most of the gate load and the boost
* would drop. XCbottom also slows the fall of boot_bottom at the hold edge,
* while the stack pulls the gate down under a boot_top that is still high.
* A 12 um square put XMstack_a 0.36 V over VDDA at slow_cold, so keep it
* near 8 um.
*
* XMtop is narrow for a related reason. A fast first step of the gate
* couples through XMinput's long gate into the input node behind the 1 kOhm
* source, and with XMtop at 2 um that node reached 1.16 V while boot_bottom
* was still at -0.04 V (ff, 1.08 V, 85 C).
* The narrow XMtop in turn loads top_gate less, so XCtop_gate takes the kick
* that the overlaps of XMpullup_a and XMstart put on top_gate as SAMPLE rises.
*
* The falling gate drags switch_inner to about ground, since only junctions
* hold it, and it is left there. The smallest MIM capacitor on it held it
* higher, but at 85 C that charge then leaked into a plate near ground and
* nearly doubled the hold error. With a 1.1 V sample the plate-side
* device carries 1.13 V, inside the limit at a 1.08 V supply.
*
* The falling gate drags switch_mid down, to -0.2 V with a sample at -0.1 V,
* where nothing restores it at -40 C. When the gate is down, lift rises to about
* VDDA minus a threshold and the dummy's channel draws that charge back,
* which leaves switch_mid between the sampled input and about 0.5 V. lift is
* held only weakly in hold, and as SAMPLE rises switch_mid climbs with the
* input before XMlift_off turns on. The dummy's channel couples that climb
* into lift, which went 0.12 V above VDDA at ss, 1.08 V, 85 C before XClift
* was added.
*
* In hold switch_mid floats, so a sample held at -0.1 V followed by an
* input of 1.1 V put 1.19 V across XMswitch_in. XCstep couples input steps
* into switch_mid, which then rises with the input, and XMswitch_in carries
* 0.70 V in that case at slow_cold. Its cost is charge on the held plate
* when the input moves during the hold.
*
* XCstep also couples a fall. While the input stands high at 85 C, the lower
* devices let switch_mid relax to a low plate, and when the input falls back
* within the same hold switch_mid is pushed to -0.3 V, where the switch's
* own channels clamp it. At 85 C XMlift alone lets lift creep to within
* 0.11 V of VDDA, and the dummy then saw up to VDDA + 0.21 V. The off current
* of XMlift_leak holds lift 0.22 to 0.28 V below VDDA at 85 C, which keeps
* the dummy within VDDA + 0.07 V. At -40 C that current is negligible, so
* lift, and with it the restore, is unchanged there.
*
* XMinput's long gate pulls the boost capacitor down with it at the hold
* edge. The weak XMbottom_early holds the bottom plate from the hold edge on,
* so it cannot fall below ground while the input stands at 1.1 V.

.subckt bootstrap_switch in out sample vdda vss

* hold and its delayed copies
XMhold_p    hold       sample     vdda       vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ slow edge keeps the kick on gate nodes small
XMhold_n    hold       sample     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_p    late       hold       vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlate_n    late       hold       vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCpulse     late       vss        cap_cmim w=4u l=4u                                                         $ sets the start pulse to about 0.3 ns
XMdelay_p   hold_late  late       vdda       vdda sg13_lv_pmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, with the capacitor about 1.5 ns
XMdelay_n   hold_late  late       vss        vss  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCdelay     hold_late  vss        cap_cmim w=4u l=4u

* start pulse, nor(hold, late)
XMnor_p1    nor_mid    late       vdda       vdda sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hold input next to the output, so nor_mid is never left floating at VDDA
XMnor_p2    start      hold       nor_mid    vdda sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMnor_n1    start      hold       vss        vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnor_n2    start      late       vss        vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCstart     start      vss        cap_cmim w=2u l=2u                                                         $ damps the kick from the hold edge

* sampling switch, three in series
XMswitch_in     switch_mid   gate   in           vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ minimum length leaks least per unit of Ron
XMswitch_middle switch_inner gate   switch_mid   vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ third device in series, 4.3 to 7.0 kOhm for the three at slow_cold
XMswitch_out    out          gate   switch_inner vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ narrow, its width sets the leak into a plate near ground
XCstep      in         switch_mid cap_cmim w=1.14u l=1.15u                                                $ smallest MIM the kit allows (width 1.14 um, area 1.3 um2)

* switch_mid restore after the hold edge
XMdummy     switch_mid lift       switch_mid vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 0.5u lifts switch_mid by about 0.1 V at slow_cold, against XCstep
XMlift      hold_late  vdda       lift       vss  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ lift stops a threshold below VDDA
XMlift_off  lift       late       vss        vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlift_leak lift       vss        vss        vss  sg13_lv_nmos w=4.8u  l=0.5u  as=1.632p ad=1.632p ps=10.28u pd=10.28u $ off current sets lift at 85 C, long channels leak more in this kit
XClift      lift       vss        cap_cmim w=4u l=4u                                                         $ about 24 fF against the dummy's channel

* boost capacitor and its charging devices
XCboot      boot_top   boot_bottom cap_cmim w=16u l=16u                                                      $ 0.39 pF, boost ratio above 0.9 against the gate load
XMinput     boot_bottom gate      in         vss  sg13_lv_nmos w=0.15u l=25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, the boost takes tens of ns so the plate can follow
XMbottom    boot_bottom hold_late vss        vss  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ holds the bottom plate near ground while the gate charges
XMbottom_early boot_bottom hold   vss        vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ holds boot_bottom above -0.05 V at the hold edge
XCbottom    boot_bottom vss       cap_cmim w=8u l=8u                                                        $ about 0.1 pF, slows the boost to the pace of the plate
XMcharge    boot_top   gate       vdda       boot_top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plate to gate
XMtop       gate       top_gate   boot_top   boot_top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, a fast first step of the gate kicks the input node
XMpullup_a  pullup_mid sample     vdda       vdda sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, its overlap kicks top_gate above VDDA as SAMPLE rises; the stack keeps VDDA minus the input off one device
XMpullup_b  top_gate   vss        pullup_mid vdda sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ strong, a slow top_gate rise bends the hold error at low input
XMstart     top_gate   start      vss        vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, its overlap kicks top_gate
XCtop_gate  top_gate   vss        cap_cmim w=1.14u l=1.15u                                                $ smallest MIM, stands in for the gate load XMtop lost
XMfollow    top_gate   gate       boot_bottom vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* gate pull-down stack
XMstack_a   gate       boot_top   stack_upper vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMstack_b   stack_upper vdda      stack_lower vss sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ stronger than stack_a, shares the drop at the hold edge
XMstack_c   stack_lower hold      vss        vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ weak, so stack_lower does not fall ahead of stack_upper

.ends bootstrap_switch
