* grulow through every mode: supply ramp, normal mode, test mode with a step, normal mode again
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

VSUPPLY vdd 0 dc 0 pwl(0 0 1u 0 11u {vdd})
VTEST test_drive 0 dc 0 pwl(0 0 40u 0 40.02u {vdd} 70u {vdd} 70.02u 0)
VSTEP step_drive 0 dc 0 pwl(0 0 50u 0 50.02u {vdd})
VRANGE range 0 dc {vdd*range_on}
RTEST test_drive test 1k
RSTEP step_drive step 1k
VINP source_p 0 dc {vdd/2} sin({vdd/2} 0.2 200k 0 0 0)
VINN source_n 0 dc {vdd/2} sin({vdd/2} 0.2 200k 0 0 180)

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save inp inn outp outn tout vocm
tran 5n 90u 0 5n
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let omega = 2*pi*200k

* normal mode after power-up
let cosine = input*cos(omega*time)
let sine = input*sin(omega*time)
meas tran in_c1 integ cosine from=20u to=30u
meas tran in_s1 integ sine from=20u to=30u
let cosine = output*cos(omega*time)
let sine = output*sin(omega*time)
meas tran out_c1 integ cosine from=20u to=30u
meas tran out_s1 integ sine from=20u to=30u
let gain_first_db = 10*log10((out_c1^2 + out_s1^2)/(in_c1^2 + in_s1^2))

* test mode: tout before and after the step
meas tran tout_low find v(tout) at=49.9u
meas tran tout_high find v(tout) at=59.9u
let tout_step_v = tout_high - tout_low

* normal mode after test mode
let cosine = input*cos(omega*time)
let sine = input*sin(omega*time)
meas tran in_c2 integ cosine from=80u to=90u
meas tran in_s2 integ sine from=80u to=90u
let cosine = output*cos(omega*time)
let sine = output*sin(omega*time)
meas tran out_c2 integ cosine from=80u to=90u
meas tran out_s2 integ sine from=80u to=90u
let gain_db = 10*log10((out_c2^2 + out_s2^2)/(in_c2^2 + in_s2^2))
meas tran tout_normal find v(tout) at=89.9u
print gain_db gain_first_db tout_step_v tout_normal
.endc
