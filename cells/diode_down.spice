* Primary diode to VSS, gated n+ junction in the substrate

.subckt diode_down PAD VSS
* 24 um in 4 fingers, 6.5 um long diffusions: 195 um2 of n+ for 2.45 V at 1.33 A
* with little gate edge, so the overlap adds only 13 fF
xjunction PAD gate PAD VSS sg13_hv_nmos w=24u l=0.6u ng=4
+ as=117p ad=78p ps=51u pd=26u
* 2 kohm: ties the gate softly to VSS, so a rail bounce reaches the oxide slowed
xtie gate VSS VSS rppd w=0.5u l=3.6u
.ends diode_down
