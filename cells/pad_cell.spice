* Pad cell as drawn: the protection leaves of one pad, wired by the assembly's straps

.subckt pad_cell PAD INT TAP FTAP VDD VSS
xup PAD VDD diode_up
xdown PAD VSS diode_down
xsecondary PAD INT VDD VSS secondary
xsense PAD TAP VDD VSS sense_tap
xforce PAD FTAP VDD VSS force_tap
xclamp VDD VSS rail_clamp
.ends pad_cell
