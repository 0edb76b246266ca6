.subckt input_stage INP INN STP STN OUTP OUTN VOCM IB TM TMB RG RGB VDDL VDD VSS

* input resistors and switches
* rin and rf are 6 um wide, nine times the area of a 2 um strip, which keeps their ratio's mismatch, the main
* path from input or supply common mode to the differential output, near 0.1 %
XRINP INP input_p VSS rppd w=6u l=50.671u b=0 ; rf less 47 ohm, splits the 50 ohm source between the gain from the source and from the pins
XRINN INN input_n VSS rppd w=6u l=50.671u b=0 ; matches xrinp
XSINP input_p summing_p TMB TM VDD VSS tgate
XSINN input_n summing_n TMB TM VDD VSS tgate

* test step injection
XRSTP STP step_p VSS rppd w=6u l=51.758u b=0 ; 2.25 kohm, drawn as rf so the step gain is one
XRSTN STN step_n VSS rppd w=6u l=51.758u b=0 ; matches the p side
XSSTP step_p summing_p TM TMB VDD VSS tgate
XSSTN step_n summing_n TM TMB VDD VSS tgate

* feedback: rf plus the always-on switch that matches sin
XRFP OUTP feedback_p VSS rppd w=6u l=51.758u b=0 ; 2.25 kohm, the placement search's least integrated noise that keeps 100 khz noise within its row at 125 c
XRFN OUTN feedback_n VSS rppd w=6u l=51.758u b=0 ; matches the p side
XSFBP feedback_p summing_p VDDL VSS VDD VSS tgate
XSFBN feedback_n summing_n VDDL VSS VDD VSS tgate
XCFP summing_p OUTP cap_cmim w=60.82u l=60.82u ; always connected, a quarter of cf for the 10 mhz range, bottom plate on the ota output
XCFN summing_n OUTN cap_cmim w=60.82u l=60.82u ; matches the p side

* cf's bank, 23.2 pf in all in the 2.5 mhz range, real pole near 1.18 f3db
XCFBP cf_bank_p OUTP cap_cmim w=106.12u l=106.12u ; bank, bottom plate on the ota output in both ranges
XCFBN cf_bank_n OUTN cap_cmim w=106.12u l=106.12u ; matches the p side
XMCFSNP summing_p cf_nmos_gate_p cf_bank_p VSS sg13_hv_nmos w=420u l=0.6u ng=28 as=84.3p ad=79.8p ps=461.24u pd=430.64u ; 26 ohm with its pmos at ss, cf's bank moves f3db least
XMCFSPP summing_p RG cf_bank_p VDD sg13_hv_pmos w=1200u l=0.5u ng=80 as=232.5p ad=228p ps=1261u pd=1230.4u ; 2.9 x the nmos width
XMCFSNN summing_n cf_nmos_gate_n cf_bank_n VSS sg13_hv_nmos w=420u l=0.6u ng=28 as=84.3p ad=79.8p ps=461.24u pd=430.64u ; matches the p side
XMCFSPN summing_n RG cf_bank_n VDD sg13_hv_pmos w=1200u l=0.5u ng=80 as=232.5p ad=228p ps=1261u pd=1230.4u ; matches the p side

* nmos bank switch gates, each through its own resistor. Above about 100 khz the gate follows its channel, which
* keeps the channel's gate capacitance off the amplifier's nodes near the loops' crossover, where it cost ota_bq
* 14 to 16 deg. Below 200 kohm the resistor's loss near the pair lowers its q. The pmos gates take RG directly:
* with resistors on them too, the gates lagged a 1 us supply ramp and the stress row read 3.349 v
XRCFGNP RGB cf_nmos_gate_p VSS rppd w=0.5u l=384u b=0 ; 200 kohm, gate time constants under 1.5 us, well inside a range change
XRCFGNN RGB cf_nmos_gate_n VSS rppd w=0.5u l=384u b=0 ; matches the p side

* hold switches, closed in the 10 mhz range; the summing node sits near 1.1 v in test mode, and the held bank
* moves no charge onto it
XMCFHNP OUTP RG cf_bank_p VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; about 1 kohm, clears the bank within a microsecond
XMCFHPP OUTP RGB cf_bank_p VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; passes the upper half of the swing
XMCFHNN OUTN RG cf_bank_n VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches the p side
XMCFHPN OUTN RGB cf_bank_n VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; matches the p side

XOTA summing_n summing_p OUTP OUTN VOCM IB VDD VSS ota_in

* wire loads
XWSP summing_p VSS cparasitic c=60f ; estimated routing
XWSN summing_n VSS cparasitic c=60f ; estimated routing
XWOP OUTP VSS cparasitic c=80f ; estimated routing
XWON OUTN VSS cparasitic c=80f ; estimated routing
XWBP cf_bank_p VSS cparasitic c=40f ; estimated routing
XWBN cf_bank_n VSS cparasitic c=40f ; estimated routing
XWRG RG VSS cparasitic c=40f ; estimated routing of the bank gates
XWRGB RGB VSS cparasitic c=40f ; estimated routing of the bank gates

* mim bottom plates, 15 ff per 1000 um2 to the substrate
XBOP OUTP VSS cparasitic c=232f ; bottom plates of xcfp and xcfbp
XBON OUTN VSS cparasitic c=232f ; bottom plates of xcfn and xcfbn
.ends input_stage
