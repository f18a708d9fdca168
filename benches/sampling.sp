Virtrim sampling: full-scale sine sampled on both arrays
* ------------------------------------------------------------------------------
* sampling.sp    Sampled sine on both arrays, SFDR
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

.include $ROOT/benches/sampling_fixture.spice

.csparam frames = {frames}

.save v(vdda) v(inp) v(inn) v(topp) v(topn) v(sample)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Sampled sine
* ------------------------------------------------------------------------------

* The held difference is read 0.57 us after SAMPLE has fallen in frames 1 to
* frames. The 10 us step puts linearize on exactly those instants. The held
* plates need no step limit finer than 1 us, and the switch edges set their
* own, much shorter steps.
let stop = 12.5u + (frames - 1)*10u
tran 10u $&stop 12.5u 1u uic
let held = v(topp) - v(topn)
linearize held
wrdata samples.txt held
.endc

.end
