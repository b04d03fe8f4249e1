* Primary diode to VSS, gated n+ stripes in the substrate

.subckt diode_down PAD VSS
* seven 1.26 um stripes, each split by one gate into two 11.15 um junctions:
* 196.7 um2 of n+, every long edge 0.99 um from a substrate tap, 8.8 um of gate edge
xjunction PAD gate PAD VSS sg13_hv_nmos w=8.82u l=0.6u ng=7
+ as=98.34p ad=98.34p ps=173.74u pd=173.74u
* 2 kohm: ties the gate softly to VSS, so a rail bounce reaches the oxide slowed
xtie gate VSS VSS rppd w=0.5u l=3.6u
.ends diode_down
