.subckt ota_in INP INN OUTP OUTN VOCM IB VDD VSS

* bias
XMBIAS IB IB VSS VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 20 uA diode at 0.86 V, long for mirror accuracy
XMPSINK pbias IB VSS VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; copy of the bias diode into the pmos diode
XMPBIAS pbias pbias VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 21 uA pmos diode for the tail

* input pair and tail
XMTAIL tail pbias VDD VDD sg13_hv_pmos w=520u l=1u ng=52 as=101.8p ad=98.8p ps=560.36u pd=539.76u ; 26 x the pmos diode, 0.55 mA
XMINP first_p INP tail tail sg13_hv_pmos w=1400u l=0.7u ng=140 as=269p ad=266p ps=1473.8u pd=1453.2u ; 4.1 mS at 0.27 mA, gm/id 15, area for 1/f noise
XMINN first_n INN tail tail sg13_hv_pmos w=1400u l=0.7u ng=140 as=269p ad=266p ps=1473.8u pd=1453.2u ; matches MINP

* first-stage loads and midpoint
* the load gates take the first-stage midpoint, so the second-stage current
* follows the tail current and not the bias mirror ratio.
XMLOADP first_p first_cm VSS VSS sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u ; 0.27 mA at gm/id 7, 320 um2 for 1/f noise, l trades it against second-stage speed
XMLOADN first_n first_cm VSS VSS sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u ; matches MLOADP
XRFIRSTP first_p first_cm VSS rppd w=0.5u l=960u b=0 ; 490 kohm, light against the first-stage output resistance
XRFIRSTN first_n first_cm VSS rppd w=0.5u l=960u b=0 ; matches RFIRSTP
XCFIRSTP first_p first_cm cap_cmim w=12u l=12u ; 0.22 pF, holds the load gates to the midpoint at high frequency
XCFIRSTN first_n first_cm cap_cmim w=12u l=12u ; matches CFIRSTP

* second stage
XMDRIVEP OUTP first_p VSS VSS sg13_hv_nmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; 2.5 x the load at the same l, 0.71 mA
XMDRIVEN OUTN first_n VSS VSS sg13_hv_nmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; matches MDRIVEP
XMSOURCEP OUTP cm_gate VDD VDD sg13_hv_pmos w=144u l=0.5u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u ; 24 x the cm diode, 0.71 mA
XMSOURCEN OUTN cm_gate VDD VDD sg13_hv_pmos w=144u l=0.5u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u ; matches MSOURCEP

* miller compensation
XRZEROP first_p zero_p VSS rppd w=2u l=3.3u b=0 ; 464 ohm, keeps the zero above the crossover with fast transistors and high rppd
XRZERON first_n zero_n VSS rppd w=2u l=3.3u b=0 ; matches RZEROP
XCMILLERP zero_p OUTP cap_cmim w=68u l=68u ; 6.9 pF, 60 deg or more with the 2 um second stage at the cold corners, bottom plate on the output
XCMILLERN zero_n OUTN cap_cmim w=68u l=68u ; matches CMILLERP

* output common-mode sense
XRSENSEP OUTP sense_cm VSS rppd w=1u l=115u b=0 ; 30 kohm, light against the filter load
XRSENSEN OUTN sense_cm VSS rppd w=1u l=115u b=0 ; matches RSENSEP
XCSENSEP OUTP sense_cm cap_cmim w=14u l=14u ; 0.3 pF lead across the sense resistor
XCSENSEN OUTN sense_cm cap_cmim w=14u l=14u ; matches CSENSEP

* common-mode amplifier
* the loop acts only on the second-stage sources. This pulls the outputs back
* to VOCM at power-up while the input pair is still off.
XMCMTAIL cm_tail IB VSS VSS sg13_hv_nmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 3 x the bias diode, 60 uA
XMCMREF cm_gate VOCM cm_tail VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 30 uA at gm/id 13
XMCMSENSE cm_other sense_cm cm_tail VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches MCMREF
XMCMDIODE cm_gate cm_gate VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 30 uA diode, master of the second-stage sources
XMCMOTHER cm_other cm_other VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matches MCMDIODE to balance the pair

* wire loads
XCWIRE1 first_p VSS cparasitic c=30f ; routing estimate
XCWIRE2 first_n VSS cparasitic c=30f ; routing estimate
XCWIRE3 first_cm VSS cparasitic c=30f ; routing estimate
XCWIRE4 tail VSS cparasitic c=30f ; routing estimate
XCWIRE5 sense_cm VSS cparasitic c=30f ; routing estimate
XCWIRE6 cm_gate VSS cparasitic c=30f ; routing estimate
XCWIRE7 cm_other VSS cparasitic c=30f ; routing estimate
XCWIRE8 cm_tail VSS cparasitic c=30f ; routing estimate

* mim bottom plates, 15 ff per 1000 um2 to the substrate
XCBOTTOM1 OUTP VSS cparasitic c=69f ; xcmillerp
XCBOTTOM2 OUTN VSS cparasitic c=69f ; xcmillern
XCBOTTOM3 first_cm VSS cparasitic c=4f ; xcfirstp and xcfirstn
XCBOTTOM4 sense_cm VSS cparasitic c=6f ; xcsensep and xcsensen

.ends ota_in
