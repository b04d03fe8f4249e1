* Inverter with a gated diode on its output, for the schematic check

.subckt xschem_buffer IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u
xjunction OUT gate OUT VSS sg13_hv_nmos w=1.26u l=0.6u ng=1
+ as=8.00p ad=8.00p ps=15.22u pd=15.22u
xtie gate VSS VSS rppd w=0.5u l=3.6u
cload OUT VSS 10f
.ends xschem_buffer
