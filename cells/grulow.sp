.include input_stage.sp
.include slp_core.sp

.subckt grulow INP INN OUTP OUTN VOCM IREF VREF TEST STEP TOUT VDD VSS

XBIAS IREF bias_in bias_bq VOCM VDD VSS bias
XMODE TEST STEP tm tmb sp spb vddl VDD VSS mode_decoder

* input stage, real pole
XIN INP INN step_p step_n stage_p stage_n VOCM bias_in tm tmb vddl VDD VSS input_stage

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
XCAP passive_p passive_n cap_cmim w=168.52u l=168.52u ; 42.6 pf, half of the 85.3 pf across the two sides, centres the cutoff with cf
XCAN passive_n passive_p cap_cmim w=168.52u l=168.52u ; the other half, bottom plate on the p side

XCORE passive_p passive_n OUTP OUTN VOCM bias_bq VDD VSS slp_core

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

* mim bottom plates, 15 ff per 1000 um2 to the substrate
XBAP passive_p VSS cparasitic c=426f ; bottom plate of xcan
XBAN passive_n VSS cparasitic c=426f ; bottom plate of xcap
.ends grulow
