.subckt tgate A B EN ENB VDD VSS
* the drains are the inner fingers, so B carries the smaller junction and is
* the side to place at a summing node
XMN B EN A VSS sg13_hv_nmos w=210u l=0.6u ng=14 as=44.4p ad=39.9p ps=245.9u pd=215.3u ; 52 ohm with its pmos at mid-supply, ss 3.0 V, under the 60 ohm budget
XMP B ENB A VDD sg13_hv_pmos w=600u l=0.5u ng=40 as=118.5p ad=114p ps=645.8u pd=615.2u ; carries the upper half of the range at lower mobility
.ends tgate
