* grulow ac response with the vocm pin overdriven to 1.2 v and to vdd - 1.2 v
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

.control
save outp outn vocm
op
let vocm_low_v = v(vocm)
print vocm_low_v
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_low find gain at=10k
let gain_rel = gain - gain_low
meas ac f3db_low when gain_rel=-3 fall=1
meas ac atten_low find gain_rel at=10meg
let f3db_vocm_low_mhz = f3db_low/1e6
let atten_vocm_low_db = -atten_low
print f3db_vocm_low_mhz atten_vocm_low_db gain_low

alterparam high=1
reset
op
let vocm_high_v = v(vocm)
print vocm_high_v
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_high find gain at=10k
let gain_rel = gain - gain_high
meas ac f3db_high when gain_rel=-3 fall=1
meas ac atten_high find gain_rel at=10meg
let f3db_vocm_high_mhz = f3db_high/1e6
let atten_vocm_high_db = -atten_high
print f3db_vocm_high_mhz atten_vocm_high_db gain_high
.endc
