v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {budpadguard: four protected channels into one output} -500 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -300 0 1 {name=p1 lab=PAD0}
C {devices/iopin.sym} -500 -260 0 1 {name=p2 lab=PAD1}
C {devices/iopin.sym} -500 -220 0 1 {name=p3 lab=PAD2}
C {devices/iopin.sym} -500 -180 0 1 {name=p4 lab=PAD3}
C {devices/ipin.sym} -500 -140 0 0 {name=p5 lab=SEL0}
C {devices/ipin.sym} -500 -100 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -500 -60 0 0 {name=p7 lab=SEL2}
C {devices/ipin.sym} -500 -20 0 0 {name=p8 lab=SEL3}
C {devices/ipin.sym} -500 20 0 0 {name=p9 lab=TEST}
C {devices/ipin.sym} -500 60 0 0 {name=p10 lab=CONT}
C {devices/iopin.sym} -500 100 0 1 {name=p11 lab=VDDL}
C {devices/iopin.sym} 3300 -300 0 0 {name=p12 lab=AOUT}
C {devices/iopin.sym} 3300 -260 0 0 {name=p13 lab=FORCE}
C {devices/iopin.sym} 3300 -220 0 0 {name=p14 lab=SENSE}
C {devices/iopin.sym} 3300 -180 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} 3300 -140 0 0 {name=p16 lab=VSS}
T {pad cells, abutted west to east;
the supply pins land at the west end} -100 -160 0 0 0.3 0.3 {}
C {pad_core.sym} 0 0 0 0 {name=Xpad0}
C {devices/lab_pin.sym} -120 -40 0 0 {lab=PAD0}
C {devices/lab_pin.sym} -120 -20 0 0 {lab=VDD}
C {devices/lab_pin.sym} -120 0 0 0 {lab=VSS}
C {devices/lab_pin.sym} 120 -40 0 1 {lab=INT0}
C {devices/lab_pin.sym} 120 -20 0 1 {lab=TAP0}
C {devices/lab_pin.sym} 120 0 0 1 {lab=FTAP0}
C {devices/lab_pin.sym} 120 20 0 1 {lab=VDD01}
C {devices/lab_pin.sym} 120 40 0 1 {lab=VSS01}
C {pad_core.sym} 0 300 0 0 {name=Xpad1}
C {devices/lab_pin.sym} -120 260 0 0 {lab=PAD1}
C {devices/lab_pin.sym} -120 280 0 0 {lab=VDD01}
C {devices/lab_pin.sym} -120 300 0 0 {lab=VSS01}
C {devices/lab_pin.sym} 120 260 0 1 {lab=INT1}
C {devices/lab_pin.sym} 120 280 0 1 {lab=TAP1}
C {devices/lab_pin.sym} 120 300 0 1 {lab=FTAP1}
C {devices/lab_pin.sym} 120 320 0 1 {lab=VDD12}
C {devices/lab_pin.sym} 120 340 0 1 {lab=VSS12}
C {pad_core.sym} 0 600 0 0 {name=Xpad2}
C {devices/lab_pin.sym} -120 560 0 0 {lab=PAD2}
C {devices/lab_pin.sym} -120 580 0 0 {lab=VDD12}
C {devices/lab_pin.sym} -120 600 0 0 {lab=VSS12}
C {devices/lab_pin.sym} 120 560 0 1 {lab=INT2}
C {devices/lab_pin.sym} 120 580 0 1 {lab=TAP2}
C {devices/lab_pin.sym} 120 600 0 1 {lab=FTAP2}
C {devices/lab_pin.sym} 120 620 0 1 {lab=VDD23}
C {devices/lab_pin.sym} 120 640 0 1 {lab=VSS23}
C {pad_core.sym} 0 900 0 0 {name=Xpad3}
C {devices/lab_pin.sym} -120 860 0 0 {lab=PAD3}
C {devices/lab_pin.sym} -120 880 0 0 {lab=VDD23}
C {devices/lab_pin.sym} -120 900 0 0 {lab=VSS23}
C {devices/lab_pin.sym} 120 860 0 1 {lab=INT3}
C {devices/lab_pin.sym} 120 880 0 1 {lab=TAP3}
C {devices/lab_pin.sym} 120 900 0 1 {lab=FTAP3}
C {devices/lab_pin.sym} 120 920 0 1 {lab=VDD3E}
C {devices/lab_pin.sym} 120 940 0 1 {lab=VSS3E}
T {pad levels, for an off channel's input switch} 600 -160 0 0 0.3 0.3 {}
C {pad_level.sym} 700 0 0 0 {name=Xlevel0}
C {devices/lab_pin.sym} 580 -20 0 0 {lab=FTAP0}
C {devices/lab_pin.sym} 820 -20 0 1 {lab=PADHIGH0}
C {devices/lab_pin.sym} 820 0 0 1 {lab=PADLOW0}
C {devices/lab_pin.sym} 820 20 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 40 0 1 {lab=VSS}
C {pad_level.sym} 700 300 0 0 {name=Xlevel1}
C {devices/lab_pin.sym} 580 280 0 0 {lab=FTAP1}
C {devices/lab_pin.sym} 820 280 0 1 {lab=PADHIGH1}
C {devices/lab_pin.sym} 820 300 0 1 {lab=PADLOW1}
C {devices/lab_pin.sym} 820 320 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 340 0 1 {lab=VSS}
C {pad_level.sym} 700 600 0 0 {name=Xlevel2}
C {devices/lab_pin.sym} 580 580 0 0 {lab=FTAP2}
C {devices/lab_pin.sym} 820 580 0 1 {lab=PADHIGH2}
C {devices/lab_pin.sym} 820 600 0 1 {lab=PADLOW2}
C {devices/lab_pin.sym} 820 620 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 640 0 1 {lab=VSS}
C {pad_level.sym} 700 900 0 0 {name=Xlevel3}
C {devices/lab_pin.sym} 580 880 0 0 {lab=FTAP3}
C {devices/lab_pin.sym} 820 880 0 1 {lab=PADHIGH3}
C {devices/lab_pin.sym} 820 900 0 1 {lab=PADLOW3}
C {devices/lab_pin.sym} 820 920 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 940 0 1 {lab=VSS}
T {channels, whose input switches take
their off levels from the pad} 1300 -160 0 0 0.3 0.3 {}
C {channel.sym} 1400 0 0 0 {name=Xchan0}
C {devices/lab_pin.sym} 1280 -40 0 0 {lab=INT0}
C {devices/lab_pin.sym} 1280 -20 0 0 {lab=CEN0}
C {devices/lab_pin.sym} 1280 0 0 0 {lab=CENB0}
C {devices/lab_pin.sym} 1280 20 0 0 {lab=PADHIGH0}
C {devices/lab_pin.sym} 1280 40 0 0 {lab=PADLOW0}
C {devices/lab_pin.sym} 1520 -40 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 1520 -20 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {lab=VSS}
C {channel.sym} 1400 300 0 0 {name=Xchan1}
C {devices/lab_pin.sym} 1280 260 0 0 {lab=INT1}
C {devices/lab_pin.sym} 1280 280 0 0 {lab=CEN1}
C {devices/lab_pin.sym} 1280 300 0 0 {lab=CENB1}
C {devices/lab_pin.sym} 1280 320 0 0 {lab=PADHIGH1}
C {devices/lab_pin.sym} 1280 340 0 0 {lab=PADLOW1}
C {devices/lab_pin.sym} 1520 260 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 1520 280 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1520 300 0 1 {lab=VSS}
C {channel.sym} 1400 600 0 0 {name=Xchan2}
C {devices/lab_pin.sym} 1280 560 0 0 {lab=INT2}
C {devices/lab_pin.sym} 1280 580 0 0 {lab=CEN2}
C {devices/lab_pin.sym} 1280 600 0 0 {lab=CENB2}
C {devices/lab_pin.sym} 1280 620 0 0 {lab=PADHIGH2}
C {devices/lab_pin.sym} 1280 640 0 0 {lab=PADLOW2}
C {devices/lab_pin.sym} 1520 560 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 1520 580 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 1 {lab=VSS}
C {channel.sym} 1400 900 0 0 {name=Xchan3}
C {devices/lab_pin.sym} 1280 860 0 0 {lab=INT3}
C {devices/lab_pin.sym} 1280 880 0 0 {lab=CEN3}
C {devices/lab_pin.sym} 1280 900 0 0 {lab=CENB3}
C {devices/lab_pin.sym} 1280 920 0 0 {lab=PADHIGH3}
C {devices/lab_pin.sym} 1280 940 0 0 {lab=PADLOW3}
C {devices/lab_pin.sym} 1520 860 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 1520 880 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1520 900 0 1 {lab=VSS}
T {sense switches, on in either test mode} 2000 -160 0 0 0.3 0.3 {}
C {test_switch.sym} 2100 0 0 0 {name=Xsense0}
C {devices/lab_pin.sym} 1980 -20 0 0 {lab=TAP0}
C {devices/lab_pin.sym} 1980 0 0 0 {lab=TESTH}
C {devices/lab_pin.sym} 1980 20 0 0 {lab=EN0}
C {devices/lab_pin.sym} 2220 -20 0 1 {lab=SENSE}
C {devices/lab_pin.sym} 2220 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2220 20 0 1 {lab=VSS}
C {test_switch.sym} 2100 300 0 0 {name=Xsense1}
C {devices/lab_pin.sym} 1980 280 0 0 {lab=TAP1}
C {devices/lab_pin.sym} 1980 300 0 0 {lab=TESTH}
C {devices/lab_pin.sym} 1980 320 0 0 {lab=EN1}
C {devices/lab_pin.sym} 2220 280 0 1 {lab=SENSE}
C {devices/lab_pin.sym} 2220 300 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2220 320 0 1 {lab=VSS}
C {test_switch.sym} 2100 600 0 0 {name=Xsense2}
C {devices/lab_pin.sym} 1980 580 0 0 {lab=TAP2}
C {devices/lab_pin.sym} 1980 600 0 0 {lab=TESTH}
C {devices/lab_pin.sym} 1980 620 0 0 {lab=EN2}
C {devices/lab_pin.sym} 2220 580 0 1 {lab=SENSE}
C {devices/lab_pin.sym} 2220 600 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2220 620 0 1 {lab=VSS}
C {test_switch.sym} 2100 900 0 0 {name=Xsense3}
C {devices/lab_pin.sym} 1980 880 0 0 {lab=TAP3}
C {devices/lab_pin.sym} 1980 900 0 0 {lab=TESTH}
C {devices/lab_pin.sym} 1980 920 0 0 {lab=EN3}
C {devices/lab_pin.sym} 2220 880 0 1 {lab=SENSE}
C {devices/lab_pin.sym} 2220 900 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2220 920 0 1 {lab=VSS}
T {force at the pad's own tap in continuity mode, FORCE on the
smaller drain side, whose n+ junctions take forced current
in the negative continuity test} 2700 -200 0 0 0.3 0.3 {}
C {test_switch.sym} 2800 0 0 0 {name=Xforcetap0}
C {devices/lab_pin.sym} 2680 -20 0 0 {lab=FORCE}
C {devices/lab_pin.sym} 2680 0 0 0 {lab=CMODE}
C {devices/lab_pin.sym} 2680 20 0 0 {lab=EN0}
C {devices/lab_pin.sym} 2920 -20 0 1 {lab=FTAP0}
C {devices/lab_pin.sym} 2920 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2920 20 0 1 {lab=VSS}
C {test_switch.sym} 2800 300 0 0 {name=Xforcetap1}
C {devices/lab_pin.sym} 2680 280 0 0 {lab=FORCE}
C {devices/lab_pin.sym} 2680 300 0 0 {lab=CMODE}
C {devices/lab_pin.sym} 2680 320 0 0 {lab=EN1}
C {devices/lab_pin.sym} 2920 280 0 1 {lab=FTAP1}
C {devices/lab_pin.sym} 2920 300 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2920 320 0 1 {lab=VSS}
C {test_switch.sym} 2800 600 0 0 {name=Xforcetap2}
C {devices/lab_pin.sym} 2680 580 0 0 {lab=FORCE}
C {devices/lab_pin.sym} 2680 600 0 0 {lab=CMODE}
C {devices/lab_pin.sym} 2680 620 0 0 {lab=EN2}
C {devices/lab_pin.sym} 2920 580 0 1 {lab=FTAP2}
C {devices/lab_pin.sym} 2920 600 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2920 620 0 1 {lab=VSS}
C {test_switch.sym} 2800 900 0 0 {name=Xforcetap3}
C {devices/lab_pin.sym} 2680 880 0 0 {lab=FORCE}
C {devices/lab_pin.sym} 2680 900 0 0 {lab=CMODE}
C {devices/lab_pin.sym} 2680 920 0 0 {lab=EN3}
C {devices/lab_pin.sym} 2920 880 0 1 {lab=FTAP3}
C {devices/lab_pin.sym} 2920 900 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2920 920 0 1 {lab=VSS}
T {VDDL detector and select level shifters} -100 1200 0 0 0.3 0.3 {}
C {vddl_detector.sym} 0 1400 0 0 {name=Xdetector}
C {devices/lab_pin.sym} -120 1380 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 120 1380 0 1 {lab=RSTB}
C {devices/lab_pin.sym} 120 1400 0 1 {lab=VDD}
C {devices/lab_pin.sym} 120 1420 0 1 {lab=VSS}
C {level_shifter.sym} 700 1400 0 0 {name=Xshift0}
C {devices/lab_pin.sym} 580 1380 0 0 {lab=SEL0}
C {devices/lab_pin.sym} 580 1400 0 0 {lab=RSTB}
C {devices/lab_pin.sym} 580 1420 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 820 1380 0 1 {lab=EN0}
C {devices/lab_pin.sym} 820 1400 0 1 {lab=ENB0}
C {devices/lab_pin.sym} 820 1420 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 1440 0 1 {lab=VSS}
C {level_shifter.sym} 700 1700 0 0 {name=Xshift1}
C {devices/lab_pin.sym} 580 1680 0 0 {lab=SEL1}
C {devices/lab_pin.sym} 580 1700 0 0 {lab=RSTB}
C {devices/lab_pin.sym} 580 1720 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 820 1680 0 1 {lab=EN1}
C {devices/lab_pin.sym} 820 1700 0 1 {lab=ENB1}
C {devices/lab_pin.sym} 820 1720 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 1740 0 1 {lab=VSS}
C {level_shifter.sym} 700 2000 0 0 {name=Xshift2}
C {devices/lab_pin.sym} 580 1980 0 0 {lab=SEL2}
C {devices/lab_pin.sym} 580 2000 0 0 {lab=RSTB}
C {devices/lab_pin.sym} 580 2020 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 820 1980 0 1 {lab=EN2}
C {devices/lab_pin.sym} 820 2000 0 1 {lab=ENB2}
C {devices/lab_pin.sym} 820 2020 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 2040 0 1 {lab=VSS}
C {level_shifter.sym} 700 2300 0 0 {name=Xshift3}
C {devices/lab_pin.sym} 580 2280 0 0 {lab=SEL3}
C {devices/lab_pin.sym} 580 2300 0 0 {lab=RSTB}
C {devices/lab_pin.sym} 580 2320 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 820 2280 0 1 {lab=EN3}
C {devices/lab_pin.sym} 820 2300 0 1 {lab=ENB3}
C {devices/lab_pin.sym} 820 2320 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 2340 0 1 {lab=VSS}
C {level_shifter.sym} 1400 1400 0 0 {name=Xshiftt}
C {devices/lab_pin.sym} 1280 1380 0 0 {lab=TEST}
C {devices/lab_pin.sym} 1280 1400 0 0 {lab=RSTB}
C {devices/lab_pin.sym} 1280 1420 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 1520 1380 0 1 {lab=TESTH}
C {devices/lab_pin.sym} 1520 1400 0 1 {lab=TESTHB}
C {devices/lab_pin.sym} 1520 1420 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1520 1440 0 1 {lab=VSS}
C {level_shifter.sym} 1400 1700 0 0 {name=Xshiftc}
C {devices/lab_pin.sym} 1280 1680 0 0 {lab=CONT}
C {devices/lab_pin.sym} 1280 1700 0 0 {lab=RSTB}
C {devices/lab_pin.sym} 1280 1720 0 0 {lab=VDDL}
C {devices/lab_pin.sym} 1520 1680 0 1 {lab=CONTH}
C {devices/lab_pin.sym} 1520 1700 0 1 {lab=CONTHB}
C {devices/lab_pin.sym} 1520 1720 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1520 1740 0 1 {lab=VSS}
T {continuity mode turns the channels off and holds AOUT} 2000 1200 0 0 0.3 0.3 {}
C {mode_decode.sym} 2100 1500 0 0 {name=Xdecode}
C {devices/lab_pin.sym} 1980 1400 0 0 {lab=TESTHB}
C {devices/lab_pin.sym} 1980 1420 0 0 {lab=CONTHB}
C {devices/lab_pin.sym} 1980 1440 0 0 {lab=ENB0}
C {devices/lab_pin.sym} 1980 1460 0 0 {lab=ENB1}
C {devices/lab_pin.sym} 1980 1480 0 0 {lab=ENB2}
C {devices/lab_pin.sym} 1980 1500 0 0 {lab=ENB3}
C {devices/lab_pin.sym} 2220 1400 0 1 {lab=CMODE}
C {devices/lab_pin.sym} 2220 1420 0 1 {lab=CEN0}
C {devices/lab_pin.sym} 2220 1440 0 1 {lab=CEN1}
C {devices/lab_pin.sym} 2220 1460 0 1 {lab=CEN2}
C {devices/lab_pin.sym} 2220 1480 0 1 {lab=CEN3}
C {devices/lab_pin.sym} 2220 1500 0 1 {lab=CENB0}
C {devices/lab_pin.sym} 2220 1520 0 1 {lab=CENB1}
C {devices/lab_pin.sym} 2220 1540 0 1 {lab=CENB2}
C {devices/lab_pin.sym} 2220 1560 0 1 {lab=CENB3}
C {devices/lab_pin.sym} 2220 1580 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 2220 1600 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2220 1620 0 1 {lab=VSS}
T {force at AOUT through the channel in TEST mode alone} 2700 1200 0 0 0.3 0.3 {}
C {test_switch.sym} 2800 1400 0 0 {name=Xforce}
C {devices/lab_pin.sym} 2680 1380 0 0 {lab=AOUT}
C {devices/lab_pin.sym} 2680 1400 0 0 {lab=TESTH}
C {devices/lab_pin.sym} 2680 1420 0 0 {lab=CONTHB}
C {devices/lab_pin.sym} 2920 1380 0 1 {lab=FORCE}
C {devices/lab_pin.sym} 2920 1400 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2920 1420 0 1 {lab=VSS}
T {estimated wire loads until the layout exists} 2000 1900 0 0 0.3 0.3 {}
C {devices/capa.sym} 2000 2100 0 0 {name=Cwire_aout value=40f m=1}
N 2000 2070 2000 2040 {}
N 2000 2130 2000 2160 {}
C {devices/lab_pin.sym} 2000 2040 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 2000 2160 0 1 {lab=VSS}
T {40 fF} 1980 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2100 0 0 {name=Cwire_sense value=30f m=1}
N 2200 2070 2200 2040 {}
N 2200 2130 2200 2160 {}
C {devices/lab_pin.sym} 2200 2040 0 1 {lab=SENSE}
C {devices/lab_pin.sym} 2200 2160 0 1 {lab=VSS}
T {30 fF} 2180 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2100 0 0 {name=Cwire_force value=30f m=1}
N 2400 2070 2400 2040 {}
N 2400 2130 2400 2160 {}
C {devices/lab_pin.sym} 2400 2040 0 1 {lab=FORCE}
C {devices/lab_pin.sym} 2400 2160 0 1 {lab=VSS}
T {30 fF} 2380 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 2100 0 0 {name=Cwire_int0 value=10f m=1}
N 2600 2070 2600 2040 {}
N 2600 2130 2600 2160 {}
C {devices/lab_pin.sym} 2600 2040 0 1 {lab=INT0}
C {devices/lab_pin.sym} 2600 2160 0 1 {lab=VSS}
T {10 fF} 2580 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 2100 0 0 {name=Cwire_int1 value=10f m=1}
N 2800 2070 2800 2040 {}
N 2800 2130 2800 2160 {}
C {devices/lab_pin.sym} 2800 2040 0 1 {lab=INT1}
C {devices/lab_pin.sym} 2800 2160 0 1 {lab=VSS}
T {10 fF} 2780 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2100 0 0 {name=Cwire_int2 value=10f m=1}
N 3000 2070 3000 2040 {}
N 3000 2130 3000 2160 {}
C {devices/lab_pin.sym} 3000 2040 0 1 {lab=INT2}
C {devices/lab_pin.sym} 3000 2160 0 1 {lab=VSS}
T {10 fF} 2980 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 2100 0 0 {name=Cwire_int3 value=10f m=1}
N 3200 2070 3200 2040 {}
N 3200 2130 3200 2160 {}
C {devices/lab_pin.sym} 3200 2040 0 1 {lab=INT3}
C {devices/lab_pin.sym} 3200 2160 0 1 {lab=VSS}
T {10 fF} 3180 2180 0 0 0.2 0.2 {}
