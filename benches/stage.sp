* grulow input stage distortion, 1.6 vppd input at 3 mhz, and at 12 mhz in the 10 mhz range
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0 tone=3meg

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2} sin({vdd/2} 0.4 {tone} 0 0 0)
VINN source_n 0 dc {vdd/2} sin({vdd/2} 0.4 {tone} 0 0 180)

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save xdut.stage_p xdut.stage_n

* three periods to settle, one measured
tran 0.5n 1.33333333u 0 0.5n
let differential = v(xdut.stage_p) - v(xdut.stage_n)
let omega = 2*pi*3meg
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c3m$k integ cosine from=1u to=1.33333333u
  meas tran s3m$k integ sine from=1u to=1.33333333u
end
let fundamental = c3m1^2 + s3m1^2
let harmonics = c3m2^2 + s3m2^2 + c3m3^2 + s3m3^2 + c3m4^2 + s3m4^2 + c3m5^2 + s3m5^2
let thd_3m_db = 10*log10(harmonics/fundamental)
let stage_3m_vppd = 4*sqrt(fundamental)*3meg
print thd_3m_db stage_3m_vppd

* 10 mhz range at 12 mhz, three periods to settle and one measured
alterparam range_on=1
alterparam tone=12meg
reset
tran 0.125n 333.33333n 0 0.125n
let differential = v(xdut.stage_p) - v(xdut.stage_n)
let omega = 2*pi*12meg
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c12m$k integ cosine from=250n to=333.33333n
  meas tran s12m$k integ sine from=250n to=333.33333n
end
let fundamental_12m = c12m1^2 + s12m1^2
let harmonics_12m = c12m2^2 + s12m2^2 + c12m3^2 + s12m3^2 + c12m4^2 + s12m4^2 + c12m5^2 + s12m5^2
let thd_12m_db = 10*log10(harmonics_12m/fundamental_12m)
let stage_12m_vppd = 4*sqrt(fundamental_12m)*12meg
print thd_12m_db stage_12m_vppd
.endc
