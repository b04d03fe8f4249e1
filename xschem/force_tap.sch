v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Force tap protection, series rppd and a tiny gated pair} -300 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -120 0 1 {name=p1 lab=PAD}
C {devices/iopin.sym} 700 -120 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} 700 -80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 700 -40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=series w=12u l=8.9u b=0 m=1 model=rppd body=VSS spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 -60 0 1 {lab=PAD}
C {devices/lab_pin.sym} 20 60 0 1 {lab=TAP}
T {200 ohm, 12 um wide for the full pad swing} -40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=up w=0.3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.66p ad=0.66p ps=5u pd=5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 230 20 200 {}
N 20 290 20 320 {}
N 20 260 100 260 {}
C {devices/lab_pin.sym} 20 200 0 1 {lab=TAP}
C {devices/lab_pin.sym} 20 320 0 1 {lab=TAP}
C {devices/lab_pin.sym} 100 260 0 1 {lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {lab=gateup}
T {1.32 um2 of p+, holds TAP in a pad-to-pad discharge} -60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 260 0 0 {name=tieup w=0.5u l=3.6u b=0 m=1 model=rppd body=VDD spiceprefix=X}
N 380 230 380 200 {}
N 380 290 380 320 {}
C {devices/lab_pin.sym} 380 200 0 1 {lab=gateup}
C {devices/lab_pin.sym} 380 320 0 1 {lab=VDD}
T {2 kohm soft gate tie} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=down w=0.3u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 490 20 460 {}
N 20 550 20 580 {}
N 20 520 100 520 {}
C {devices/lab_pin.sym} 20 460 0 1 {lab=TAP}
C {devices/lab_pin.sym} 20 580 0 1 {lab=TAP}
C {devices/lab_pin.sym} 100 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {lab=gatedown}
T {0.6 um2 of n+, the narrowest finger} -60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 520 0 0 {name=tiedown w=0.5u l=3.6u b=0 m=1 model=rppd body=VSS spiceprefix=X}
N 380 490 380 460 {}
N 380 550 380 580 {}
C {devices/lab_pin.sym} 380 460 0 1 {lab=gatedown}
C {devices/lab_pin.sym} 380 580 0 1 {lab=VSS}
T {2 kohm soft gate tie} 320 600 0 0 0.2 0.2 {}
