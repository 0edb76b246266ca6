* grulow production test: test-mode step on tout against the normal-mode ac cutoff
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

VSUPPLY vdd 0 dc {vdd}

* vocm pin forced through 100 ohm when vocm_level is set, left to the internal divider otherwise
.param vocm_level=0 common={vocm_level > 0 ? vocm_level : vdd/2}
.if (vocm_level > 0)
VFORCE vocm_force 0 dc {vocm_level}
RFORCE vocm_force vocm 100
.endif
* the modes are switched by a parameter, not by dc against transient values, because an operating point
* that falls back to ngspice's transient method takes the transient value
.param test_on=0
VTEST test 0 dc {vdd*test_on}
VSTEP step 0 dc 0 pwl(0 0 4u 0 4.01u {vdd} 1 {vdd})
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {common} ac 0.5
VINN source_n 0 dc {common} ac -0.5

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
* reference: normal mode, as in the ac bench
save outp outn
ac dec 100 100k 20meg
let gain = db(v(outp) - v(outn))
meas ac gain_low find gain at=100k
let gain_rel = gain - gain_low
meas ac f3db_normal when gain_rel=-3 fall=1
let f3db_ref_mhz = f3db_normal/1e6
print f3db_ref_mhz
echo "$&f3db_ref_mhz" > f3db_ref.txt

* test mode: static test pin high, step pin toggled at 4 us, the operating point being settled in test mode
alterparam test_on=1
reset
save tout xdut.tap_high xdut.tap_low vocm
tran 2n 14u 3u 2n
meas tran tap_high_v find v(xdut.tap_high) at=3.9u
meas tran tap_low_v find v(xdut.tap_low) at=3.9u
meas tran vocm_v find v(vocm) at=3.9u
print tap_high_v tap_low_v vocm_v
set wr_singlescale
set wr_vecnames
wrdata tout.txt v(tout)

* the 10 mhz range: the same reference and step, recorded at four times the resolution for a shorter time
alterparam test_on=0
alterparam range_on=1
reset
save outp outn
ac dec 100 400k 80meg
let gain = db(v(outp) - v(outn))
meas ac gain_low_10m find gain at=400k
let gain_rel = gain - gain_low_10m
meas ac f3db_normal_10m when gain_rel=-3 fall=1
let f3db_ref_10m_mhz = f3db_normal_10m/1e6
print f3db_ref_10m_mhz
echo "$&f3db_ref_10m_mhz" > f3db_ref_10m.txt

alterparam test_on=1
reset
save tout
tran 0.5n 7u 3u 0.5n
wrdata tout_10m.txt v(tout)
.endc
