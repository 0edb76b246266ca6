.subckt tgate A B EN ENB VDD VSS
* the drains are the inner fingers, so B carries the smaller junction and is
* the side to place at a summing node
XMN B EN A VSS sg13_hv_nmos w=130u l=0.45u ng=10 as=28.6p ad=24.7p ps=160.4u pd=133.8u ; ron under 60 ohm at the crossover, ss 3.0 V 125 C
XMP B ENB A VDD sg13_hv_pmos w=360u l=0.4u ng=30 as=72.0p ad=68.4p ps=396.0u pd=371.4u ; carries the upper half of the range at lower mobility
.ends tgate
