* grulow distortion against output level, one tone and one level a run
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

* level is the target output in vppd and only sets the drive, whose peak a side is printed as drive_v
.param level=1.6 tone=200k amplitude={level/4}
.csparam tone_hz={tone}
.csparam level_vppd={level}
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
set num_threads=1
save outp outn

* two periods to settle, and 5 us at least, two measured
let period = 1/tone_hz
let settle = 2*period
if settle < 5u
  let settle = 5u
end
let stop = settle + 2*period
let largest_step = period/1000
if largest_step > 2n
  let largest_step = 2n
end
let print_step = largest_step/2

* drive from the small-signal gain at the tone
ac lin 1 $&tone_hz $&tone_hz
let gain = abs(v(outp) - v(outn))
let drive = level_vppd/(4*gain)
alterparam amplitude=$&drive
reset

tran $&print_step $&stop 0 $&largest_step
let differential = v(outp) - v(outn)
let omega = 2*pi/period
foreach k 1 2 3 4 5
  let cosine = differential*cos($k*omega*time)
  let sine = differential*sin($k*omega*time)
  meas tran c$k integ cosine from=$&settle to=$&stop
  meas tran s$k integ sine from=$&settle to=$&stop
end
let fundamental = c1^2 + s1^2
let harmonics = c2^2 + s2^2 + c3^2 + s3^2 + c4^2 + s4^2 + c5^2 + s5^2
let thd_db = 10*log10(harmonics/fundamental)
let out_vppd = 2*sqrt(fundamental)/(2*period)*2
let drive_v = @vinp[sin][1]
print tone_hz drive_v out_vppd thd_db
.endc
