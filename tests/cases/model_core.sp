* a small core in the form that extraction gives: numbered devices, split resistors, wiring capacitors
.subckt slp_core INP INN OUTP OUTN VOCM IB VDD VSS
X1 INP n1 VSS rppd w=2u l=3.212u
X2 n1 e1_p VSS rppd w=2u l=3.212u
X3 INN n2 VSS rppd w=2u l=3.212u
X4 n2 e1_n VSS rppd w=2u l=3.212u
X5 e1_p virtual_p VSS rppd w=2u l=3.212u
X6 e1_n virtual_n VSS rppd w=2u l=3.212u
X7 OUTP n3 VSS rppd w=2u l=3.212u
X8 n3 e1_p VSS rppd w=2u l=3.212u
X9 OUTN n4 VSS rppd w=2u l=3.212u
X10 n4 e1_n VSS rppd w=2u l=3.212u
X11 OUTP sense VSS rppd w=1u l=115u
X12 OUTN sense VSS rppd w=1u l=115u
X13 OUTP virtual_p cap_cmim w=28.22u l=28.22u m=48
X14 OUTN virtual_n cap_cmim w=28.22u l=28.22u m=48
X15 OUTN e1_p cap_cmim w=28.22u l=28.22u m=62
X16 OUTP e1_n cap_cmim w=28.22u l=28.22u m=62
Cw1 n1 VSS 4f
Cw2 n2 VSS 4f
Cw3 OUTP virtual_n 1f
Cw4 OUTN virtual_p 1f
Cw5 e1_p e1_n 3f
.ends slp_core
