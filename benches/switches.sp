* grulow switch on-resistance at the levels that each switch sees in the filter
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

.param test_on=0
VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc {vdd*test_on}
VSTEP step 0 dc {vdd*test_on}
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* copies of the switch, set to the filter's levels from .control
XSIN sin_a sin_b sin_en sin_enb vdd 0 tgate
VSINA sin_a 0 dc 0 ac 1
VSINB sin_b 0 dc 0
VSINEN sin_en 0 dc 0
VSINENB sin_enb 0 dc 0

XSFB sfb_a sfb_b sfb_en sfb_enb vdd 0 tgate
VSFBA sfb_a 0 dc 0 ac 1
VSFBB sfb_b 0 dc 0
VSFBEN sfb_en 0 dc 0
VSFBENB sfb_enb 0 dc 0

XSSTEP sstep_a sstep_b sstep_en sstep_enb vdd 0 tgate
VSSTEPA sstep_a 0 dc 0 ac 1
VSSTEPB sstep_b 0 dc 0
VSSTEPEN sstep_en 0 dc 0
VSSTEPENB sstep_enb 0 dc 0

XSOUT sout_a sout_b sout_en sout_enb vdd 0 tgate
VSOUTA sout_a 0 dc 0 ac 1
VSOUTB sout_b 0 dc 0
VSOUTEN sout_en 0 dc 0
VSOUTENB sout_enb 0 dc 0

.control
save vocm xdut.vddl xdut.tm xdut.tmb xdut.xin.summing_p xdut.xin.summing_n outp vsinb#branch vsfbb#branch vsstepb#branch vsoutb#branch

* normal mode levels
op
let vddl_normal = v(xdut.vddl)
let tm_normal = v(xdut.tm)
let tmb_normal = v(xdut.tmb)
let summing_normal = v(xdut.xin.summing_p)
set vddl_normal = "$&vddl_normal"
set tm_normal = "$&tm_normal"
set tmb_normal = "$&tmb_normal"
set summing_normal = "$&summing_normal"
let summing_vocm_mv = 1000*max(abs(v(xdut.xin.summing_p) - v(vocm)), abs(v(xdut.xin.summing_n) - v(vocm)))
let tm_normal_mv = 1000*abs(v(xdut.tm))
let tmb_normal_mv = 1000*abs(v(xdut.vddl) - v(xdut.tmb))
print summing_vocm_mv
set tm_normal_mv = "$&tm_normal_mv"
set tmb_normal_mv = "$&tmb_normal_mv"

* test mode levels
alterparam test_on=1
reset
op
let tm_test = v(xdut.tm)
let tmb_test = v(xdut.tmb)
let summing_test = v(xdut.xin.summing_p)
let outp_test = v(outp)
set tm_test = "$&tm_test"
set tmb_test = "$&tmb_test"
set summing_test = "$&summing_test"
set outp_test = "$&outp_test"
echo "levels: vddl $vddl_normal, summing $summing_normal normal and $summing_test test, outp $outp_test test"

* gate drive off its rail, worst of the two modes
let tm_rail_mv = max($tm_normal_mv, 1000*abs(v(xdut.vddl) - v(xdut.tm)))
let tmb_rail_mv = max($tmb_normal_mv, 1000*abs(v(xdut.tmb)))
print tm_rail_mv tmb_rail_mv

* sin and sfb in normal mode, sstep and sout in test mode
alter vsina dc = $summing_normal
alter vsinb dc = $summing_normal
alter vsinen dc = $tmb_normal
alter vsinenb dc = $tm_normal
alter vsfba dc = $summing_normal
alter vsfbb dc = $summing_normal
alter vsfben dc = $vddl_normal
alter vsstepa dc = $summing_test
alter vsstepb dc = $summing_test
alter vsstepen dc = $tm_test
alter vsstepenb dc = $tmb_test
alter vsouta dc = $outp_test
alter vsoutb dc = $outp_test
alter vsouten dc = $tm_test
alter vsoutenb dc = $tmb_test

* 1 v across each copy at 1 khz, where its capacitances draw nothing
ac lin 1 1k 1k
let ron_sin_ohm = 1/mag(vsinb#branch)
let ron_sfb_ohm = 1/mag(vsfbb#branch)
let ron_sstep_ohm = 1/mag(vsstepb#branch)
let ron_sout_ohm = 1/mag(vsoutb#branch)
print ron_sin_ohm ron_sfb_ohm ron_sstep_ohm ron_sout_ohm
.endc
