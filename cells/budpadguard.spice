* budpadguard top: four protected channels into one output
.include pad_core.spice

.subckt budpadguard PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST VDD VDDL VSS

* pad cells, abutted west to east; the supply pins land at the west end
Xpad0 PAD0 INT0 TAP0 VDD VDD01 VSS VSS01 pad_core
Xpad1 PAD1 INT1 TAP1 VDD01 VDD12 VSS01 VSS12 pad_core
Xpad2 PAD2 INT2 TAP2 VDD12 VDD23 VSS12 VSS23 pad_core
Xpad3 PAD3 INT3 TAP3 VDD23 VDD3E VSS23 VSS3E pad_core

* select level shifters
Xdetector VDDL RSTB VDD VSS vddl_detector
Xshift0 SEL0 EN0 ENB0 RSTB VDD VDDL VSS level_shifter
Xshift1 SEL1 EN1 ENB1 RSTB VDD VDDL VSS level_shifter
Xshift2 SEL2 EN2 ENB2 RSTB VDD VDDL VSS level_shifter
Xshift3 SEL3 EN3 ENB3 RSTB VDD VDDL VSS level_shifter
Xshiftt TEST TESTH TESTHB RSTB VDD VDDL VSS level_shifter

* channels
Xchan0 INT0 AOUT EN0 ENB0 VDD VSS channel
Xchan1 INT1 AOUT EN1 ENB1 VDD VSS channel
Xchan2 INT2 AOUT EN2 ENB2 VDD VSS channel
Xchan3 INT3 AOUT EN3 ENB3 VDD VSS channel

* test switches: one sense switch a pad, one force switch
Xsense0 TAP0 SENSE TESTH EN0 VDD VSS test_switch
Xsense1 TAP1 SENSE TESTH EN1 VDD VSS test_switch
Xsense2 TAP2 SENSE TESTH EN2 VDD VSS test_switch
Xsense3 TAP3 SENSE TESTH EN3 VDD VSS test_switch
Xforce AOUT FORCE TESTH VDD VDD VSS test_switch

* estimated wire loads until the layout exists
Cwire_aout AOUT VSS 40f
Cwire_sense SENSE VSS 30f
Cwire_force FORCE VSS 30f
Cwire_int0 INT0 VSS 10f
Cwire_int1 INT1 VSS 10f
Cwire_int2 INT2 VSS 10f
Cwire_int3 INT3 VSS 10f
.ends budpadguard
