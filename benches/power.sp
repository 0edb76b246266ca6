* grulow supply power in both ranges, idle, normal mode
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2}
VINN source_n 0 dc {vdd/2}

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save vdd i(vsupply) i(vreference)
* second-stage current of ota_in, one side
save @n.xdut.xin.xota.xmdrivep.nsg13_hv_nmos[ids]
tran 10n 10u 0 10n
let supply = -i(vsupply)*v(vdd)
meas tran supply_avg avg supply from=5u to=10u
meas tran vref_current avg i(vreference) from=5u to=10u
let p_mw = supply_avg*1e3
let vref_ua = -vref_current*1e6
meas tran stage2_in avg @n.xdut.xin.xota.xmdrivep.nsg13_hv_nmos[ids] from=5u to=10u
let stage2_in_ma = stage2_in*1e3
print p_mw vref_ua stage2_in_ma

* 10 mhz range
alterparam range_on=1
reset
save vdd i(vsupply) @n.xdut.xin.xota.xmdrivep.nsg13_hv_nmos[ids]
tran 10n 10u 0 10n
let supply = -i(vsupply)*v(vdd)
meas tran supply_10m avg supply from=5u to=10u
meas tran stage2_in_10m avg @n.xdut.xin.xota.xmdrivep.nsg13_hv_nmos[ids] from=5u to=10u
let p_10m_mw = supply_10m*1e3
let stage2_in_10m_ma = stage2_in_10m*1e3
print p_10m_mw stage2_in_10m_ma
.endc
