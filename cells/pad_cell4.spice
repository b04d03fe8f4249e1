* Four pad cells abutted, their rails joined

.subckt pad_cell4 PAD0 PAD1 PAD2 PAD3 INT0 INT1 INT2 INT3 TAP0 TAP1 TAP2 TAP3
+ FTAP0 FTAP1 FTAP2 FTAP3 VDD VSS
xcell0 PAD0 INT0 TAP0 FTAP0 VDD VSS pad_cell
xcell1 PAD1 INT1 TAP1 FTAP1 VDD VSS pad_cell
xcell2 PAD2 INT2 TAP2 FTAP2 VDD VSS pad_cell
xcell3 PAD3 INT3 TAP3 FTAP3 VDD VSS pad_cell
.ends pad_cell4
