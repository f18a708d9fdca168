Virtrim sampling near Nyquist: 46.9 kHz sine sampled on both arrays
* ------------------------------------------------------------------------------
* sampling_nyquist.sp    Sampled sine near Nyquist, SFDR
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

.include $ROOT/benches/sampling_fixture.spice

* 15 cycles in 32 frames, so the series switch's input-dependent delay meets
* the steepest input that the converter samples
.param cycles = 15
.param frames = 32

.save v(vdda) v(inp) v(inn) v(topp) v(topn) v(sample)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Sampled sine
* ------------------------------------------------------------------------------

* read as in the sampling bench, in frames 1 to 32
tran 10u 322.5u 12.5u 1u uic
let held = v(topp) - v(topn)
linearize held
wrdata samples.txt held
.endc

.end
