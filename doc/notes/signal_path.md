# Signal path design notes

Each pad reaches AOUT through a T-switch: a transmission gate S1 from the pad's INT node to a mid node, an nfet shunt from mid to VSS that is on while the channel is off, and a second transmission gate S2 from mid to AOUT. While the channel is on, the pfet wells of S1 and S2 follow their input-side node through a small tie (a pfet and an nfet in parallel), and while it is off a parking pfet holds them at VDD. Two inverters inside the channel turn EN and ENB from the level shifter into the gate nets, so the level shifter never sees the 40 um2 of switch gate.

| Part | Size | Figure |
|---|---|---|
| S1, S2 | nfet 11 um at L 0.6 um, pfet 40 um at L 0.5 um | channel 304 to 408 ohm over 0.2 V to VDD-0.2 V at tt |
| well ties | 1 um pfet and 1 um nfet a switch, 1 um parking pfet | |
| shunt | 2 um at L 0.6 um | an edge on an off pad moves AOUT by about 10 uV at tt |
| drivers | 4 um / 2 um | gate nets switch within 1 ns at ss |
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

channel_drc_ps is the whole channel's resistance change times its whole added capacitance. With equal S1 and S2 that is twice the sum of the two switches' own products, so it holds the 30 ps a switch with room at ss and meets 60 ps at ff with almost none.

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
