v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
L 4 100 120 120 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TESTB dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=CONTB dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ENB0 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ENB1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ENB2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=ENB3 dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=CMODE dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=EN0 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=EN1 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=EN2 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=EN3 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ENOFF0 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ENOFF1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ENOFF2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ENOFF3 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=AOUT dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=VDD dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=VSS dir=inout}
T {TESTB} -95 -106 0 0 0.2 0.2 {}
T {CONTB} -95 -86 0 0 0.2 0.2 {}
T {ENB0} -95 -66 0 0 0.2 0.2 {}
T {ENB1} -95 -46 0 0 0.2 0.2 {}
T {ENB2} -95 -26 0 0 0.2 0.2 {}
T {ENB3} -95 -6 0 0 0.2 0.2 {}
T {CMODE} 95 -106 0 1 0.2 0.2 {}
T {EN0} 95 -86 0 1 0.2 0.2 {}
T {EN1} 95 -66 0 1 0.2 0.2 {}
T {EN2} 95 -46 0 1 0.2 0.2 {}
T {EN3} 95 -26 0 1 0.2 0.2 {}
T {ENOFF0} 95 -6 0 1 0.2 0.2 {}
T {ENOFF1} 95 14 0 1 0.2 0.2 {}
T {ENOFF2} 95 34 0 1 0.2 0.2 {}
T {ENOFF3} 95 54 0 1 0.2 0.2 {}
T {AOUT} 95 74 0 1 0.2 0.2 {}
T {VDD} 95 94 0 1 0.2 0.2 {}
T {VSS} 95 114 0 1 0.2 0.2 {}
T {@symname} -100 -145 0 0 0.25 0.25 {}
T {@name} -100 145 0 0 0.2 0.2 {}
