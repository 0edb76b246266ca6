* grulow input stage distortion, 1.6 vppd input at 3 mhz
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2} sin({vdd/2} 0.4 3meg 0 0 0)
VINN source_n 0 dc {vdd/2} sin({vdd/2} 0.4 3meg 0 0 180)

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
.endc
