.subckt bias IREF IB1 IB2 VOCM RG RGB VDD VSS

* reference diode and nmos copies
XMN_REF IREF IREF VSS VSS sg13_hv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; vgs near 1.05 v at 20 ua, long l for matching
XMN_MIRROR mirror_gate IREF VSS VSS sg13_hv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; same as the reference diode
XMN_CASCODE cascode_gate IREF VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; quarter size, 5 ua for the cascode bias

* the nmos copy is left without a cascode to keep iref a plain diode.
* its drain sits about 1 v above iref, so the outputs run 0.4 to 1 % high.

* pmos mirror with low-voltage cascode
XMP_REF reference_source mirror_gate VDD VDD sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; vov near 0.35 v at 20 ua, long l for matching
XMP_REF_CASCODE mirror_gate cascode_gate reference_source VDD sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; wide, stays saturated at ss 125 c
XMP_CASCODE_BIAS cascode_gate cascode_gate VDD VDD sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak diode, about 0.5 v across the mirror devices

* outputs
XMP_OUT1 output1_source mirror_gate VDD VDD sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference
XMP_OUT1_CASCODE IB1 cascode_gate output1_source VDD sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference cascode
XMP_OUT2 output2_source mirror_gate VDD VDD sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference
XMP_OUT2_CASCODE IB2 cascode_gate output2_source VDD sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference cascode

* 10 mhz range: twice the current into each ota, which raises every current in both otas by 2. Less lifts the
* response near the cutoff by more than 1 db with the core drawn
* an open switch lets the extra branch's cascode fall out of saturation, so it carries nothing
XMP_EXTRA1 extra1_source mirror_gate VDD VDD sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference
XMP_EXTRA1_CASCODE extra1_drain cascode_gate extra1_source VDD sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference cascode
XMP_RANGE1 IB1 RGB extra1_drain VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; on when RGB is low, a few mV at 20 ua
XMP_EXTRA2 extra2_source mirror_gate VDD VDD sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference
XMP_EXTRA2_CASCODE extra2_drain cascode_gate extra2_source VDD sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; same as the reference cascode
XMP_RANGE2 IB2 RGB extra2_drain VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; on when RGB is low

* common-mode divider
XR_TOP1 VDD divider_top VSS rppd w=2u l=230u b=0 ; 30 kohm, two in series per half
XR_TOP2 divider_top VOCM VSS rppd w=2u l=230u b=0 ; 30 kohm
XR_BOTTOM1 VOCM divider_bottom VSS rppd w=2u l=230u b=0 ; 30 kohm
XR_BOTTOM2 divider_bottom VSS VSS rppd w=2u l=230u b=0 ; 30 kohm
XC_VOCM VOCM VSS cap_cmim w=57.74u l=57.74u ; 5 pf, 1.1 mhz with the 30 kohm source

.ends bias
