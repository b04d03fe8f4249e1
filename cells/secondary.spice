* Secondary protection, series rppd and a small gated pair

.subckt secondary PAD INT VDD VSS
* 300 ohm, 6 um wide: 5.2 mA of residual discharge current at 27 C, 7.2 mA at 1.2 mA/um
xseries PAD INT VSS rppd w=6u l=6.7u

* one 1.26 um p+ stripe split by the gate, 20 um2: a few mA forward with under 20 fF
xup INT gateup INT VDD sg13_hv_pmos w=1.26u l=0.5u ng=1
+ as=10.02p ad=10.02p ps=18.42u pd=18.42u
* 2 kohm soft gate tie
xtieup gateup VDD VDD rppd w=0.5u l=3.6u

* one 1.26 um n+ stripe split by the gate, 16 um2: a few mA forward with under 20 fF
xdown INT gatedown INT VSS sg13_hv_nmos w=1.26u l=0.6u ng=1
+ as=8.00p ad=8.00p ps=15.22u pd=15.22u
* 2 kohm soft gate tie
xtiedown gatedown VSS VSS rppd w=0.5u l=3.6u
.ends secondary
