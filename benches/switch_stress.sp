Virtrim switch stress: 10% beyond full scale, test-mode entry, frame end and reset
* ------------------------------------------------------------------------------
* switch_stress.sp    Switch device voltages, input beyond full scale
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

.include $ROOT/benches/sampling_fixture.spice

.param stress = 1

* ------------------------------------------------------------------------------
* Controls, as at the top level
* ------------------------------------------------------------------------------

* Test mode: the top plates are grounded in frames 3 and 5, after the N and
* then the P input has peaked at 1.1 V, by one pulse placed twice, in series.
* It does not repeat, so the low-hold frames keep their held plates.
.param ground_on  = {rise+2u}
.param ground_off = {rise+9u}
.subckt ground_pulse plus minus start=0
Vpulse plus minus PWL(0 0
+ {ground_on} 0 {ground_on+edge} {vdd}
+ {ground_on+1n} {vdd} {ground_on+5n} {vdd} {ground_on+20n} {vdd}
+ {ground_off} {vdd} {ground_off+edge} 0
+ {ground_off+1n} 0 {ground_off+5n} 0 {ground_off+20n} 0) td={start}
.ends ground_pulse
Xground3 topgnd_l  ground_5 ground_pulse start={3*frame}
Xground5 ground_5  0        ground_pulse start={5*frame}
Xground_cell gnd_en topgnd_l vdda 0 sg13g2_buf_2
Xground_load gnd_en 0 cap_cmim w=5u l=5u

* HI and MID arrive inverted, as from the logic, through one kit cell a
* driver input as at the top level. Every bottom plate holds VR, except in
* the test frames and the last two frames. In the test frames the N array in
* frame 3, and the P array in frame 5, takes the largest test pattern as the
* controller applies it: every bottom plate falls to VBETA half a period after
* TOPGND rises, goes on to ground half a period later, and is back at VR half
* a period after TOPGND falls. The plate then dips below ground while its
* input still sits near 1.1 V.
*
* Frames 9 and 10 sample P at 1.1 V and N at -0.1 V, and the comparator
* clock runs for the two decisions.
* Decision 1 drops the largest P capacitor and decision 2 the other nine,
* which leaves the plate where a conversion of this input ends. In frame 9
* the P array returns to VR at the start of the next P0, from the same edge
* as SAMPLE. In frame 10 a reset at P5 returns it while SAMPLE stays low and
* the clock stops. The largest capacitor switches on its own because ten
* drivers at once leave the whole P array floating in their break-before-make
* gap, where the gate kick of the VR switches lifted it by 70 mV.
.param entry  = {rise+2u+period/2}
.param settle = {entry+period/2}
.param leave  = {rise+9u+period/2}
.param decide = {rise+3.5*period}
.param reset  = {10*frame+rise+5*period}
Vhin hin_l 0 PWL(0 0
+ {3*frame+entry} 0 {3*frame+entry+edge} {vdd}
+ {3*frame+leave} {vdd} {3*frame+leave+edge} 0)
Vmidn midn_l 0 PWL(0 0 1u {vdd}
+ {3*frame+entry} {vdd} {3*frame+entry+edge} 0
+ {3*frame+settle} 0 {3*frame+settle+edge} {vdd})
Vhip9 hip9_l 0 PWL(0 0
+ {5*frame+entry} 0 {5*frame+entry+edge} {vdd} {5*frame+leave} {vdd} {5*frame+leave+edge} 0
+ {9*frame+decide} 0 {9*frame+decide+edge} {vdd}
+ {10*frame+rise} {vdd} {10*frame+rise+edge} 0 {10*frame+rise+1n} 0 {10*frame+rise+5n} 0 {10*frame+rise+20n} 0
+ {10*frame+decide} 0 {10*frame+decide+edge} {vdd}
+ {reset} {vdd} {reset+edge} 0 {reset+1n} 0 {reset+5n} 0 {reset+20n} 0)
Vhip_rest hip_rest_l 0 PWL(0 0
+ {5*frame+entry} 0 {5*frame+entry+edge} {vdd} {5*frame+leave} {vdd} {5*frame+leave+edge} 0
+ {9*frame+decide+period} 0 {9*frame+decide+period+edge} {vdd}
+ {10*frame+rise} {vdd} {10*frame+rise+edge} 0 {10*frame+rise+1n} 0 {10*frame+rise+5n} 0 {10*frame+rise+20n} 0
+ {10*frame+decide+period} 0 {10*frame+decide+period+edge} {vdd}
+ {reset} {vdd} {reset+edge} 0 {reset+1n} 0 {reset+5n} 0 {reset+20n} 0)
Vmidp midp_l 0 PWL(0 0 1u {vdd}
+ {5*frame+entry} {vdd} {5*frame+entry+edge} 0
+ {5*frame+settle} 0 {5*frame+settle+edge} {vdd})

Xhip_cell9   hip9   hip9_l      vdda 0 sg13g2_inv_1
Xhip_cell8   hip8   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell7   hip7   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell6   hip6   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell5   hip5   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell4   hip4   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell3   hip3   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell2   hip2   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell1   hip1   hip_rest_l  vdda 0 sg13g2_inv_1
Xhip_cell0   hip0   hip_rest_l  vdda 0 sg13g2_inv_1
Xmidp_cell9  midp9  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell8  midp8  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell7  midp7  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell6  midp6  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell5  midp5  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell4  midp4  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell3  midp3  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell2  midp2  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell1  midp1  midp_l      vdda 0 sg13g2_inv_1
Xmidp_cell0  midp0  midp_l      vdda 0 sg13g2_inv_1
Xhin_cell9   hin9   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell8   hin8   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell7   hin7   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell6   hin6   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell5   hin5   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell4   hin4   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell3   hin3   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell2   hin2   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell1   hin1   hin_l       vdda 0 sg13g2_inv_1
Xhin_cell0   hin0   hin_l       vdda 0 sg13g2_inv_1
Xmidn_cell9  midn9  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell8  midn8  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell7  midn7  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell6  midn6  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell5  midn5  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell4  midn4  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell3  midn3  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell2  midn2  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell1  midn1  midn_l      vdda 0 sg13g2_inv_1
Xmidn_cell0  midn0  midn_l      vdda 0 sg13g2_inv_1

* The ladder is on from TOPGND's rise to the return to VR in both test frames.
Vladder ladder_l 0 PWL(0 0 1u {vdd}
+ {3*frame+ground_on} {vdd} {3*frame+ground_on+edge} 0
+ {3*frame+leave} 0 {3*frame+leave+edge} {vdd}
+ {5*frame+ground_on} {vdd} {5*frame+ground_on+edge} 0
+ {5*frame+leave} 0 {5*frame+leave+edge} {vdd})
Xladder_cell ladder_en_b ladder_l vdda 0 sg13g2_buf_1

* comparator clock, high in the first half of P3 and P4 in frames 9 and 10,
* the two decisions that the HI patterns take
Vclock9  clock_mid 0         PULSE(0 {vdd} {9*frame+rise+3*period} {edge} {edge} {period/2-edge} {period} 2)
Vclock10 clk_l     clock_mid PULSE(0 {vdd} {10*frame+rise+3*period} {edge} {edge} {period/2-edge} {period} 2)
Xclock_cell clk clk_l vdda 0 sg13g2_buf_2

* Gear integration once stopped with a time step too small at the first
* rising edge of the comparator clock in frame 9, at slow_cold. Step windows
* over 30 ns from 5 ns before each rising edge keep it running.
.param window_step = 2n
Xwindow3 step_window start={9*frame+rise+3*period-5n} repeat={frame}
Xwindow4 step_window start={9*frame+rise+4*period-5n} repeat={frame}
.include $ROOT/benches/step_windows.spice

.save v(vdda) v(inp) v(inn) v(topp) v(topn) v(sample) v(gnd_en) v(clk)
.save v(xswitch_p.hold) v(xswitch_p.late) v(xswitch_p.hold_late) v(xswitch_p.nor_mid) v(xswitch_p.start)
.save v(xswitch_p.switch_mid) v(xswitch_p.switch_inner) v(xswitch_p.gate) v(xswitch_p.boot_top) v(xswitch_p.boot_bottom) v(xswitch_p.top_gate)
.save v(xswitch_p.pullup_mid) v(xswitch_p.stack_upper) v(xswitch_p.stack_lower) v(xswitch_p.lift)
.save v(xswitch_n.hold) v(xswitch_n.late) v(xswitch_n.hold_late) v(xswitch_n.nor_mid) v(xswitch_n.start)
.save v(xswitch_n.switch_mid) v(xswitch_n.switch_inner) v(xswitch_n.gate) v(xswitch_n.boot_top) v(xswitch_n.boot_bottom) v(xswitch_n.top_gate)
.save v(xswitch_n.pullup_mid) v(xswitch_n.stack_upper) v(xswitch_n.stack_lower) v(xswitch_n.lift)
.save v(vr)
.save v(xground_p.test_b) v(xground_p.slow_mid) v(xground_p.late_b) v(xground_p.ground_late) v(xground_p.held_mid) v(xground_p.held) v(xground_p.held_b) v(xground_p.held_late) v(xground_p.late_fall) v(xground_p.enable)
.save v(xground_p.guard_gate) v(xground_p.kick_mid) v(xground_p.kick) v(xground_p.level) v(xground_p.restore) v(xground_p.partner) v(xground_p.pullup) v(xground_p.clamp_gate)
.save v(xground_n.test_b) v(xground_n.slow_mid) v(xground_n.late_b) v(xground_n.ground_late) v(xground_n.held_mid) v(xground_n.held) v(xground_n.held_b) v(xground_n.held_late) v(xground_n.late_fall) v(xground_n.enable)
.save v(xground_n.guard_gate) v(xground_n.kick_mid) v(xground_n.kick) v(xground_n.level) v(xground_n.restore) v(xground_n.partner) v(xground_n.pullup) v(xground_n.clamp_gate)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Device voltages, 10% beyond full scale
* ------------------------------------------------------------------------------

tran 10u 105.6u 0 50n uic
let finish = time[length(time)-1]
let worst = 0
let zero = 0*v(vdda)

* frame 8 on its own, the input that rises and falls within one hold; the
* return of the P array at the end of frame 9 and the tracking after it; the
* reset in frame 10 and the held plates after it
let in_frame_8   = (time gt 80e-6) & (time lt 90e-6)
let in_frame_end = (time gt 100.4e-6) & (time lt 102e-6)
let in_reset     = time gt 104e-6
let worst_frame_8   = 0
let worst_frame_end = 0
let worst_reset     = 0
set worst_frame_8_device   = none
set worst_frame_end_device = none
set worst_reset_device     = none

* gate, drain and source of every device, in the order of the netlists
set gates   = ( sample sample hold hold late late late hold hold late gate gate gate lift vdda late vss gate hold_late hold gate top_gate sample vss start gate boot_top vdda hold )
set drains  = ( hold hold late late hold_late hold_late nor_mid start start start switch_mid switch_inner out switch_mid hold_late lift lift boot_bottom boot_bottom boot_bottom boot_top gate pullup_mid top_gate top_gate top_gate gate stack_upper stack_lower )
set sources = ( vdda vss vdda vss vdda vss vdda nor_mid vss vss in switch_mid switch_inner switch_mid lift vss vss in vss vss vdda boot_top vdda pullup_mid vss boot_bottom stack_upper stack_lower vss )
set devices = ( hold_p hold_n late_p late_n delay_p delay_n nor_p1 nor_p2 nor_n1 nor_n2 switch_in switch_middle switch_out dummy lift lift_off lift_leak input bottom bottom_early charge top pullup_a pullup_b start follow stack_a stack_b stack_c )
* top_ground, in the order of its netlist
set gates   = ( $gates gnd_en gnd_en gnd_en vss gnd_en late_b late_b sample ground_late sample ground_late held held held_b held_b vdda gnd_en gnd_en vdda vdda held_late guard_gate held_b restore partner restore test_b enable test_b enable clamp_gate )
set drains  = ( $drains test_b test_b slow_mid late_b late_b ground_late ground_late held_mid held held held held_b held_b held_late held_late late_fall enable enable guard_gate guard_gate kick_mid kick kick level restore partner pullup clamp_gate pullup clamp_gate top )
set sources = ( $sources vdda vss vdda slow_mid vss vdda vss vdda held_mid vss vss vdda vss vdda late_fall vss vr vss vr vss vdda kick_mid vr vss vss vss vdda pullup vss level vss )
set devices = ( $devices test_p test_n slow_p slow_r slow_n late_p late_n held_p1 held_p2 held_n1 held_n2 held_bp held_bn held_lp held_ln held_lr enable_p enable_n guard_p guard_n kick_up kick_guard kick_down level restore partner up up_c up_off down clamp )
set worst_device = none

foreach side p n
  let node_vdda   = v(vdda)
  let node_vss    = zero
  let node_vr     = v(vr)
  let node_sample = v(sample)
  let node_gnd_en = v(gnd_en)
  let node_in     = v(in{$side})
  let node_out    = v(top{$side})
  let node_top    = v(top{$side})
  foreach inner hold late hold_late nor_mid start switch_mid switch_inner lift gate boot_top boot_bottom top_gate pullup_mid stack_upper stack_lower
    let node_{$inner} = v(xswitch_{$side}.{$inner})
  end
  foreach inner test_b slow_mid late_b ground_late held_mid held held_b held_late late_fall enable guard_gate kick_mid kick level restore partner pullup clamp_gate
    let node_{$inner} = v(xground_{$side}.{$inner})
  end
  let index = 0
  foreach gate $gates
    let index = index + 1
    set drain = $drains[$&index]
    set source = $sources[$&index]
    let gate_source_trace  = abs(node_{$gate} - node_{$source})
    let gate_drain_trace   = abs(node_{$gate} - node_{$drain})
    let drain_source_trace = abs(node_{$drain} - node_{$source})
    let gate_source  = vecmax(gate_source_trace)
    let gate_drain   = vecmax(gate_drain_trace)
    let drain_source = vecmax(drain_source_trace)
    let largest_trace = max(max(gate_source_trace, gate_drain_trace), drain_source_trace)
    let part_largest = vecmax(largest_trace*in_frame_8)
    if part_largest > worst_frame_8
      let worst_frame_8 = part_largest
      set worst_frame_8_device = "$side $devices[$&index]"
    end
    let part_largest = vecmax(largest_trace*in_frame_end)
    if part_largest > worst_frame_end
      let worst_frame_end = part_largest
      set worst_frame_end_device = "$side $devices[$&index]"
    end
    let part_largest = vecmax(largest_trace*in_reset)
    if part_largest > worst_reset
      let worst_reset = part_largest
      set worst_reset_device = "$side $devices[$&index]"
    end
    if gate_source > worst
      let worst = gate_source
      set worst_device = "$side $devices[$&index] gate-source"
    end
    if gate_drain > worst
      let worst = gate_drain
      set worst_device = "$side $devices[$&index] gate-drain"
    end
    if drain_source > worst
      let worst = drain_source
      set worst_device = "$side $devices[$&index] drain-source"
    end
  end
end

* dummy on switch_mid, stressed when lift is held weakly
let dummy_worst = 0
foreach side p n
  let dummy_worst = max(dummy_worst, vecmax(abs(v(xswitch_{$side}.lift) - v(xswitch_{$side}.switch_mid))))
end

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------

* SAMPLE, TOPGND and the comparator clock beyond either rail, the kit cells'
* own overshoot on the 0.1 ns edges
let control_beyond = 0
foreach line sample gnd_en clk
  let beyond = max(vecmax(v({$line}) - v(vdda)), vecmax(-v({$line})))
  echo "$line beyond a rail: $&beyond V"
  let control_beyond = max(control_beyond, beyond)
end

* A stress run that stopped early would understate the figure, so none is
* printed then.
if finish > 105.5e-6
  let top = vecmax(v(vdda))
  let over_vdda = worst - top
  echo "max_device_v = $&worst"
  echo "device_over_vdda_v = $&over_vdda"
  echo "largest: $worst_device"
  let part_over = worst_frame_8 - top
  echo "moving_hold_over_vdda_v = $&part_over"
  echo "largest in frame 8: $worst_frame_8_device"
  let part_over = worst_frame_end - top
  echo "frame_end_over_vdda_v = $&part_over"
  echo "largest at the frame end: $worst_frame_end_device"
  let part_over = worst_reset - top
  echo "reset_over_vdda_v = $&part_over"
  echo "largest after the reset: $worst_reset_device"
  let part_over = dummy_worst - top
  echo "dummy_over_vdda_v = $&part_over"
  echo "control_beyond_rail_v = $&control_beyond"
else
  echo "stress run stopped at $&finish s"
end
.endc

.end
