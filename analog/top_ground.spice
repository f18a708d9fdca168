* ------------------------------------------------------------------------------
* top_ground.spice    Test-mode clamp from the top plate to ground
* ------------------------------------------------------------------------------
* One device, not a stacked pair. The floating middle node of a pair is left
* about 0.14 V below ground by the channel charge when gnd_en falls, and at
* slow_cold it stays there, so the upper device sees more than VDDA + 0.1 V
* once the plate samples 1.1 V.
*
* Off, with its gate at ground, the clamp leaks 2.9 nA from a plate at 0.5 V
* at fast_hot and 4.0 nA into a plate at -0.05 V. A pair of the same on
* resistance leaks 2.4 and 5.0 nA, and three in series 2.8 and 6.5 nA, so
* stacking does not pay here. A narrower device would leak less but lets the
* plate dip further when a test pattern lands, and the dip adds to this
* device's own gate-source voltage.

.subckt top_ground top gnd_en vss

XMclamp  top gnd_en vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 0.3 kOhm at slow_cold

.ends top_ground
