* grulow distortion, 1.6 vppd output at 200 khz, and a full-scale 2 mhz point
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

.control
save outp outn
let period = 5u

* two periods to settle, two measured
tran 1n 20u 0 2n
let differential = v(outp) - v(outn)
let omega = 2*pi/period
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c200k$k integ cosine from=10u to=20u
  meas tran s200k$k integ sine from=10u to=20u
end
let fundamental = c200k1^2 + s200k1^2
let harmonics = c200k2^2 + s200k2^2 + c200k3^2 + s200k3^2 + c200k4^2 + s200k4^2 + c200k5^2 + s200k5^2
let thd_db = 10*log10(harmonics/fundamental)
let out_vppd = 2*sqrt(fundamental)/10u*2
print thd_db out_vppd

* full-scale 2 mhz, drive set from the corner's gain
ac lin 1 2meg 2meg
let gain_2m = mag(v(outp) - v(outn))
let drive_2m_v = 1.65/4/gain_2m
print drive_2m_v
set drive_2m_v = "$&drive_2m_v"
alterparam tone=2meg
alterparam amplitude=$drive_2m_v
reset
tran 0.5n 6u 0 0.5n
let differential = v(outp) - v(outn)
let omega = 2*pi/0.5u
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c2m$k integ cosine from=5u to=6u
  meas tran s2m$k integ sine from=5u to=6u
end
let fundamental_2m = c2m1^2 + s2m1^2
let harmonics_2m = c2m2^2 + s2m2^2 + c2m3^2 + s2m3^2 + c2m4^2 + s2m4^2 + c2m5^2 + s2m5^2
let thd_2m_db = 10*log10(harmonics_2m/fundamental_2m)
let out_2m_vppd = 2*sqrt(fundamental_2m)/1u*2
print thd_2m_db out_2m_vppd
.endc
