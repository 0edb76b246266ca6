.subckt slp_core INP INN OUTP OUTN VOCM IB VDD VSS

* input resistors into e1
XRBP INP e1_p VSS rppd w=2u l=6.694u b=0 ; 0.9 kohm, ra + rb = rfb for unity gain
XRBN INN e1_n VSS rppd w=2u l=6.694u b=0 ; matches the p side

* e1 to the amplifier input
XRQP e1_p virtual_p VSS rppd w=2u l=3.212u b=0 ; 0.45 kohm
XRQN e1_n virtual_n VSS rppd w=2u l=3.212u b=0 ; matches the p side

* dc feedback
XRFBP OUTP e1_p VSS rppd w=2u l=13.659u b=0 ; 1.8 kohm, biquad dc gain rfb/(ra+rb) = 1
XRFBN OUTN e1_n VSS rppd w=2u l=13.659u b=0 ; matches the p side

* integrating capacitors
XCIP OUTP virtual_p cap_cmim w=195.945u l=195.945u ; 57.6 pf
XCIN OUTN virtual_n cap_cmim w=195.945u l=195.945u ; matches the p side

* cross-coupled capacitors, k = -1
* each cx returns to the opposite output, which raises q without a buffer amplifier
XCXP OUTN e1_p cap_cmim w=222.91u l=222.91u ; 74.6 pf
XCXN OUTP e1_n cap_cmim w=222.91u l=222.91u ; matches the p side

XOTA virtual_n virtual_p OUTP OUTN VOCM IB VDD VSS ota_bq

* wire loads
XWEP e1_p VSS cparasitic c=60f ; estimated routing
XWEN e1_n VSS cparasitic c=60f ; estimated routing
XWVP virtual_p VSS cparasitic c=40f ; estimated routing
XWVN virtual_n VSS cparasitic c=40f ; estimated routing
XWOP OUTP VSS cparasitic c=100f ; estimated routing
XWON OUTN VSS cparasitic c=100f ; estimated routing
.ends slp_core
