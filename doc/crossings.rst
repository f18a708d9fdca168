=========================
Virtrim corner crossings
=========================

1 Crossings
===========

The shortest bench of each block was run once outside CI at the corner
crossings that the specification's ranges allow, with `make -j crossings`
and the configuration sweeps/sweeps.toml, on commits 616ad31 and 1e7a617,
whose blocks and benches differ only in the stress run's step limit (every
switch_stress figure below comes from 1e7a617). Each is one
nominal run (no mismatch) with the drawn comparator and drivers extracted.
The crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_high_cold
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ss_low_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs

2 Results
=========

The figures at each crossing are given below, failures included. The
limits are those of the rows that use each figure.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_low_hot
     - ss_high_cold
     - ss_low_hot
     - ff_slow_passives
     - ss_fast_passives
   * - sampling.sfdr_db (at least 68)
     - 93.6
     - 116.6
     - 103.5
     - 93.6
     - 96.5
   * - switch_stress.device_over_vdda_v (at most 0.1)
     - 0.109, missed
     - 0.072
     - 0.119, missed
     - 0.082
     - 0.085
   * - hold_error.hold_error_lsb (at most 0.1)
     - 5.28, missed
     - 0.0003
     - 0.120, missed
     - 4.48, missed
     - 0.0003
   * - comparator_noise.noise_uv (at most 600)
     - 292
     - 147
     - 215
     - 281
     - 144
   * - comparator_offset.offset_shift_mv (at most 1)
     - 0.094
     - 0.031
     - 0.125
     - 0.063
     - 0.031
   * - carry.carry_step_error_lsb at 0.475, 0.5 and 0.55 V (at most 1)
     - 2, 2, 1, missed
     - 0, 0, 0
     - 0, 0, 0
     - 2, 2, 1, missed
     - 0, 0, 0
   * - carry.offset_lsb and gain_error_pct at 0.5 V (-8 to 8, -2 to 2)
     - -0.5, 1.12
     - -0.5, 1.12
     - -0.5, 1.12
     - 0, 1.00
     - 0, 1.23
   * - power.analog_uw (at most 5 at typical)
     - 0.82
     - 0.76
     - 0.63
     - 1.13
     - 0.56
   * - power.ladder_off_na (at most 10)
     - 1.11
     - 0.0005
     - 0.025
     - 0.037
     - 0.0002

3 Findings
==========

Every block kept working at every crossing. The switch stress missed its
limit at the two hot crossings with a 1.08 V supply, where a 1.1 V input
stands above VDDA: XMinput (drain-source) was the worst device at ff and
XMlift_off (drain-source) at ss. Both cases are kept as rows,
switch_voltage_low_supply (from fast_hot at 1.08 V) and
switch_voltage_slow_hot (from slow_cold at 85 C), and stand in the pending
list with their figures. A first attempt, a 2 um XMbottom_early, did not
change the ff case. The second attempt (Virtrim design notes, section 15)
met both. Runs of the mended switch at single crossings, outside the sweep,
read 0.073 V at ff, 1.08 V, 85 C, 0.069 V at ss, 1.08 V, 85 C and 0.066 V at
ss, 1.32 V, -40 C, and both rows left the pending list. The hold-error and carry misses at the hot crossings are
the top_ground leak that the fast_hot rows already list. The ladder's off
current rose to 1.1 nA at ff, 1.08 V, 85 C, where LADDER_EN_B drives the
power gate only 0.08 V above VR, and stays within its 10 nA.

The hold-error and carry figures above predate the clamp gate below ground
and the three-device sampling switch, and the sweep was not run again. One
hold_error run at ff, 1.08 V, 85 C with the new clamp and the former switch
read 2.05 LSB, because the device-voltage rule lets the clamp gate reach only
-0.044 V at that supply (Virtrim design notes, section 23). It stands in the
pending list as hold_error_low_supply_hot.
