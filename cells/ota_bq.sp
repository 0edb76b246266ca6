.subckt ota_bq INP INN OUTP OUTN VOCM IB VDD VSS

* bias
XMBIAS IB IB VSS VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 20 uA diode at 0.86 V, long for mirror accuracy
XMPSINK pbias IB VSS VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; copy of the bias diode into the pmos diode
XMPBIAS pbias pbias VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 21 uA pmos diode for the tail

* input pair and tail
XMTAIL tail pbias VDD VDD sg13_hv_pmos w=360u l=1u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u ; 18 x the pmos diode, 0.38 mA
XMINP first_p INP tail tail sg13_hv_pmos w=1400u l=0.7u ng=140 as=269p ad=266p ps=1473.8u pd=1453.2u ; 3.1 mS at 0.19 mA, gm/id 17, area for 1/f noise
XMINN first_n INN tail tail sg13_hv_pmos w=1400u l=0.7u ng=140 as=269p ad=266p ps=1473.8u pd=1453.2u ; matches MINP

* first-stage loads and midpoint
* the load gates take the first-stage midpoint, so the second-stage current
* follows the tail current and not the bias mirror ratio.
XMLOADP first_p first_cm VSS VSS sg13_hv_nmos w=130u l=2u ng=13 as=26.2p ad=26.2p ps=145.24u pd=145.24u ; 0.19 mA at gm/id 7.6, 260 um2 for 1/f noise, l trades it against second-stage speed
XMLOADN first_n first_cm VSS VSS sg13_hv_nmos w=130u l=2u ng=13 as=26.2p ad=26.2p ps=145.24u pd=145.24u ; matches MLOADP
XRFIRSTP first_p first_cm VSS rppd w=0.5u l=384u b=0 ; 200 kohm: with 490 kohm the load gates lagged a 1 us supply ramp, and the drivers held the outputs at VSS past its end
XRFIRSTN first_n first_cm VSS rppd w=0.5u l=384u b=0 ; matches RFIRSTP
XCFIRSTP first_p first_cm cap_cmim w=12u l=12u ; 0.22 pF, holds the load gates to the midpoint at high frequency
XCFIRSTN first_n first_cm cap_cmim w=12u l=12u ; matches CFIRSTP

* second stage
XMDRIVEP OUTP first_p VSS VSS sg13_hv_nmos w=663u l=2u ng=51 as=127.9p ad=127.9p ps=695.68u pd=695.68u ; 5.1 x the load at the same l, 1.0 mA for 0.7 mA peak at 2.2 MHz
XMDRIVEN OUTN first_n VSS VSS sg13_hv_nmos w=663u l=2u ng=51 as=127.9p ad=127.9p ps=695.68u pd=695.68u ; matches MDRIVEP
XMSOURCEP OUTP cm_gate VDD VDD sg13_hv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.76u pd=204.16u ; 32 x the cm diode, 1.0 mA
XMSOURCEN OUTN cm_gate VDD VDD sg13_hv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.76u pd=204.16u ; matches MSOURCEP

* miller compensation
XRZEROP first_p zero_p VSS rppd w=2u l=20u b=0 ; 2.6 kohm, zero for the small miller capacitor
XRZERON first_n zero_n VSS rppd w=2u l=20u b=0 ; matches RZEROP
XCMILLERP OUTP zero_p cap_cmim w=16u l=16u ; 0.39 pF, the drive gate capacitance sets the dominant pole
XCMILLERN OUTN zero_n cap_cmim w=16u l=16u ; matches CMILLERP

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

.ends ota_bq
