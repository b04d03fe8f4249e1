* channel: T-switch from a pad to the mux output

.subckt channel IN OUT EN ENB PADHIGH PADLOW VDD VSS

* gate drivers
* The off levels come from PADHIGH and PADLOW, the higher of VDD and the pad and the
* lower of VSS and the pad, so S1 stays off with its pad driven past a rail in the
* continuity test. They sit at the rails otherwise.
* 4 um / 2 um: 40 um2 of pfet gate on the off net, switched within 1 ns at ss
XMon_p on ENB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMon_n on ENB PADLOW VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMoff_p off EN PADHIGH PADHIGH sg13_hv_pmos w=4u l=0.5u ng=1
XMoff_n off EN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* S1, pad to mid
* 11 um / 39.2 um: the nfet weakens faster with heat than the pfet, so the ratio that keeps
* R(v) flattest cold makes the low end steep at ff, 125 C; this one holds dR times C under
* 60 ps at ss, tt and ff; the smaller drain side of the even finger count faces the pad
XM1n IN on MID VSS sg13_hv_nmos w=11u l=0.6u ng=2
XM1p IN off MID well1 sg13_hv_pmos w=39.2u l=0.5u ng=8

* S1 well, to the pad when on, to well_high when off
* The pfet tie alone turns off below its threshold, so an nfet holds the well at low levels.
* 1 um: only the well capacitance moves through them
XM1tie_p well1 off IN well1 sg13_hv_pmos w=1u l=0.5u ng=1
XM1tie_n well1 on IN VSS sg13_hv_nmos w=1u l=0.6u ng=1
* The parking pfets sit in the well they park to (well_high, below), so their drain
* junction on the switched well stays reverse biased while it follows the signal, and a
* parking pfet whose gate is at VDD does not conduct with the signal past VDD.
XM1park well1 on well_high well_high sg13_hv_pmos w=1u l=0.5u ng=1
* estimated load of the n-well on the substrate, which the device model leaves out:
* 100 um2 and 40 um of well at the kit's deep n-well junction figures
C1well well1 VSS 25f

* shunt
* Its gate is the S2 nfet latch's other node (VDD when off, low when on), so an on
* channel's shunt stays off with the signal below VSS.
* 2 um: a full-swing edge on an off pad moves AOUT by about 10 uV at tt
XMshunt MID gate2nb VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* S2, mid to output
* same as S1, drain side toward the shared output
XM2n OUT gate2n MID VSS sg13_hv_nmos w=11u l=0.6u ng=2
XM2p OUT gate2p MID well2 sg13_hv_pmos w=39.2u l=0.5u ng=8

* S2 well, to mid when on, to well_high when off
* 1 um: as for S1
XM2tie_p well2 gate2p MID well2 sg13_hv_pmos w=1u l=0.5u ng=1
XM2tie_n well2 on MID VSS sg13_hv_nmos w=1u l=0.6u ng=1
XM2park well2 on well_high well_high sg13_hv_pmos w=1u l=0.5u ng=1
* estimated n-well load, as for S1
C2well well2 VSS 25f

* S2 off state past the rails
* OUT is shared by the four channels and goes past a rail in the continuity test, so an
* off S2 takes its pfet gate from high and its wells from well_high, both the higher of
* VDD and OUT, and its nfet gate from low, the lower of VSS and OUT. Within a threshold
* of a rail neither selector conducts and the node is left to its keeper.

* higher of VDD and OUT, for the S2 pfet gate
* 0.3 um from VDD: its gate is on AOUT, whose capacitance the on channel adds to the pad,
* so it is the smallest device; the capacitor below gives the S2 gate its charge at
* turn-off and this pfet recharges it
xhighv high OUT VDD high sg13_hv_pmos w=0.3u l=0.5u ng=1
* 0.3 um from OUT: only leakage flows once high has followed OUT
xhigho high VDD OUT high sg13_hv_pmos w=0.3u l=0.5u ng=1

* higher of VDD and OUT, for the wells
* The wells have a selector of their own. With a shared node, the current that a
* conducting S2 pfet drives out of its well pulled its gate down as well, and in a DC
* sweep the off S2 latched on with OUT 0.2 V to past 0.8 V above VDD.
* No pfet from VDD here, to keep AOUT's capacitance: the diode holds well_high within a
* threshold of VDD, and a signal above it lifts the well through its own junction.
* 0.3 um from OUT, as for high; 1 um diode
xwello well_high VDD OUT well_high sg13_hv_pmos w=0.3u l=0.5u ng=1
xkeepwell well_high well_high VDD well_high sg13_hv_pmos w=1u l=0.5u ng=1

* high keeper
* The diode stops high within a threshold below VDD and is off once high is past VDD.
* The capacitor is an inverted transistor, since a MIM capacitor on such a node stalled
* the operating point of the macro.
* 1 um diode; 10 um x 10 um nfet, about 0.2 pF against the 40 um pfet's gate charge
xkeephigh high high VDD high sg13_hv_pmos w=1u l=0.5u ng=1
xholdhigh VSS high VSS VSS sg13_hv_nmos w=10u l=10u ng=1

* lower of VSS and OUT
* 0.3 um to VSS, as for high
xlowv low OUT VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
* 0.3 um from OUT: its source is one more junction on AOUT
xlowo low VSS OUT VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* low keeper, the mirror image of the high keeper
* 1 um diode; 10 um x 10 um pfet, about 0.2 pF
xkeeplow low low VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xholdlow VDD low VDD VDD sg13_hv_pmos w=10u l=10u ng=1

* S2 pfet gate: VSS when on, high when off
* The pull-ups sit on high, so the gate follows OUT past VDD and draws nothing from it.
* 1 um pull-up: the 40 um gate rises in a few ns; 3 um x 1 um pull-down, three
* times the pull-up, and long for less leakage from high
xgate2pu gate2p gate2pb high high sg13_hv_pmos w=1u l=0.5u ng=1
xgate2pub gate2pb gate2p high high sg13_hv_pmos w=1u l=0.5u ng=1
xgate2pd gate2p on VSS VSS sg13_hv_nmos w=3u l=1u ng=1
xgate2pdb gate2pb off VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* S2 nfet gate: VDD when on, low when off; its other node drives the shunt
* 1 um x 1 um pull-downs against 4 um pull-ups, so the latch flips at every corner
xgate2nu gate2n off VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xgate2nub gate2nb on VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xgate2nd gate2n gate2nb low VSS sg13_hv_nmos w=1u l=1u ng=1
xgate2ndb gate2nb gate2n low VSS sg13_hv_nmos w=1u l=1u ng=1

.ends channel
