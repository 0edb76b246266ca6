.subckt step_ladder VREF VH VL TM VSS

* upper leg, 3/8
XRTOP1 VREF top_middle VSS rppd w=10u l=6.95u b=0 ; 187.5 ohm unit, a 750 ohm ladder holds the taps within 0.1 V at 0.3 mA each
XRTOP2 top_middle VH VSS rppd w=10u l=6.95u b=0 ; paired unit for the half step
XRTOP3 top_middle VH VSS rppd w=10u l=6.95u b=0 ; paired unit for the half step

* tap to tap, 2/8
XRMID VH VL VSS rppd w=10u l=6.95u b=0 ; one unit

* lower leg, 3/8 with the foot switch
XRBOT1 VL bottom_middle VSS rppd w=10u l=6.95u b=0 ; paired unit for the half step
XRBOT2 VL bottom_middle VSS rppd w=10u l=6.95u b=0 ; paired unit for the half step
XRBOT3 bottom_middle foot VSS rppd w=10u l=6.68u b=0 ; one unit less the 7.0 ohm of the foot switch at tt
XMFOOT foot TM VSS VSS sg13_hv_nmos w=280u l=0.6u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u ; 5 to 12 ohm over corners, under 1 % on the tap ratio
.ends step_ladder
