* grulow distortion, 1.6 vppd output at 200 khz. The full-scale 2 mhz point and the 10 mhz range's 800 khz are the
* thd_band bench, so that the mismatch row runs this tone alone
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

.param amplitude=0.415 tone=200k
VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2} ac 0.5 sin({vdd/2} {amplitude} {tone} 0 0 0)
VINN source_n 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {amplitude} {tone} 0 0 180)

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn
let period = 5u

* one period to settle, one measured
tran 1n 10u 0 2n
let differential = v(outp) - v(outn)
let omega = 2*pi/period
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c200k$k integ cosine from=5u to=10u
  meas tran s200k$k integ sine from=5u to=10u
end
let fundamental = c200k1^2 + s200k1^2
let harmonics = c200k2^2 + s200k2^2 + c200k3^2 + s200k3^2 + c200k4^2 + s200k4^2 + c200k5^2 + s200k5^2
let thd_db = 10*log10(harmonics/fundamental)
let out_vppd = 2*sqrt(fundamental)/5u*2
print thd_db out_vppd

.endc
