* Pad level past the rails, for an off channel's input switch

.subckt pad_level PAD HIGH LOW VDD VSS

* higher of VDD and the pad
* 0.3 um: they carry only the gate charge of S1's off driver, and sit on the pad
* behind the force tap's resistor
xhighv HIGH PAD VDD HIGH sg13_hv_pmos w=0.3u l=0.5u ng=1
xhighp HIGH VDD PAD HIGH sg13_hv_pmos w=0.3u l=0.5u ng=1

* high keeper
* With the pad within a threshold of VDD neither selector conducts. The diode holds HIGH
* within a threshold of VDD, and the capacitor gives S1's pfet gate its charge at turn-off.
* 1 um diode; 10 um x 10 um inverted nfet, about 0.2 pF against the 40 um gate
xkeephigh HIGH HIGH VDD HIGH sg13_hv_pmos w=1u l=0.5u ng=1
xholdhigh VSS HIGH VSS VSS sg13_hv_nmos w=10u l=10u ng=1

* lower of VSS and the pad
* 0.3 um, as for HIGH
xlowv LOW PAD VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xlowp LOW VSS PAD VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* low keeper, the mirror image of the high keeper
* 1 um diode; 10 um x 10 um inverted pfet, about 0.2 pF
xkeeplow LOW LOW VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xholdlow VDD LOW VDD VDD sg13_hv_pmos w=10u l=10u ng=1

.ends pad_level
