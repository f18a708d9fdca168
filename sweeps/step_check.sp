Virtrim comparator decision against the transient step control
* ------------------------------------------------------------------------------
* step_check.sp    Comparator trip point against step control
* ------------------------------------------------------------------------------

* The trip point at 0, 0.25 and 0.5 V common mode is found by a 12-step
* binary search (8 uV) for each step control, with the frame benches'
* integration method.
* Each transient makes two decisions on the same input and reads the second,
* so that the output latch holds a real state, not the balanced one that the
* operating point leaves. The step controls are a 50 ns limit alone, the
* frame benches' decision windows with their 50 ns limit, and a 25 ps limit
* as the reference.

.option method=trap reltol=1e-3 trtol=1

.include $ROOT/benches/comparator_fixture.spice

.param window_start = 1
.param window_step  = 2n
Xwindow decision_window start={window_start} repeat=714.2857n
.include $ROOT/benches/step_windows.spice

.control
set num_threads=1

* settings 1 to 3: no window with a 50 ns limit, windows with a 50 ns limit,
* then no window with a 25 ps limit; tag is the common mode in hundredths of
* a volt
set limits = ( 50n 50n 25p )
foreach setting 1 2 3
  if $setting = 2
    alterparam window_start = 15n
    reset
  end
  if $setting = 3
    alterparam window_start = 1
    reset
  end
  set limit = $limits[$setting]
  foreach tag 0 25 50
    alter vcm dc = $tag/100
    set low = -16m
    set high = 16m
    repeat 12
      let middle = ($low + $high)/2
      let half = middle/2
      alter vhalfp dc = $&half
      alter vhalfn dc = $&half
      set middle = "$&middle"
      tran 10n 0.95u 0 $limit
      let split = 1e9
      let difference = v(xdut.out_p) - v(xdut.out_n)
      meas tran split find difference at=0.92u > /dev/null
      if split > 1e8
        echo decision not read with $setting at tag $tag
        quit 1
      end
      if split > 0
        set high = $middle
      else
        set low = $middle
      end
    end
    let trip_uv = ($low + $high)/2*1e6
    echo trip point, setting $setting, limit $limit, common mode $tag: $&trip_uv uV
  end
end
.endc

.end
