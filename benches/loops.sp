* grulow loop gains of both otas, differential and common mode, normal and test mode
* each loop is broken by the probes of the generated netlists and taken from a voltage and a current
* injection, t = (tv ti - 1)/(tv + ti + 2). the differential loops are broken at the otas' outputs in
* grulow_probed. the common-mode loops close inside the otas, so grulow_cm breaks them at the gate of the
* sense transistor, in copies of the ota cells that differ from them only by that probe.
.include board.sp
.include ../build/benches/grulow_probed.sp
XDUT inp inn outp outn vocm iref vref test step tout vdd 0 grulow_probed

* second filter for the common-mode loops, on the same references and loads
XCOPY copy_inp copy_inn copy_outp copy_outn copy_vocm iref_copy vref test step copy_tout vdd 0 grulow_cm
IREFCOPY vdd iref_copy dc 20u
RCOPYP source_p copy_inp 50
RCOPYN source_n copy_inn 50
CCOPYP copy_outp 0 2p
CCOPYN copy_outn 0 2p
CCOPYT copy_tout 0 10p
RCOPYT copy_tout 0 1meg

.param test_on=0
VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc {vdd*test_on}
VSTEP step 0 dc 0
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

.control
save xdut.xin.amplifier_p xdut.xin.amplifier_n xdut.stage_p xdut.stage_n xdut.xcore.amplifier_p xdut.xcore.amplifier_n outp outn
save v.xdut.xin.vprobep#branch v.xdut.xin.vproben#branch v.xdut.xcore.vprobep#branch v.xdut.xcore.vproben#branch
save xcopy.xin.xota.sense_cm xcopy.xin.xota.sense_gate xcopy.xcore.xota.sense_cm xcopy.xcore.xota.sense_gate
save v.xcopy.xin.xota.vprobecm#branch v.xcopy.xcore.xota.vprobecm#branch

* in differential loop
alterparam in_vp=0.5
alterparam in_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xin.amplifier_p) - v(xdut.xin.amplifier_n))/(v(xdut.stage_p) - v(xdut.stage_n))
alterparam in_vp=0
alterparam in_vn=0
alterparam in_ip=0.5
alterparam in_in=-0.5
reset
ac dec 30 1meg 1g
let into_amplifier = (i(v.xdut.xin.vprobep) - i(v.xdut.xin.vproben))/2
let ti = into_amplifier/(0.5 - into_amplifier)
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_dm when loop_db=0 fall=last
meas ac phase_in_dm find loop_deg at=fc_in_dm
let pm_in_dm_deg = 180 + phase_in_dm
let fc_in_dm_mhz = fc_in_dm/1e6
print pm_in_dm_deg fc_in_dm_mhz
alterparam in_ip=0
alterparam in_in=0

* bq differential loop
alterparam bq_vp=0.5
alterparam bq_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xcore.amplifier_p) - v(xdut.xcore.amplifier_n))/(v(outp) - v(outn))
alterparam bq_vp=0
alterparam bq_vn=0
alterparam bq_ip=0.5
alterparam bq_in=-0.5
reset
ac dec 30 1meg 1g
let into_amplifier = (i(v.xdut.xcore.vprobep) - i(v.xdut.xcore.vproben))/2
let ti = into_amplifier/(0.5 - into_amplifier)
let tv = ac3.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_dm when loop_db=0 fall=last
meas ac phase_bq_dm find loop_deg at=fc_bq_dm
let pm_bq_dm_deg = 180 + phase_bq_dm
let fc_bq_dm_mhz = fc_bq_dm/1e6
print pm_bq_dm_deg fc_bq_dm_mhz
alterparam bq_ip=0
alterparam bq_in=0

* in common-mode loop
alterparam in_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xcopy.xin.xota.sense_cm)/v(xcopy.xin.xota.sense_gate)
alterparam in_cv=0
alterparam in_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xcopy.xin.xota.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac5.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_cm when loop_db=0 fall=last
meas ac phase_in_cm find loop_deg at=fc_in_cm
let pm_in_cm_deg = 180 + phase_in_cm
let fc_in_cm_mhz = fc_in_cm/1e6
print pm_in_cm_deg fc_in_cm_mhz
alterparam in_ci=0

* bq common-mode loop
alterparam bq_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xcopy.xcore.xota.sense_cm)/v(xcopy.xcore.xota.sense_gate)
alterparam bq_cv=0
alterparam bq_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xcopy.xcore.xota.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac7.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm when loop_db=0 fall=last
meas ac phase_bq_cm find loop_deg at=fc_bq_cm
let pm_bq_cm_deg = 180 + phase_bq_cm
let fc_bq_cm_mhz = fc_bq_cm/1e6
print pm_bq_cm_deg fc_bq_cm_mhz
alterparam bq_ci=0
* test mode, tester load on tout
alterparam test_on=1

* in differential loop, test mode
alterparam in_vp=0.5
alterparam in_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xin.amplifier_p) - v(xdut.xin.amplifier_n))/(v(xdut.stage_p) - v(xdut.stage_n))
alterparam in_vp=0
alterparam in_vn=0
alterparam in_ip=0.5
alterparam in_in=-0.5
reset
ac dec 30 1meg 1g
let into_amplifier = (i(v.xdut.xin.vprobep) - i(v.xdut.xin.vproben))/2
let ti = into_amplifier/(0.5 - into_amplifier)
let tv = ac9.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_dm_test when loop_db=0 fall=last
meas ac phase_in_dm_test find loop_deg at=fc_in_dm_test
let pm_in_dm_test_deg = 180 + phase_in_dm_test
let fc_in_dm_test_mhz = fc_in_dm_test/1e6
print pm_in_dm_test_deg fc_in_dm_test_mhz
alterparam in_ip=0
alterparam in_in=0

* bq differential loop, test mode
alterparam bq_vp=0.5
alterparam bq_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xcore.amplifier_p) - v(xdut.xcore.amplifier_n))/(v(outp) - v(outn))
alterparam bq_vp=0
alterparam bq_vn=0
alterparam bq_ip=0.5
alterparam bq_in=-0.5
reset
ac dec 30 1meg 1g
let into_amplifier = (i(v.xdut.xcore.vprobep) - i(v.xdut.xcore.vproben))/2
let ti = into_amplifier/(0.5 - into_amplifier)
let tv = ac11.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_dm_test when loop_db=0 fall=last
meas ac phase_bq_dm_test find loop_deg at=fc_bq_dm_test
let pm_bq_dm_test_deg = 180 + phase_bq_dm_test
let fc_bq_dm_test_mhz = fc_bq_dm_test/1e6
print pm_bq_dm_test_deg fc_bq_dm_test_mhz
alterparam bq_ip=0
alterparam bq_in=0

* in common-mode loop, test mode
alterparam in_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xcopy.xin.xota.sense_cm)/v(xcopy.xin.xota.sense_gate)
alterparam in_cv=0
alterparam in_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xcopy.xin.xota.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac13.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_cm_test when loop_db=0 fall=last
meas ac phase_in_cm_test find loop_deg at=fc_in_cm_test
let pm_in_cm_test_deg = 180 + phase_in_cm_test
let fc_in_cm_test_mhz = fc_in_cm_test/1e6
print pm_in_cm_test_deg fc_in_cm_test_mhz
alterparam in_ci=0

* bq common-mode loop, test mode
alterparam bq_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xcopy.xcore.xota.sense_cm)/v(xcopy.xcore.xota.sense_gate)
alterparam bq_cv=0
alterparam bq_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xcopy.xcore.xota.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac15.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm_test when loop_db=0 fall=last
meas ac phase_bq_cm_test find loop_deg at=fc_bq_cm_test
let pm_bq_cm_test_deg = 180 + phase_bq_cm_test
let fc_bq_cm_test_mhz = fc_bq_cm_test/1e6
print pm_bq_cm_test_deg fc_bq_cm_test_mhz
alterparam bq_ci=0
.endc
