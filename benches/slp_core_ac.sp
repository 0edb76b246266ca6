* slp_core biquad ac response in both ranges, driven through ra and ca as in the filter
.include ../cells/slp_core.sp
.include ../cells/ota_bq.sp
XDUT core_p core_n outp outn vocm ib rg rgb vdd 0 slp_core
.param range_on=0

VSUPPLY vdd 0 dc {vdd}
VOCM vocm 0 dc {vdd/2}
IBIAS vdd ib dc {20u*(1 + 0.5*range_on)}
VINP source_p 0 dc {vdd/2} ac 0.5
VINN source_n 0 dc {vdd/2} ac -0.5

* bank gates from a rail at 0.9 vdd through the driver's output resistance
VRG rg_level 0 dc {0.9*vdd*range_on}
VRGB rgb_level 0 dc {0.9*vdd*(1 - range_on)}
RRG rg_level rg 2k
RRGB rgb_level rgb 2k

* passive pole of the filter ahead of the core, with ca's bank as in the filter, and the adc load
XRAP source_p core_p 0 rppd w=2u l=6.694u b=0
XRAN source_n core_n 0 rppd w=2u l=6.694u b=0
XCAP core_p core_n cap_cmim w=82.38u l=82.38u ; as in the filter
XCAN core_n core_p cap_cmim w=82.38u l=82.38u ; as in the filter
XCABP core_p ca_bank_p cap_cmim w=143.73u l=143.73u ; as in the filter
XCABN core_n ca_bank_n cap_cmim w=143.73u l=143.73u ; as in the filter
XMCASNP core_n rgb ca_bank_p 0 sg13_hv_nmos w=630u l=0.6u ng=42 as=124.2p ad=119.7p ps=676.56u pd=645.96u ; as in the filter
XMCASPP core_n rg ca_bank_p vdd sg13_hv_pmos w=1800u l=0.5u ng=120 as=346.5p ad=342p ps=1876.2u pd=1845.6u ; as in the filter
XMCASNN core_p rgb ca_bank_n 0 sg13_hv_nmos w=630u l=0.6u ng=42 as=124.2p ad=119.7p ps=676.56u pd=645.96u ; as in the filter
XMCASPN core_p rg ca_bank_n vdd sg13_hv_pmos w=1800u l=0.5u ng=120 as=346.5p ad=342p ps=1876.2u pd=1845.6u ; as in the filter
XMCAHNP core_p rg ca_bank_p 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as in the filter
XMCAHPP core_p rgb ca_bank_p vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; as in the filter
XMCAHNN core_n rg ca_bank_n 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as in the filter
XMCAHPN core_n rgb ca_bank_n vdd sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; as in the filter
CLOADP outp 0 2p
CLOADN outn 0 2p

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
* 2.5 mhz range
save core_p core_n outp outn
ac dec 200 10k 100meg
let biquad = (v(outp) - v(outn))/(v(core_p) - v(core_n))
let gain = mag(biquad)
let phase = cph(biquad)*180/pi
meas ac gain_dc find gain at=10k
meas ac phase_dc find phase at=10k
let turned = phase - phase_dc
meas ac f0 when turned=-90 cross=1
meas ac gain_f0 find gain at=f0
let f0_mhz = f0/1e6
let q = gain_f0/gain_dc
print f0_mhz q

* 10 mhz range, from the same netlist with the gates and the bias current changed
alterparam range_on=1
reset
save core_p core_n outp outn
ac dec 200 40k 400meg
let biquad = (v(outp) - v(outn))/(v(core_p) - v(core_n))
let gain = mag(biquad)
let phase = cph(biquad)*180/pi
meas ac gain_dc_10m find gain at=40k
meas ac phase_dc_10m find phase at=40k
let turned = phase - phase_dc_10m
meas ac f0_10m when turned=-90 cross=1
meas ac gain_f0_10m find gain at=f0_10m
let f0_10m_mhz = f0_10m/1e6
let q_10m = gain_f0_10m/gain_dc_10m
print f0_10m_mhz q_10m
.endc
.end
