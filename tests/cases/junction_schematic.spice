* two-finger gated junction and a plain transistor
.subckt cell PAD OUT VDD
xjunction PAD gate PAD VDD sg13_hv_pmos w=2.52u l=0.5u ng=2
+ as=40p ad=20p ps=60u pd=30u
xplain OUT gate VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends cell
