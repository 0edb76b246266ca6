.include ota_bq.sp

.subckt slp_core INP INN OUTP OUTN VOCM IB RG RGB VDD VSS

* every resistor is made of 0.45 kohm unit strips, as drawn in the interdigitated array
* input resistors into e1, ra + rb = rfb for unity gain
XRBP1 INP rb_p VSS rppd w=2u l=3.212u b=0 ; 0.45 kohm unit, w of 2 um for matching
XRBP2 rb_p e1_p VSS rppd w=2u l=3.212u b=0 ; second unit of rb, 0.9 kohm
XRBN1 INN rb_n VSS rppd w=2u l=3.212u b=0 ; matches the p side
XRBN2 rb_n e1_n VSS rppd w=2u l=3.212u b=0 ; matches the p side

* e1 to the amplifier input
XRQP e1_p virtual_p VSS rppd w=2u l=3.212u b=0 ; one unit, 0.45 kohm
XRQN e1_n virtual_n VSS rppd w=2u l=3.212u b=0 ; matches the p side

* dc feedback, biquad dc gain rfb/(ra+rb) = 1
XRFBP1 OUTP rfb_p1 VSS rppd w=2u l=3.212u b=0 ; four units, 1.8 kohm
XRFBP2 rfb_p1 rfb_p2 VSS rppd w=2u l=3.212u b=0 ; unit
XRFBP3 rfb_p2 rfb_p3 VSS rppd w=2u l=3.212u b=0 ; unit
XRFBP4 rfb_p3 e1_p VSS rppd w=2u l=3.212u b=0 ; unit
XRFBN1 OUTN rfb_n1 VSS rppd w=2u l=3.212u b=0 ; matches the p side
XRFBN2 rfb_n1 rfb_n2 VSS rppd w=2u l=3.212u b=0 ; matches the p side
XRFBN3 rfb_n2 rfb_n3 VSS rppd w=2u l=3.212u b=0 ; matches the p side
XRFBN4 rfb_n3 e1_n VSS rppd w=2u l=3.212u b=0 ; matches the p side

* integrating capacitors, 1.19 pf units of the common-centroid array
* ngspice honours m on the kit's cap_cmim: one m=4 instance draws the ac current of four
XCIP OUTP virtual_p cap_cmim w=28.22u l=28.22u m=12 ; always connected, about a quarter for the 10 mhz range, even for the half turn
XCIN OUTN virtual_n cap_cmim w=28.22u l=28.22u m=12 ; matches the p side
XCIBP OUTP ci_bank_p cap_cmim w=28.22u l=28.22u m=34 ; bank, 46 units in all in the 2.5 mhz range
XCIBN OUTN ci_bank_n cap_cmim w=28.22u l=28.22u m=34 ; matches the p side

* cross-coupled capacitors, k = -1
* each cx returns to the opposite output, which raises q without a buffer amplifier
XCXP OUTN e1_p cap_cmim w=28.22u l=28.22u m=14 ; always connected, about a quarter for the 10 mhz range
XCXN OUTP e1_n cap_cmim w=28.22u l=28.22u m=14 ; matches the p side
XCXBP OUTN cx_bank_p cap_cmim w=28.22u l=28.22u m=40 ; bank, 54 units in all, pair q near 1.2
XCXBN OUTP cx_bank_n cap_cmim w=28.22u l=28.22u m=40 ; matches the p side

* bank switches, closed in the 2.5 mhz range, drains on the amplifier side
* a series switch lowers the pair's q, so each is sized from the model to hold f3db within 1 % at ss
XMCISNP virtual_p ci_nmos_gate_p ci_bank_p VSS sg13_hv_nmos w=1050u l=0.6u ng=70 as=204p ad=199.5p ps=1107.2u pd=1076.6u ; 10 ohm with its pmos at ss, ci's bank is the most sensitive
XMCISPP virtual_p ci_pmos_gate_p ci_bank_p VDD sg13_hv_pmos w=3000u l=0.5u ng=200 as=574.5p ad=570p ps=3106.6u pd=3076u ; 2.9 x the nmos width, as in the switch cell
XMCISNN virtual_n ci_nmos_gate_n ci_bank_n VSS sg13_hv_nmos w=1050u l=0.6u ng=70 as=204p ad=199.5p ps=1107.2u pd=1076.6u ; matches the p side
XMCISPN virtual_n ci_pmos_gate_n ci_bank_n VDD sg13_hv_pmos w=3000u l=0.5u ng=200 as=574.5p ad=570p ps=3106.6u pd=3076u ; matches the p side
XMCXSNP e1_p cx_nmos_gate_p cx_bank_p VSS sg13_hv_nmos w=840u l=0.6u ng=56 as=164.1p ad=159.6p ps=891.88u pd=861.28u ; 13 ohm at ss
XMCXSPP e1_p cx_pmos_gate_p cx_bank_p VDD sg13_hv_pmos w=2400u l=0.5u ng=160 as=460.5p ad=456p ps=2491.4u pd=2460.8u ; 2.9 x the nmos width
XMCXSNN e1_n cx_nmos_gate_n cx_bank_n VSS sg13_hv_nmos w=840u l=0.6u ng=56 as=164.1p ad=159.6p ps=891.88u pd=861.28u ; matches the p side
XMCXSPN e1_n cx_pmos_gate_n cx_bank_n VDD sg13_hv_pmos w=2400u l=0.5u ng=160 as=460.5p ad=456p ps=2491.4u pd=2460.8u ; matches the p side

* bank switch gates, each through its own resistor. Above about 100 khz the gate follows its channel, which
* keeps the channel's gate capacitance off the amplifier's nodes near the loops' crossover: on the nmos gates
* alone it cost ota_bq 14 to 16 deg, and on the pmos gates 12 deg of pm_bq_dm at ff_3v6_m40c_rhigh_clow. Below
* 200 kohm the resistor's loss near the pair lowers its q
XRCIGPP RG ci_pmos_gate_p VSS rppd w=0.5u l=384u b=0 ; 200 kohm, as the nmos gates
XRCIGPN RG ci_pmos_gate_n VSS rppd w=0.5u l=384u b=0 ; matches the p side
XRCXGPP RG cx_pmos_gate_p VSS rppd w=0.5u l=384u b=0 ; 200 kohm, as the nmos gates
XRCXGPN RG cx_pmos_gate_n VSS rppd w=0.5u l=384u b=0 ; matches the p side
XRCIGNP RGB ci_nmos_gate_p VSS rppd w=0.5u l=384u b=0 ; 200 kohm, gate time constants under 1.5 us, well inside a range change
XRCIGNN RGB ci_nmos_gate_n VSS rppd w=0.5u l=384u b=0 ; matches the p side
XRCXGNP RGB cx_nmos_gate_p VSS rppd w=0.5u l=384u b=0 ; 200 kohm, gate time constants under 1.5 us, well inside a range change
XRCXGNN RGB cx_nmos_gate_n VSS rppd w=0.5u l=384u b=0 ; matches the p side

* hold switches, closed in the 10 mhz range, short each open bank across its plates
XMCIHNP OUTP RG ci_bank_p VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; about 1 kohm, clears the bank within a microsecond
XMCIHPP OUTP RGB ci_bank_p VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; passes the upper half of the swing
XMCIHNN OUTN RG ci_bank_n VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches the p side
XMCIHPN OUTN RGB ci_bank_n VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; matches the p side
XMCXHNP OUTN RG cx_bank_p VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as the ci hold switch
XMCXHPP OUTN RGB cx_bank_p VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; as the ci hold switch
XMCXHNN OUTP RG cx_bank_n VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches the p side
XMCXHPN OUTP RGB cx_bank_n VDD sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; matches the p side

XOTA virtual_n virtual_p OUTP OUTN VOCM IB VDD VSS ota_bq
.ends slp_core
