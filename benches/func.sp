* grulow function, 500 khz and 10 mhz tones at the same input level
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
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p tone_p dc {common} sin({common} 0.2 500k 0 0 0)
VINN source_n tone_n dc {common} sin({common} 0.2 500k 0 0 180)
VALIASP tone_p 0 dc 0 sin(0 0.2 10meg 0 0 0)
VALIASN tone_n 0 dc 0 sin(0 0.2 10meg 0 0 180)

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn vocm
tran 1n 8u 0 1n
let differential = v(outp) - v(outn)
let omega = 2*pi*500k
let cosine = differential*cos(omega*time)
let sine = differential*sin(omega*time)
meas tran c500k integ cosine from=4u to=8u
meas tran s500k integ sine from=4u to=8u
let cosine = differential*cos(20*omega*time)
let sine = differential*sin(20*omega*time)
meas tran c10m integ cosine from=4u to=8u
meas tran s10m integ sine from=4u to=8u
let alias_rej_db = 10*log10((c500k^2 + s500k^2)/(c10m^2 + s10m^2))
let out_500k_vppd = 2*sqrt(c500k^2 + s500k^2)/4u*2
meas tran vocm_v avg v(vocm) from=4u to=8u
print alias_rej_db out_500k_vppd vocm_v
.endc
