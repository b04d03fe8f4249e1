* channel: T-switch from a pad to the mux output

.subckt channel IN OUT EN ENB VDD VSS

* gate drivers
* 4 um / 2 um: 40 um2 of pfet gate on the off net, switched within 1 ns at ss
XMon_p on ENB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMon_n on ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMoff_p off EN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMoff_n off EN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* S1, pad to mid
* 11 um / 40 um: this ratio keeps R(v) flattest over the three corners, dR under 90 ohm
* at 0.14 pF; the smaller drain side of the even finger count faces the pad
XM1n IN on MID VSS sg13_hv_nmos w=11u l=0.6u ng=2
XM1p IN off MID well1 sg13_hv_pmos w=40u l=0.5u ng=8

* S1 well, to the pad when on, to VDD when off
* The pfet tie alone turns off below its threshold, so an nfet holds the well at low levels.
* 1 um: only the well capacitance moves through them
XM1tie_p well1 off IN well1 sg13_hv_pmos w=1u l=0.5u ng=1
XM1tie_n well1 on IN VSS sg13_hv_nmos w=1u l=0.6u ng=1
* The parking pfets sit in a VDD well of their own, so their drain junction on the
* switched well stays reverse biased while it follows the signal.
XM1park well1 on VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* estimated load of the n-well on the substrate, which the device model leaves out:
* 100 um2 and 40 um of well at the kit's deep n-well junction figures
C1well well1 VSS 25f

* shunt
* 2 um: a full-swing edge on an off pad moves AOUT by about 10 uV at tt
XMshunt MID off VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* S2, mid to output
* same as S1, drain side toward the shared output
XM2n OUT on MID VSS sg13_hv_nmos w=11u l=0.6u ng=2
XM2p OUT off MID well2 sg13_hv_pmos w=40u l=0.5u ng=8

* S2 well, to mid when on, to VDD when off
* 1 um: as for S1
XM2tie_p well2 off MID well2 sg13_hv_pmos w=1u l=0.5u ng=1
XM2tie_n well2 on MID VSS sg13_hv_nmos w=1u l=0.6u ng=1
XM2park well2 on VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* estimated n-well load, as for S1
C2well well2 VSS 25f

.ends channel
