v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, VDDL select to VDD switch enable, with reset} -300 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=RSTB}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=VDDL}
C {devices/opin.sym} 3800 -200 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} 3800 -160 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} 3800 -120 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 3800 -80 0 0 {name=p7 lab=VSS}
T {input inverter on VDDL} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=invp w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=invn w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {devices/lab_pin.sym} 20 -60 0 1 {lab=VDDL}
C {devices/lab_pin.sym} 100 0 0 1 {lab=VDDL}
C {devices/lab_pin.sym} 140 80 0 1 {lab=inb}
C {devices/lab_pin.sym} 100 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} -80 80 0 0 {lab=IN}
T {2 um: the 4 um pull-down gate in a few ns at 1.08 V} 160 -10 0 0 0.2 0.2 {}
T {1 um, as the pfet} 160 150 0 0 0.2 0.2 {}
T {cross-coupled latch, its pull-downs and the reset enable} 540 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=latchp w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -30 620 -60 {}
N 620 0 700 0 {}
N 620 30 620 130 {}
N 620 130 620 230 {}
N 620 130 740 130 {}
C {devices/lab_pin.sym} 620 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 700 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 740 130 0 1 {lab=latch}
C {devices/lab_pin.sym} 580 0 0 0 {lab=latchb}
T {0.3 um / 1 um: weak pull-up} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=pulln w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 260 700 260 {}
N 620 290 620 390 {}
N 620 390 620 490 {}
N 620 390 740 390 {}
C {devices/lab_pin.sym} 700 260 0 1 {lab=VSS}
C {devices/lab_pin.sym} 740 390 0 1 {lab=armed}
C {devices/lab_pin.sym} 580 260 0 0 {lab=IN}
T {4 um: twice the 1.85 um that wins at ss, -40 C} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=arm w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 520 700 520 {}
N 620 550 620 580 {}
C {devices/lab_pin.sym} 700 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} 620 580 0 1 {lab=VSS}
C {devices/lab_pin.sym} 580 520 0 0 {lab=RSTB}
T {4 um: matches its pull-down} 760 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=latchpb w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -30 1220 -60 {}
N 1220 0 1300 0 {}
N 1220 30 1220 130 {}
N 1220 130 1220 230 {}
N 1220 130 1340 130 {}
C {devices/lab_pin.sym} 1220 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1340 130 0 1 {lab=latchb}
C {devices/lab_pin.sym} 1180 0 0 0 {lab=latch}
T {0.3 um / 1 um: weak pull-up} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=pullnb w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 260 1300 260 {}
N 1220 290 1220 320 {}
C {devices/lab_pin.sym} 1300 260 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 320 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1180 260 0 0 {lab=inb}
T {4 um, as its twin} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=clear w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 490 1220 460 {}
N 1220 520 1300 520 {}
N 1220 550 1220 580 {}
C {devices/lab_pin.sym} 1220 460 0 1 {lab=latchb}
C {devices/lab_pin.sym} 1300 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1220 580 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1180 520 0 0 {lab=rst}
T {2 um: reset beats the 0.3 um pull-up} 1360 510 0 0 0.2 0.2 {}
T {reset inverter} 1740 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=rstp w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 160 0 0 {name=rstn w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 -30 1820 -60 {}
N 1820 0 1900 0 {}
N 1820 30 1820 80 {}
N 1820 80 1820 130 {}
N 1820 80 1940 80 {}
N 1820 160 1900 160 {}
N 1820 190 1820 220 {}
N 1780 0 1780 80 {}
N 1780 80 1780 160 {}
N 1720 80 1780 80 {}
C {devices/lab_pin.sym} 1820 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 1940 80 0 1 {lab=rst}
C {devices/lab_pin.sym} 1900 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1820 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 1720 80 0 0 {lab=RSTB}
T {1 um: small, drives the clear gate and the NOR} 1960 -10 0 0 0.2 0.2 {}
T {0.5 um, as the pfet} 1960 150 0 0 0.2 0.2 {}
T {OUT, a NOR of latch and reset} 2340 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=outpr w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -30 2420 -60 {}
N 2420 0 2500 0 {}
N 2420 30 2420 100 {}
N 2420 100 2420 170 {}
N 2420 100 2540 100 {}
C {devices/lab_pin.sym} 2420 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2540 100 0 1 {lab=outpull}
C {devices/lab_pin.sym} 2380 0 0 0 {lab=rst}
T {4 um series pfet: a 2 um inverter's drive} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=outp w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 200 2500 200 {}
N 2420 230 2420 330 {}
N 2420 330 2420 430 {}
N 2420 330 2540 330 {}
C {devices/lab_pin.sym} 2500 200 0 1 {lab=VDD}
C {devices/lab_pin.sym} 2540 330 0 1 {lab=OUT}
C {devices/lab_pin.sym} 2380 200 0 0 {lab=latch}
T {4 um series pfet, as above} 2560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 460 0 0 {name=outn w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 460 2500 460 {}
N 2420 490 2420 520 {}
C {devices/lab_pin.sym} 2500 460 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2420 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2380 460 0 0 {lab=latch}
T {1 um: tens of fF of driver gates} 2560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 460 0 0 {name=outnr w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2820 430 2820 400 {}
N 2820 460 2900 460 {}
N 2820 490 2820 520 {}
C {devices/lab_pin.sym} 2820 400 0 1 {lab=OUT}
C {devices/lab_pin.sym} 2900 460 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2820 520 0 1 {lab=VSS}
C {devices/lab_pin.sym} 2780 460 0 0 {lab=rst}
T {1 um, as outn} 2740 540 0 0 0.2 0.2 {}
T {OUTB inverter} 3140 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=outbp w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 160 0 0 {name=outbn w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3220 -30 3220 -60 {}
N 3220 0 3300 0 {}
N 3220 30 3220 80 {}
N 3220 80 3220 130 {}
N 3220 80 3340 80 {}
N 3220 160 3300 160 {}
N 3220 190 3220 220 {}
N 3180 0 3180 80 {}
N 3180 80 3180 160 {}
N 3120 80 3180 80 {}
C {devices/lab_pin.sym} 3220 -60 0 1 {lab=VDD}
C {devices/lab_pin.sym} 3300 0 0 1 {lab=VDD}
C {devices/lab_pin.sym} 3340 80 0 1 {lab=OUTB}
C {devices/lab_pin.sym} 3300 160 0 1 {lab=VSS}
C {devices/lab_pin.sym} 3220 220 0 1 {lab=VSS}
C {devices/lab_pin.sym} 3120 80 0 0 {lab=latchb}
T {2 um: same load as OUT} 3360 -10 0 0 0.2 0.2 {}
T {1 um: same load as OUT} 3360 150 0 0 0.2 0.2 {}
