* grulow ac response with the vocm pin overdriven to 1.2 v and to vdd - 1.2 v, in both ranges
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

.param high=0 level={1.2 + high*(vdd - 2.4)}
VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VFORCE vocm_force 0 dc {level}
RFORCE vocm_force vocm 100
VINP source_p 0 dc {level} ac 0.5
VINN source_n 0 dc {level} ac -0.5

* each ac run keeps its operating point as a plot of its own, op1 to op4, which saves a separate op run
.option keepopinfo

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn vocm

* 2.5 mhz range, vocm at 1.2 v
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_low find gain at=10k
let gain_rel = gain - gain_low
meas ac f3db_low when gain_rel=-3 fall=1
meas ac atten_low find gain_rel at=10meg
let f3db_vocm_low_mhz = f3db_low/1e6
let atten_vocm_low_db = -atten_low
let vocm_low_v = op1.v(vocm)
print vocm_low_v f3db_vocm_low_mhz atten_vocm_low_db gain_low

* vocm at vdd - 1.2 v
alterparam high=1
reset
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_high find gain at=10k
let gain_rel = gain - gain_high
meas ac f3db_high when gain_rel=-3 fall=1
meas ac atten_high find gain_rel at=10meg
let f3db_vocm_high_mhz = f3db_high/1e6
let atten_vocm_high_db = -atten_high
let vocm_high_v = op2.v(vocm)
print vocm_high_v f3db_vocm_high_mhz atten_vocm_high_db gain_high

* 10 mhz range, vocm at 1.2 v
alterparam range_on=1
alterparam high=0
reset
ac dec 100 40k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_low_10m find gain at=40k
let gain_rel = gain - gain_low_10m
meas ac f3db_low_10m when gain_rel=-3 fall=1
meas ac atten_low_40m find gain_rel at=40meg
let f3db_vocm_low_10m_mhz = f3db_low_10m/1e6
let atten_vocm_low_40m_db = -atten_low_40m
let vocm_low_10m_v = op3.v(vocm)
print vocm_low_10m_v f3db_vocm_low_10m_mhz atten_vocm_low_40m_db gain_low_10m

* vocm at vdd - 1.2 v
alterparam high=1
reset
ac dec 100 40k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_high_10m find gain at=40k
let gain_rel = gain - gain_high_10m
meas ac f3db_high_10m when gain_rel=-3 fall=1
meas ac atten_high_40m find gain_rel at=40meg
let f3db_vocm_high_10m_mhz = f3db_high_10m/1e6
let atten_vocm_high_40m_db = -atten_high_40m
let vocm_high_10m_v = op4.v(vocm)
print vocm_high_10m_v f3db_vocm_high_10m_mhz atten_vocm_high_40m_db gain_high_10m
.endc
