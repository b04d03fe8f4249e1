v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC-triggered rail clamp} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 2300 -200 0 0 {name=p2 lab=VSS}
T {timer} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=timer_resistor w=0.5u l=31u b=15 m=1 model=rhigh body=VSS spiceprefix=X}
N 0 -30 0 -60 {}
N 0 30 0 60 {}
C {devices/lab_pin.sym} 0 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 0 60 0 1 {lab=timer}
T {1.64 Mohm, 16 segments of 31 um} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=timer_capacitor0 w=20.97u l=20.97u m=1 model=cap_cmim spiceprefix=X}
N 300 -30 300 -60 {}
N 300 30 300 60 {}
C {devices/lab_pin.sym} 300 -60 0 1 {lab=timer}
C {devices/lab_pin.sym} 300 60 0 1 {lab=VSS}
T {quarter of a 42 um plate} 250 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=timer_capacitor1 w=20.97u l=20.97u m=1 model=cap_cmim spiceprefix=X}
N 540 -30 540 -60 {}
N 540 30 540 60 {}
C {devices/lab_pin.sym} 540 -60 0 1 {lab=timer}
C {devices/lab_pin.sym} 540 60 0 1 {lab=VSS}
T {quarter of a 42 um plate} 490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=timer_capacitor2 w=20.97u l=20.97u m=1 model=cap_cmim spiceprefix=X}
N 780 -30 780 -60 {}
N 780 30 780 60 {}
C {devices/lab_pin.sym} 780 -60 0 1 {lab=timer}
C {devices/lab_pin.sym} 780 60 0 1 {lab=VSS}
T {quarter of a 42 um plate} 730 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=timer_capacitor3 w=20.97u l=20.97u m=1 model=cap_cmim spiceprefix=X}
N 1020 -30 1020 -60 {}
N 1020 30 1020 60 {}
C {devices/lab_pin.sym} 1020 -60 0 1 {lab=timer}
C {devices/lab_pin.sym} 1020 60 0 1 {lab=VSS}
T {quarter of a 42 um plate} 970 80 0 0 0.2 0.2 {}
T {first inverter, trips a little above VDD/2} -100 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=p1 w=16u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=n1 w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 370 20 340 {}
N 20 400 100 400 {}
N 20 430 20 480 {}
N 20 480 20 530 {}
N 20 480 140 480 {}
N 20 560 100 560 {}
N 20 590 20 620 {}
N -20 400 -20 480 {}
N -20 480 -20 560 {}
N -80 480 -20 480 {}
C {devices/lab_pin.sym} 20 340 0 1 {lab=VDD}
C {devices/lab_pin.sym} 100 400 0 1 {lab=VDD}
C {devices/lab_pin.sym} 140 480 0 1 {lab=first}
C {devices/lab_pin.sym} 100 560 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {lab=VSS}
C {devices/lab_pin.sym} -80 480 0 0 {lab=timer}
T {16 um: second stage's gate within 1 V at 5 V/ns} 160 390 0 0 0.2 0.2 {}
T {4 um, a quarter of the pfet, for the trip point} 160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=latch w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 770 20 740 {}
N 20 830 20 860 {}
N 20 800 100 800 {}
C {devices/lab_pin.sym} 20 740 0 1 {lab=VDD}
C {devices/lab_pin.sym} 20 860 0 1 {lab=timer}
C {devices/lab_pin.sym} 100 800 0 1 {lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {lab=first}
T {timer pulled to VDD once tripped, against chatter
1 um at 1 um long: the first inverter wins at power-up} 160 780 0 0 0.2 0.2 {}
T {second inverter} 700 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=p2 w=16u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=n2 w=32u l=0.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 370 820 340 {}
N 820 400 900 400 {}
N 820 430 820 480 {}
N 820 480 820 530 {}
N 820 480 940 480 {}
N 820 560 900 560 {}
N 820 590 820 620 {}
N 780 400 780 480 {}
N 780 480 780 560 {}
N 720 480 780 480 {}
C {devices/lab_pin.sym} 820 340 0 1 {lab=VDD}
C {devices/lab_pin.sym} 900 400 0 1 {lab=VDD}
C {devices/lab_pin.sym} 940 480 0 1 {lab=second}
C {devices/lab_pin.sym} 900 560 0 1 {lab=VSS}
C {devices/lab_pin.sym} 820 620 0 1 {lab=VSS}
C {devices/lab_pin.sym} 720 480 0 0 {lab=first}
T {16 um: the last stage's 280 um off in 1 ns} 960 390 0 0 0.2 0.2 {}
T {32 um: holds low against 240 um of coupled gate} 960 550 0 0 0.2 0.2 {}
T {third inverter} 1500 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=p3 w=240u l=0.5u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 560 0 0 {name=n3 w=40u l=0.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 370 1620 340 {}
N 1620 400 1700 400 {}
N 1620 430 1620 480 {}
N 1620 480 1620 530 {}
N 1620 480 1740 480 {}
N 1620 560 1700 560 {}
N 1620 590 1620 620 {}
N 1580 400 1580 480 {}
N 1580 480 1580 560 {}
N 1520 480 1580 480 {}
C {devices/lab_pin.sym} 1620 340 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1700 400 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1740 480 0 1 {lab=gate}
C {devices/lab_pin.sym} 1700 560 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1620 620 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1520 480 0 0 {lab=second}
T {240 um: 7 pF of clamp gate in under 1 ns} 1760 390 0 0 0.2 0.2 {}
T {40 um: holds the clamp gate against drain coupling} 1760 550 0 0 0.2 0.2 {}
T {clamp} 1500 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 840 0 0 {name=clamp w=2000u l=0.6u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 810 1620 780 {}
N 1620 870 1620 900 {}
N 1620 840 1700 840 {}
C {devices/lab_pin.sym} 1620 780 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1620 900 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1700 840 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1580 840 0 0 {lab=gate}
T {2000 um: 0.33 A at 3.0 V, one of four clamps} 1760 830 0 0 0.2 0.2 {}
