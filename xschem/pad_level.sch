v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad level past the rails, for an off channel's input switch} -300 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=PAD}
C {devices/opin.sym} 1700 -200 0 0 {name=p2 lab=HIGH}
C {devices/opin.sym} 1700 -160 0 0 {name=p3 lab=LOW}
C {devices/iopin.sym} 1700 -120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 1700 -80 0 0 {name=p5 lab=VSS}
T {higher of VDD and the pad} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=highv w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {lab=HIGH}
C {devices/lab_pin.sym} 100 0 0 1 {lab=HIGH}
C {devices/lab_pin.sym} -20 0 0 0 {lab=PAD}
T {0.3 um: only gate charge of S1's off driver} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=highp w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -30 420 -60 {}
N 420 30 420 60 {}
N 420 0 500 0 {}
C {devices/lab_pin.sym} 420 -60 0 1 {lab=PAD}
C {devices/lab_pin.sym} 420 60 0 1 {lab=HIGH}
C {devices/lab_pin.sym} 500 0 0 1 {lab=HIGH}
C {devices/lab_pin.sym} 380 0 0 0 {lab=VDD}
T {0.3 um, small on the pad} 340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=keephigh w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -30 820 -60 {}
N 820 30 820 60 {}
N 820 0 900 0 {}
C {devices/lab_pin.sym} 820 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 820 60 0 1 {lab=HIGH}
C {devices/lab_pin.sym} 900 0 0 1 {lab=HIGH}
C {devices/lab_pin.sym} 780 0 0 0 {lab=HIGH}
T {1 um diode, HIGH within a threshold of VDD} 740 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=holdhigh w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -30 1220 -60 {}
N 1220 30 1220 60 {}
N 1220 0 1300 0 {}
C {devices/lab_pin.sym} 1220 -60 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 60 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {lab=HIGH}
T {10 um x 10 um inverted nfet, about 0.2 pF} 1140 80 0 0 0.2 0.2 {}
T {lower of VSS and the pad} -60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=lowv w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 290 20 260 {}
N 20 350 20 380 {}
N 20 320 100 320 {}
C {devices/lab_pin.sym} 20 260 0 1 {lab=LOW}
C {devices/lab_pin.sym} 20 380 0 1 {lab=VSS}
C {devices/lab_pin.sym} 100 320 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 320 0 0 {lab=PAD}
T {0.3 um, as for HIGH} -60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=lowp w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 290 420 260 {}
N 420 350 420 380 {}
N 420 320 500 320 {}
C {devices/lab_pin.sym} 420 260 0 1 {lab=LOW}
C {devices/lab_pin.sym} 420 380 0 1 {lab=PAD}
C {devices/lab_pin.sym} 500 320 0 1 {lab=VSS}
C {devices/lab_pin.sym} 380 320 0 0 {lab=VSS}
T {0.3 um, as for HIGH} 340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=keeplow w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 290 820 260 {}
N 820 350 820 380 {}
N 820 320 900 320 {}
C {devices/lab_pin.sym} 820 260 0 1 {lab=LOW}
C {devices/lab_pin.sym} 820 380 0 1 {lab=VSS}
C {devices/lab_pin.sym} 900 320 0 1 {lab=VSS}
C {devices/lab_pin.sym} 780 320 0 0 {lab=LOW}
T {1 um diode, LOW within a threshold of VSS} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=holdlow w=10u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 290 1220 260 {}
N 1220 350 1220 380 {}
N 1220 320 1300 320 {}
C {devices/lab_pin.sym} 1220 260 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1220 380 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 320 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1180 320 0 0 {lab=LOW}
T {10 um x 10 um inverted pfet, about 0.2 pF} 1140 400 0 0 0.2 0.2 {}
