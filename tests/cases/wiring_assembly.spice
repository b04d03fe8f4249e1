* assembly, flat
.subckt pad_cell PAD INT VDD VSS
X0 PAD gate PAD VDD sg13_hv_pmos w=1.26u l=0.5u
C0 PAD VSS 12.5f
C1 PAD VDD 3.5f
C2 INT PAD 1f
C3 VDD VSS 40f
C4 PAD PAD 2f
.ends pad_cell
