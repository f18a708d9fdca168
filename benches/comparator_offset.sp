Virtrim comparator offset at three input common modes
* ------------------------------------------------------------------------------
* comparator_offset.sp    Comparator offset against input common mode
* ------------------------------------------------------------------------------

* Each common mode gets a binary search over the differential input, one
* decision a transient from a reset state, so the found offset carries no
* memory of earlier decisions. Ten steps over +-16 mV resolve 31 uV. The
* decision is read 50 ns after the clock edge.

.option method=gear reltol=1e-4

.include $ROOT/benches/comparator_fixture.spice

.control
set num_threads=1

* Each transient opens a new plot, so the search bounds are kept in shell
* variables rather than vectors.

* tag is the common mode in hundredths of a volt
foreach tag 50 25 0
  alter vcm dc = $tag/100
  set low = -16m
  set high = 16m
  repeat 10
    let middle = ($low + $high)/2
    let half = middle/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    set middle = "$&middle"
    tran 0.1n 0.075u 0 0.1n
    let split = 1e9
    let difference = v(xdut.out_p) - v(xdut.out_n)
    meas tran split find difference at=0.07u > /dev/null
    if split > 1e8
      echo decision not read at tag $tag
      quit 1
    end

    * out_p high means inp was taken as the higher input
    if split > 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset = ($low + $high)/2*1e3
  if abs(offset) > 15.9
    echo offset outside the search range at tag $tag
    quit 1
  end
  echo offset_cm$tag = $&offset
  set offset_$tag = "$&offset"
end

let shift_25 = abs($offset_25 - $offset_50)
let shift_0 = abs($offset_0 - $offset_50)
let offset_shift_mv = shift_0
if shift_25 > shift_0
  let offset_shift_mv = shift_25
end
print offset_shift_mv
.endc

.end
