.subckt input_stage INP INN STP STN OUTP OUTN VOCM IB TM TMB VDDL VDD VSS

* input resistors and switches
XRINP INP input_p VSS rppd w=2u l=16.777u b=0 ; rf less 47 ohm, splits the 50 ohm source between the gain from the source and from the pins
XRINN INN input_n VSS rppd w=2u l=16.777u b=0 ; matches xrinp
XSINP input_p summing_p TMB TM VDD VSS tgate
XSINN input_n summing_n TMB TM VDD VSS tgate

* test step injection
XRSTP STP step_p VSS rppd w=2u l=17.141u b=0 ; 2.25 kohm, equal to rf so the step gain is one
XRSTN STN step_n VSS rppd w=2u l=17.141u b=0 ; matches the p side
XSSTP step_p summing_p TM TMB VDD VSS tgate
XSSTN step_n summing_n TM TMB VDD VSS tgate

* feedback: rf plus the always-on switch that matches sin
XRFP OUTP feedback_p VSS rppd w=2u l=17.141u b=0 ; 2.25 kohm, the placement search's least integrated noise that keeps 100 khz noise within its row at 125 c
XRFN OUTN feedback_n VSS rppd w=2u l=17.141u b=0 ; matches the p side
XSFBP feedback_p summing_p VDDL VSS VDD VSS tgate
XSFBN feedback_n summing_n VDDL VSS VDD VSS tgate
XCFP summing_p OUTP cap_cmim w=124.42u l=124.42u ; 23.2 pf, real pole near 1.18 f3db, centres the cutoff at 2.45 mhz on the real otas, bottom plate on the ota output
XCFN summing_n OUTN cap_cmim w=124.42u l=124.42u ; matches the p side

XOTA summing_n summing_p OUTP OUTN VOCM IB VDD VSS ota_in

* wire loads
XWSP summing_p VSS cparasitic c=60f ; estimated routing
XWSN summing_n VSS cparasitic c=60f ; estimated routing
XWOP OUTP VSS cparasitic c=80f ; estimated routing
XWON OUTN VSS cparasitic c=80f ; estimated routing

* mim bottom plates, 15 ff per 1000 um2 to the substrate
XBOP OUTP VSS cparasitic c=232f ; bottom plate of xcfp
XBON OUTN VSS cparasitic c=232f ; bottom plate of xcfn
.ends input_stage
