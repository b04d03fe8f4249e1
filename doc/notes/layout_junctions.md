# Junction layout notes

Figures in this note come from the Magic scripts in layout/, `signoff run` and `signoff sim` on the three leaf configurations (diode_up, diode_down, secondary), scripts/layout_figures.py on the scripts' records, and `signoff sim` of the diode bench in the macro's configuration, at the corners given.

Every forward-modelled junction is drawn like the stripe of the kit's ESD diode cell: p+ or n+ 1.26 um wide, with a tap of the other type 0.99 um from each long edge and from each end. The kit's fit was made on that shape, so the kit-equivalent area of every stripe equals its drawn area, and the two areas printed by the diode bench are the same. Each stripe is split in the middle by one gate across it, so the junction meets the gate only there and trench isolation bounds the rest of it. The gate is contacted in the gap beside the stripe and joined to the other gates by a Metal2 line, which runs to the 2 kohm rppd tie in a slot of the tap ring. Source and drain are both the pad (or INT), so no device has a channel from the pad to a rail.

| Cell | Stripes | Junction, drawn and kit-equivalent | Gate edge | Outline (x, y in um) |
|---|---|---|---|---|
| diode_up | 7 p+, 2 x 15.4 um each | 271.7 um2 | 7 x 1.26 um, L 0.5 um | 1.53 to 37.93, -4.41 to 40.77 |
| diode_down | 7 n+, 2 x 11.15 um each | 196.7 um2 | 7 x 1.26 um, L 0.6 um | 41.53 to 74.45, 1.47 to 28.49 |
| secondary, up | 1 p+, 2 x 7.95 um | 20.0 um2 | 1.26 um, L 0.5 um | 1.53 to 23.23, -0.27 to 32.1 |
| secondary, down | 1 n+, 2 x 6.35 um | 16.0 um2 | 1.26 um, L 0.6 um | (same cell) |

The two primaries sit side by side in one 80 um pad cell, each drawn at its own place in that cell, so both can be placed at the origin. diode_up's n-well is ringed by its n+ taps, and a p+ substrate ring lies outside it. diode_down's taps are p+ substrate taps. The secondary holds its 6 um by 6.7 um series rppd above the two stripes, the p+ stripe in an n-well with its own tap ring and substrate ring, and the n+ stripe in a substrate tap ring.

## Terminals and metal

| Cell | Pad terminal | Rail terminal |
|---|---|---|
| diode_up | TopMetal2 band, 4.83 to 31.33 by 36.87 to 40.77 | VDD, TopMetal1 and TopMetal2 band, 3.56 to 35.90 by -4.41 to 1.49 |
| diode_down | TopMetal2 plate, 41.82 to 74.16 by 17.98 to 28.20 | VSS, TopMetal1 and TopMetal2 plate, 41.82 to 74.16 by 1.76 to 11.98 |
| secondary | PAD on Metal2 at the resistor's north end | INT on the Metal2 bus, VDD and VSS on Metal2 over the west tap columns |

Every primary stripe carries a Metal1 finger with three rows of contacts along its whole length, and every tap column a Metal1 finger with two. In diode_up the pad fingers take Metal2 over their north 8 um and run over the tap ring to a Metal2 to TopMetal2 band north of the cell, and the tap columns do the same south to the rail band. The pad band is 3.9 um high, the least for two rows of TopVia2, and the rail band, which no pad metal comes near, 5.9 um for three. In diode_down a Metal2 to TopMetal2 plate covers the north part of the cell for the pad and another the south part for VSS, each landing by Via1 on its own fingers and passing over the others. The gate line runs in the 6 um between them.

The two primaries differ because of their capacitance. The p+ junction alone is 0.181 pF at ss, so diode_up keeps only Metal1 over most of its fingers. Plates like diode_down's would give it 0.230 pF on the extracted netlist. The n+ junction is 0.145 pF at ss and leaves room for the plates.

Discharge path figures, in mohm, with the kit's typical parasitics. The first column is what scripts/layout_figures.py reads from the records and the GDS. It counts each finger from its far end at the full current, while the junction current enters the finger evenly along it. Our hand estimate lets the current build up along each finger until the via area that collects it (a line fed evenly and collected at one end counts as a third of its end-to-end resistance).

| Segment | Records | Hand estimate | Cuts alone | Budget |
|---|---|---|---|---|
| pad_up | 689 | about 285 | 165 (26 TopVia2 give 42) | 40 |
| up_rail | 635 | about 210 | 98 (48 TopVia2 give 23) | 60 |
| pad_down | 326 | about 115 | 83 | 40 |
| down_rail | 331 | about 105 | 68 | 60 |

The rail figures include the TopVia2 of our own band or plate. Where the pad cell's rail lands on our TopMetal1 as well, those vias leave the path.

## Capacitance

The rows of the three leaf configurations read the capacitance at the pad at VDD/2 and 1 MHz on the netlist that signoff extracts. That netlist gives the junction areas wrongly for a transistor whose source and drain are one net. Magic writes one terminal with the area of one side of the gate, and the other terminal gets the area of the whole net's Metal1 on the first device and nothing on the others. The kit's subcircuit then replaces both areas of every device that has none for its source with its own small default. In diode_up the extracted junction is about 25 fF under the drawn one at ss. We therefore also simulate the schematic's transistors with the extracted wiring capacitance (third column below).

| Cell | Schematic (junction and gate overlap) | Extracted | Schematic junction with extracted wiring | Limit |
|---|---|---|---|---|
| diode_up, tt / ss / ff | 0.167 / 0.181 / 0.154 | 0.184 / 0.197 / 0.173 | 0.207 / 0.222 / 0.195 | 0.20 pF |
| diode_down, tt / ss / ff | 0.135 / 0.145 / 0.125 | 0.169 / 0.178 / 0.160 | 0.186 / 0.196 / 0.176 | 0.20 pF |
| secondary, tt / ss / ff | 0.029 / 0.031 / 0.027 | 0.026 / 0.028 / 0.025 | 0.036 / 0.038 / 0.034 | 0.04 pF |

diode_down and the secondary meet their limits with both readings. diode_up meets 0.20 pF on the extracted netlist only. With its drawn junction it is 0.222 pF at ss, and its Metal1 fingers alone add about 14 fF to a 0.181 pF junction, so no metal that reaches TopMetal2 brings it under 0.20 pF at ss. The pad capacitance budget of the budpadguard architecture (Budgets) counts the primaries' pad-to-rail wiring as a line of its own, which this row does not separate.

At the macro level, the pad capacitance at ss reads 0.970 pF on the schematic cells and the PS peak at ss and 125 C reads 5.22 V, both with the estimated metal of the pad core.

## Forward drop

From the diode bench in the macro's configuration, PSP transistor and forward model together, at the kit-equivalent area (equal to the drawn area):

| Figure | tt | ss | ff |
|---|---|---|---|
| up_both_1a33_v | 2.425 | 2.468 | 2.354 |
| down_both_1a33_v | 2.424 | 2.461 | 2.363 |
| ng_match_both_pct | 0.18 | 0.18 | 0.20 |
| ng_match_pct | 63.1 | 63.1 | 63.1 |

The finger comparison now uses four gates of the drawn shape, 1.26 um wide with a 15.4 um (p+) or 11.15 um (n+) junction on each side. With PSP alone the narrow fingers drop 1246 V (p+) and 2339 V (n+) at 1.33 A, against 290 V and 530 V for the earlier 6 um fingers, since the cards' junction, well and bulk resistances scale with 1/w.

## Design failures met

Gates left floating. The first diode_up run of `signoff extract` found every gate on its own net. A 0.19 um Via1 box gets no cut, because Magic's array keeps 5 nm from the box edge. Every lone via box is now 0.2 um square.

Resistor not extracted. The first `signoff extract` found no rppd in the layout. Magic writes no EXTBlock (111/0), so the KLayout deck does not see a resistor. Each script now has scripts/gds_markers.py add EXTBlock to the resistor cells of the GDS it has written, the poly grown by 0.18 um (Rppd.d).

Metal1 notches. The first `signoff run --only drc` of diode_up found 20 M1.b notches where a tap column's Metal1 stopped 0.04 um short of the ring row's. The columns' Metal1 now runs the full height of the ring.

Secondary resistor landing. The first full run of the secondary failed V1.c and V1.c1 on the series resistor's ends, because the generator's Metal1 there is only as tall as its contact row (0.16 um). The script lays its own Metal1 over each end before the via.

Secondary capacitance. The first drawn secondary read 0.043 pF at ss against 0.04 pF, with the series resistor beside the pair and a 21 um INT bus. With the resistor above the stripes, a 13 um bus and one contact row on each stripe (the pair carries a few mA), it reads 0.028 pF extracted and 0.038 pF with the drawn junctions.

diode_up metal. Metal2 to TopMetal2 plates over both halves, as in diode_down, gave 53 and 47 mohm in the records but 0.230 pF extracted at ss (0.255 pF with the drawn junction), and plates covering 3.4 um at each end still gave 0.202 pF. The cell keeps Metal2 over the finger ends and bands outside the tap ring.

Records cleared. The layout scripts source layout/common.tcl only when its procedures are missing, since sourcing it again after the build driver has drawn other cells would clear their records.

diode_up plates. The links and bands of diode_up read 449 mohm (pad_up) and 356 mohm (up_rail) in the records. The cell now carries a pad plate over the north ends of the stripes and a rail plate over the south ends, each from Metal3 up to TopMetal2, with Metal2 only on each net's own fingers, so the two nets never run side by side above Metal1. The plates stop 7 um either side of the gate line, and TopMetal1 and TopMetal2 draw back another 2 um there, because the facing plate edges cost the most capacitance. `make layout` then reads 274 mohm (pad_up) and 217 mohm (up_rail). Magic's wiring capacitance on PAD is 40.1 fF against 40.3 fF before, and `signoff run` reads 0.205 / 0.220 / 0.192 pF at tt / ss / ff (0.205 / 0.220 / 0.192 before), so the cell still fails its 0.20 pF row at ss, as it did before. Plates 1 um from the gate line read 173 and 145 mohm at 64 fF, and 3 um with the setback read 210 and 172 mohm at 45 fF. Most of the rest is the Metal1 fingers, which carry the junction current to the plate edges (93 mohm and 99 mohm).

diode_down plates. Plates from Metal3 cut Magic's PAD capacitance from 51 fF to 38 to 41 fF but raised pad_down, and Metal2 plates 1.5 um from the gate line read 177 and 189 mohm at 54 fF. The cell kept its Metal2 plates 3 um from the gate line until the crossings run read 0.2009 pF at ss and 125 C against 0.20 pF. At 3.3 um the diode bench read 0.2001 pF there, and at 4 um 0.1989 pF, with pad_down at 203 mohm and down_rail at 213 mohm (188 and 200 before). In hbm_nd at ss and 125 C the peak rose from 5.39 V to 5.43 V and the device stress from 4.972 V to 4.974 V (signoff sim of the diode and hbm_nd benches, 2026-12-23, before the forward models took back vj and m). The plates now stop 4 um from the gate line.
