* Test switch, transmission gate that stays off past the rails

.subckt test_switch A B TEST SEL VDD VSS

* enable logic
* 1 um / 0.5 um: the gate latches below load it with a few fF
xnandpt off TEST VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xnandps off SEL VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xnandnt off TEST stack VSS sg13_hv_nmos w=1u l=0.6u ng=1
xnandns stack SEL VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xonp on off VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xonn on off VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* highest of VDD, A and B, for the pfet well and its off gate
* Two cascaded pairs, so that a line past VDD never connects to the other line.
* 0.5 um: they carry only well and gate charge
xhigha higha VDD A high sg13_hv_pmos w=0.5u l=0.5u ng=1
xhighv higha A VDD high sg13_hv_pmos w=0.5u l=0.5u ng=1
xhighb high higha B high sg13_hv_pmos w=0.5u l=0.5u ng=1
xhighr high B higha high sg13_hv_pmos w=0.5u l=0.5u ng=1

* high keeper
* With both lines within a threshold of VDD neither pair conducts and high floats.
* The diode holds it within a threshold of VDD and is off once high is past VDD; the
* capacitor takes most of the off gate's charge at turn-off. A switch turned off with
* a line 0.2 V inside VDD then leaks a few nA for some microseconds.
* A MIM capacitor here stalled the operating point of the whole macro at ss, so the
* capacitor is an inverted transistor, which also keeps junctions off high.
* 0.5 um diode; 10 um x 5 um nfet, about 0.1 pF
xkeephigh high high VDD high sg13_hv_pmos w=0.5u l=0.5u ng=1
xholdhigh VSS high VSS VSS sg13_hv_nmos w=10u l=5u ng=1

* lowest of VSS, A and B, for the nfet's off gate
* 0.5 um: they carry only gate charge
xlowa lowa VSS A VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xlowv lowa A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xlowb low lowa B VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xlowr low B lowa VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* low keeper, the mirror image of the high keeper
* 0.5 um diode; 10 um x 5 um pfet, about 0.1 pF
xkeeplow low low VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xholdlow VDD low VDD VDD sg13_hv_pmos w=10u l=5u ng=1

* pfet gate: VSS when on, high when off
* The latch pull-ups sit on high, so the off gate rises with a line past VDD
* and draws no static current from it.
* 0.5 um / 1 um pull-ups against 2 um pull-downs, so the latch flips at every corner
xgatepu gatep gatepb high high sg13_hv_pmos w=0.5u l=1u ng=1
xgatepub gatepb gatep high high sg13_hv_pmos w=0.5u l=1u ng=1
xgatepd gatep on VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
xgatepdb gatepb off VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* nfet gate: VDD when on, low when off
* 2 um pull-ups against 0.5 um / 1 um pull-downs, the mirror image of the latch above
xgatenu gaten off VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xgatenub gatenb on VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xgatend gaten gatenb low VSS sg13_hv_nmos w=0.5u l=1u ng=1
xgatendb gatenb gaten low VSS sg13_hv_nmos w=0.5u l=1u ng=1

* transmission gate
* 8 um / 16 um: 220 to 650 ohm over the swing at ss, so the sense meter's current
* (V / 10 Mohm) drops at most 0.15 mV across it
xpassn A gaten B VSS sg13_hv_nmos w=8u l=0.6u ng=2
xpassp A gatep B high sg13_hv_pmos w=16u l=0.5u ng=4

.ends test_switch
