Comparator input-referred noise
* ------------------------------------------------------------------------------
* comparator_noise.sp    Comparator input-referred noise from .noise
* ------------------------------------------------------------------------------

* The preamplifier integrates the pair current on di_p and di_n until the latch
* starts to regenerate, which weights the pair noise by a boxcar of length
* T_int. A transient at each common mode gives T_int, from clk rising to the
* latch's onset, and the di level at that moment. .noise then runs with clk
* high, the tail switch on and di held at half that level. The input-referred
* density is weighted by sinc^2(pi f T_int) and integrated from 1 kHz, which
* equals the density times 1/(2 T_int) for white noise and also counts flicker
* noise. The figure is the worse of 0 V and 0.5 V common mode.

* T_int ends at the latch's onset, taken where the first latch output has
* fallen 2% below VDDA as the foot devices begin to pull it down. A later
* point such as 0.9 VDDA adds the time taken to discharge the out nodes, which
* wiring on out_p and out_n stretches. The input still counts with falling
* weight for a few nanoseconds after the onset, so the figure errs high.

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

* The dc values set the .noise operating point (clk high), the waveforms the
* transient.
Vdda     vdda     0        dc {vdd}  pwl(0 0 1u {vdd})
Vclk     clk_src  0        dc {vdd}  pulse(0 {vdd} 2u 1n 1n 356n 714n)
Rclk     clk_src  clk_in   50
Xclk     clk      clk_in   vdda 0    sg13g2_buf_2

* ------------------------------------------------------------------------------
* Inputs and loads
* ------------------------------------------------------------------------------

* The source resistors are noiseless because the top-plate noise is counted
* as kT/C elsewhere. The transient sees +1 mV so that the latch trips cleanly.
Vcm      cm       0        dc 0
Vsig     sig_p    cm       dc 0      ac 1  pwl(0 1m 1 1m)
Rinp     sig_p    inp      1k        noisy=0
Rinn     cm       inn      1k        noisy=0

Xdut     inp inn clk dec decb vdda 0 comparator
Xloadp   dec_buf  dec      vdda 0    sg13g2_buf_1
Xloadn   decb_buf decb     vdda 0    sg13g2_buf_1

* ------------------------------------------------------------------------------
* Integration-phase bias for .noise
* ------------------------------------------------------------------------------

* These resistors are open (1e12) in the transient and 1 Ohm for .noise, where
* they hold di_p and di_n at the mid-integration level and keep the tail switch
* on. Hsense turns the differential pair current into a voltage.
Rholdp   xdut.di_p   hold_p  1e12     noisy=0
Rholdn   xdut.di_n   hold_n  1e12     noisy=0
Rrun     xdut.run_b  0       1e12     noisy=0
Vholdp   hold_p      0       dc 0
Vholdn   hold_n      0       dc 0
Hsense   sense       0       poly(2)  Vholdp Vholdn 0 1e6 -1e6

.control
set num_threads=1
set worst = 0

* tag is the common mode in tenths of a volt
foreach tag 0 05

  * integration time from the second decision, measures kept off the figures
  alter vcm dc = $tag/10
  alter rholdp = 1e12
  alter rholdn = 1e12
  alter rrun = 1e12
  tran 0.1n 3.07u
  let vdd_level = -1
  let t_clock = -1
  let t_onset = -1
  let v_onset = -1
  meas tran vdd_level find v(vdda) at=2.5u > /dev/null
  let half = vdd_level/2
  let onset_level = 0.98*vdd_level
  let out_low = (v(xdut.out_p) + v(xdut.out_n) - abs(v(xdut.out_p) - v(xdut.out_n)))/2
  meas tran t_clock when v(clk)=$&half rise=2 > /dev/null
  meas tran t_onset when out_low=$&onset_level fall=1 from=2.7u > /dev/null
  let t_int = t_onset - t_clock
  meas tran v_onset find v(xdut.di_n) at=$&t_onset > /dev/null
  let ok = 0
  let ok = vdd_level gt 1 and t_clock gt 2.7u and t_int gt 0 and t_int lt 357n and v_onset gt 0.05
  if ok = 0
    echo integration time not measured at tag $tag
    quit 1
  end
  let t_int_ns = t_int*1e9
  echo integration_ns_cm$tag = $&t_int_ns
  let v_hold = v_onset/2
  set t_int = $&t_int

  * operating point: the pair must carry current
  alter vholdp dc = $&v_hold
  alter vholdn dc = $&v_hold
  alter rholdp = 1
  alter rholdn = 1
  alter rrun = 1
  op
  let ok = 0
  let ok = i(vholdp) gt 10n and i(vholdp) lt 100u
  if ok = 0
    echo preamplifier not biased at tag $tag
    quit 1
  end

  * weighted input-referred noise
  noise v(sense) vsig dec 20 1k 10G
  setplot previous
  let x = pi*frequency*$t_int
  let density_min = vecmin(inoise_spectrum)
  let density_max = vecmax(inoise_spectrum)
  let weighted = integ(inoise_spectrum^2*(sin(x)/x)^2)
  let noise = sqrt(weighted[length(weighted) - 1])*1e6
  let ok = 0
  let ok = density_min gt 1e-10 and density_max lt 1e-3 and noise gt 10 and noise lt 1e4
  if ok = 0
    echo device noise missing or out of range at tag $tag
    quit 1
  end
  echo noise_uv_cm$tag = $&noise
  if noise gt $worst
    set worst = "$&noise"
  end
end

let noise_uv = $worst
print noise_uv
.endc

.end
