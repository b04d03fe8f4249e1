* Primary diode to VDD, gated p+ junction in the n-well

.subckt diode_up PAD VDD
* 24 um in 4 fingers, 9 um long diffusions: 270 um2 of p+ for 2.45 V at 1.33 A
* with little gate edge, so the overlap adds only 9 fF
xjunction PAD gate PAD VDD sg13_hv_pmos w=24u l=0.5u ng=4
+ as=162p ad=108p ps=66u pd=36u
* 2 kohm: ties the gate softly to VDD, so a rail bounce reaches the oxide slowed
xtie gate VDD VDD rppd w=0.5u l=3.6u
.ends diode_up
