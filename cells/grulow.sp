.include input_stage.sp
.include slp_core.sp

.subckt grulow INP INN OUTP OUTN VOCM IREF VREF TEST STEP RANGE TOUT VDD VSS

XBIAS IREF bias_in bias_bq VOCM rg rgb VDD VSS bias
XMODE TEST STEP RANGE tm tmb sp spb rg rgb vddl VDD VSS mode_decoder

* input stage, real pole
XIN INP INN step_p step_n stage_p stage_n VOCM bias_in tm tmb rg rgb vddl VDD VSS input_stage

* test step: ladder taps and nmos-only polarity gates
* the taps sit at 0.45 to 0.75 v, where a pmos would never conduct
XLADDER VREF tap_high tap_low tm VSS step_ladder
XPOL1 tap_high sp step_p VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 90 to 270 ohm over corners, small against rstep
XPOL2 tap_low spb step_p VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xpol1
XPOL3 tap_low sp step_n VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xpol1
XPOL4 tap_high spb step_n VSS sg13_hv_nmos w=20u l=0.6u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xpol1

* passive pole
XRAP stage_p passive_p VSS rppd w=2u l=6.694u b=0 ; 0.9 kohm
XRAN stage_n passive_n VSS rppd w=2u l=6.694u b=0 ; matches the p side
* two antiparallel halves, so each side carries one bottom plate
XCAP passive_p passive_n cap_cmim w=82.38u l=82.38u ; always connected, a quarter of ca for the 10 mhz range
XCAN passive_n passive_p cap_cmim w=82.38u l=82.38u ; the other half, bottom plate on the p side

* ca's bank, 85.3 pf across the two sides in all in the 2.5 mhz range, centres the cutoff with cf. The bank is
* two halves switched at opposite sides, so that an open half hangs from neither side alone
XCABP passive_p ca_bank_p cap_cmim w=143.73u l=143.73u ; half of the bank, bottom plate on its switch
XCABN passive_n ca_bank_n cap_cmim w=143.73u l=143.73u ; the other half
XMCASNP passive_n ca_nmos_gate_p ca_bank_p VSS sg13_hv_nmos w=690u l=0.6u ng=46 as=135.6p ad=131.1p ps=739.64u pd=709.04u ; 16 ohm with its pmos at ss, both temperatures
XMCASPP passive_n RG ca_bank_p VDD sg13_hv_pmos w=1980u l=0.5u ng=132 as=380.7p ad=376.2p ps=2062.8u pd=2032.2u ; 2.9 x the nmos width
XMCASNN passive_p ca_nmos_gate_n ca_bank_n VSS sg13_hv_nmos w=690u l=0.6u ng=46 as=135.6p ad=131.1p ps=739.64u pd=709.04u ; matches the p half
XMCASPN passive_p RG ca_bank_n VDD sg13_hv_pmos w=1980u l=0.5u ng=132 as=380.7p ad=376.2p ps=2062.8u pd=2032.2u ; matches the p half

* nmos bank switch gates, each through its own resistor. Above about 100 khz the gate follows its channel, which
* keeps the channel's gate capacitance off the amplifier's nodes near the loops' crossover, where it cost ota_bq
* 14 to 16 deg. Below 200 kohm the resistor's loss near the pair lowers its q. The pmos gates take RG directly:
* with resistors on them too, the gates lagged a 1 us supply ramp and the stress row read 3.349 v
XRCAGNP RGB ca_nmos_gate_p VSS rppd w=0.5u l=384u b=0 ; 200 kohm, gate time constants under 1.5 us, well inside a range change
XRCAGNN RGB ca_nmos_gate_n VSS rppd w=0.5u l=384u b=0 ; matches the p side

XMCAHNP passive_p RG ca_bank_p VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; hold, about 1 kohm, closed in the 10 mhz range
XMCAHPP passive_p RGB ca_bank_p VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; passes the upper half of the swing
XMCAHNN passive_n RG ca_bank_n VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches the p half
XMCAHPN passive_n RGB ca_bank_n VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; matches the p half

XCORE passive_p passive_n OUTP OUTN VOCM bias_bq rg rgb VDD VSS slp_core

* test output, with an off copy on outn
* the copy is held off in both modes and gives outn the junctions that sout puts on outp
XSOUT OUTP TOUT tm tmb VDD VSS tgate
XSOUTDUMMY OUTN VSS VSS vddl VDD VSS tgate

* wire loads
XWAP passive_p VSS cparasitic c=60f ; estimated routing
XWAN passive_n VSS cparasitic c=60f ; estimated routing
XWSP step_p VSS cparasitic c=30f ; estimated routing
XWSN step_n VSS cparasitic c=30f ; estimated routing
XWT TOUT VSS cparasitic c=50f ; estimated routing
XWBP ca_bank_p VSS cparasitic c=60f ; estimated routing
XWBN ca_bank_n VSS cparasitic c=60f ; estimated routing
XWRG rg VSS cparasitic c=200f ; estimated routing of the bank gates to three blocks
XWRGB rgb VSS cparasitic c=200f ; estimated routing of the bank gates to three blocks

* mim bottom plates, 15 ff per 1000 um2 to the substrate
XBAP passive_p VSS cparasitic c=107f ; bottom plate of xcan
XBAN passive_n VSS cparasitic c=107f ; bottom plate of xcap
XBBP ca_bank_p VSS cparasitic c=319f ; bottom plate of xcabp
XBBN ca_bank_n VSS cparasitic c=319f ; bottom plate of xcabn
.ends grulow
