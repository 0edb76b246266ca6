* grulow start-up: 1 us and 100 us supply ramps, and a start with both outputs held high, in the 2.5 mhz range. The
* 10 mhz range is the startup_10m bench, so that the mismatch row runs this range alone
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

.param ramp=1u hold=0
VSUPPLY vdd 0 dc 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
VTEST test 0 dc 0
VSTEP step 0 dc 0
* a RANGE pin tied high rises with the supply
VRANGE range 0 dc {vdd*range_on} pwl(0 0 1u 0 {1u+ramp} {vdd*range_on})
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* both stages' outputs clamped to vdd - 0.2 v, released when the ramp ends
BHOLD hold_level 0 v = v(vdd) - 0.2
VRELEASE release 0 dc 0 pwl(0 {hold} {1u+ramp} {hold} {1u+ramp+10n} 0)
SHOLDP outp hold_level release 0 clamp
SHOLDN outn hold_level release 0 clamp
SHOLDSP xdut.stage_p hold_level release 0 clamp
SHOLDSN xdut.stage_n hold_level release 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn vocm
* settled within 1 mv of the final outputs, differential and common mode against vocm, as range_change reads
* them, so that a sample's offset is not taken for a slow start. A final state more than 50 mv from the
* ideal one (a latched output) or still drifting counts as never settled. Each run ends 14 us after its ramp,
* so a start slower than that reads as never settled, which fails the 20 us row
let band = 1m
let limit = 50m
* the error is forced high before the ramp, so that a settled start still gives a crossing

* fast ramp
tran 10n 16u 0 10n uic
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran difference_fast_end find difference at=16u
meas tran common_fast_end find common at=16u
meas tran difference_fast_early find difference at=12u
meas tran common_fast_early find common at=12u
let error = abs(difference - difference_fast_end) + abs(common - common_fast_end) + 2*band*(time lt 1u)
meas tran last_fast when error=band cross=last
let drift_fast = abs(difference_fast_end - difference_fast_early) + abs(common_fast_end - common_fast_early)
let wrong_fast = abs(difference_fast_end) + abs(common_fast_end)
let fast_us = ((last_fast - 2u)*(last_fast gt 2u) + 1e3*(drift_fast gt band/2) + 1e3*(wrong_fast gt limit))*1e6
set fast = "$&fast_us"

* slow ramp
alterparam ramp=100u
reset
tran 50n 116u 0 50n uic
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran difference_slow_end find difference at=116u
meas tran common_slow_end find common at=116u
meas tran difference_slow_early find difference at=112u
meas tran common_slow_early find common at=112u
let error = abs(difference - difference_slow_end) + abs(common - common_slow_end) + 2*band*(time lt 1u)
meas tran last_slow when error=band cross=last
let drift_slow = abs(difference_slow_end - difference_slow_early) + abs(common_slow_end - common_slow_early)
let wrong_slow = abs(difference_slow_end) + abs(common_slow_end)
let slow_us = ((last_slow - 101u)*(last_slow gt 101u) + 1e3*(drift_slow gt band/2) + 1e3*(wrong_slow gt limit))*1e6
set slow = "$&slow_us"

* fast ramp with both outputs held at vdd - 0.2 v
alterparam ramp=1u
alterparam hold=1
reset
tran 10n 16u 0 10n uic
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran difference_held_end find difference at=16u
meas tran common_held_end find common at=16u
meas tran difference_held_early find difference at=12u
meas tran common_held_early find common at=12u
let error = abs(difference - difference_held_end) + abs(common - common_held_end) + 2*band*(time lt 1u)
meas tran last_held when error=band cross=last
let drift_held = abs(difference_held_end - difference_held_early) + abs(common_held_end - common_held_early)
let wrong_held = abs(difference_held_end) + abs(common_held_end)
let held_us = ((last_held - 2u)*(last_held gt 2u) + 1e3*(drift_held gt band/2) + 1e3*(wrong_held gt limit))*1e6
set held = "$&held_us"

compose settles values $fast $slow $held
let t_settle_us = vecmax(settles)
echo "fast_us = $fast"
echo "slow_us = $slow"
echo "held_us = $held"
print t_settle_us
.endc
