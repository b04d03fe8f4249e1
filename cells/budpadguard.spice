* budpadguard top: four protected channels into one output
.include pad_core.spice

.subckt budpadguard PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL VSS

* pad cells, abutted west to east; the supply pins land at the west end
Xpad0 PAD0 INT0 TAP0 FTAP0 VDD VDD01 VSS VSS01 pad_core
Xpad1 PAD1 INT1 TAP1 FTAP1 VDD01 VDD12 VSS01 VSS12 pad_core
Xpad2 PAD2 INT2 TAP2 FTAP2 VDD12 VDD23 VSS12 VSS23 pad_core
Xpad3 PAD3 INT3 TAP3 FTAP3 VDD23 VDD3E VSS23 VSS3E pad_core

* select level shifters
Xdetector VDDL RSTB VDD VSS vddl_detector
Xshift0 SEL0 EN0 ENB0 RSTB VDD VDDL VSS level_shifter
Xshift1 SEL1 EN1 ENB1 RSTB VDD VDDL VSS level_shifter
Xshift2 SEL2 EN2 ENB2 RSTB VDD VDDL VSS level_shifter
Xshift3 SEL3 EN3 ENB3 RSTB VDD VDDL VSS level_shifter
Xshiftt TEST TESTH TESTHB RSTB VDD VDDL VSS level_shifter
Xshiftc CONT CONTH CONTHB RSTB VDD VDDL VSS level_shifter

* continuity mode turns the channels off and holds AOUT
Xdecode TESTHB CONTHB ENB0 ENB1 ENB2 ENB3 CMODE CEN0 CEN1 CEN2 CEN3
+ CENB0 CENB1 CENB2 CENB3 AOUT VDD VSS mode_decode

* channels, whose input switches take their off levels from the pad
Xlevel0 FTAP0 PADHIGH0 PADLOW0 VDD VSS pad_level
Xlevel1 FTAP1 PADHIGH1 PADLOW1 VDD VSS pad_level
Xlevel2 FTAP2 PADHIGH2 PADLOW2 VDD VSS pad_level
Xlevel3 FTAP3 PADHIGH3 PADLOW3 VDD VSS pad_level
Xchan0 INT0 AOUT CEN0 CENB0 PADHIGH0 PADLOW0 VDD VSS channel
Xchan1 INT1 AOUT CEN1 CENB1 PADHIGH1 PADLOW1 VDD VSS channel
Xchan2 INT2 AOUT CEN2 CENB2 PADHIGH2 PADLOW2 VDD VSS channel
Xchan3 INT3 AOUT CEN3 CENB3 PADHIGH3 PADLOW3 VDD VSS channel

* sense switches, on in either test mode
Xsense0 TAP0 SENSE TESTH EN0 VDD VSS test_switch
Xsense1 TAP1 SENSE TESTH EN1 VDD VSS test_switch
Xsense2 TAP2 SENSE TESTH EN2 VDD VSS test_switch
Xsense3 TAP3 SENSE TESTH EN3 VDD VSS test_switch

* force at the pad's own tap in continuity mode
* FORCE on the smaller drain side, since four of these switches hang on the line and
* their n+ junctions there take forced current in the negative continuity test
Xforcetap0 FORCE FTAP0 CMODE EN0 VDD VSS test_switch
Xforcetap1 FORCE FTAP1 CMODE EN1 VDD VSS test_switch
Xforcetap2 FORCE FTAP2 CMODE EN2 VDD VSS test_switch
Xforcetap3 FORCE FTAP3 CMODE EN3 VDD VSS test_switch

* force at AOUT through the channel in TEST mode alone
Xforce AOUT FORCE TESTH CONTHB VDD VSS test_switch

* estimated wire loads until the layout exists
Cwire_aout AOUT VSS 40f
Cwire_sense SENSE VSS 30f
Cwire_force FORCE VSS 30f
Cwire_int0 INT0 VSS 10f
Cwire_int1 INT1 VSS 10f
Cwire_int2 INT2 VSS 10f
Cwire_int3 INT3 VSS 10f
.ends budpadguard
