* grulow ac response in both ranges, normal mode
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

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
set wr_singlescale
set wr_vecnames
save outp outn

* 2.5 mhz range
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_ref find gain at=10k
let gain_rel = gain - gain_ref
meas ac f3db when gain_rel=-3 fall=1
meas ac gain_10m find gain_rel at=10meg
meas ac peak max gain_rel from=10k to=$&f3db
let f3db_mhz = f3db/1e6
let atten_10m_db = -gain_10m
let passband_db = gain_ref
let peak_db = peak
print f3db_mhz atten_10m_db passband_db peak_db
let delay_ns = -deriv(cph(v(outp) - v(outn)))/(2*pi)*1e9
wrdata ac_curve.txt gain delay_ns

* 10 mhz range
alterparam range_on=1
reset
ac dec 100 10k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_ref_10m find gain at=40k
let gain_rel = gain - gain_ref_10m
meas ac f3db_10m when gain_rel=-3 fall=1
meas ac gain_40m find gain_rel at=40meg
meas ac peak_rel_10m max gain_rel from=40k to=$&f3db_10m
let f3db_10m_mhz = f3db_10m/1e6
let atten_40m_db = -gain_40m
let passband_10m_db = gain_ref_10m
let peak_10m_db = peak_rel_10m
print f3db_10m_mhz atten_40m_db passband_10m_db peak_10m_db
let delay_ns = -deriv(cph(v(outp) - v(outn)))/(2*pi)*1e9
wrdata ac_curve_10m.txt gain delay_ns
.endc
