.subckt mode_decoder TEST STEP RANGE TM TMB SP SPB RG RGB VDDL VDD VSS

* local rail
XRTOP VDD VDDL VSS rppd w=1u l=40u b=0 ; one of ten equal units, 26 to 39 uA over corners
XRBOT1 VDDL bottom1 VSS rppd w=1u l=40u b=0 ; equal units fix the ratio at 0.9
XRBOT2 bottom1 bottom2 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT3 bottom2 bottom3 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT4 bottom3 bottom4 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT5 bottom4 bottom5 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT6 bottom5 bottom6 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT7 bottom6 bottom7 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT8 bottom7 bottom8 VSS rppd w=1u l=40u b=0 ; equal unit
XRBOT9 bottom8 VSS VSS rppd w=1u l=40u b=0 ; equal unit
XCL1 VDDL VSS cap_cmim w=80u l=80u ; 9.6 pF, with its pair the rail dips 0.3 V as the switch gates charge
XCL2 VDDL VSS cap_cmim w=80u l=80u ; 9.6 pF

* each pin's first stage has hysteresis, so a dip of VDDL as TM and SP switch can't
* turn the decoded level back. A slow pin edge still gives one output edge.

* test pin
XMTI TEST VDDL test_inner VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clamps the inner node one vth below VDDL
XMTD test_inner VDDL VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.6 to 2.2 uA pull-down, an open pin reads low
XMT1N test_stage1 test_inner VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; with its pmos loads, about 1.2 V rising and 0.7 to 0.85 V falling
XMT1P test_stage1 test_inner VDDL VDDL sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, a high pin leaves it on with one vth of drive
XMT1K test_stage1 test_stage2 VDDL VDDL sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on while the pin reads low, lifts the rising threshold by about 0.25 V
XMT2N test_stage2 test_stage1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a full VDDL swing
XMT2P test_stage2 test_stage1 VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos width for a balanced edge
XMT3N test_stage3 test_stage2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a full VDDL swing
XMT3P test_stage3 test_stage2 VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos width for a balanced edge

* test mode outputs
XMTBN TMB test_stage2 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; a few pF of switch gates in tens of ns
XMTBP TMB test_stage2 VDDL VDDL sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice the nmos width for a balanced edge
XMTMN TM test_stage3 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; a few pF of switch gates in tens of ns
XMTMP TM test_stage3 VDDL VDDL sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice the nmos width for a balanced edge

* step pin
XMSI STEP VDDL step_inner VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clamps the inner node one vth below VDDL
XMSD step_inner VDDL VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.6 to 2.2 uA pull-down, an open pin reads low
XMS1N step_stage1 step_inner VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; with its pmos loads, about 1.2 V rising and 0.7 to 0.85 V falling
XMS1P step_stage1 step_inner VDDL VDDL sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, a high pin leaves it on with one vth of drive
XMS1K step_stage1 step_stage2 VDDL VDDL sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on while the pin reads low, lifts the rising threshold by about 0.25 V
XMS2N step_stage2 step_stage1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a full VDDL swing
XMS2P step_stage2 step_stage1 VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos width for a balanced edge
XMS3N step_stage3 step_stage2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a full VDDL swing
XMS3P step_stage3 step_stage2 VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos width for a balanced edge

* step sign outputs
XMSBN SPB step_stage2 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; a few pF of switch gates in tens of ns
XMSBP SPB step_stage2 VDDL VDDL sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice the nmos width for a balanced edge
XMSPN SP step_stage3 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; a few pF of switch gates in tens of ns
XMSPP SP step_stage3 VDDL VDDL sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice the nmos width for a balanced edge

* range pin
XMRI RANGE VDDL range_inner VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clamps the inner node one vth below VDDL
XMRD range_inner VDDL VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.6 to 2.2 uA pull-down, an open pin reads low
XMR1N range_stage1 range_inner VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; with its pmos loads, about 1.2 V rising and 0.7 to 0.85 V falling
XMR1P range_stage1 range_inner VDDL VDDL sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, a high pin leaves it on with one vth of drive
XMR1K range_stage1 range_stage2 VDDL VDDL sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on while the pin reads low, lifts the rising threshold by about 0.25 V
XMR2N range_stage2 range_stage1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a full VDDL swing
XMR2P range_stage2 range_stage1 VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos width for a balanced edge
XMR3N range_stage3 range_stage2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; restores a full VDDL swing
XMR3P range_stage3 range_stage2 VDDL VDDL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos width for a balanced edge

* bank gates, from a rail of their own
* RG carries about 19 pF and RGB about 7 pF of switch gates. Charged from the bank rail, the edges follow
* its recovery, about 1.5 us, and VDDL stays clear of them. Weaker drivers that ramp the gates over a few
* microseconds move the outputs less at an edge, but stopped mismatch runs of the 100 us supply ramp on a
* timestep too small, so they are not used.
XMRBN RGB range_stage2 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; fast against the rail's recovery
XMRBP RGB range_stage2 bank_rail bank_rail sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice the nmos width for a balanced edge
XMRMN RG range_stage3 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; fast against the rail's recovery
XMRMP RG range_stage3 bank_rail bank_rail sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice the nmos width for a balanced edge

* bank gate rail
XRBTOP VDD bank_rail VSS rppd w=1u l=40u b=0 ; as the local rail
XRBBOT1 bank_rail bank1 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT2 bank1 bank2 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT3 bank2 bank3 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT4 bank3 bank4 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT5 bank4 bank5 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT6 bank5 bank6 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT7 bank6 bank7 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT8 bank7 bank8 VSS rppd w=1u l=40u b=0 ; equal unit
XRBBOT9 bank8 VSS VSS rppd w=1u l=40u b=0 ; equal unit
XCB1 bank_rail VSS cap_cmim w=80u l=80u ; 9.6 pF
XCB2 bank_rail VSS cap_cmim w=80u l=80u ; 9.6 pF
.ends mode_decoder
