# Signal path design notes

Figures in this note come from `signoff sim` runs of the named benches on the schematic (no layout exists yet), at the corner given, on the cells as they stood when the paragraph was written. The README's table holds the figures of the latest whole run.

Each pad reaches AOUT through a T-switch: a transmission gate S1 from the pad's INT node to a mid node, an nfet shunt from mid to VSS that is on while the channel is off, and a second transmission gate S2 from mid to AOUT. While the channel is on, the pfet wells of S1 and S2 follow their input-side node through a small tie (a pfet and an nfet in parallel), and while it is off a parking pfet holds them at a node that follows the higher of VDD and AOUT. Two inverters inside the channel turn EN and ENB from the level shifter into the gate nets, so the level shifter never sees the 40 um2 of switch gate. S2's gates come from two small latches that keep it off with AOUT past a rail (see below).

| Part | Size | Figure |
|---|---|---|
| S1, S2 | nfet 11 um at L 0.6 um, pfet 40 um at L 0.5 um | channel 304 to 408 ohm over 0.2 V to VDD-0.2 V at tt |
| well ties | 1 um pfet and 1 um nfet a switch, 1 um parking pfet | |
| shunt | 2 um at L 0.6 um | an edge on an off pad moves AOUT by about 10 uV at tt |
| drivers | 4 um / 2 um | gate nets switch within 1 ns at ss |
| high, well and low selectors | 0.3 um to the rail, 0.3 um from AOUT; none to VDD for the wells | about 3 fF on AOUT |
| keepers | 1 um diode each; 10 um x 10 um inverted transistor on high and on low | about 0.2 pF each |
| S2 gate latches | 1 um pull-ups on high, 3 um x 1 um pull-down; 4 um pull-ups, 1 um x 1 um pull-downs on low | |
| SAR switch (bench load) | nfet 55 um, pfet 200 um, well following | 36 ohm at VDD/2, tt, dR 10 to 17 ohm |
| SAR capacitor (bench load) | cap_cmim 51.6 um square | 4.0 pF |

The well of each switch carries an estimated 25 fF to the substrate, since the PSP card has no well junction and the extraction rules leave the n-well out. The figure is the kit's deep n-well junction per area and per length, applied to 100 um2 and 40 um of well.

## Figures

From `signoff sim` on the schematic, with the whole macro for THD and pad capacitance. CPU time is for one run.

| Figure | tt | ss | ff | ss, 125 C | Limit | CPU (tt) |
|---|---|---|---|---|---|---|
| thd_dbc | -77.8 | -73.5 | -76.8 | -73.8 | -70 (stretch -80) | 47 s (ss 67 s) |
| cpad_pf | 0.914 | 0.934 | 0.897 | | 1.2 (stretch 0.8) | 2 s |
| channel_dr_ohm | 104 | 155 | 173 | | | 1 s |
| channel_c_pf | 0.338 | 0.329 | 0.347 | | 0.35 | |
| channel_drc_ps | 35.3 | 51.0 | 59.9 | | 60 at ss | |
| sar_dr_ohm | 10.5 | 15.5 | 17.3 | | | 1 s |
| thd_floor_dbc | -220.8 | -219.4 | -222.2 | | -100 | 1 s |

With the off-state circuit of S2 (below), switch_rv reads channel_c_pf 0.340 (tt), 0.331 (ss) and 0.349 (ff), and channel_drc_ps 35.6, 51.3 and 60.3; the resistance is unchanged. THD reads -77.7 dBc at tt and -73.4 dBc at ss (-73.8 dBc at ss, 125 C), cpad_pf 0.937 at ss, and the mux error 0.15 mV at tt (0.07 mV with the well and gate on one node).

channel_drc_ps is the whole channel's resistance change times its whole added capacitance. With equal S1 and S2 that is twice the sum of the two switches' own products, so it holds the 30 ps a switch with room at ss and meets 60 ps at ff with almost none.

## Off state past the rails

AOUT is shared by the four channels, and in the continuity test (test mode, pad open, 100 uA forced either way through FORCE and AOUT) it goes 0.5 to 0.8 V past a rail. Each channel therefore makes three nodes of its own: high and well_high, each the higher of VDD and AOUT, and low, the lower of VSS and AOUT. An off S2 has its pfet gate on high, both pfet wells on well_high and its nfet gate on low. The gates are driven by latches whose pull-ups sit on high (pfet gate) and whose pull-downs sit on low (nfet gate), so neither draws static current from AOUT when the channel is on and AOUT is past a rail. The other node of the nfet latch (VDD when off, low when on) drives the shunt, which would otherwise turn on in the selected channel when its mid node goes below VSS.

Within a threshold of a rail neither pfet of a selector conducts, and the node is left to its keeper: high and low hold their last value on 0.2 pF, and well_high sits within a threshold of VDD until a signal above it lifts it through a junction. The gate and the wells have separate nodes because the current that a conducting S2 pfet drives out of its well is large enough to pull a shared node down, and the off switch then held itself on (see the design failures).

From a DC sweep of OUT on one off channel, VDD 3.6 V at every corner, IN at 1.8 V:

| Figure | tt | ss | ff |
|---|---|---|---|
| largest current into OUT, VDD to VDD + 0.8 V | 0.39 nA | 0.36 nA | 44 nA |
| current out of OUT at VSS - 0.4 V | 73 pA | 3 pA | 35 nA |
| current out of OUT at VSS - 0.8 V | 9.2 uA | 0.37 uA | 138 uA |

Below VSS the current is the forward current of the drain junctions of S2's nfet and the low selector on OUT, which no gate drive removes; low follows OUT within 0.05 V at tt.

## Continuity test

From `signoff sim` of test_sense, pad 0 selected in test mode. "Before" is the channel with S2's gates on the drivers and a 1.5 kohm sense tap.

| Figure | tt before | tt | ss | ff before | ff | Limit |
|---|---|---|---|---|---|---|
| error_mv | 0.73 | 0.55 | 0.64 | 1.81 | 0.85 | 1 |
| diode current, +100 uA (uA) | 0.022 | 64.6 | 59.4 | 0.51 | 66.1 | 90 |
| diode current, -100 uA (uA) | 0.75 | 44.9 | 26.8 | 15.1 | 54.2 | 90 |
| pad, open, +100 uA (V) | 3.78 | 4.01 | 3.82 | 3.97 | 4.15 | |
| pad, open, -100 uA (V) | -0.58 | -0.69 | -0.81 | -0.46 | -0.51 | |

Where the forced current goes with the pad open, in uA, +100 / -100:

| Path | tt | ss |
|---|---|---|
| force switch's own junctions | 0 / 2.1 | 0 / 1.9 |
| SAR network on AOUT (bench load, in hold) | 22.4 / 38.3 | 26.5 / 59.2 |
| three off channels, S2 nfet drain and low selector junctions | 0 / 2.4 | 0 / 2.4 |
| selected channel's own junctions | 0 / 2.8 | 0 / 3.0 |
| secondary pair, sense tap and sense switch at INT0 and TAP0 | 13.0 / 9.5 | 14.1 / 6.8 |
| pad 0's primaries | 64.6 / 44.9 | 59.4 / 26.8 |

The three off channels carried 33 uA each before, with AOUT 0.48 V above VDD at tt, and now 0.05 nA each with AOUT 0.71 V above it. The SAR network's sampling switch is parked at the rails in hold with its pfet well at VDD, so its junctions, and below VSS its nfet channel as well, conduct with AOUT past either rail; it takes most of what misses the 90 uA. The nfet junctions on AOUT and in the selected channel take 7 to 8 uA below VSS, which no gate drive prevents. The secondary at INT0 sits 300 ohm times the current above the pad and so takes more than its area share. The remaining sense error is in the sense switch (see the design failures).

## THD measurement

The THD bench tracks for two periods of the 100 kHz sine and then records six, on a 10 ns grid made by `linearize`, into thd_wave.txt in the run folder. scripts/thd.py takes the spectrum of the record without a window, checks that it spans a whole number of periods on a uniform step, and sums the harmonics 2 to 9 against the fundamental. It prints fundamental_v, h2_dbc, h3_dbc and thd_dbc, and exits non-zero on a missing, empty, garbled, uneven or incoherent record. On an ideal 1 kohm and 4 pF RC it reads -220 dBc, and -211 dBc when the simulator steps off the grid (3.3 ns largest step), so the interpolation adds nothing that matters.

## Where the distortion comes from

Probing the ss run along the path gives -83.2 dBc at the pad, -80.7 dBc at INT, -73.9 dBc at AOUT and -73.5 dBc on the SAR capacitor, so the channel and what hangs on AOUT set the figure. With the channel alone in front of the SAR network the figure is -74.3 dBc, and with an ideal 40 ohm and 4 pF in place of the SAR network it is -79.7 dBc. The channel gate charge of the SAR switch changes with the signal (both halves of its transmission gate conduct only in the middle of the swing), and that charge flows through the 1 kohm source and the channel. In that same bench a SAR switch of half the size reads -75.6 dBc and one of twice the size -71.7 dBc. Making the gate areas of its nfet and pfet equal changed the figure by less than 0.5 dB.

## Design failures met

First channel sizing. A 12 um nfet with a 24 um pfet gave 488 ohm of resistance change at ss and 100 ps of dR times C for the channel. The resistance peaks in the middle of the swing, where both halves are weak. With the pfet well following the signal, a pfet four times the nfet flattens the curve, and 11 um with 40 um gives 155 ohm at ss and 173 ohm at ff.

Well floating at low signal. A pfet tie from the well to the signal has a gate-source voltage equal to the signal, so below about 0.7 V it is off and the well floats. An nfet beside it, gated by the on net, holds the well there.

Operating point at -40 C. With every channel off at time zero, AOUT and the SAR capacitor have no DC path and the operating point fails with NaN at ss. The THD bench therefore selects channel 0 from the start. In the pad capacitance bench the held SAR capacitor floats the same way and the operating point failed even at tt, so 1 Gohm to mid-supply stands in for the SAR's own leakage.

THD stretch of -80 dBc missed. The best figure at ss is -73.5 dBc. Scaling both switches by 1.5 improved it by 1 dB only (-74.5 dBc) and took the pad to 1.11 pF at ss, because the larger switch carries more signal-dependent gate charge. The SAR switch's own gate charge costs about 5 dB (see above), and it stays at the 40 ohm that the SAR network is sized for.

Node names differ only in case. ngspice folds case, so an inner net named track shorted the TRACK port of the SAR network. The gate nets are now hold_gate and track_gate.

Off channels conduct past VDD in the continuity test. With pad 0 open and 100 uA forced, AOUT sat 0.48 V above VDD (tt) and 99 uA left through the three off channels' S2, whose pfet gate and well were at VDD, into their shunts; 22 nA reached the pad's diodes. Below VSS the off S2 nfet, gate at VSS, did the same. S2 now takes its off gates and wells from each channel's high, well_high and low nodes (see Off state past the rails), and the off channels carry 0.05 nA each at tt.

The selected channel leaks past the rails. With the off channels fixed, the selected channel itself lost 8 uA above VDD and 24 uA below VSS. Above, the S1 parking pfet, gate at VDD and source on the well that follows the pad, turned on and passed the well tie's current to VDD; it now sits on the node the wells are parked to. Below, the shunt, gate at VSS, turned on with its mid node 0.7 V below VSS; it now takes its gate from the nfet latch, which holds it at low. With S1's well parked above VDD, the S1 pfet tie (gate at VDD) then conducted from high to the pad of each off channel, 0.6 uA each; its gate is now the S2 pfet gate, which is at high when off.

Off S2 held on by its own well current. With the gate and the wells on one high node, a DC sweep of OUT on an off channel found S2 conducting 0.2 to 0.5 mA with OUT 0.2 V to more than 0.8 V above VDD (tt and ss), while the continuity bench, whose 20 ns edge crosses that range quickly, showed none. Once S2's pfet conducts, the current it drives out of its well pulls the shared node down, its gate follows, and the switch holds itself on. A 4 um pfet from high to VDD with its gate on VDD, meant to hold high by its off current, did not help and drew 4 uA (tt) to 10 uA (ff) a channel from AOUT once it was 0.8 V past VDD, the nfet mirror the same below VSS; wider selectors from OUT (8 um) moved the range only a little. The wells now have their own node, well_high, and the sweep shows no conduction from VDD to VDD + 0.8 V at any corner.

Sense error after the fix. With the forced current now reaching the pad, the pad goes further past the rails and the sense tap's pair carries more; the sense tap was resized (see the protection notes). The remaining error at ff and 125 C, -100 uA, is 0.45 mV across the selected sense switch: the four sense switches' junctions on SENSE are forward biased 0.5 V below VSS and their current crosses the switch's on-resistance.

Channel capacitance past its limit. The first selectors (2 um to each rail, 8 um and 4 um from AOUT) put about 13 fF on AOUT, which the on channel adds to its pad: channel_c_pf rose to 0.351 pF at tt and 0.360 pF at ff against 0.35, and channel_drc_ps to 62 ps at ff. The selectors are now the smallest devices (0.3 um), and well_high has no pfet from VDD, which gives 0.349 pF at ff.

Capacitor on the well node. A 10 um x 10 um inverted nfet on well_high, to keep the parked wells still while an off pad swings, brought the mux error from 0.15 mV back to 0.04 mV at tt, but the operating point of the THD bench then failed at ss, -40 C ("timestep too small" in the transient operating point), as MIM capacitors on the test switch's keeper nodes did before. It was removed; the mux error stays at 0.15 mV against 0.4 mV.


Channel hot at the lowest supply. The crossings run found channel_drc_ps at 61.2 ps (ss) and 68.8 ps (ff), both at 125 C and 3.0 V. The nfet loses more to heat than the pfet, so hot the peak moves to about 0.5 V, just before the pfet turns on, and the lowest resistance is the pfet alone at the top. Cold, the peak stays near 1.9 V where the nfet cuts off, so a plain ratio change only trades the two (11.5 um gave 58.7 ps at ss and 61.5 ps at ff hot, on edited copies of the deck). Attempt 1, not kept: an 11.25 um nfet and a 36 um pfet of 24 fingers of 1.5 um in three rows, which the kit's model gives about 4% more conductance for the same gate, with 0.5 um well ties, which take about 6 fF off the channel. switch_rv read 48.5 ps at ss hot and 58.2 ps at ff hot (30.4, 58.0 and 48.6 ps at tt, ss and ff, channel_c_pf at most 0.335 pF), pad capacitance 1.02 to 1.06 pF and THD -78.0 dBc at tt and ff (signoff sim). But in the whole signoff run with it the operating points of thd, mux and vddl_fall at ss failed, and those of static_current and thd at ss had failed in single runs before the forward models' vj and m were restored, so the channel stays as it was. An nfet in the kit's isolated p-well with its body on the signal reached about 50 ps on edited copies of the deck, with channel_c_pf at the 0.35 pF limit at ff, and was not taken because it changes the off state and the discharge paths.

## Operating point of the THD bench at ss

The clean-clone CI run of 2026-12-23 (commit 63a21cf) found no operating point for thd at ss, although
the same bench had converged an hour before. The only difference in its netlist was the printed
precision of the merged clamp's perimeters (1.12383e-05 against 1.12383333e-05), so the operating point
of the whole macro at -40 C is marginal enough for such a change to tip it. A nodeset at mid-supply on
AOUT and the SAR capacitor let the transient's operating point converge on short copies of that run's
decks at ss, tt, ff and ss at 125 C, but the next clean-clone run (commit a40e0cc) failed thd at ss in
the same way with the nodeset in place.

The cause was in the forward models, not in the bench. The pad core's copies of the kit's ESD diodes
had dropped vj and m along with the charge terms, but in the kit's diode those two also set the
recombination current's generation factor, so that term ran on the simulator's defaults. With vj and m
back (cells/esd_forward.lib) the operating point of the same deck at ss and -40 C converges (dynamic gmin
stepping, a copy of the failing deck with the current netlists), and the test_sense deck at ss, which had
stopped at 0.89 us with a time step too small at a secondary's forward model, runs through. A bench that
ramped the supplies from zero in 5 us was tried first: its operating point was trivial, but the clamps
fired on the ramp, drew 2.7 A from the ideal supply, and the run stopped at 7.4 us at the same models.

The mux bench's operating point failed at ff in a whole run of the same tree, after the direct Newton
step had started from NaN in the select path. Skipping that step (`noopiter`, so that the solution starts
with gmin stepping) converged on copies at tt, ss and ff, and mux met its rows at every corner in the
clean-clone CI run of 1c37c35. The same option lost the operating point of pad_capacitance at ss on a
copy, so it is set in the mux bench alone. The cause of the NaN is open (operating_point_robustness on the
pending list).
