.include ota_bq.sp

.subckt slp_core INP INN OUTP OUTN VOCM IB VDD VSS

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
XCIP OUTP virtual_p cap_cmim w=28.22u l=28.22u m=46 ; 46 units, 55.2 pf, an even count so the array keeps its half-turn symmetry
XCIN OUTN virtual_n cap_cmim w=28.22u l=28.22u m=46 ; matches the p side

* cross-coupled capacitors, k = -1
* each cx returns to the opposite output, which raises q without a buffer amplifier
XCXP OUTN e1_p cap_cmim w=28.22u l=28.22u m=54 ; 54 units, 64.8 pf, pair q near 1.2
XCXN OUTP e1_n cap_cmim w=28.22u l=28.22u m=54 ; matches the p side

XOTA virtual_n virtual_p OUTP OUTN VOCM IB VDD VSS ota_bq
.ends slp_core
