v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL-present detector in the VDD domain} -300 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VDDL}
C {devices/opin.sym} 2700 -200 0 0 {name=p2 lab=RSTB}
C {devices/iopin.sym} 2700 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 2700 -120 0 0 {name=p4 lab=VSS}
T {sense stage} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=load w=0.3u l=200u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=sense w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {devices/lab_pin.sym} 140 80 0 1 {lab=sense}
C {devices/lab_pin.sym} 100 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} -80 80 0 0 {lab=VDDL}
T {0.3 um / 200 um: 20 to 60 nA against the nfet} 160 -10 0 0 0.2 0.2 {}
T {0.5 um / 1 um: trips at 0.4 to 0.7 V falling} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=hold w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -30 520 -60 {}
N 520 30 520 60 {}
N 520 0 600 0 {}
C {devices/lab_pin.sym} 520 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 520 60 0 1 {lab=sense}
C {devices/lab_pin.sym} 600 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {lab=present}
T {0.3 um / 20 um: about 0.25 V of hysteresis} 440 80 0 0 0.2 0.2 {}
T {power-up} 840 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=lift w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
N 900 -30 900 -60 {}
N 900 30 900 60 {}
C {devices/lab_pin.sym} 900 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 900 60 0 1 {lab=sense}
T {12 um x 12 um, about 220 fF:
sense starts absent on a VDD step} 840 80 0 0 0.2 0.2 {}
T {buffers} 1140 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=presentp w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=presentn w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {devices/lab_pin.sym} 1340 80 0 1 {lab=present}
C {devices/lab_pin.sym} 1300 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1120 80 0 0 {lab=sense}
T {0.5 um / 0.5 um: trips low} 1360 -10 0 0 0.2 0.2 {}
T {1 um: trips low, little swing} 1360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=absentp w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 160 0 0 {name=absentn w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 -30 1720 -60 {}
N 1720 0 1800 0 {}
N 1720 30 1720 80 {}
N 1720 80 1720 130 {}
N 1720 80 1840 80 {}
N 1720 160 1800 160 {}
N 1720 190 1720 220 {}
N 1680 0 1680 80 {}
N 1680 80 1680 160 {}
N 1620 80 1680 80 {}
C {devices/lab_pin.sym} 1720 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1800 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1840 80 0 1 {lab=absent}
C {devices/lab_pin.sym} 1800 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1720 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1620 80 0 0 {lab=present}
T {1 um: small load} 1860 -10 0 0 0.2 0.2 {}
T {0.5 um: small load} 1860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=rstbp w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 160 0 0 {name=rstbn w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 -30 2220 -60 {}
N 2220 0 2300 0 {}
N 2220 30 2220 80 {}
N 2220 80 2220 130 {}
N 2220 80 2340 80 {}
N 2220 160 2300 160 {}
N 2220 190 2220 220 {}
N 2180 0 2180 80 {}
N 2180 80 2180 160 {}
N 2120 80 2180 80 {}
C {devices/lab_pin.sym} 2220 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2300 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2340 80 0 1 {lab=RSTB}
C {devices/lab_pin.sym} 2300 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2220 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2120 80 0 0 {lab=absent}
T {4 um: RSTB drives five level shifters} 2360 -10 0 0 0.2 0.2 {}
T {2 um: RSTB drives five level shifters} 2360 150 0 0 0.2 0.2 {}
