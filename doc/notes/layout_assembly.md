# Pad-cell assembly notes

The assembly (layout/pad_cell.tcl) stacks, from south to north, the clamp leaf with its rails, the two
primaries, two supply trunks and the small cells, and ends in the pad entry bar on TopMetal2. Figures
come from `make layout`, `make extracted` and `signoff run signoff/pad_cell.toml` on this tree.

| Part | Layer | Joins |
|---|---|---|
| pad straps | TopMetal2, at most 29 um wide | entry bar to each primary's pad plate, over the small cells |
| up strap | TopMetal2 | diode_up's rail plate to the VDD band |
| down strap | TopMetal1 | diode_down's rail plate into the clamp's VSS column |
| VDD trunk | Metal3 | small cells to diode_up's rail plate, down the gap between the primaries |
| VSS trunk | Metal4 | small cells to diode_down's rail plate, the same way |

The assembly's wiring on PAD is 29.7 fF (its flat extraction less what the leaves carry), which pad_core
takes in place of the 30 fF estimate. The pad cell seen from PAD reads 0.52 pF at ss with the drawn
junction areas.

## Design failures

- The VSS trunk was first drawn at the top edge of diode_up, touching its pad plate on Metal4, and the
  pad was shorted to VSS. Found with a connectivity trace of the GDS; the trunks now sit a row gap above
  the primaries.
- The leaves were first placed by their bounding box, which Magic and the GDS disagree on by a few
  tenths of a um, so the strap vias landed off their terminals. Each leaf is now placed by its origin.
- Written from Magic's memory, the assembly's GDS lost the resistor markers that the leaves' GDS carry,
  and Magic regenerated the rhigh's implant differently under a parent. The assembly now reads the
  leaves' finished GDS back read-only in a second Magic session (layout/assemble.tcl).
- A small cell's 0.3 um pad terminal took no via array, and a TopMetal2 slit beside a small cell's stub
  left a notch (TM2.b). The stubs now land on a 3 um pad above each cell and the straps stay under 30 um
  wide instead of being slit.
- The sense and force taps first had their VDD on TopMetal2 under the pad strap (a short); their supply
  stacks stop at Metal3 and Metal4.
- Magic's extraction puts a shorted source and drain's whole diffusion on one finger and none on the
  others, and the kit's subcircuit replaces a zero area with a small default, so the primaries read about
  25 fF low. `scripts/junction_areas.py` gives each finger its drawn share, and every configuration that
  simulates a gated junction takes that netlist.
