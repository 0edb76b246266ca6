* grulow function, 500 khz and 10 mhz tones at the same input level
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step tout vdd 0 grulow

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VINP source_p tone_p dc {vdd/2} sin({vdd/2} 0.2 500k 0 0 0)
VINN source_n tone_n dc {vdd/2} sin({vdd/2} 0.2 500k 0 0 180)
VALIASP tone_p 0 dc 0 sin(0 0.2 10meg 0 0 0)
VALIASN tone_n 0 dc 0 sin(0 0.2 10meg 0 0 180)

.control
save outp outn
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
print alias_rej_db out_500k_vppd
.endc
