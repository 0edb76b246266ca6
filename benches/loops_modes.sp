* grulow loop gains of both otas, differential and common mode: test mode in the 2.5 mhz range, and normal and test
* mode in the 10 mhz range
* each loop is broken at the gates that read it, in the netlist that python/grulow/probe.py writes from the cells
* that sign-off supplies, and taken from a voltage and a current injection, t = (tv ti - 1)/(tv + ti + 2)
.include header.sp
.include board.sp
.include grulow_probed.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow_probed
.param range_on=0

.param test_on=0
VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc {vdd*test_on}
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save xdut.xin.summing_p xdut.xin.summing_n xdut.xin.in_gate_p xdut.xin.in_gate_n
save xdut.xcore.virtual_p xdut.xcore.virtual_n xdut.xcore.bq_gate_p xdut.xcore.bq_gate_n
save xdut.xin.xota_sense_cm xdut.xin.in_sense_gate xdut.xcore.xota_sense_cm xdut.xcore.bq_sense_gate
save v.xdut.xin.vprobep#branch v.xdut.xin.vproben#branch v.xdut.xcore.vprobep#branch v.xdut.xcore.vproben#branch
save v.xdut.xin.vprobecm#branch v.xdut.xcore.vprobecm#branch

* test mode, tester load on tout
alterparam test_on=1

* in differential loop, test mode
alterparam in_vp=0.5
alterparam in_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xin.summing_p) - v(xdut.xin.summing_n))/(v(xdut.xin.in_gate_p) - v(xdut.xin.in_gate_n))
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
let tv = -(v(xdut.xcore.virtual_p) - v(xdut.xcore.virtual_n))/(v(xdut.xcore.bq_gate_p) - v(xdut.xcore.bq_gate_n))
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
let tv = -v(xdut.xin.xota_sense_cm)/v(xdut.xin.in_sense_gate)
alterparam in_cv=0
alterparam in_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xdut.xin.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac5.tv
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
let tv = -v(xdut.xcore.xota_sense_cm)/v(xdut.xcore.bq_sense_gate)
alterparam bq_cv=0
alterparam bq_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xdut.xcore.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac7.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm_test when loop_db=0 fall=last
meas ac phase_bq_cm_test find loop_deg at=fc_bq_cm_test
let pm_bq_cm_test_deg = 180 + phase_bq_cm_test
let fc_bq_cm_test_mhz = fc_bq_cm_test/1e6
print pm_bq_cm_test_deg fc_bq_cm_test_mhz
alterparam bq_ci=0

* 10 mhz range, normal mode
alterparam test_on=0
alterparam range_on=1

* in differential loop, 10 mhz range
alterparam in_vp=0.5
alterparam in_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xin.summing_p) - v(xdut.xin.summing_n))/(v(xdut.xin.in_gate_p) - v(xdut.xin.in_gate_n))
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
meas ac fc_in_dm_10m when loop_db=0 fall=last
meas ac phase_in_dm_10m find loop_deg at=fc_in_dm_10m
let pm_in_dm_10m_deg = 180 + phase_in_dm_10m
let fc_in_dm_10m_mhz = fc_in_dm_10m/1e6
print pm_in_dm_10m_deg fc_in_dm_10m_mhz
alterparam in_ip=0
alterparam in_in=0

* bq differential loop, 10 mhz range
alterparam bq_vp=0.5
alterparam bq_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xcore.virtual_p) - v(xdut.xcore.virtual_n))/(v(xdut.xcore.bq_gate_p) - v(xdut.xcore.bq_gate_n))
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
meas ac fc_bq_dm_10m when loop_db=0 fall=last
meas ac phase_bq_dm_10m find loop_deg at=fc_bq_dm_10m
let pm_bq_dm_10m_deg = 180 + phase_bq_dm_10m
let fc_bq_dm_10m_mhz = fc_bq_dm_10m/1e6
print pm_bq_dm_10m_deg fc_bq_dm_10m_mhz
alterparam bq_ip=0
alterparam bq_in=0

* in common-mode loop, 10 mhz range
alterparam in_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xdut.xin.xota_sense_cm)/v(xdut.xin.in_sense_gate)
alterparam in_cv=0
alterparam in_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xdut.xin.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac13.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_cm_10m when loop_db=0 fall=last
meas ac phase_in_cm_10m find loop_deg at=fc_in_cm_10m
let pm_in_cm_10m_deg = 180 + phase_in_cm_10m
let fc_in_cm_10m_mhz = fc_in_cm_10m/1e6
print pm_in_cm_10m_deg fc_in_cm_10m_mhz
alterparam in_ci=0

* bq common-mode loop, 10 mhz range
alterparam bq_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xdut.xcore.xota_sense_cm)/v(xdut.xcore.bq_sense_gate)
alterparam bq_cv=0
alterparam bq_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xdut.xcore.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac15.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm_10m when loop_db=0 fall=last
meas ac phase_bq_cm_10m find loop_deg at=fc_bq_cm_10m
let pm_bq_cm_10m_deg = 180 + phase_bq_cm_10m
let fc_bq_cm_10m_mhz = fc_bq_cm_10m/1e6
print pm_bq_cm_10m_deg fc_bq_cm_10m_mhz
alterparam bq_ci=0

* test mode, tester load on tout
alterparam test_on=1

* in differential loop, test mode, 10 mhz range
alterparam in_vp=0.5
alterparam in_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xin.summing_p) - v(xdut.xin.summing_n))/(v(xdut.xin.in_gate_p) - v(xdut.xin.in_gate_n))
alterparam in_vp=0
alterparam in_vn=0
alterparam in_ip=0.5
alterparam in_in=-0.5
reset
ac dec 30 1meg 1g
let into_amplifier = (i(v.xdut.xin.vprobep) - i(v.xdut.xin.vproben))/2
let ti = into_amplifier/(0.5 - into_amplifier)
let tv = ac17.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_dm_test_10m when loop_db=0 fall=last
meas ac phase_in_dm_test_10m find loop_deg at=fc_in_dm_test_10m
let pm_in_dm_test_10m_deg = 180 + phase_in_dm_test_10m
let fc_in_dm_test_10m_mhz = fc_in_dm_test_10m/1e6
print pm_in_dm_test_10m_deg fc_in_dm_test_10m_mhz
alterparam in_ip=0
alterparam in_in=0

* bq differential loop, test mode, 10 mhz range
alterparam bq_vp=0.5
alterparam bq_vn=-0.5
reset
ac dec 30 1meg 1g
let tv = -(v(xdut.xcore.virtual_p) - v(xdut.xcore.virtual_n))/(v(xdut.xcore.bq_gate_p) - v(xdut.xcore.bq_gate_n))
alterparam bq_vp=0
alterparam bq_vn=0
alterparam bq_ip=0.5
alterparam bq_in=-0.5
reset
ac dec 30 1meg 1g
let into_amplifier = (i(v.xdut.xcore.vprobep) - i(v.xdut.xcore.vproben))/2
let ti = into_amplifier/(0.5 - into_amplifier)
let tv = ac19.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_dm_test_10m when loop_db=0 fall=last
meas ac phase_bq_dm_test_10m find loop_deg at=fc_bq_dm_test_10m
let pm_bq_dm_test_10m_deg = 180 + phase_bq_dm_test_10m
let fc_bq_dm_test_10m_mhz = fc_bq_dm_test_10m/1e6
print pm_bq_dm_test_10m_deg fc_bq_dm_test_10m_mhz
alterparam bq_ip=0
alterparam bq_in=0

* in common-mode loop, test mode, 10 mhz range
alterparam in_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xdut.xin.xota_sense_cm)/v(xdut.xin.in_sense_gate)
alterparam in_cv=0
alterparam in_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xdut.xin.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac21.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_cm_test_10m when loop_db=0 fall=last
meas ac phase_in_cm_test_10m find loop_deg at=fc_in_cm_test_10m
let pm_in_cm_test_10m_deg = 180 + phase_in_cm_test_10m
let fc_in_cm_test_10m_mhz = fc_in_cm_test_10m/1e6
print pm_in_cm_test_10m_deg fc_in_cm_test_10m_mhz
alterparam in_ci=0

* bq common-mode loop, test mode, 10 mhz range
alterparam bq_cv=1
reset
ac dec 30 100k 1g
let tv = -v(xdut.xcore.xota_sense_cm)/v(xdut.xcore.bq_sense_gate)
alterparam bq_cv=0
alterparam bq_ci=1
reset
ac dec 30 100k 1g
let into_amplifier = i(v.xdut.xcore.vprobecm)
let ti = into_amplifier/(1 - into_amplifier)
let tv = ac23.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm_test_10m when loop_db=0 fall=last
meas ac phase_bq_cm_test_10m find loop_deg at=fc_bq_cm_test_10m
let pm_bq_cm_test_10m_deg = 180 + phase_bq_cm_test_10m
let fc_bq_cm_test_10m_mhz = fc_bq_cm_test_10m/1e6
print pm_bq_cm_test_10m_deg fc_bq_cm_test_10m_mhz
alterparam bq_ci=0
.endc
