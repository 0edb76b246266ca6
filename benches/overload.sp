* grulow overload recovery: a 3.2 v differential input step held for 10 us, in both ranges
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc 0 pwl(0 0 18u 0 18.01u {vdd})

* each input 1.6 v from vdd/2, twice the full-scale input, so both outputs clip
.param swing=1.6
VINP source_p 0 dc {vdd/2} pwl(0 {vdd/2} 1u {vdd/2} 1.01u {vdd/2 + swing} 11u {vdd/2 + swing} 11.01u {vdd/2}
+ 21u {vdd/2} 21.01u {vdd/2 + swing} 31u {vdd/2 + swing} 31.01u {vdd/2})
VINN source_n 0 dc {vdd/2} pwl(0 {vdd/2} 1u {vdd/2} 1.01u {vdd/2 - swing} 11u {vdd/2 - swing} 11.01u {vdd/2}
+ 21u {vdd/2} 21.01u {vdd/2 - swing} 31u {vdd/2 - swing} 31.01u {vdd/2})

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn vdd
tran 20n 38u

* recovery: from the release until the differential output stays within 1 mv of its value at the end of the
* interval. A final value still drifting, or more than 50 mv from zero, counts as never recovered
let band = 1m
let limit = 50m
let difference = v(outp) - v(outn)

meas tran final avg difference from=17u to=18u
meas tran before avg difference from=16u to=17u
let error = abs(difference - final)
meas tran last when error=band cross=last from=11u to=18u
let overload_recovery_us = (last - 11.01u)*1e6 + 1e3*(abs(final - before) gt band/2) + 1e3*(abs(final) gt limit)

meas tran final_10m avg difference from=37u to=38u
meas tran before_10m avg difference from=36u to=37u
let error = abs(difference - final_10m)
meas tran last_10m when error=band cross=last from=31u to=38u
let overload_recovery_10m_us = (last_10m - 31.01u)*1e6 + 1e3*(abs(final_10m - before_10m) gt band/2) + 1e3*(abs(final_10m) gt limit)
print overload_recovery_us overload_recovery_10m_us

* the outputs' largest excursions beyond the rails, negative while they stay inside
let higher = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
let lower = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
let overload_above_vdd_mv = vecmax(higher - v(vdd))*1e3
let overload_below_vss_mv = -vecmin(lower)*1e3
print overload_above_vdd_mv overload_below_vss_mv
.endc
