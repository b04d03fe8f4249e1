v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Primary diode to VSS, gated n+ stripes in the substrate} -300 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -120 0 1 {name=p1 lab=PAD}
C {devices/iopin.sym} 600 -120 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=junction w=8.82u l=0.6u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X
as=98.34p ad=98.34p ps=173.74u pd=173.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {lab=PAD}
C {devices/lab_pin.sym} 20 60 0 1 {lab=PAD}
C {devices/lab_pin.sym} 100 0 0 1 {lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {lab=gate}
T {seven 1.26 um stripes, 196.7 um2 of n+} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=tie w=0.5u l=3.6u b=0 m=1 model=rppd body=VSS spiceprefix=X}
N 380 -30 380 -60 {}
N 380 30 380 60 {}
C {devices/lab_pin.sym} 380 -60 0 1 {lab=gate}
C {devices/lab_pin.sym} 380 60 0 1 {lab=VSS}
T {2 kohm soft gate tie to VSS} 320 80 0 0 0.2 0.2 {}
