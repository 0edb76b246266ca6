* grulow distortion near the band edge: a full-scale 2 mhz output, and 800 khz in the 10 mhz range at the
* 200 khz run's drive
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

.param amplitude=0.415 tone=2meg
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
* full-scale 2 mhz, drive set from the corner's gain
ac lin 1 2meg 2meg
let gain_2m = mag(v(outp) - v(outn))
let drive_2m_v = 1.65/4/gain_2m
print drive_2m_v
set drive_2m_v = "$&drive_2m_v"
alterparam amplitude=$drive_2m_v
reset
tran 0.5n 4u 0 0.5n
let differential = v(outp) - v(outn)
let omega = 2*pi/0.5u
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c2m$k integ cosine from=3u to=4u
  meas tran s2m$k integ sine from=3u to=4u
end
let fundamental_2m = c2m1^2 + s2m1^2
let harmonics_2m = c2m2^2 + s2m2^2 + c2m3^2 + s2m3^2 + c2m4^2 + s2m4^2 + c2m5^2 + s2m5^2
let thd_2m_db = 10*log10(harmonics_2m/fundamental_2m)
let out_2m_vppd = 2*sqrt(fundamental_2m)/1u*2
print thd_2m_db out_2m_vppd

* 10 mhz range, 800 khz at the 200 khz drive, two periods to settle and one measured
alterparam range_on=1
alterparam tone=800k
alterparam amplitude=0.415
reset
tran 0.25n 3.75u 0 0.5n
let differential = v(outp) - v(outn)
let omega = 2*pi*800k
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c800k$k integ cosine from=2.5u to=3.75u
  meas tran s800k$k integ sine from=2.5u to=3.75u
end
let fundamental_800k = c800k1^2 + s800k1^2
let harmonics_800k = c800k2^2 + s800k2^2 + c800k3^2 + s800k3^2 + c800k4^2 + s800k4^2 + c800k5^2 + s800k5^2
let thd_800k_db = 10*log10(harmonics_800k/fundamental_800k)
let out_800k_vppd = 2*sqrt(fundamental_800k)/1.25u*2
print thd_800k_db out_800k_vppd
.endc
