# Continuity test notes

Figures in this note come from `signoff sim` runs of the named benches on the schematic (no layout exists yet), at the corner given, on the cells as they stood when the paragraph was written. The README's table holds the figures of the latest whole run.

The macro has two test modes. In test mode (TEST high) the selected channel stays on, FORCE is tied to AOUT and the selected pad's sense switch ties its sense tap to SENSE, so a current forced with the pad held measures the channel and the series resistor. In continuity mode (TEST and CONT high) the selected channel is off, the AOUT force switch is off, and FORCE reaches the selected pad through its own force tap. SENSE still reads the pad through the sense tap. With the pad open, 100 uA forced either way crosses the pad's own primaries, and the sensed voltage tells whether both are there. CONT without TEST does nothing.

| Input | TEST | TEST and CONT |
|---|---|---|
| selected channel | on | off |
| AOUT force switch | on | off |
| selected pad's force tap switch | off | on |
| selected pad's sense switch | on | on |

## Blocks

The force tap is built like the sense tap: a 200 ohm rppd from the pad to the tap node FTAP and a gated pair of the narrowest finger (0.3 um, 0.6 um2 of junction a side) at FTAP, with forward models of that area across it in the pad core. Behind it a test switch ties FTAP to FORCE. Its off gates and well follow the higher and lower of the rails and both lines, as for every test switch. FORCE sits on the switch's drain side, the smaller of its two n+ diffusions, because four of these switches hang on FORCE.

CONT has its own level shifter, reset by the VDDL detector like the others. The decode (mode_decode) is a NOR of the TEST and CONT shifters' complementary outputs, which gives the continuity mode signal CMODE, and for each channel a NOR of the select's complement and CMODE, which gives the channel's enable. The complementary outputs are high in reset, so every enable stays off while the detector holds reset and during a fast VDD step. The force tap switches take CMODE and the select, the AOUT force switch takes TEST and CONT's complement, and the sense switches are unchanged.

An off channel's S1 has its pad on one side. In continuity mode the pad goes about a diode drop past a rail, and an S1 whose gates sat at the rails conducted (see the design failures). Each pad therefore has a pad_level cell on its force tap, which makes PADHIGH, the higher of VDD and the pad, and PADLOW, the lower of VSS and the pad, with the same selectors and keepers as the channel's own high and low nodes. The channel's S1 off driver takes its pfet gate level from PADHIGH and its nfet gate level from PADLOW. The selectors sit on FTAP rather than INT, so the channel's own capacitance is unchanged; their few fF count in the pad capacitance.

## Figures

From `signoff sim` of test_sense (pad 0 selected, the others at mid-supply behind 1 kohm, SAR network in hold) and missing_primary.

FIGURES

The missing-primary bench is one pad's continuity path a rig: its pad core, the channel off with its pad_level cell, the force and sense switches on and lines of their own, and the SAR network in hold. Three rigs run side by side, intact, without the up primary and without the down primary; a pad core without a primary is the pad core less that transistor and its forward model, in the bench's own file. The other pads' switches on FORCE and SENSE are left out, so the bench reads the shift and not the absolute level.

## Design failures met

Off S1 conducts past the rails. The first continuity run (tt) had only 61 uA (+100 uA) and 21 uA (-100 uA) reaching the primaries, with INT0 11 mV below and 22 mV above the pad. An off S1 keeps its pfet gate at VDD and its nfet gate at VSS, so with its pad 0.7 V past a rail it conducts into the mid node, which the shunt holds at VSS: 32 uA through the pfet at VDD + 0.7 V and 65 uA through the nfet at -0.65 V (DC, one off channel, tt), plus 9 uA through the well tie nfet. S1's off driver now takes its levels from PADHIGH and PADLOW, and the S1 well tie pfet is gated by the S1 off net instead of the S2 pfet gate. The primaries then took 90.3 uA and 78.1 uA at tt.

That change reopens a small leak in test mode with the pad open and forced above VDD: AOUT then lifts the parked wells above VDD, and an off channel's S1 well tie, gate at VDD, passes about 0.6 uA from its well to its pad. Test mode has no current row, so this was left.

FAILURES
