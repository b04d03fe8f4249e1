v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PAD dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=HIGH dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=LOW dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
T {PAD} -95 -26 0 0 0.2 0.2 {}
T {HIGH} 95 -26 0 1 0.2 0.2 {}
T {LOW} 95 -6 0 1 0.2 0.2 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 -65 0 0 0.25 0.25 {}
T {@name} -100 85 0 0 0.2 0.2 {}
