* leaf, flat
.subckt diode_up PAD VDD
X0 PAD gate PAD VDD sg13_hv_pmos w=1.26u l=0.5u
C0 PAD VDD 4f
C1 gate VDD 0.7f
.ends diode_up
