* grulow range change: outputs settling after each RANGE edge in normal and test mode, and the decoded edges
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

* RANGE edges at 1, 23, 60 and 82 us, TEST raised at 45 us, 10 ns edges through 50 ohm
* range_on picks the range the run starts in, and the figures are named for a start in the 2.5 MHz range
VSUPPLY vdd 0 dc {vdd}
VRANGE range_source 0 dc {vdd*range_on} pwl(0 {vdd*range_on} 1u {vdd*range_on} 1.01u {vdd*(1-range_on)}
+ 23u {vdd*(1-range_on)} 23.01u {vdd*range_on} 60u {vdd*range_on} 60.01u {vdd*(1-range_on)}
+ 82u {vdd*(1-range_on)} 82.01u {vdd*range_on})
RRANGE range_source range 50
VTEST test_source 0 dc 0 pwl(0 0 45u 0 45.01u {vdd})
RTEST test_source test 50
VSTEP step 0 dc 0
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn xdut.rg xdut.tm vdd xdut.vddl xdut.stage_p xdut.stage_n xdut.xin.cf_bank_p xdut.xin.cf_bank_n
+ xdut.passive_p xdut.passive_n xdut.ca_bank_p xdut.ca_bank_n
tran 10n 104u 0 20n
let band = 1m
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2

* decoded edges, counted at half of VDDL
let rg_high = v(xdut.rg) gt 0.45*v(vdd)
let tm_high = v(xdut.tm) gt 0.45*v(vdd)
let points = length(rg_high)
let rg_steps = abs(rg_high[1,points-1] - rg_high[0,points-2])
let tm_steps = abs(tm_high[1,points-1] - tm_high[0,points-2])
let normal_mode = time[1,points-1] lt 45u
let rg_edges_normal = mean(rg_steps*normal_mode)*length(rg_steps)
let rg_edges_test = mean(rg_steps*(1 - normal_mode))*length(rg_steps)
let tm_edges = mean(tm_steps)*length(tm_steps)

* settling after each edge: the last time that the differential or common-mode error against the value
* at the end of the 22 us window crosses 1 mV. The error is forced high for 10 ns after the edge, so a
* clean edge still gives a crossing. An output still moving by more than half the band over the last
* 4 us of the window counts as unsettled.
meas tran difference_up_end find difference at=23u
meas tran common_up_end find common at=23u
meas tran difference_up_early find difference at=19u
meas tran common_up_early find common at=19u
let error_up = (abs(difference - difference_up_end) + abs(common - common_up_end)
+ + abs(abs(difference - difference_up_end) - abs(common - common_up_end)))/2 + 2*band*(time lt 1.02u)
meas tran last_up when error_up=band cross=last from=1u to=23u
let drift_up = abs(difference_up_end - difference_up_early) + abs(common_up_end - common_up_early)
let range_up_us = (last_up - 1u)*1e6 + 1e3*(drift_up gt band/2)

meas tran difference_down_end find difference at=45u
meas tran common_down_end find common at=45u
meas tran difference_down_early find difference at=41u
meas tran common_down_early find common at=41u
let error_down = (abs(difference - difference_down_end) + abs(common - common_down_end)
+ + abs(abs(difference - difference_down_end) - abs(common - common_down_end)))/2 + 2*band*(time lt 23.02u)
meas tran last_down when error_down=band cross=last from=23u to=45u
let drift_down = abs(difference_down_end - difference_down_early) + abs(common_down_end - common_down_early)
let range_down_us = (last_down - 23u)*1e6 + 1e3*(drift_down gt band/2)

meas tran difference_up_test_end find difference at=82u
meas tran common_up_test_end find common at=82u
meas tran difference_up_test_early find difference at=78u
meas tran common_up_test_early find common at=78u
let error_up_test = (abs(difference - difference_up_test_end) + abs(common - common_up_test_end)
+ + abs(abs(difference - difference_up_test_end) - abs(common - common_up_test_end)))/2
+ + 2*band*(time lt 60.02u)
meas tran last_up_test when error_up_test=band cross=last from=60u to=82u
let drift_up_test = abs(difference_up_test_end - difference_up_test_early)
+ + abs(common_up_test_end - common_up_test_early)
let range_up_test_us = (last_up_test - 60u)*1e6 + 1e3*(drift_up_test gt band/2)

meas tran difference_down_test_end find difference at=104u
meas tran common_down_test_end find common at=104u
meas tran difference_down_test_early find difference at=100u
meas tran common_down_test_early find common at=100u
let error_down_test = (abs(difference - difference_down_test_end) + abs(common - common_down_test_end)
+ + abs(abs(difference - difference_down_test_end) - abs(common - common_down_test_end)))/2
+ + 2*band*(time lt 82.02u)
meas tran last_down_test when error_down_test=band cross=last from=82u to=104u
let drift_down_test = abs(difference_down_test_end - difference_down_test_early)
+ + abs(common_down_test_end - common_down_test_early)
let range_down_test_us = (last_down_test - 82u)*1e6 + 1e3*(drift_down_test gt band/2)

* dip of the decoder's rail at the RANGE edges, the TEST edge left out
meas tran vddl_before find v(xdut.vddl) at=0.9u
meas tran vddl_low_normal min v(xdut.vddl) from=1u to=44u
meas tran vddl_low_test min v(xdut.vddl) from=60u to=104u
let vddl_dip_mv = (vddl_before - min(vddl_low_normal, vddl_low_test))*1e3

* charge left on the open banks outside the core, late in each 10 mhz window
let bank_across = abs(v(xdut.xin.cf_bank_p) - v(xdut.stage_p)) + abs(v(xdut.xin.cf_bank_n) - v(xdut.stage_n))
+ + abs(v(xdut.ca_bank_p) - v(xdut.passive_p)) + abs(v(xdut.ca_bank_n) - v(xdut.passive_n))
meas tran bank_across_normal find bank_across at=22.9u
meas tran bank_across_test find bank_across at=81.9u
let bank_held_mv = (bank_across_normal + bank_across_test)*1e3

compose settles values $&range_up_us $&range_down_us $&range_up_test_us $&range_down_test_us
let range_settle_us = vecmax(settles)
print range_up_us range_down_us range_up_test_us range_down_test_us range_settle_us
print rg_edges_normal rg_edges_test tm_edges vddl_dip_mv bank_held_mv
.endc
