* Force tap protection, series rppd and a tiny gated pair

.subckt force_tap PAD TAP VDD VSS
* 200 ohm: the forced 100 uA lifts the pair below 20 mV above the primaries, so the
* pair's share of the continuity current stays small
* 12 um wide: the force switch behind it sees the pad's full excursion in a pad-to-pad
* discharge, as the sense switch does
xseries PAD TAP VSS rppd w=12u l=8.9u

* 1.32 um2 of p+: in a pad-to-pad discharge it holds TAP within 5 V of the force switch's
* far side (0.6 um2 let 5.2 V through); a larger pair takes more of the forced current from the
* primaries and narrows a missing one's shift
xup TAP gateup TAP VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
+ as=0.66p ad=0.66p ps=5u pd=5u
* 2 kohm soft gate tie
xtieup gateup VDD VDD rppd w=0.5u l=3.6u

* 0.6 um2 of n+, the narrowest finger
xdown TAP gatedown TAP VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
+ as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 2 kohm soft gate tie
xtiedown gatedown VSS VSS rppd w=0.5u l=3.6u
.ends force_tap
