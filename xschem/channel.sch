v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel, T-switch from a pad to the mux output} -300 -360 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 1 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -200 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -300 -120 0 0 {name=p4 lab=PADHIGH}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=PADLOW}
C {devices/iopin.sym} 2500 -240 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 2500 -200 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 2500 -160 0 0 {name=p8 lab=VSS}
T {gate drivers, off levels from PADHIGH and PADLOW so S1 stays off with its pad past a rail} -60 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mon_p w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=Mon_n w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 0 100 0 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
N 20 80 140 80 {}
N 20 160 100 160 {}
N 20 190 20 220 {}
N -20 0 -20 80 {}
N -20 80 -20 160 {}
N -80 80 -20 80 {}
C {devices/lab_pin.sym} 20 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 80 0 1 {lab=on}
C {devices/lab_pin.sym} 100 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {lab=PADLOW}
C {devices/lab_pin.sym} -80 80 0 0 {lab=ENB}
T {4 um: 40 um2 of gate switched in 1 ns at ss} 160 -10 0 0 0.2 0.2 {}
T {2 um, as Mon_p} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Moff_p w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=Moff_n w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -30 820 -60 {}
N 820 0 900 0 {}
N 820 30 820 80 {}
N 820 80 820 130 {}
N 820 80 940 80 {}
N 820 160 900 160 {}
N 820 190 820 220 {}
N 780 0 780 80 {}
N 780 80 780 160 {}
N 720 80 780 80 {}
C {devices/lab_pin.sym} 820 -60 0 1 {lab=PADHIGH}
C {devices/lab_pin.sym} 900 0 0 1 {lab=PADHIGH}
C {devices/lab_pin.sym} 940 80 0 1 {lab=off}
C {devices/lab_pin.sym} 900 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 820 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 720 80 0 0 {lab=EN}
T {4 um, as Mon_p} 1020 -10 0 0 0.2 0.2 {}
T {2 um, as Mon_p} 1020 150 0 0 0.2 0.2 {}
T {S1, pad to mid; shunt; S2, mid to output} -60 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M1n w=11u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 670 20 640 {}
N 20 730 20 760 {}
N 20 700 100 700 {}
C {devices/lab_pin.sym} 20 640 0 1 {lab=IN}
C {devices/lab_pin.sym} 20 760 0 1 {lab=MID}
C {devices/lab_pin.sym} 100 700 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {lab=on}
T {11 um with 39.2 um: dR x C under 60 ps
at ss, tt and ff} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=M1p w=39.2u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 670 420 640 {}
N 420 730 420 760 {}
N 420 700 500 700 {}
C {devices/lab_pin.sym} 420 640 0 1 {lab=MID}
C {devices/lab_pin.sym} 420 760 0 1 {lab=IN}
C {devices/lab_pin.sym} 500 700 0 1 {lab=well1}
C {devices/lab_pin.sym} 380 700 0 0 {lab=off}
T {39.2 um, ng=8: smaller drain side
faces the pad} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=Mshunt w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 670 820 640 {}
N 820 730 820 760 {}
N 820 700 900 700 {}
C {devices/lab_pin.sym} 820 640 0 1 {lab=MID}
C {devices/lab_pin.sym} 820 760 0 1 {lab=VSS}
C {devices/lab_pin.sym} 900 700 0 1 {lab=VSS}
C {devices/lab_pin.sym} 780 700 0 0 {lab=gate2nb}
T {2 um: an off pad's edge moves AOUT
about 10 uV} 740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=M2n w=11u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 670 1220 640 {}
N 1220 730 1220 760 {}
N 1220 700 1300 700 {}
C {devices/lab_pin.sym} 1220 640 0 1 {lab=OUT}
C {devices/lab_pin.sym} 1220 760 0 1 {lab=MID}
C {devices/lab_pin.sym} 1300 700 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1180 700 0 0 {lab=gate2n}
T {as S1, drain side to the output} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=M2p w=39.2u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 670 1620 640 {}
N 1620 730 1620 760 {}
N 1620 700 1700 700 {}
C {devices/lab_pin.sym} 1620 640 0 1 {lab=MID}
C {devices/lab_pin.sym} 1620 760 0 1 {lab=OUT}
C {devices/lab_pin.sym} 1700 700 0 1 {lab=well2}
C {devices/lab_pin.sym} 1580 700 0 0 {lab=gate2p}
T {as S1, drain side to the output} 1540 780 0 0 0.2 0.2 {}
T {S1 well, to the pad when on, to well_high when off} -60 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=M1tie_p w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1070 20 1040 {}
N 20 1130 20 1160 {}
N 20 1100 100 1100 {}
C {devices/lab_pin.sym} 20 1040 0 1 {lab=IN}
C {devices/lab_pin.sym} 20 1160 0 1 {lab=well1}
C {devices/lab_pin.sym} 100 1100 0 1 {lab=well1}
C {devices/lab_pin.sym} -20 1100 0 0 {lab=off}
T {1 um: well capacitance only} -60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=M1tie_n w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1070 420 1040 {}
N 420 1130 420 1160 {}
N 420 1100 500 1100 {}
C {devices/lab_pin.sym} 420 1040 0 1 {lab=well1}
C {devices/lab_pin.sym} 420 1160 0 1 {lab=IN}
C {devices/lab_pin.sym} 500 1100 0 1 {lab=VSS}
C {devices/lab_pin.sym} 380 1100 0 0 {lab=on}
T {1 um: holds the well at low levels} 340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1100 0 0 {name=M1park w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 1070 820 1040 {}
N 820 1130 820 1160 {}
N 820 1100 900 1100 {}
C {devices/lab_pin.sym} 820 1040 0 1 {lab=well_high}
C {devices/lab_pin.sym} 820 1160 0 1 {lab=well1}
C {devices/lab_pin.sym} 900 1100 0 1 {lab=well_high}
C {devices/lab_pin.sym} 780 1100 0 0 {lab=on}
T {1 um, in the well it parks to} 740 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1100 0 0 {name=C1well value=25f m=1}
N 1200 1070 1200 1040 {}
N 1200 1130 1200 1160 {}
C {devices/lab_pin.sym} 1200 1040 0 1 {lab=well1}
C {devices/lab_pin.sym} 1200 1160 0 1 {lab=VSS}
T {estimated n-well load, 100 um2 and 40 um
at the deep n-well junction figures} 1140 1180 0 0 0.2 0.2 {}
T {S2 well, to mid when on, to well_high when off} -60 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M2tie_p w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1470 20 1440 {}
N 20 1530 20 1560 {}
N 20 1500 100 1500 {}
C {devices/lab_pin.sym} 20 1440 0 1 {lab=MID}
C {devices/lab_pin.sym} 20 1560 0 1 {lab=well2}
C {devices/lab_pin.sym} 100 1500 0 1 {lab=well2}
C {devices/lab_pin.sym} -20 1500 0 0 {lab=gate2p}
T {1 um, as for S1} -60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=M2tie_n w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1470 420 1440 {}
N 420 1530 420 1560 {}
N 420 1500 500 1500 {}
C {devices/lab_pin.sym} 420 1440 0 1 {lab=well2}
C {devices/lab_pin.sym} 420 1560 0 1 {lab=MID}
C {devices/lab_pin.sym} 500 1500 0 1 {lab=VSS}
C {devices/lab_pin.sym} 380 1500 0 0 {lab=on}
T {1 um, as for S1} 340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=M2park w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 1470 820 1440 {}
N 820 1530 820 1560 {}
N 820 1500 900 1500 {}
C {devices/lab_pin.sym} 820 1440 0 1 {lab=well_high}
C {devices/lab_pin.sym} 820 1560 0 1 {lab=well2}
C {devices/lab_pin.sym} 900 1500 0 1 {lab=well_high}
C {devices/lab_pin.sym} 780 1500 0 0 {lab=on}
T {1 um, as for S1} 740 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=C2well value=25f m=1}
N 1200 1470 1200 1440 {}
N 1200 1530 1200 1560 {}
C {devices/lab_pin.sym} 1200 1440 0 1 {lab=well2}
C {devices/lab_pin.sym} 1200 1560 0 1 {lab=VSS}
T {estimated n-well load, as for S1} 1140 1580 0 0 0.2 0.2 {}
T {higher of VDD and OUT: high for the S2 pfet gate, well_high for the wells, each with a keeper} -60 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=highv w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1870 20 1840 {}
N 20 1930 20 1960 {}
N 20 1900 100 1900 {}
C {devices/lab_pin.sym} 20 1840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 20 1960 0 1 {lab=high}
C {devices/lab_pin.sym} 100 1900 0 1 {lab=high}
C {devices/lab_pin.sym} -20 1900 0 0 {lab=OUT}
T {0.3 um: smallest gate on AOUT} -60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1900 0 0 {name=higho w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 1870 420 1840 {}
N 420 1930 420 1960 {}
N 420 1900 500 1900 {}
C {devices/lab_pin.sym} 420 1840 0 1 {lab=OUT}
C {devices/lab_pin.sym} 420 1960 0 1 {lab=high}
C {devices/lab_pin.sym} 500 1900 0 1 {lab=high}
C {devices/lab_pin.sym} 380 1900 0 0 {lab=VDD}
T {0.3 um: leakage only once high follows} 340 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1900 0 0 {name=wello w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 1870 820 1840 {}
N 820 1930 820 1960 {}
N 820 1900 900 1900 {}
C {devices/lab_pin.sym} 820 1840 0 1 {lab=OUT}
C {devices/lab_pin.sym} 820 1960 0 1 {lab=well_high}
C {devices/lab_pin.sym} 900 1900 0 1 {lab=well_high}
C {devices/lab_pin.sym} 780 1900 0 0 {lab=VDD}
T {0.3 um, as higho} 740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1900 0 0 {name=keepwell w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 1870 1220 1840 {}
N 1220 1930 1220 1960 {}
N 1220 1900 1300 1900 {}
C {devices/lab_pin.sym} 1220 1840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1220 1960 0 1 {lab=well_high}
C {devices/lab_pin.sym} 1300 1900 0 1 {lab=well_high}
C {devices/lab_pin.sym} 1180 1900 0 0 {lab=well_high}
T {1 um diode, no pfet from VDD on AOUT} 1140 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1900 0 0 {name=keephigh w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 1870 1620 1840 {}
N 1620 1930 1620 1960 {}
N 1620 1900 1700 1900 {}
C {devices/lab_pin.sym} 1620 1840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1620 1960 0 1 {lab=high}
C {devices/lab_pin.sym} 1700 1900 0 1 {lab=high}
C {devices/lab_pin.sym} 1580 1900 0 0 {lab=high}
T {1 um diode, high near VDD} 1540 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1900 0 0 {name=holdhigh w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 1870 2020 1840 {}
N 2020 1930 2020 1960 {}
N 2020 1900 2100 1900 {}
C {devices/lab_pin.sym} 2020 1840 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2020 1960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2100 1900 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1980 1900 0 0 {lab=high}
T {10 um x 10 um inverted nfet, about 0.2 pF
against the 40 um pfet's gate charge} 1940 1980 0 0 0.2 0.2 {}
T {lower of VSS and OUT, for the S2 nfet gate, with its keeper} -60 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=lowv w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2270 20 2240 {}
N 20 2330 20 2360 {}
N 20 2300 100 2300 {}
C {devices/lab_pin.sym} 20 2240 0 1 {lab=low}
C {devices/lab_pin.sym} 20 2360 0 1 {lab=VSS}
C {devices/lab_pin.sym} 100 2300 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 2300 0 0 {lab=OUT}
T {0.3 um, as for high} -60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2300 0 0 {name=lowo w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 2270 420 2240 {}
N 420 2330 420 2360 {}
N 420 2300 500 2300 {}
C {devices/lab_pin.sym} 420 2240 0 1 {lab=low}
C {devices/lab_pin.sym} 420 2360 0 1 {lab=OUT}
C {devices/lab_pin.sym} 500 2300 0 1 {lab=VSS}
C {devices/lab_pin.sym} 380 2300 0 0 {lab=VSS}
T {0.3 um: one more junction on AOUT} 340 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2300 0 0 {name=keeplow w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 2270 820 2240 {}
N 820 2330 820 2360 {}
N 820 2300 900 2300 {}
C {devices/lab_pin.sym} 820 2240 0 1 {lab=low}
C {devices/lab_pin.sym} 820 2360 0 1 {lab=VSS}
C {devices/lab_pin.sym} 900 2300 0 1 {lab=VSS}
C {devices/lab_pin.sym} 780 2300 0 0 {lab=low}
T {1 um diode, low near VSS} 740 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2300 0 0 {name=holdlow w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 2270 1220 2240 {}
N 1220 2330 1220 2360 {}
N 1220 2300 1300 2300 {}
C {devices/lab_pin.sym} 1220 2240 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1220 2360 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 2300 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1180 2300 0 0 {lab=low}
T {10 um x 10 um inverted pfet, about 0.2 pF} 1140 2380 0 0 0.2 0.2 {}
T {S2 pfet gate on high: VSS when on, high when off} -60 2560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=gate2pu w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2960 0 0 {name=gate2pd w=3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2670 20 2640 {}
N 20 2700 100 2700 {}
N 20 2730 20 2830 {}
N 20 2830 20 2930 {}
N 20 2830 140 2830 {}
N 20 2960 100 2960 {}
N 20 2990 20 3020 {}
C {devices/lab_pin.sym} 20 2640 0 1 {lab=high}
C {devices/lab_pin.sym} 100 2700 0 1 {lab=high}
C {devices/lab_pin.sym} 140 2830 0 1 {lab=gate2p}
C {devices/lab_pin.sym} -20 2700 0 0 {lab=gate2pb}
C {devices/lab_pin.sym} 100 2960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 3020 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 2960 0 0 {lab=on}
T {1 um pull-up: the 40 um gate rises in a few ns} 160 2690 0 0 0.2 0.2 {}
T {3 um x 1 um: three times the pull-up,
long for less leakage from high} 160 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2700 0 0 {name=gate2pub w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2960 0 0 {name=gate2pdb w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 2670 620 2640 {}
N 620 2700 700 2700 {}
N 620 2730 620 2830 {}
N 620 2830 620 2930 {}
N 620 2830 740 2830 {}
N 620 2960 700 2960 {}
N 620 2990 620 3020 {}
C {devices/lab_pin.sym} 620 2640 0 1 {lab=high}
C {devices/lab_pin.sym} 700 2700 0 1 {lab=high}
C {devices/lab_pin.sym} 740 2830 0 1 {lab=gate2pb}
C {devices/lab_pin.sym} 580 2700 0 0 {lab=gate2p}
C {devices/lab_pin.sym} 700 2960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 3020 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 2960 0 0 {lab=off}
T {1 um pull-up, as gate2pu} 760 2690 0 0 0.2 0.2 {}
T {2 um pull-down} 760 2950 0 0 0.2 0.2 {}
T {S2 nfet gate on low: VDD when on, low when off; gate2nb drives the shunt} 1140 2560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=gate2nu w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2960 0 0 {name=gate2nd w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 2670 1220 2640 {}
N 1220 2700 1300 2700 {}
N 1220 2730 1220 2830 {}
N 1220 2830 1220 2930 {}
N 1220 2830 1340 2830 {}
N 1220 2960 1300 2960 {}
N 1220 2990 1220 3020 {}
C {devices/lab_pin.sym} 1220 2640 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 2700 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 2830 0 1 {lab=gate2n}
C {devices/lab_pin.sym} 1180 2700 0 0 {lab=off}
C {devices/lab_pin.sym} 1300 2960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 3020 0 1 {lab=low}
C {devices/lab_pin.sym} 1180 2960 0 0 {lab=gate2nb}
T {4 um pull-up} 1360 2690 0 0 0.2 0.2 {}
T {1 um x 1 um pull-down, so the latch
flips at every corner} 1360 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2700 0 0 {name=gate2nub w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2960 0 0 {name=gate2ndb w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 2670 1820 2640 {}
N 1820 2700 1900 2700 {}
N 1820 2730 1820 2830 {}
N 1820 2830 1820 2930 {}
N 1820 2830 1940 2830 {}
N 1820 2960 1900 2960 {}
N 1820 2990 1820 3020 {}
C {devices/lab_pin.sym} 1820 2640 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1900 2700 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1940 2830 0 1 {lab=gate2nb}
C {devices/lab_pin.sym} 1780 2700 0 0 {lab=on}
C {devices/lab_pin.sym} 1900 2960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1820 3020 0 1 {lab=low}
C {devices/lab_pin.sym} 1780 2960 0 0 {lab=gate2n}
T {4 um pull-up} 1960 2690 0 0 0.2 0.2 {}
T {1 um x 1 um pull-down} 1960 2950 0 0 0.2 0.2 {}
