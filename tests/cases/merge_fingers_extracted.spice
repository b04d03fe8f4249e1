* hand-written case: three fingers of one nfet (one drawn the other way round),
* a finger of another length, a pfet and a capacitor
.subckt cell VDD VSS G
X0 VDD G VSS VSS sg13_hv_nmos ad=2p pd=10u as=4p ps=20u w=10u l=0.6u pre_layout=0
X1 VSS G VDD VSS sg13_hv_nmos ad=6p pd=30u as=8p ps=40u w=10u l=0.6u pre_layout=0
X2 VDD G VSS VSS sg13_hv_nmos ad=1p pd=5u as=3p ps=15u w=10u l=0.6u pre_layout=0
X3 VDD G VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0
X4 VSS G VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=0.5u pre_layout=0
C0 VDD VSS 1f
.ends cell
