v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 700 -120 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 700 -80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 700 -40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=p w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=n w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {devices/lab_pin.sym} 140 80 0 1 {lab=OUT}
C {devices/lab_pin.sym} 100 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} -80 80 0 0 {lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=junction w=1.26u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=8p ad=8p ps=15.22u pd=15.22u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -30 420 -60 {}
N 420 30 420 60 {}
N 420 0 500 0 {}
C {devices/lab_pin.sym} 420 -60 0 1 {lab=OUT}
C {devices/lab_pin.sym} 420 60 0 1 {lab=OUT}
C {devices/lab_pin.sym} 500 0 0 1 {lab=VSS}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=tie w=0.5u l=3.6u b=0 m=1 model=rppd body=VSS spiceprefix=X}
N 380 0 360 0 {}
N 360 0 360 170 {}
N 360 230 360 260 {}
C {devices/lab_pin.sym} 360 260 0 1 {lab=VSS}
C {nocell.sym} 600 160 0 0 {name=Cload value=10f m=1}
N 600 130 600 100 {}
N 600 190 600 220 {}
C {devices/lab_pin.sym} 600 100 0 1 {lab=OUT}
C {devices/lab_pin.sym} 600 220 0 1 {lab=VSS}
