v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=PAD0 dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PAD1 dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=PAD2 dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PAD3 dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=AOUT dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=FORCE dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=SENSE dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SEL0 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=SEL1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=SEL2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=SEL3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TEST dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=CONT dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=VDD dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=VDDL dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=VSS dir=inout}
T {PAD0} -115 -106 0 0 0.2 0.2 {}
T {PAD1} -115 -86 0 0 0.2 0.2 {}
T {PAD2} -115 -66 0 0 0.2 0.2 {}
T {PAD3} -115 -46 0 0 0.2 0.2 {}
T {SEL0} -115 -26 0 0 0.2 0.2 {}
T {SEL1} -115 -6 0 0 0.2 0.2 {}
T {SEL2} -115 14 0 0 0.2 0.2 {}
T {SEL3} -115 34 0 0 0.2 0.2 {}
T {TEST} -115 54 0 0 0.2 0.2 {}
T {CONT} -115 74 0 0 0.2 0.2 {}
T {VDDL} -115 94 0 0 0.2 0.2 {}
T {AOUT} 115 -106 0 1 0.2 0.2 {}
T {FORCE} 115 -86 0 1 0.2 0.2 {}
T {SENSE} 115 -66 0 1 0.2 0.2 {}
T {VDD} 115 -46 0 1 0.2 0.2 {}
T {VSS} 115 -26 0 1 0.2 0.2 {}
T {@symname} -120 -145 0 0 0.25 0.25 {}
T {@name} -120 125 0 0 0.2 0.2 {}
