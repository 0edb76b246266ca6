* grulow switch on-resistance at the levels that each switch sees in the filter, the range switches among them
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

* copies of the switch, set to the filter's levels from the control section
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

* copies of the bank switches, as drawn in the input stage, the top level and the core
XCFSN cfs_a cfs_en cfs_b 0 sg13_hv_nmos w=420u l=0.6u ng=28 as=84.3p ad=79.8p ps=461.24u pd=430.64u
XCFSP cfs_a cfs_enb cfs_b vdd sg13_hv_pmos w=1200u l=0.5u ng=80 as=232.5p ad=228p ps=1261u pd=1230.4u
VCFSA cfs_a 0 dc 0 ac 1
VCFSB cfs_b 0 dc 0
VCFSEN cfs_en 0 dc 0
VCFSENB cfs_enb 0 dc 0

XCASN cas_a cas_en cas_b 0 sg13_hv_nmos w=690u l=0.6u ng=46 as=135.6p ad=131.1p ps=739.64u pd=709.04u
XCASP cas_a cas_enb cas_b vdd sg13_hv_pmos w=1980u l=0.5u ng=132 as=380.7p ad=376.2p ps=2062.8u pd=2032.2u
VCASA cas_a 0 dc 0 ac 1
VCASB cas_b 0 dc 0
VCASEN cas_en 0 dc 0
VCASENB cas_enb 0 dc 0

XCISN cis_a cis_en cis_b 0 sg13_hv_nmos w=1050u l=0.6u ng=70 as=204p ad=199.5p ps=1107.2u pd=1076.6u
XCISP cis_a cis_enb cis_b vdd sg13_hv_pmos w=3000u l=0.5u ng=200 as=574.5p ad=570p ps=3106.6u pd=3076u
VCISA cis_a 0 dc 0 ac 1
VCISB cis_b 0 dc 0
VCISEN cis_en 0 dc 0
VCISENB cis_enb 0 dc 0

XCXSN cxs_a cxs_en cxs_b 0 sg13_hv_nmos w=840u l=0.6u ng=56 as=164.1p ad=159.6p ps=891.88u pd=861.28u
XCXSP cxs_a cxs_enb cxs_b vdd sg13_hv_pmos w=2400u l=0.5u ng=160 as=460.5p ad=456p ps=2491.4u pd=2460.8u
VCXSA cxs_a 0 dc 0 ac 1
VCXSB cxs_b 0 dc 0
VCXSEN cxs_en 0 dc 0
VCXSENB cxs_enb 0 dc 0

* copies of the hold switch, one for each bank, all four of one size
XCFHN cfh_a hold_en cfh_b 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCFHP cfh_a hold_enb cfh_b vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
VCFHA cfh_a 0 dc 0 ac 1
VCFHB cfh_b 0 dc 0

XCAHN cah_a hold_en cah_b 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCAHP cah_a hold_enb cah_b vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
VCAHA cah_a 0 dc 0 ac 1
VCAHB cah_b 0 dc 0

XCIHN cih_a hold_en cih_b 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCIHP cih_a hold_enb cih_b vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
VCIHA cih_a 0 dc 0 ac 1
VCIHB cih_b 0 dc 0

XCXHN cxh_a hold_en cxh_b 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCXHP cxh_a hold_enb cxh_b vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
VCXHA cxh_a 0 dc 0 ac 1
VCXHB cxh_b 0 dc 0

VHOLDEN hold_en 0 dc 0
VHOLDENB hold_enb 0 dc 0

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save xdut.passive_p xdut.passive_n xdut.xcore.virtual_p xdut.xcore.e1_p xdut.stage_p outn xdut.rg xdut.rgb
save vcfsb#branch vcasb#branch vcisb#branch vcxsb#branch vcfhb#branch vcahb#branch vcihb#branch vcxhb#branch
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

* bank switches closed: the level at each switch's terminal and its gate drive
let cf_bank_level_v = v(xdut.xin.summing_p)
let ca_bank_level_v = v(xdut.passive_n)
let ci_bank_level_v = v(xdut.xcore.virtual_p)
let cx_bank_level_v = v(xdut.xcore.e1_p)
let bank_rg_v = v(xdut.rg)
let bank_rgb_v = v(xdut.rgb)
print cf_bank_level_v ca_bank_level_v ci_bank_level_v cx_bank_level_v bank_rg_v bank_rgb_v
set cf_bank_level = "$&cf_bank_level_v"
set ca_bank_level = "$&ca_bank_level_v"
set ci_bank_level = "$&ci_bank_level_v"
set cx_bank_level = "$&cx_bank_level_v"
set bank_rg = "$&bank_rg_v"
set bank_rgb = "$&bank_rgb_v"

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

* hold switches closed in the 10 mhz range, each at its bank's other terminal
alterparam test_on=0
alterparam range_on=1
reset
op
let cf_hold_level = v(xdut.stage_p)
let ca_hold_level = v(xdut.passive_p)
let ci_hold_level = v(outp)
let cx_hold_level = v(outn)
let hold_rg = v(xdut.rg)
let hold_rgb = v(xdut.rgb)
set cf_hold_level = "$&cf_hold_level"
set ca_hold_level = "$&ca_hold_level"
set ci_hold_level = "$&ci_hold_level"
set cx_hold_level = "$&cx_hold_level"
set hold_rg = "$&hold_rg"
set hold_rgb = "$&hold_rgb"
echo "hold levels: cf $cf_hold_level, ca $ca_hold_level, ci $ci_hold_level, cx $cx_hold_level, rg $hold_rg, rgb $hold_rgb"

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
alter vcfsa dc = $cf_bank_level
alter vcfsb dc = $cf_bank_level
alter vcasa dc = $ca_bank_level
alter vcasb dc = $ca_bank_level
alter vcisa dc = $ci_bank_level
alter vcisb dc = $ci_bank_level
alter vcxsa dc = $cx_bank_level
alter vcxsb dc = $cx_bank_level
alter vcfsen dc = $bank_rgb
alter vcfsenb dc = $bank_rg
alter vcasen dc = $bank_rgb
alter vcasenb dc = $bank_rg
alter vcisen dc = $bank_rgb
alter vcisenb dc = $bank_rg
alter vcxsen dc = $bank_rgb
alter vcxsenb dc = $bank_rg
alter vcfha dc = $cf_hold_level
alter vcfhb dc = $cf_hold_level
alter vcaha dc = $ca_hold_level
alter vcahb dc = $ca_hold_level
alter vciha dc = $ci_hold_level
alter vcihb dc = $ci_hold_level
alter vcxha dc = $cx_hold_level
alter vcxhb dc = $cx_hold_level
alter vholden dc = $hold_rg
alter vholdenb dc = $hold_rgb

* 1 v across each copy at 1 khz, where its capacitances draw nothing
ac lin 1 1k 1k
let ron_sin_ohm = 1/mag(vsinb#branch)
let ron_sfb_ohm = 1/mag(vsfbb#branch)
let ron_sstep_ohm = 1/mag(vsstepb#branch)
let ron_sout_ohm = 1/mag(vsoutb#branch)
print ron_sin_ohm ron_sfb_ohm ron_sstep_ohm ron_sout_ohm
let ron_cf_bank_ohm = 1/mag(vcfsb#branch)
let ron_ca_bank_ohm = 1/mag(vcasb#branch)
let ron_ci_bank_ohm = 1/mag(vcisb#branch)
let ron_cx_bank_ohm = 1/mag(vcxsb#branch)
print ron_cf_bank_ohm ron_ca_bank_ohm ron_ci_bank_ohm ron_cx_bank_ohm
let ron_cf_hold_ohm = 1/mag(vcfhb#branch)
let ron_ca_hold_ohm = 1/mag(vcahb#branch)
let ron_ci_hold_ohm = 1/mag(vcihb#branch)
let ron_cx_hold_ohm = 1/mag(vcxhb#branch)
print ron_cf_hold_ohm ron_ca_hold_ohm ron_ci_hold_ohm ron_cx_hold_ohm
.endc
