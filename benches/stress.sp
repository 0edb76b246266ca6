* grulow device stress: largest |vgs|, |vgd|, |vds| and length of every mos, at the operating point and through a 1 us supply ramp, in both ranges
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

.param test_on=0 ramp_on=0
VSUPPLY vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp_on)} 1u {vdd*(1-ramp_on)} 2u {vdd})
VTEST test 0 dc {vdd*test_on}
VSTEP step 0 dc {vdd*test_on}
VRANGE range 0 dc {vdd*range_on} pwl(0 {vdd*range_on*(1-ramp_on)} 1u {vdd*range_on*(1-ramp_on)} 2u {vdd*range_on})
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
* normal and test mode operating points
save vdd
op
echo "snapshot normal-mode operating point" > stress_show.txt
show n : vgs vds l ctype >> stress_show.txt
alterparam test_on=1
reset
op
echo "snapshot test-mode operating point" >> stress_show.txt
show n : vgs vds l ctype >> stress_show.txt

* supply ramp, normal mode, one transient paused at each snapshot
alterparam test_on=0
alterparam ramp_on=1
reset
foreach stop 1.25u 1.5u 1.75u 2u 2.5u 4u
  stop when time = $stop
end
tran 10n 10u 0 10n uic
foreach stop 1.25u 1.5u 1.75u 2u 2.5u 4u
  echo "snapshot ramp at $stop" >> stress_show.txt
  show n : vgs vds l ctype >> stress_show.txt
  resume
end
echo "snapshot ramp at 10u" >> stress_show.txt
show n : vgs vds l ctype >> stress_show.txt
* delete all also drops the save list, so it is given again
delete all
save vdd

* 10 mhz range, the range pin rising with the supply
alterparam range_on=1
alterparam ramp_on=0
reset
op
echo "snapshot 10 mhz range normal-mode operating point" >> stress_show.txt
show n : vgs vds l ctype >> stress_show.txt
alterparam test_on=1
reset
op
echo "snapshot 10 mhz range test-mode operating point" >> stress_show.txt
show n : vgs vds l ctype >> stress_show.txt
alterparam test_on=0
alterparam ramp_on=1
reset
foreach stop 1.25u 1.5u 1.75u 2u 2.5u 4u
  stop when time = $stop
end
tran 10n 10u 0 10n uic
foreach stop 1.25u 1.5u 1.75u 2u 2.5u 4u
  echo "snapshot 10 mhz range ramp at $stop" >> stress_show.txt
  show n : vgs vds l ctype >> stress_show.txt
  resume
end
echo "snapshot 10 mhz range ramp at 10u" >> stress_show.txt
show n : vgs vds l ctype >> stress_show.txt
* delete all also drops the save list, so it is given again
delete all
save vdd
.endc
