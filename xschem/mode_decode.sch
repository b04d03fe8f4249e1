v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test mode decode in the VDD domain} -300 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=TESTB}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=CONTB}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=ENB0}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=ENB1}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=ENB2}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=ENB3}
C {devices/opin.sym} 1900 -200 0 0 {name=p7 lab=CMODE}
C {devices/opin.sym} 1900 -160 0 0 {name=p8 lab=EN0}
C {devices/opin.sym} 1900 -120 0 0 {name=p9 lab=EN1}
C {devices/opin.sym} 1900 -80 0 0 {name=p10 lab=EN2}
C {devices/opin.sym} 1900 -40 0 0 {name=p11 lab=EN3}
C {devices/opin.sym} 1900 0 0 0 {name=p12 lab=ENOFF0}
C {devices/opin.sym} 1900 40 0 0 {name=p13 lab=ENOFF1}
C {devices/opin.sym} 1900 80 0 0 {name=p14 lab=ENOFF2}
C {devices/opin.sym} 1900 120 0 0 {name=p15 lab=ENOFF3}
C {devices/iopin.sym} 1900 160 0 0 {name=p16 lab=AOUT}
C {devices/iopin.sym} 1900 200 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} 1900 240 0 0 {name=p18 lab=VSS}
T {continuity mode, TEST and CONT both high: a NOR of the complements, off in reset} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=modepb w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 0 100 0 {}
N 20 30 20 100 {}
N 20 100 20 170 {}
N 20 100 140 100 {}
C {devices/lab_pin.sym} 20 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 100 0 1 {lab=modepull}
C {devices/lab_pin.sym} -20 0 0 0 {lab=TESTB}
T {2 um series pfet: a few fF on each input} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=modep w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 200 100 200 {}
N 20 230 20 330 {}
N 20 330 20 430 {}
N 20 330 140 330 {}
C {devices/lab_pin.sym} 100 200 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 330 0 1 {lab=CMODE}
C {devices/lab_pin.sym} -20 200 0 0 {lab=CONTB}
T {2 um series pfet, as above} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=moden w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 460 100 460 {}
N 20 490 20 520 {}
C {devices/lab_pin.sym} 100 460 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 460 0 0 {lab=TESTB}
T {1 um: four switches and four NORs} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=modenc w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 430 620 400 {}
N 620 460 700 460 {}
N 620 490 620 520 {}
C {devices/lab_pin.sym} 620 400 0 1 {lab=CMODE}
C {devices/lab_pin.sym} 700 460 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 460 0 0 {lab=CONTB}
T {1 um, as moden} 720 450 0 0 0.2 0.2 {}
T {AOUT held at VSS in continuity mode,
since the off force switch holds itself on if AOUT floats} 1140 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 460 0 0 {name=aout w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 430 1220 400 {}
N 1220 460 1300 460 {}
N 1220 490 1220 520 {}
C {devices/lab_pin.sym} 1220 400 0 1 {lab=AOUT}
C {devices/lab_pin.sym} 1300 460 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1180 460 0 0 {lab=CMODE}
T {1 um: junctions and leakage, microamps at most} 1320 450 0 0 0.2 0.2 {}
T {channel 0 enable, a NOR of ENB0 and the mode, and its complement} -60 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=pull0 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 870 20 840 {}
N 20 900 100 900 {}
N 20 930 20 1000 {}
N 20 1000 20 1070 {}
N 20 1000 140 1000 {}
C {devices/lab_pin.sym} 20 840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 900 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 1000 0 1 {lab=pull0}
C {devices/lab_pin.sym} -20 900 0 0 {lab=CMODE}
T {4 um series pfet: the shifter's own drive} 160 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=up0 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1100 100 1100 {}
N 20 1130 20 1230 {}
N 20 1230 20 1330 {}
N 20 1230 140 1230 {}
C {devices/lab_pin.sym} 100 1100 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 1230 0 1 {lab=EN0}
C {devices/lab_pin.sym} -20 1100 0 0 {lab=ENB0}
T {4 um series pfet, as above} 160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1360 0 0 {name=down0 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1360 100 1360 {}
N 20 1390 20 1420 {}
C {devices/lab_pin.sym} 100 1360 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 1420 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 1360 0 0 {lab=ENB0}
T {1 um, as the shifter's output} 160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1360 0 0 {name=mode0 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1330 620 1300 {}
N 620 1360 700 1360 {}
N 620 1390 620 1420 {}
C {devices/lab_pin.sym} 620 1300 0 1 {lab=EN0}
C {devices/lab_pin.sym} 700 1360 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 1420 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 1360 0 0 {lab=CMODE}
T {1 um, as the shifter's output} 720 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=offp0 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1260 0 0 {name=offn0 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 1070 1220 1040 {}
N 1220 1100 1300 1100 {}
N 1220 1130 1220 1180 {}
N 1220 1180 1220 1230 {}
N 1220 1180 1340 1180 {}
N 1220 1260 1300 1260 {}
N 1220 1290 1220 1320 {}
N 1180 1100 1180 1180 {}
N 1180 1180 1180 1260 {}
N 1120 1180 1180 1180 {}
C {devices/lab_pin.sym} 1220 1040 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 1100 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 1180 0 1 {lab=ENOFF0}
C {devices/lab_pin.sym} 1300 1260 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 1320 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1120 1180 0 0 {lab=EN0}
T {2 um: same load as EN} 1360 1090 0 0 0.2 0.2 {}
T {1 um: same load as EN} 1360 1250 0 0 0.2 0.2 {}
T {channel 1 enable} -60 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=pull1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1670 20 1640 {}
N 20 1700 100 1700 {}
N 20 1730 20 1800 {}
N 20 1800 20 1870 {}
N 20 1800 140 1800 {}
C {devices/lab_pin.sym} 20 1640 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 1700 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 1800 0 1 {lab=pull1}
C {devices/lab_pin.sym} -20 1700 0 0 {lab=CMODE}
T {4 um series pfet: the shifter's own drive} 160 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=up1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1900 100 1900 {}
N 20 1930 20 2030 {}
N 20 2030 20 2130 {}
N 20 2030 140 2030 {}
C {devices/lab_pin.sym} 100 1900 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 2030 0 1 {lab=EN1}
C {devices/lab_pin.sym} -20 1900 0 0 {lab=ENB1}
T {4 um series pfet, as above} 160 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2160 0 0 {name=down1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2160 100 2160 {}
N 20 2190 20 2220 {}
C {devices/lab_pin.sym} 100 2160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 2220 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 2160 0 0 {lab=ENB1}
T {1 um, as the shifter's output} 160 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2160 0 0 {name=mode1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 2130 620 2100 {}
N 620 2160 700 2160 {}
N 620 2190 620 2220 {}
C {devices/lab_pin.sym} 620 2100 0 1 {lab=EN1}
C {devices/lab_pin.sym} 700 2160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 2220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 2160 0 0 {lab=CMODE}
T {1 um, as the shifter's output} 720 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1900 0 0 {name=offp1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2060 0 0 {name=offn1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 1870 1220 1840 {}
N 1220 1900 1300 1900 {}
N 1220 1930 1220 1980 {}
N 1220 1980 1220 2030 {}
N 1220 1980 1340 1980 {}
N 1220 2060 1300 2060 {}
N 1220 2090 1220 2120 {}
N 1180 1900 1180 1980 {}
N 1180 1980 1180 2060 {}
N 1120 1980 1180 1980 {}
C {devices/lab_pin.sym} 1220 1840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 1900 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 1980 0 1 {lab=ENOFF1}
C {devices/lab_pin.sym} 1300 2060 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 2120 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1120 1980 0 0 {lab=EN1}
T {2 um: same load as EN} 1360 1890 0 0 0.2 0.2 {}
T {1 um: same load as EN} 1360 2050 0 0 0.2 0.2 {}
T {channel 2 enable} -60 2360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=pull2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2470 20 2440 {}
N 20 2500 100 2500 {}
N 20 2530 20 2600 {}
N 20 2600 20 2670 {}
N 20 2600 140 2600 {}
C {devices/lab_pin.sym} 20 2440 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 2500 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 2600 0 1 {lab=pull2}
C {devices/lab_pin.sym} -20 2500 0 0 {lab=CMODE}
T {4 um series pfet: the shifter's own drive} 160 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=up2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2700 100 2700 {}
N 20 2730 20 2830 {}
N 20 2830 20 2930 {}
N 20 2830 140 2830 {}
C {devices/lab_pin.sym} 100 2700 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 2830 0 1 {lab=EN2}
C {devices/lab_pin.sym} -20 2700 0 0 {lab=ENB2}
T {4 um series pfet, as above} 160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2960 0 0 {name=down2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2960 100 2960 {}
N 20 2990 20 3020 {}
C {devices/lab_pin.sym} 100 2960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 3020 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 2960 0 0 {lab=ENB2}
T {1 um, as the shifter's output} 160 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2960 0 0 {name=mode2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 2930 620 2900 {}
N 620 2960 700 2960 {}
N 620 2990 620 3020 {}
C {devices/lab_pin.sym} 620 2900 0 1 {lab=EN2}
C {devices/lab_pin.sym} 700 2960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 3020 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 2960 0 0 {lab=CMODE}
T {1 um, as the shifter's output} 720 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=offp2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=offn2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 2670 1220 2640 {}
N 1220 2700 1300 2700 {}
N 1220 2730 1220 2780 {}
N 1220 2780 1220 2830 {}
N 1220 2780 1340 2780 {}
N 1220 2860 1300 2860 {}
N 1220 2890 1220 2920 {}
N 1180 2700 1180 2780 {}
N 1180 2780 1180 2860 {}
N 1120 2780 1180 2780 {}
C {devices/lab_pin.sym} 1220 2640 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 2700 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 2780 0 1 {lab=ENOFF2}
C {devices/lab_pin.sym} 1300 2860 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 2920 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1120 2780 0 0 {lab=EN2}
T {2 um: same load as EN} 1360 2690 0 0 0.2 0.2 {}
T {1 um: same load as EN} 1360 2850 0 0 0.2 0.2 {}
T {channel 3 enable} -60 3160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=pull3 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 3270 20 3240 {}
N 20 3300 100 3300 {}
N 20 3330 20 3400 {}
N 20 3400 20 3470 {}
N 20 3400 140 3400 {}
C {devices/lab_pin.sym} 20 3240 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 3300 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 3400 0 1 {lab=pull3}
C {devices/lab_pin.sym} -20 3300 0 0 {lab=CMODE}
T {4 um series pfet: the shifter's own drive} 160 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=up3 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 3500 100 3500 {}
N 20 3530 20 3630 {}
N 20 3630 20 3730 {}
N 20 3630 140 3630 {}
C {devices/lab_pin.sym} 100 3500 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 3630 0 1 {lab=EN3}
C {devices/lab_pin.sym} -20 3500 0 0 {lab=ENB3}
T {4 um series pfet, as above} 160 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3760 0 0 {name=down3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 3760 100 3760 {}
N 20 3790 20 3820 {}
C {devices/lab_pin.sym} 100 3760 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 3820 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 3760 0 0 {lab=ENB3}
T {1 um, as the shifter's output} 160 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3760 0 0 {name=mode3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 3730 620 3700 {}
N 620 3760 700 3760 {}
N 620 3790 620 3820 {}
C {devices/lab_pin.sym} 620 3700 0 1 {lab=EN3}
C {devices/lab_pin.sym} 700 3760 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 3820 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 3760 0 0 {lab=CMODE}
T {1 um, as the shifter's output} 720 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3500 0 0 {name=offp3 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3660 0 0 {name=offn3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 3470 1220 3440 {}
N 1220 3500 1300 3500 {}
N 1220 3530 1220 3580 {}
N 1220 3580 1220 3630 {}
N 1220 3580 1340 3580 {}
N 1220 3660 1300 3660 {}
N 1220 3690 1220 3720 {}
N 1180 3500 1180 3580 {}
N 1180 3580 1180 3660 {}
N 1120 3580 1180 3580 {}
C {devices/lab_pin.sym} 1220 3440 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 3500 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 3580 0 1 {lab=ENOFF3}
C {devices/lab_pin.sym} 1300 3660 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 3720 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1120 3580 0 0 {lab=EN3}
T {2 um: same load as EN} 1360 3490 0 0 0.2 0.2 {}
T {1 um: same load as EN} 1360 3650 0 0 0.2 0.2 {}
