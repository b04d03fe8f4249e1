* Test mode decode in the VDD domain

.subckt mode_decode TESTB CONTB ENB0 ENB1 ENB2 ENB3 CMODE EN0 EN1 EN2 EN3
+ ENOFF0 ENOFF1 ENOFF2 ENOFF3 AOUT VDD VSS

* continuity mode, TEST and CONT both high
* NOR of the shifters' complementary outputs, which are high in reset, so the mode stays
* off while the detector holds reset and through a fast VDD step
* 2 um series pfets, 1 um nfets: four test switch inputs and four NOR gates, a few fF each
xmodepb modepull TESTB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xmodep CMODE CONTB modepull VDD sg13_hv_pmos w=2u l=0.5u ng=1
xmoden CMODE TESTB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmodenc CMODE CONTB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* channel enables, off in continuity mode
* NOR of the select's complement and the mode, then an inverter for the complement
* 4 um series pfets, 1 um nfets: as the level shifter's own output into the channel drivers
xpull0 pull0 CMODE VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xup0 EN0 ENB0 pull0 VDD sg13_hv_pmos w=4u l=0.5u ng=1
xdown0 EN0 ENB0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmode0 EN0 CMODE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* 2 um / 1 um: same load as EN
xoffp0 ENOFF0 EN0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoffn0 ENOFF0 EN0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

xpull1 pull1 CMODE VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xup1 EN1 ENB1 pull1 VDD sg13_hv_pmos w=4u l=0.5u ng=1
xdown1 EN1 ENB1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmode1 EN1 CMODE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xoffp1 ENOFF1 EN1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoffn1 ENOFF1 EN1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

xpull2 pull2 CMODE VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xup2 EN2 ENB2 pull2 VDD sg13_hv_pmos w=4u l=0.5u ng=1
xdown2 EN2 ENB2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmode2 EN2 CMODE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xoffp2 ENOFF2 EN2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoffn2 ENOFF2 EN2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

xpull3 pull3 CMODE VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xup3 EN3 ENB3 pull3 VDD sg13_hv_pmos w=4u l=0.5u ng=1
xdown3 EN3 ENB3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmode3 EN3 CMODE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xoffp3 ENOFF3 EN3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoffn3 ENOFF3 EN3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* AOUT held at VSS in continuity mode
* The AOUT force switch is off then, but its nfet's off gate follows FORCE below VSS
* only while AOUT stays above FORCE. Left floating, AOUT was dragged down by that
* nfet's own leakage, and the switch held itself on (29 uA at ss).
* 1 um: AOUT's junctions and the off switches' leakage are microamps at most
xaout AOUT CMODE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

.ends mode_decode
