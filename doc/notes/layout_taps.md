# Sense and force tap layout notes

The sense tap and the force tap are drawn the same way, each by its own Magic script (layout/sense_tap.tcl and layout/force_tap.tcl) from the kit's generators, plain boxes and via arrays. The series rppd lies at the west, turned so that its current runs along x, with PAD at its west end and TAP at its east end. East of it sit the two gated stripes, the n+ stripe at the bottom in a ring of p+ substrate taps and the p+ stripe above it in an n-well ringed by n+ well taps. Each stripe is built like the secondary's: it is crossed in the middle by one gate, a tap column faces each long edge 0.99 um away as in the kit's ESD diode cell, and the 2 kohm rppd gate tie stands in a slot of the ring east of the stripe. Its north end meets the gate line on Metal2 and its south end the tap column. Source and drain are both TAP, so neither transistor has a channel between TAP and a rail. The two scripts hold the same procedures and differ only in their sizes.

Figures below come from `signoff run signoff/sense_tap.toml` and `signoff run signoff/force_tap.toml` on the extracted netlist, and from scripts/layout_figures.py on the records that the scripts write, unless a paragraph says otherwise.

## Floorplan

| Region | sense_tap x (um) | force_tap x (um) | y (um) |
|---|---|---|---|
| series rppd, poly | 0.18 to 5.39 | 0.18 to 9.94 | 2.73 to 14.73 |
| n+ stripe's tap ring | 6.39 to 13.57 | 10.94 to 17.42 | 0.27 to 7.49 |
| n-well | 6.39 to 14.81 | 10.94 to 18.66 | 8.11 to 17.19 |
| p+ stripe's tap ring | 7.01 to 14.19 | 11.56 to 18.04 | 8.73 to 15.95 |

The outline of sense_tap is x 0 to 14.81 and y 0 to 17.19, and that of force_tap x 0 to 18.66 and y 0 to 17.19. The well starts 0.62 um north of the n+ ring, so the ring's north row of substrate taps lies between the n-well and the n+ stripe. The ring's inner height of 5.62 um is set by the gate tie (4.46 um of poly with 0.58 um to the tap rows), not by the stripe.

## Ports

| Port | Layer | sense_tap box (um) | force_tap box (um) |
|---|---|---|---|
| PAD | Metal3 | 0.16, 2.93 to 0.50, 14.53 | 0.16, 2.93 to 0.50, 14.53 |
| TAP | Metal3 | 5.07, 2.93 to 5.41, 14.53 | 9.62, 2.93 to 9.96, 14.53 |
| VSS | TopMetal1 | 10.97, 0.27 to 13.57, 2.87 | 14.82, 0.27 to 17.42, 2.87 |
| VDD | TopMetal2 | 7.01, 8.73 to 9.61, 11.33 | 11.56, 8.73 to 14.16, 11.33 |

PAD and TAP run Metal1 to Metal3 over the whole contact column of the resistor's end, with Via1 and Via2 along it. VSS and VDD are 2.6 um squares with a full via stack down to Metal2 and a Via1 array onto the south row of their own tap ring. VSS sits at the east end of its row and VDD at the west end of its own, so Metal3 can rise to VDD from the cell's south edge without meeting the VSS stack. The VDD square carries TopMetal1 under its TopMetal2, so a TopMetal1 strap to VSS across the cell must keep clear of x 7.01 to 9.61 (sense_tap) or 11.56 to 14.16 (force_tap) between y 8.73 and 11.33. TAP leaves each stripe's north half on a 0.4 um Metal2 lead that crosses only the stripe's west tap column on its way to the resistor.

## Junctions

| Stripe | Width | Two halves of | Gate L | Drawn | Kit-equivalent |
|---|---|---|---|---|---|
| sense_up, p+ | 1.0 um | 1.5 um | 0.5 um | 3.0 um2 | 3.0 um2 |
| sense_down, n+ | 1.0 um | 1.25 um | 0.6 um | 2.5 um2 | 2.5 um2 |
| force_up, p+ | 0.3 um | 2.2 um | 0.5 um | 1.32 um2 | 1.32 um2 |
| force_down, n+ | 0.3 um | 1.0 um | 0.6 um | 0.6 um2 | 0.6 um2 |

Both long edges of every half face a tap column 0.99 um away, and every stripe is narrower than the kit's 1.26 um, so its kit-equivalent area equals its drawn area. The ends of the stripes lie 0.36 um (force_up) to 1.56 um from the tap rows and are not counted. The drawn sizes are those of the cells' netlists (w, l, as, ad, ps and pd), which were left as they were. The 0.3 um force stripes hold one column of contacts, 0.07 um inside the diffusion on each side.

## Capacitance and series resistance

The row of each configuration is the capacitance seen from PAD at VDD/2 and 1 MHz with TAP open. The same bench also prints the series resistance from PAD to TAP at VDD/2, which no row judges. Capacitances are in fF.

| Cell | Schematic | Extracted with resistance, drawn junctions (the row) | Magic's extraction with resistance | Capacitance only, drawn junctions | Limit |
|---|---|---|---|---|---|
| sense_tap, tt / ss / ff | 11.2 / 11.5 / 10.9 | 14.5 / 14.8 / 14.2 | 11.8 / 11.9 / 11.7 | 18.3 / 18.6 / 18.1 | 30 |
| force_tap, tt / ss / ff | 12.9 / 13.0 / 12.8 | 17.0 / 17.1 / 16.9 | 16.4 / 16.4 / 16.4 | 21.1 / 21.2 / 21.1 | 20 |

| Cell | Schematic, tt / ss / ff | Extracted, tt / ss / ff |
|---|---|---|
| sense_tap | 100.0 / 108.8 / 91.8 ohm | 102.1 / 110.8 / 93.9 ohm |
| force_tap | 198.5 / 216.1 / 182.2 ohm | 200.6 / 218.1 / 184.4 ohm |

Each configuration signs off the project's own extracted netlist, which is Magic's extraction with wire resistance (parasitics "rc") with the junction areas that scripts/junction_areas.py writes back from the cell's netlist. `make extracted` writes it to build/layout before the configurations run. Magic's extraction with resistance alone gives both transistors' sources no area, which is the fourth column. With resistance, signoff writes every rppd with postsim=1, so the kit's model leaves out the part of its capacitance that Magic extracts from the poly. Capacitance-only extraction writes postsim=0 and counts that part twice, 4.1 fF of the force tap's 21.2 fF at ss. Adding postsim=1 to that netlist by hand gives 17.1 fF, the same as the row. Capacitance-only extraction also gives one transistor's source the area and perimeter of TAP's whole Metal1 as junction (4.77 um2 and 38.5 um in the sense tap) before scripts/junction_areas.py replaces them. The capacitance-only column comes from `signoff sim` of the same bench on a copy of each configuration without the parasitics key, with its own extracted netlist made the same way.

The extracted series resistance is 2 ohm above the schematic's, from the end columns' metal and vias.

## Failures met and fixed

The first `signoff run signoff/force_tap.toml` read 25.7 fF at ss against 20 fF. The resistor then lay east of the stripes, and each TAP lead ran 5 um on Metal2 across two tap columns and the gate tie's Metal1, with capacitance-only extraction. Copies of that netlist showed 3.3 fF from the Metal1 area given as source junction and 9.7 fF of wiring, 1.8 fF of it the resistor body's coupling. The resistor was moved to the west, so that each lead crosses a single tap column (23.4 fF), and both configurations were changed to extract with wire resistance for the reasons above (15.4 fF, 16.0 fF with the drawn junctions). Running the Metal3 terminals along the whole end columns then brought the sense tap's resistance from 105.1 ohm to 102.1 ohm at tt, for 0.8 fF more at the pad. The force tap reads 17.1 fF at ss in the end.
