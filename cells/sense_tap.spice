* Sense tap protection, series rppd and a small gated pair

.subckt sense_tap PAD TAP VDD VSS
* 100 ohm: with the pad open in the continuity test the pair below is forward biased
* like the primaries, and its current across this resistor is an error in the sensed
* pad voltage (0.3 mV at ff, 125 C); the sense switch still stays under 5 V in a
* pad-to-pad discharge
* 12 um wide: 13 mA in that discharge, at 1.2 mA/um
xseries PAD TAP VSS rppd w=12u l=4.35u

* 3 um2 of p+: small, since its current in the continuity test crosses the resistor
xup TAP gateup TAP VDD sg13_hv_pmos w=1u l=0.5u ng=1
+ as=1.5p ad=1.5p ps=5u pd=5u
* 2 kohm soft gate tie
xtieup gateup VDD VDD rppd w=0.5u l=3.6u

* 2.5 um2 of n+, as for the p+ side
xdown TAP gatedown TAP VSS sg13_hv_nmos w=1u l=0.6u ng=1
+ as=1.25p ad=1.25p ps=4.5u pd=4.5u
* 2 kohm soft gate tie
xtiedown gatedown VSS VSS rppd w=0.5u l=3.6u
.ends sense_tap
