v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IN dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=ENB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PADHIGH dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PADLOW dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VDD dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout}
T {IN} -95 -46 0 0 0.2 0.2 {}
T {EN} -95 -26 0 0 0.2 0.2 {}
T {ENB} -95 -6 0 0 0.2 0.2 {}
T {PADHIGH} -95 14 0 0 0.2 0.2 {}
T {PADLOW} -95 34 0 0 0.2 0.2 {}
T {OUT} 95 -46 0 1 0.2 0.2 {}
T {VDD} 95 -26 0 1 0.2 0.2 {}
T {VSS} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -85 0 0 0.25 0.25 {}
T {@name} -100 65 0 0 0.2 0.2 {}
