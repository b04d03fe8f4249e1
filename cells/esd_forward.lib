* ESD forward models of the gated junctions

* DC terms of the kit's diodevdd_mod and diodevss_mod (sg13g2_esd.lib); charge terms zeroed.
* vj and m stay, because they also shape the recombination current (isr). Without them
* that term ran on the simulator's defaults, and the THD operating point at -40 C failed.
.model esd_fwd_p d (tnom=27 level=1 is=4.911e-19 rs=289.6 n=1.04 isr=5.422e-15 ikf=10m
+ m=0.3294 vj=0.6621 bv=11.81 ibv=4.744e-16 nbv=1 eg=1.11 xti=4 cj0=0 tt=0)
.model esd_fwd_n d (tnom=27 level=1 is=9.017e-19 rs=200 n=1.03 isr=3.776e-15 ikf=0.0001754
+ m=0.3012 vj=0.6684 bv=11.28 ibv=1e-9 nbv=1.324 eg=1.17 xti=3 cj0=0 tt=0)
