# Continuity test notes

Figures in this note come from `signoff sim` runs of the named benches with the leaves' schematics (`--schematic`) and the pad core's path figures as the file stood, at the corner given, on the cells as they stood when the paragraph was written. The README's table holds the figures of the latest whole run.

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

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| error_mv, test mode, pad held or open | 0.47 | 0.42 | 0.81 | 1 mV |
| error_continuity_mv, continuity mode, pad open | 0.82 | 1.30 | 1.28 | |
| diode_current_pos_ua | 90.3 | 90.1 | 86.5 | 90 uA |
| diode_current_neg_ua | 79.7 | 71.1 | 76.2 | 90 uA |
| missing_up_shift_mv | 82.5 | 67.0 | 103.2 | |
| missing_down_shift_mv | 65.6 | 50.3 | 79.9 | |
| missing_primary_shift_mv | 65.6 | 50.3 | 79.9 | 50 mV |

The tt column of test_sense was run before the pad core took its drawn path figures, the ss and ff columns and missing_primary after. The test_sense run at tt on the drawn figures stopped with a time step too small at pad 0's up forward model during the supply ramp of the mid-supply case.

Where the forced current goes at ss, -100 uA, in uA (from device probes in a copy of the bench):

| Path | Current |
|---|---|
| pad 0's primaries | 71 |
| FORCE line: n+ junctions and low selectors of the three idle force tap switches | 6.9 |
| FORCE line: the AOUT force switch's junctions and selector | 3.6 |
| FORCE line: the selected force tap switch's own drain junction and selector | 2.1 |
| force tap node: the switch's source junction, the tap's pair, pad_level | 2.4 |
| secondary pair at INT | 6.0 |
| sense switch, feeding the SENSE line's junctions | 4.0 |
| sense tap pair, S1 and its driver junctions | 2.1 |

The row of 90 uA is missed at every corner. Above VDD the secondary alone takes 5 to 6 uA, because its junctions sit at the pad's own level. Below VSS every n+ diffusion on FORCE and on SENSE is forward biased, and FORCE sits 33 mV (ss) past the pad, across the tap's 200 ohm and the switch, so its junctions conduct about five times more per area than the primaries. Closing the row needs fewer or smaller nfet diffusions on the two lines, or a secondary with less area, and both lie outside the force tap.

The missing-primary row holds with 0.3 mV to spare at ss, where the thermal voltage is smallest. The secondary's 16 um2 of n+ carries most of the current once the down primary is gone, and the sense and force taps most of the rest, so a smaller force pair or tap resistor gains little: 150 ohm instead of 200 gave 0.7 mV more, a 1 um2 pair 0.9 mV less.

## Discharge stress of the switches

scripts/stress.py prints sense_switch_stress_v and force_switch_stress_v beside stress_v. The force tap switch is now the worst device in PS and in every pin-to-pin mode, since its tap pair is smaller than the sense tap's and clamps FTAP less. Before the drawn path figures, at ss and 125 C:

| Bench | stress_v | sense switches | force switches |
|---|---|---|---|
| hbm_ps | 4.67 | 4.48 | 4.67 |
| hbm_nd | 4.57 | 4.57 | 4.05 |
| hbm_ptp_near_pos | 4.90 | 4.73 | 4.90 |
| hbm_ptp_far_neg | 4.98 | 4.80 | 4.98 |

With the drawn path figures (0.45 ohm from the pad to the up primary) the pad peak rises by about 0.7 V, and the switches pass the 5.0 V limit, at ss and 125 C:

| Bench | stress_v | sense switches | force switches |
|---|---|---|---|
| hbm_ps | 5.08 | 4.56 | 5.08 |
| hbm_nd | 4.05 | 4.56 | 4.05 |
| hbm_ptp_near_pos | 5.45 | 5.11 | 5.45 |
| hbm_ptp_far_neg | 5.48 | 5.13 | 5.48 |

In PS the worst device is pad_level's low selector and the force tap switch's low selector, whose gate or source sits on FTAP; pin to pin it is the force tap switch's nfet across FTAP and FORCE. A larger force pair clamps FTAP harder but costs some missing-primary margin, and only on the up side, which the up pair shadows.

The force tap's p+ stripe is now two halves of 2.2 um (1.32 um2, drawn and kit-equivalent), in place of 0.6 um2. A separate 0.7 um2 gated junction at FTAP in the top cell did the same on the schematic but, as an undrawn device on the extracted core, was not kept. With the drawn stripe (signoff sim on the extracted core, 2026-12-23, before diode_down's plates moved and the forward models took back vj and m; the whole signoff run of 2026-12-24 read 4.955 to 4.968 V at ss and 125 C):

| Bench | ss, 125 C | ss, -40 C | tt, worse temperature | ff, worse temperature |
|---|---|---|---|---|
| hbm_ptp_near_pos | 4.96 | 4.89 | 4.85 | 4.84 |
| hbm_ptp_near_neg | 4.96 | 4.87 | 4.84 | 4.83 |
| hbm_ptp_far_pos | 4.97 | 4.89 | 4.86 | 4.85 |
| hbm_ptp_far_neg | 4.95 | 4.91 | 4.87 | 4.86 |

The worst device at ss and 125 C is now the sense switch (4.96 V in near_pos), with the force switch at 4.88 V. The missing-primary shifts are 66.9 mV (up) and 52.1 mV (down) at ss, 82.4 and 68.2 mV at tt, and 111.2 and 85.4 mV at ff.

The missing-primary bench is one pad's continuity path a rig: its pad core, the channel off with its pad_level cell, the force and sense switches on and lines of their own, and the SAR network in hold. Three rigs run side by side, intact, without the up primary and without the down primary; a pad core without a primary is the pad core less that transistor and its forward model, in the bench's own file. The other pads' switches on FORCE and SENSE are left out, so the bench reads the shift and not the absolute level.

## Design failures met

Off S1 conducts past the rails. The first continuity run (tt) had only 61 uA (+100 uA) and 21 uA (-100 uA) reaching the primaries, with INT0 11 mV below and 22 mV above the pad. An off S1 keeps its pfet gate at VDD and its nfet gate at VSS, so with its pad 0.7 V past a rail it conducts into the mid node, which the shunt holds at VSS: 32 uA through the pfet at VDD + 0.7 V and 65 uA through the nfet at -0.65 V (DC, one off channel, tt), plus 9 uA through the well tie nfet. S1's off driver now takes its levels from PADHIGH and PADLOW, and the S1 well tie pfet is gated by the S1 off net instead of the S2 pfet gate. The primaries then took 90.3 uA and 78.1 uA at tt.

That change reopens a small leak in test mode with the pad open and forced above VDD: AOUT then lifts the parked wells above VDD, and an off channel's S1 well tie, gate at VDD, passes about 0.6 uA from its well to its pad. Test mode has no current row, so this was left.

Off AOUT force switch held on at ss. With FORCE at -0.84 V in continuity mode, the AOUT force switch carried 29 uA and only 52 uA reached the primaries (ss). AOUT floated, the switch's leakage dragged it to -0.73 V, its low selector then had no gate drive left to follow FORCE, and its nfet gate stayed at -0.24 V. mode_decode now holds AOUT at VSS in continuity mode (1 um nfet), low follows FORCE within 1 mV, and the leakage is gone (71 uA reach the primaries at ss).

Figures on the drawn path. The VDDL-loss bench at tt stopped with a time step too small at pad 0's up forward model, 6 us after VDDL was lost, once the leaves had their drawn sizes. The same bench on the estimated leaves with this block's changes met its rows (2.93 us, all off, no enable at power-up with the continuity enables counted).
