# Rail clamp layout notes

The rail clamp leaf (layout/rail_clamp.tcl) is drawn in Magic from the kit's generators, plain boxes and via arrays. It is exactly 80 um wide and carries the VDD and VSS rails of the pad cell, so four leaves abut into continuous rails. Figures below come from `signoff run signoff/rail_clamp.toml` on the extracted netlist (capacitance only), and from the records and GDS that the script writes, unless a paragraph says otherwise.

## Floorplan

| Region | x (um) | y (um) | Contents |
|---|---|---|---|
| VDD band | 0 to 80 | 74.15 to 98.0 | TopMetal1 and TopMetal2 with a TopVia2 array between |
| VSS band | 0 to 80 | 47.5 to 71.75 | the same, with TopMetal2 only up to 69.15 |
| clamp | 1.5 to 52.4 | 48.9 to 97.0 | four rows of one 50-finger hv nfet, under both bands |
| drivers | 54.5 to 78.5 | 55.0 to 97.3 | nfets under the VSS band, pfets under the VDD band |
| timer capacitor | 1.6 to 46.4 | 1.6 to 46.4 | four cap_cmim units, south of the bands |
| timer resistor | 47.7 to 64.3 | 1.6 to 35.6 | one rhigh of 16 segments |

The bands' TopMetal2 stand 5 um apart (TM2.bR: lines wider than 5 um side by side over more than 50 um), so the VSS band's TopMetal2 and its TopVia2 array stop at y 69.15 and its TopMetal1 keeps the full band. The bounding box is x 0 to 80, y 1.6 to 98.0. Every shape but the bands and their TopVia2 arrays stays at least 1.5 um inside x 0 to 80. The TopVia2 arrays start 0.3 um in from the cell edge, so the arrays of two abutted leaves are 1.6 um apart (TV2.b asks for 1.06 um).

The area x 64.5 to 76 by y 4 to 37.5 is empty on every layer, and TopMetal2 is free south of the VSS band. The only metal that crosses the rest of the south region is the VDD strap on Metal5 (x 76.3 to 78.3), its feed from the resistor along y 2.1 to 3.1, and the timer track on Metal4 (y 38 to 39, then x 75.0 to 75.6 up to the buses).

## Ports and labelled nets

| Name | Layer | Kind | Where |
|---|---|---|---|
| VDD | TopMetal2 | port | VDD band |
| VSS | TopMetal2 | port | VSS band |
| gate | Metal2 | label | clamp gate strap, x 52.7 to 53.5 |
| timer | Metal3 | label | timer bus, y 67.5 to 68.3 |
| first | Metal3 | label | first inverter bus, y 68.9 to 69.7 |
| second | Metal3 | label | second inverter bus, y 70.3 to 71.1 |

## Clamp and its path to the rails

Each row is one generator device with 50 fingers of 10 um at L 0.6 um inside its own p+ tap ring, so all 200 fingers are identical and face the same way. Every source and drain stripe gets a 0.62 um Metal2 stripe on a Via1 column. A Metal3 collector over the lower half of each row takes the sources through two columns of Via2, and one over the upper half takes the drains, so every finger has the same contacts and the same via count to its collector. Sixteen Metal4 bars with Metal5 on top (Via4 along their whole length), 2.75 um wide and alternating drain and source, cross all four rows and pick up their own collectors through Via3. The drain bars meet the VDD band through TopVia1 over its whole width and the source bars meet the VSS band in the same way. The rows' tap rings are joined on Metal1 and tied to the bottom source collector. The gate bars of the rows run east on Metal2 to the gate strap, which also takes the drains of the last inverter.

The resistance of each clamp terminal to its band, with the kit's typical figures:

| Part | Drain to VDD | Source to VSS |
|---|---|---|
| contacts | 3016, 5.6 mohm | 2900, 5.9 mohm |
| Via1 | 2496, 3.6 mohm | 2400, 3.8 mohm |
| Via2 | 2288, 3.9 mohm | 2200, 4.1 mohm |
| Via3 | 1920, 4.7 mohm | 2304, 3.9 mohm |
| Via4 | 4752, 1.9 mohm | 4752, 1.9 mohm |
| TopVia1 | 624, 3.5 mohm | 624, 3.5 mohm |
| Metal4 and Metal5 bars | 7.0 mohm | 6.6 mohm |
| Metal1 and Metal2 stripes, Metal3 collectors | 1.0 mohm | 1.1 mohm |
| total | 31 mohm | 31 mohm |

The via counts are read from the GDS inside the recorded boxes. The bar figure is the dissipation-weighted resistance of the eight bars of a net in parallel (44 mohm/sq for Metal4 and Metal5 together over 22 um of width), with each row's current entering at its collector and leaving evenly through the TopVia1 array under the band. It comes to the resistance of 3.5 um of bar for the drains and 3.3 um for the sources. The stripe and collector figures use the same weighting, since their current enters and leaves along their length.

The records list every contact and via array of the two segments and the Metal4 and Metal5 bars as strips. scripts/layout_figures.py puts strips side by side in series and treats each at its full length, so it reads the 16 bars of a segment as 6.1 ohm. The figure of the path is the 31 mohm above. The finger stripes and collectors are not recorded as strips for the same reason.

One 80 um cell of rail is 24.1 mohm for VSS (TopMetal1 and TopMetal2 in parallel; drawn layout, records of `make layout` on 2026-12-25); for VDD see the VSS column below.

## Timer

The 42 um capacitor of the schematic is drawn as four cap_cmim units of 20.97 um, because the Magic generator stops at 30 um. With the kit's model (1.5 fF/um2, 0.04 fF/um of edge) the four give 2651.9 fF against 2652.7 fF for one 42 um plate. Their bottom plates merge on Metal5 and reach the VSS band through TopVia1. Their top plates are joined on TopMetal1, which is kept 2 um from the VSS band.

The resistor is one rhigh of 16 segments with the generator's bends (l 31.63 um in the generator, 'bar 0'). Magic extracts it as l 31.00 um with b 15, the schematic's figures, whose length (506.2 um effective) equals that of the ten 50 um segments it replaces.

## Results

`signoff run signoff/rail_clamp.toml` ends SIGNOFF PASS: no DRC error in the kit's KLayout deck, LVS matched (12 devices, 6 nets after merging), and the clamp drop row met on the extracted netlist. The run takes 7 to 9 s wall clock (22 s CPU).

| Corner | Drop at 0.33 A, -40 C | 27 C | 125 C |
|---|---|---|---|
| tt (3.3 V) | 1.841 V | 1.985 V | 2.216 V |
| ss (3.0 V) | 1.951 V | 2.102 V | 2.342 V |
| ff (3.6 V) | 1.739 V | 1.877 V | 2.099 V |

The limit is 3.0 V. The bench forces 0.33 A into VDD with the timer held at VSS, so the drivers hold the clamp gate at the rail. The worst case, 2.342 V at ss and 125 C, equals the schematic's figure in the main configuration, since capacitance does not enter a DC sweep. Four leaves abutted (a GDS of four instances) also pass the deck and match four clamps in parallel.

## Design failures met

- The rhigh generator switches Magic to internal units and leaves it there, so place_device read the box in the wrong units and put the next cell thousands of um away (first trial cell, a capacitor at x = -5940 um). The script sets microns again after the generator and places the resistor from its own centre.
- Magic's GDS of rhigh has no EXTBlock and no nSD, and `signoff extract` found no resistor. A step after the GDS is written adds both. Its first form, the body grown by 0.18 um, failed EXTB.b on the notches between segments. A rectangle over body and heads then failed EXTB.c and Rhi.b where it left the resistor's pSD. The markers are now that rectangle clipped to pSD.
- The generator leaves the far head's poly short of the body (0.13 um, 0.33 um with res_to_endcont 0.48), so the first trial resistor extracted with both ends on one net. The script fills the gap with poly. Magic then reports that the parent and child disagree on SalBlock there, and the written GDS passes the deck.
- Rhi.d wants SalBlock exactly 0.2 um from each head contact. With the generator's default the SalBlock edge touched the contacts (Sal.e), and with res_to_endcont 0.48 the near head ended 0.4 um away (first full run). The step after the GDS adds the missing 0.2 um of SalBlock at each head.
- Rows that shared one tap ring side put the two rings' contacts 0.1 um apart: 435 Cnt.b and 3 M1.b errors in the first full run. The rows now stand 12.02 um apart and their rings are joined on Metal1.
- Gate pads that the generator puts Via1 on but that no bar joined were below the Metal2 minimum area (37 M2.d errors, first full run). Every device now has a bar over both pad rows.
- The timer island's Via4 array filled its Metal4 box (V4.c1), and the 240 um pfet's gate drop was 0.16 um from its own Metal2 stripes (M2.b). The island's Metal4 is 0.1 um larger and the drop is no taller than the gate bar.
- TM2.bR: the bands' TopMetal2, both wider than 5 um, stood 2.4 um apart along the whole rail. The VSS band's TopMetal2 now stops 5 um below the VDD band (VSS rail 24.1 mohm a cell against 22.5 mohm at commit 18b6a4a, drawn layout, records of `make layout` on 2026-12-25). The kit's KLayout deck as installed (run_drc.py, recommended rules on) gives no TM2.bR marker for such a pair, and `signoff run` passed it; a KLayout space check of TopMetal2 over runs longer than 50 um finds it.
- The bench never used the corner's supply, which signoff refuses without a reason. The row now says that the clamp is driven by a current source.

## VSS column through the VDD band

diode_down and the small cells reach the VSS band on TopMetal1, so the VDD band is TopMetal2 alone over
x 39.36 to 54.96 and keeps its TopMetal1 on either side. Between them a TopMetal1 column (x 41.0 to 53.3)
runs from the VSS band up to the leaf's north edge, where the assembly's strap to diode_down lands. The
two drain bars under the column (x 39.8 to 42.55 and 46.1 to 48.85) have no TopVia1 and reach VDD through
their row collectors. The first cut put the column's east edge 1.64 um from the drivers' TopVia1, which
left TopMetal1 0.06 um around it (TV1.d, 0.42 um); the column now stops at 53.3 um. With the TopVia2
array gone over the column the rail is 37 mohm a cell (TopMetal2, 24 um wide). `scripts/layout_figures.py`
takes the bars at a third of their length, as fed along it, which reads 67 and 55 mohm for the drain and
source against the 31 mohm of the dissipation-weighted estimate above, so the discharge rows carry the
higher figure.
