* SAR sampling network, bench load on the mux output

.subckt sar_network IN TRACK CAP VDD VSS

* drivers
* 12 um / 6 um: 100 um2 of pfet gate and the second inverter
XMhold_p hold_gate TRACK VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2
XMhold_n hold_gate TRACK VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1
* 8 um / 4 um: 33 um2 of nfet gate
XMtrack_p track_gate hold_gate VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMtrack_n track_gate hold_gate VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* sampling switch
* 55 um / 200 um: 41 ohm at VDD/2, tt, and under 47 ohm at every corner
XMsample_n IN track_gate CAP VSS sg13_hv_nmos w=55u l=0.6u ng=10
XMsample_p IN hold_gate CAP well sg13_hv_pmos w=200u l=0.5u ng=40

* well follows the input while tracking
* 2 um: only the well capacitance moves through them
XMtie_p well hold_gate IN well sg13_hv_pmos w=2u l=0.5u ng=1
XMtie_n well track_gate IN VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMpark well track_gate VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
* estimated n-well load on the substrate, 400 um2 and 100 um of well
Cwell well VSS 75f

* sampling capacitor
* 51.6 um square: 4.0 pF at 1.5 fF/um2
XCsample CAP VSS cap_cmim w=51.6u l=51.6u

.ends sar_network
