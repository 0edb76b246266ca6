* slp_core biquad ac response, driven through ra and ca as in the filter
.include ../cells/slp_core.sp
.include ../cells/ota_bq.sp
XDUT core_p core_n outp outn vocm ib vdd 0 slp_core

VSUPPLY vdd 0 dc {vdd}
VOCM vocm 0 dc {vdd/2}
IBIAS vdd ib dc 20u
VINP source_p 0 dc {vdd/2} ac 0.5
VINN source_n 0 dc {vdd/2} ac -0.5

* passive pole of the filter ahead of the core, and the adc load
XRAP source_p core_p 0 rppd w=2u l=6.694u b=0
XRAN source_n core_n 0 rppd w=2u l=6.694u b=0
XCA core_p core_n cap_cmim w=238.34u l=238.34u
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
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
.endc
.end
