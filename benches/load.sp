* grulow loads: the differential and common-mode output impedance, and the four loop margins of the normal mode
* with the adc's load raised to cload per side, in both ranges
* the loops are broken as in the loops bench, in the netlist that python/grulow/probe.py writes from the cells
* that sign-off supplies, and each taken from a voltage and a current injection, t = (tv ti - 1)/(tv + ti + 2)
.include header.sp
.include board.sp
.include grulow_probed.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow_probed
.param range_on=0
.param cload=10p
.param zd=0 zc=0

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* the board's 2 pF per side raised to cload
CLOADEXTRAP outp 0 {cload - 2p}
CLOADEXTRAN outn 0 {cload - 2p}

* 1 A into each output, of opposite sign (zd) or of the same sign (zc)
IZP 0 outp dc 0 ac {zd + zc}
IZN 0 outn dc 0 ac {zc - zd}

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn
save xdut.xin.summing_p xdut.xin.summing_n xdut.xin.in_gate_p xdut.xin.in_gate_n
save xdut.xcore.virtual_p xdut.xcore.virtual_n xdut.xcore.bq_gate_p xdut.xcore.bq_gate_n
save xdut.xin.xota_sense_cm xdut.xin.in_sense_gate xdut.xcore.xota_sense_cm xdut.xcore.bq_sense_gate
save v.xdut.xin.vprobep#branch v.xdut.xin.vproben#branch v.xdut.xcore.vprobep#branch v.xdut.xcore.vproben#branch
save v.xdut.xin.vprobecm#branch v.xdut.xcore.vprobecm#branch
set wr_singlescale
set wr_vecnames
* each side's whole load, the board's and the added capacitor
let load_c = @cloadp[capacitance] + @cloadextrap[capacitance]

* output impedance, the filter's own: the admittance of the loads, cload per side, taken out. Differential
* is between OUTP and OUTN, common mode is per side
alterparam zd=1
reset
ac dec 20 10k 100meg
let zd_load = v(outp) - v(outn)
alterparam zd=0
alterparam zc=1
reset
ac dec 20 10k 100meg
let zc_load = (v(outp) + v(outn))/2
let zd_load = ac1.zd_load
let omega = 2*pi*frequency
let zout_dm = 1/(1/zd_load - j(omega)*load_c/2)
let zout_cm = 1/(1/zc_load - j(omega)*load_c)
let zout_dm_ohm = mag(zout_dm)
let zout_cm_ohm = mag(zout_cm)
let zout_dm_real = real(zout_dm)
wrdata zout.txt zout_dm_ohm zout_cm_ohm zout_dm_real
meas ac zdm_10k_ohm find zout_dm_ohm at=10k
meas ac zdm_1m_ohm find zout_dm_ohm at=1meg
meas ac zdm_2m5_ohm find zout_dm_ohm at=2.5meg
meas ac zdm_10m_ohm find zout_dm_ohm at=10meg
meas ac zdm_40m_ohm find zout_dm_ohm at=40meg
meas ac zdm_max_ohm max zout_dm_ohm from=10k to=40meg
meas ac zdm_real_min_ohm min zout_dm_real from=10k to=40meg
meas ac zcm_10k_ohm find zout_cm_ohm at=10k
meas ac zcm_10m_ohm find zout_cm_ohm at=10meg
meas ac zcm_max_ohm max zout_cm_ohm from=10k to=40meg
print zdm_10k_ohm zdm_1m_ohm zdm_2m5_ohm zdm_10m_ohm zdm_40m_ohm zdm_max_ohm zdm_real_min_ohm
print zcm_10k_ohm zcm_10m_ohm zcm_max_ohm
alterparam zc=0

* in differential loop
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
let tv = ac3.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_dm_load when loop_db=0 fall=last
meas ac phase_in_dm_load find loop_deg at=fc_in_dm_load
let pm_in_dm_load_deg = 180 + phase_in_dm_load
let fc_in_dm_load_mhz = fc_in_dm_load/1e6
print pm_in_dm_load_deg fc_in_dm_load_mhz
set in_dm_load = "$&pm_in_dm_load_deg"
alterparam in_ip=0
alterparam in_in=0

* bq differential loop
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
let tv = ac5.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_dm_load when loop_db=0 fall=last
meas ac phase_bq_dm_load find loop_deg at=fc_bq_dm_load
let pm_bq_dm_load_deg = 180 + phase_bq_dm_load
let fc_bq_dm_load_mhz = fc_bq_dm_load/1e6
print pm_bq_dm_load_deg fc_bq_dm_load_mhz
set bq_dm_load = "$&pm_bq_dm_load_deg"
alterparam bq_ip=0
alterparam bq_in=0

* in common-mode loop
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
let tv = ac7.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_cm_load when loop_db=0 fall=last
meas ac phase_in_cm_load find loop_deg at=fc_in_cm_load
let pm_in_cm_load_deg = 180 + phase_in_cm_load
let fc_in_cm_load_mhz = fc_in_cm_load/1e6
print pm_in_cm_load_deg fc_in_cm_load_mhz
set in_cm_load = "$&pm_in_cm_load_deg"
alterparam in_ci=0

* bq common-mode loop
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
let tv = ac9.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm_load when loop_db=0 fall=last
meas ac phase_bq_cm_load find loop_deg at=fc_bq_cm_load
let pm_bq_cm_load_deg = 180 + phase_bq_cm_load
let fc_bq_cm_load_mhz = fc_bq_cm_load/1e6
print pm_bq_cm_load_deg fc_bq_cm_load_mhz
set bq_cm_load = "$&pm_bq_cm_load_deg"
alterparam bq_ci=0

* the least of the four margins with cload per side
compose margins values $in_dm_load $bq_dm_load $in_cm_load $bq_cm_load
let pm_load_deg = vecmin(margins)
print pm_load_deg

* 10 mhz range
alterparam range_on=1

* output impedance, 10 MHz range, the filter's own: the admittance of the loads, cload per side, taken out. Differential
* is between OUTP and OUTN, common mode is per side
alterparam zd=1
reset
ac dec 20 10k 100meg
let zd_load = v(outp) - v(outn)
alterparam zd=0
alterparam zc=1
reset
ac dec 20 10k 100meg
let zc_load = (v(outp) + v(outn))/2
let zd_load = ac11.zd_load
let omega = 2*pi*frequency
let zout_dm = 1/(1/zd_load - j(omega)*load_c/2)
let zout_cm = 1/(1/zc_load - j(omega)*load_c)
let zout_dm_ohm = mag(zout_dm)
let zout_cm_ohm = mag(zout_cm)
let zout_dm_real = real(zout_dm)
wrdata zout_10m.txt zout_dm_ohm zout_cm_ohm zout_dm_real
meas ac zdm_10k_10m_ohm find zout_dm_ohm at=10k
meas ac zdm_1m_10m_ohm find zout_dm_ohm at=1meg
meas ac zdm_2m5_10m_ohm find zout_dm_ohm at=2.5meg
meas ac zdm_10m_10m_ohm find zout_dm_ohm at=10meg
meas ac zdm_40m_10m_ohm find zout_dm_ohm at=40meg
meas ac zdm_max_10m_ohm max zout_dm_ohm from=10k to=40meg
meas ac zdm_real_min_10m_ohm min zout_dm_real from=10k to=40meg
meas ac zcm_10k_10m_ohm find zout_cm_ohm at=10k
meas ac zcm_10m_10m_ohm find zout_cm_ohm at=10meg
meas ac zcm_max_10m_ohm max zout_cm_ohm from=10k to=40meg
print zdm_10k_10m_ohm zdm_1m_10m_ohm zdm_2m5_10m_ohm zdm_10m_10m_ohm zdm_40m_10m_ohm zdm_max_10m_ohm zdm_real_min_10m_ohm
print zcm_10k_10m_ohm zcm_10m_10m_ohm zcm_max_10m_ohm
alterparam zc=0

* in differential loop, 10 MHz range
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
let tv = ac13.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_dm_load_10m when loop_db=0 fall=last
meas ac phase_in_dm_load_10m find loop_deg at=fc_in_dm_load_10m
let pm_in_dm_load_10m_deg = 180 + phase_in_dm_load_10m
let fc_in_dm_load_10m_mhz = fc_in_dm_load_10m/1e6
print pm_in_dm_load_10m_deg fc_in_dm_load_10m_mhz
set in_dm_load_10m = "$&pm_in_dm_load_10m_deg"
alterparam in_ip=0
alterparam in_in=0

* bq differential loop, 10 MHz range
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
let tv = ac15.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_dm_load_10m when loop_db=0 fall=last
meas ac phase_bq_dm_load_10m find loop_deg at=fc_bq_dm_load_10m
let pm_bq_dm_load_10m_deg = 180 + phase_bq_dm_load_10m
let fc_bq_dm_load_10m_mhz = fc_bq_dm_load_10m/1e6
print pm_bq_dm_load_10m_deg fc_bq_dm_load_10m_mhz
set bq_dm_load_10m = "$&pm_bq_dm_load_10m_deg"
alterparam bq_ip=0
alterparam bq_in=0

* in common-mode loop, 10 MHz range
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
let tv = ac17.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_in_cm_load_10m when loop_db=0 fall=last
meas ac phase_in_cm_load_10m find loop_deg at=fc_in_cm_load_10m
let pm_in_cm_load_10m_deg = 180 + phase_in_cm_load_10m
let fc_in_cm_load_10m_mhz = fc_in_cm_load_10m/1e6
print pm_in_cm_load_10m_deg fc_in_cm_load_10m_mhz
set in_cm_load_10m = "$&pm_in_cm_load_10m_deg"
alterparam in_ci=0

* bq common-mode loop, 10 MHz range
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
let tv = ac19.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac fc_bq_cm_load_10m when loop_db=0 fall=last
meas ac phase_bq_cm_load_10m find loop_deg at=fc_bq_cm_load_10m
let pm_bq_cm_load_10m_deg = 180 + phase_bq_cm_load_10m
let fc_bq_cm_load_10m_mhz = fc_bq_cm_load_10m/1e6
print pm_bq_cm_load_10m_deg fc_bq_cm_load_10m_mhz
set bq_cm_load_10m = "$&pm_bq_cm_load_10m_deg"
alterparam bq_ci=0

* the least of the four margins with cload per side, 10 MHz range
compose margins_10m values $in_dm_load_10m $bq_dm_load_10m $in_cm_load_10m $bq_cm_load_10m
let pm_load_10m_deg = vecmin(margins_10m)
print pm_load_10m_deg
.endc
