* cell, extracted by Magic
.subckt cell PAD OUT VDD
X0 PAD gate PAD VDD sg13_hv_pmos ad=10p pd=15u as=70p ps=90u w=1.26u l=0.5u pre_layout=0
X1 PAD gate PAD VDD sg13_hv_pmos ad=10p pd=15u as=0 ps=0 w=1.26u l=0.5u pre_layout=0
X2 OUT gate VDD VDD sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
C0 PAD VDD 1.5f
.ends cell
