* RC-triggered rail clamp

.subckt rail_clamp VDD VSS
* 1.64 Mohm and 2.65 pF: 4.35 us typical, 2.33 us at ff and 125 C
* drawn as 16 segments of 31 um, the same length as ten of 50 um
xtimer_resistor VDD timer VSS rhigh w=0.5u l=31u b=15
* four 20.97 um units, the capacitance of one 42 um plate (the generator stops at 30 um)
xtimer_capacitor0 timer VSS cap_cmim w=20.97u l=20.97u
xtimer_capacitor1 timer VSS cap_cmim w=20.97u l=20.97u
xtimer_capacitor2 timer VSS cap_cmim w=20.97u l=20.97u
xtimer_capacitor3 timer VSS cap_cmim w=20.97u l=20.97u

* first inverter, pfet four times wide so it trips a little above VDD/2
* 16 um: keeps the second stage's 48 um of gate within 1 V of the rail
* while it rises at 5 V/ns in a discharge
xp1 first timer VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2
* 4 um: a quarter of the pfet, for the trip point
xn1 first timer VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* Once the first inverter flips, this pfet pulls the timer to VDD. Without it the
* clamps chatter at turn-off, since the rail rises as they let go and lifts the trip point.
* 1 um at 1 um long: weak enough that the first inverter wins the race at power-up
xlatch timer first VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* second inverter
* 16 um: drives the 280 um of the last stage off in about 1 ns
xp2 second first VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2
* 32 um: pulls its output down against the last pfet's 240 um of gate, which
* couples it up while the rail rises at 5 V/ns in a discharge
xn2 second first VSS VSS sg13_hv_nmos w=32u l=0.6u ng=4

* 240 um pfet: about 7 pF of clamp gate to the rail in under 1 ns
xp3 gate second VDD VDD sg13_hv_pmos w=240u l=0.5u ng=24
* 40 um nfet: holds the clamp gate at VSS against drain coupling
xn3 gate second VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4

* 2000 um: 0.33 A at 3.0 V with its gate at the rail, one of four clamps sharing 1.33 A
xclamp VDD gate VSS VSS sg13_hv_nmos w=2000u l=0.6u ng=200
.ends rail_clamp
