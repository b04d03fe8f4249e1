v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test switch, transmission gate that stays off past the rails} -300 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=A}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=TEST}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=SEL}
C {devices/iopin.sym} 2500 -200 0 0 {name=p4 lab=B}
C {devices/iopin.sym} 2500 -160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 2500 -120 0 0 {name=p6 lab=VSS}
T {enable logic, a NAND of TEST and SEL and its complement} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=nandpt w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 0 100 0 {}
N 20 30 20 130 {}
N 20 130 20 230 {}
N 20 130 140 130 {}
C {devices/lab_pin.sym} 20 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 130 0 1 {lab=off}
C {devices/lab_pin.sym} -20 0 0 0 {lab=TEST}
T {1 um: the latches load it with a few fF} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=nandnt w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 260 100 260 {}
N 20 290 20 360 {}
N 20 360 20 430 {}
N 20 360 140 360 {}
C {devices/lab_pin.sym} 100 260 0 1 {lab=VSS}
C {devices/lab_pin.sym} 140 360 0 1 {lab=stack}
C {devices/lab_pin.sym} -20 260 0 0 {lab=TEST}
T {1 um, as the pfets} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=nandns w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 460 100 460 {}
N 20 490 20 520 {}
C {devices/lab_pin.sym} 100 460 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 460 0 0 {lab=SEL}
T {1 um, as the pfets} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=nandps w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -30 620 -60 {}
N 620 0 700 0 {}
N 620 30 620 60 {}
C {devices/lab_pin.sym} 620 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 700 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 620 60 0 1 {lab=off}
C {devices/lab_pin.sym} 580 0 0 0 {lab=SEL}
T {1 um, as nandpt} 540 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=onp w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=onn w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -30 1220 -60 {}
N 1220 0 1300 0 {}
N 1220 30 1220 80 {}
N 1220 80 1220 130 {}
N 1220 80 1340 80 {}
N 1220 160 1300 160 {}
N 1220 190 1220 220 {}
N 1180 0 1180 80 {}
N 1180 80 1180 160 {}
N 1120 80 1180 80 {}
C {devices/lab_pin.sym} 1220 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 80 0 1 {lab=on}
C {devices/lab_pin.sym} 1300 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1120 80 0 0 {lab=off}
T {1 um: a few fF of latch gates} 1360 -10 0 0 0.2 0.2 {}
T {0.5 um, as the pfet} 1360 150 0 0 0.2 0.2 {}
T {highest of VDD, A and B, for the pfet well and its off gate: two cascaded pairs and a keeper} -60 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=higha w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 870 20 840 {}
N 20 930 20 960 {}
N 20 900 100 900 {}
C {devices/lab_pin.sym} 20 840 0 1 {lab=A}
C {devices/lab_pin.sym} 20 960 0 1 {lab=higha}
C {devices/lab_pin.sym} 100 900 0 1 {lab=high}
C {devices/lab_pin.sym} -20 900 0 0 {lab=VDD}
T {0.5 um: well and gate charge only} -60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=highv w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 870 420 840 {}
N 420 930 420 960 {}
N 420 900 500 900 {}
C {devices/lab_pin.sym} 420 840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 420 960 0 1 {lab=higha}
C {devices/lab_pin.sym} 500 900 0 1 {lab=high}
C {devices/lab_pin.sym} 380 900 0 0 {lab=A}
T {0.5 um, as higha} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=highb w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 870 820 840 {}
N 820 930 820 960 {}
N 820 900 900 900 {}
C {devices/lab_pin.sym} 820 840 0 1 {lab=B}
C {devices/lab_pin.sym} 820 960 0 1 {lab=high}
C {devices/lab_pin.sym} 900 900 0 1 {lab=high}
C {devices/lab_pin.sym} 780 900 0 0 {lab=higha}
T {0.5 um, as higha} 740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=highr w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 870 1220 840 {}
N 1220 930 1220 960 {}
N 1220 900 1300 900 {}
C {devices/lab_pin.sym} 1220 840 0 1 {lab=higha}
C {devices/lab_pin.sym} 1220 960 0 1 {lab=high}
C {devices/lab_pin.sym} 1300 900 0 1 {lab=high}
C {devices/lab_pin.sym} 1180 900 0 0 {lab=B}
T {0.5 um, as higha} 1140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=keephigh w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 870 1620 840 {}
N 1620 930 1620 960 {}
N 1620 900 1700 900 {}
C {devices/lab_pin.sym} 1620 840 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1620 960 0 1 {lab=high}
C {devices/lab_pin.sym} 1700 900 0 1 {lab=high}
C {devices/lab_pin.sym} 1580 900 0 0 {lab=high}
T {0.5 um diode, high near VDD} 1540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=holdhigh w=10u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 870 2020 840 {}
N 2020 930 2020 960 {}
N 2020 900 2100 900 {}
C {devices/lab_pin.sym} 2020 840 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2020 960 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2100 900 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1980 900 0 0 {lab=high}
T {10 um x 5 um inverted nfet, about 0.1 pF} 1940 980 0 0 0.2 0.2 {}
T {lowest of VSS, A and B, for the nfet's off gate} -60 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=lowa w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1270 20 1240 {}
N 20 1330 20 1360 {}
N 20 1300 100 1300 {}
C {devices/lab_pin.sym} 20 1240 0 1 {lab=lowa}
C {devices/lab_pin.sym} 20 1360 0 1 {lab=A}
C {devices/lab_pin.sym} 100 1300 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 1300 0 0 {lab=VSS}
T {0.5 um: gate charge only} -60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=lowv w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1270 420 1240 {}
N 420 1330 420 1360 {}
N 420 1300 500 1300 {}
C {devices/lab_pin.sym} 420 1240 0 1 {lab=lowa}
C {devices/lab_pin.sym} 420 1360 0 1 {lab=VSS}
C {devices/lab_pin.sym} 500 1300 0 1 {lab=VSS}
C {devices/lab_pin.sym} 380 1300 0 0 {lab=A}
T {0.5 um, as lowa} 340 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=lowb w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 1270 820 1240 {}
N 820 1330 820 1360 {}
N 820 1300 900 1300 {}
C {devices/lab_pin.sym} 820 1240 0 1 {lab=low}
C {devices/lab_pin.sym} 820 1360 0 1 {lab=B}
C {devices/lab_pin.sym} 900 1300 0 1 {lab=VSS}
C {devices/lab_pin.sym} 780 1300 0 0 {lab=lowa}
T {0.5 um, as lowa} 740 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=lowr w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 1270 1220 1240 {}
N 1220 1330 1220 1360 {}
N 1220 1300 1300 1300 {}
C {devices/lab_pin.sym} 1220 1240 0 1 {lab=low}
C {devices/lab_pin.sym} 1220 1360 0 1 {lab=lowa}
C {devices/lab_pin.sym} 1300 1300 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1180 1300 0 0 {lab=B}
T {0.5 um, as lowa} 1140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=keeplow w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 1270 1620 1240 {}
N 1620 1330 1620 1360 {}
N 1620 1300 1700 1300 {}
C {devices/lab_pin.sym} 1620 1240 0 1 {lab=low}
C {devices/lab_pin.sym} 1620 1360 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1700 1300 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1580 1300 0 0 {lab=low}
T {0.5 um diode, low near VSS} 1540 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=holdlow w=10u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 1270 2020 1240 {}
N 2020 1330 2020 1360 {}
N 2020 1300 2100 1300 {}
C {devices/lab_pin.sym} 2020 1240 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2020 1360 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2100 1300 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1980 1300 0 0 {lab=low}
T {10 um x 5 um inverted pfet, about 0.1 pF} 1940 1380 0 0 0.2 0.2 {}
T {pfet gate latch on high: VSS when on, high when off} -60 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=gatepu w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2060 0 0 {name=gatepd w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1770 20 1740 {}
N 20 1800 100 1800 {}
N 20 1830 20 1930 {}
N 20 1930 20 2030 {}
N 20 1930 140 1930 {}
N 20 2060 100 2060 {}
N 20 2090 20 2120 {}
C {devices/lab_pin.sym} 20 1740 0 1 {lab=high}
C {devices/lab_pin.sym} 100 1800 0 1 {lab=high}
C {devices/lab_pin.sym} 140 1930 0 1 {lab=gatep}
C {devices/lab_pin.sym} -20 1800 0 0 {lab=gatepb}
C {devices/lab_pin.sym} 100 2060 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 2120 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 2060 0 0 {lab=on}
T {0.5 um / 1 um pull-up, so the latch flips} 160 1790 0 0 0.2 0.2 {}
T {2 um pull-down} 160 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=gatepub w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2060 0 0 {name=gatepdb w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1770 620 1740 {}
N 620 1800 700 1800 {}
N 620 1830 620 1930 {}
N 620 1930 620 2030 {}
N 620 1930 740 1930 {}
N 620 2060 700 2060 {}
N 620 2090 620 2120 {}
C {devices/lab_pin.sym} 620 1740 0 1 {lab=high}
C {devices/lab_pin.sym} 700 1800 0 1 {lab=high}
C {devices/lab_pin.sym} 740 1930 0 1 {lab=gatepb}
C {devices/lab_pin.sym} 580 1800 0 0 {lab=gatep}
C {devices/lab_pin.sym} 700 2060 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 2120 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 2060 0 0 {lab=off}
T {0.5 um / 1 um pull-up} 760 1790 0 0 0.2 0.2 {}
T {2 um pull-down} 760 2050 0 0 0.2 0.2 {}
T {nfet gate latch on low: VDD when on, low when off} 1140 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=gatenu w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2060 0 0 {name=gatend w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 1770 1220 1740 {}
N 1220 1800 1300 1800 {}
N 1220 1830 1220 1930 {}
N 1220 1930 1220 2030 {}
N 1220 1930 1340 1930 {}
N 1220 2060 1300 2060 {}
N 1220 2090 1220 2120 {}
C {devices/lab_pin.sym} 1220 1740 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 1800 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 1930 0 1 {lab=gaten}
C {devices/lab_pin.sym} 1180 1800 0 0 {lab=off}
C {devices/lab_pin.sym} 1300 2060 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 2120 0 1 {lab=low}
C {devices/lab_pin.sym} 1180 2060 0 0 {lab=gatenb}
T {2 um pull-up} 1360 1790 0 0 0.2 0.2 {}
T {0.5 um / 1 um pull-down, so the latch flips} 1360 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1800 0 0 {name=gatenub w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2060 0 0 {name=gatendb w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 1770 1820 1740 {}
N 1820 1800 1900 1800 {}
N 1820 1830 1820 1930 {}
N 1820 1930 1820 2030 {}
N 1820 1930 1940 1930 {}
N 1820 2060 1900 2060 {}
N 1820 2090 1820 2120 {}
C {devices/lab_pin.sym} 1820 1740 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1900 1800 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1940 1930 0 1 {lab=gatenb}
C {devices/lab_pin.sym} 1780 1800 0 0 {lab=on}
C {devices/lab_pin.sym} 1900 2060 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1820 2120 0 1 {lab=low}
C {devices/lab_pin.sym} 1780 2060 0 0 {lab=gaten}
T {2 um pull-up} 1960 1790 0 0 0.2 0.2 {}
T {0.5 um / 1 um pull-down} 1960 2050 0 0 0.2 0.2 {}
T {transmission gate} -60 2360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=passn w=8u l=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2470 20 2440 {}
N 20 2530 20 2560 {}
N 20 2500 100 2500 {}
C {devices/lab_pin.sym} 20 2440 0 1 {lab=A}
C {devices/lab_pin.sym} 20 2560 0 1 {lab=B}
C {devices/lab_pin.sym} 100 2500 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 2500 0 0 {lab=gaten}
T {8 um: 220 to 650 ohm with the pfet at ss} -60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2500 0 0 {name=passp w=16u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 2470 620 2440 {}
N 620 2530 620 2560 {}
N 620 2500 700 2500 {}
C {devices/lab_pin.sym} 620 2440 0 1 {lab=B}
C {devices/lab_pin.sym} 620 2560 0 1 {lab=A}
C {devices/lab_pin.sym} 700 2500 0 1 {lab=high}
C {devices/lab_pin.sym} 580 2500 0 0 {lab=gatep}
T {16 um: the sense meter's current drops under 0.15 mV} 540 2580 0 0 0.2 0.2 {}
