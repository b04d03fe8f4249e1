* Primary diode to VDD, gated p+ stripes in the n-well

.subckt diode_up PAD VDD
* seven 1.26 um stripes, each split by one gate into two 15.4 um junctions:
* 271.6 um2 of p+, every long edge 0.99 um from a well tap, 8.8 um of gate edge
xjunction PAD gate PAD VDD sg13_hv_pmos w=8.82u l=0.5u ng=7
+ as=135.8p ad=135.8p ps=233.24u pd=233.24u
* 2 kohm in the well: ties the gate softly to VDD, so a rail bounce reaches the oxide slowed
xtie gate VDD VDD rppd w=0.5u l=3.6u
.ends diode_up
