* grulow ac response, normal mode
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2} ac 0.5
VINN source_n 0 dc {vdd/2} ac -0.5

.control
save outp outn
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_ref find gain at=10k
let gain_rel = gain - gain_ref
meas ac f3db when gain_rel=-3 fall=1
meas ac gain_10m find gain_rel at=10meg
let f3db_mhz = f3db/1e6
let atten_10m_db = -gain_10m
let passband_db = gain_ref
print f3db_mhz atten_10m_db passband_db

* gain and group delay record
let delay_ns = -deriv(cph(v(outp) - v(outn)))/(2*pi)*1e9
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt gain delay_ns
.endc
