* Sense tap protection, series rppd and a small gated pair

.subckt sense_tap PAD TAP VDD VSS
* 1.5 kohm: the sense line carries no current, so the resistor can be large
* and holds a pad-to-pad discharge through SENSE to a few mA
xseries PAD TAP VSS rppd w=2u l=11.3u

* 10 um2 of p+, a clamp for the few mA the resistor lets through
xup TAP gateup TAP VDD sg13_hv_pmos w=2u l=0.5u ng=1
+ as=5p ad=5p ps=7u pd=7u
* 2 kohm soft gate tie
xtieup gateup VDD VDD rppd w=0.5u l=3.6u

* 8 um2 of n+, a clamp for the few mA the resistor lets through
xdown TAP gatedown TAP VSS sg13_hv_nmos w=2u l=0.6u ng=1
+ as=4p ad=4p ps=6u pd=6u
* 2 kohm soft gate tie
xtiedown gatedown VSS VSS rppd w=0.5u l=3.6u
.ends sense_tap
