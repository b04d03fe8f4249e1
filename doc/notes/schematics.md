# Schematic views

Every cell from the gated diodes up to budpadguard has an xschem schematic and symbol in xschem/. The SPICE cells in cells/ stay the design that every bench simulates, and the schematics are a drawn view of them for reading and review. They use the kit's own device symbols (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim) and xschem's generic diode, resistor and capacitor for pad_core's forward models, path resistors and wiring, which have no kit symbol. Each device carries the instance name of its SPICE line and a short text with the reason for its size, and the nets carry the SPICE names. The kit symbols add the X prefix to the name, so `junction` on the schematic is `xjunction` in the netlist.

The views are kept in step by hand. When a SPICE cell changes, the same change is drawn in its schematic, and `make schematics` must then report every cell as matching. A schematic is never produced from a SPICE cell by a converter, because the check below would then compare the cell with itself.

## The check

`make schematics` runs scripts/xschem_check.py, which netlists each schematic with xschem in batch mode (no display) using xschem/xschemrc, writes the netlists to build/xschem/, and compares each netlist's subcircuit with the SPICE cell. It prints every difference and exits non-zero on any difference, on a schematic that does not netlist, and on a missing cell, schematic or symbol. `make test` runs it too, since all 14 cells take about one second.

| Compared | How |
|---|---|
| ports | same names in the same order |
| devices | by instance name, case ignored |
| model and value | equal, numbers compared as numbers (8.00p equals 8p) |
| size parameters | every parameter on either side, with m=1, ng=1 and rppd's or rhigh's b=0 taken when left out |
| connections | every terminal in order, ports matched by position and inner nets by name or through the devices around them |
| includes | the files included, except other SPICE cells, which the schematic places as symbols |

Terminals are compared in order and not as interchangeable source and drain, because the even-finger switches face their smaller drain side to a chosen net.

One cell can be checked alone (`python3 scripts/xschem_check.py channel`), and two decks can be compared without xschem (`python3 scripts/xschem_check.py channel --compare cells/channel.spice build/xschem/channel.spice`). To open a cell, run `xschem --rcfile xschem/xschemrc xschem/budpadguard.sch`.

## Points to watch

- xschem takes a cell's port order from its symbol and falls back on the order of the pins in the schematic when there is none, so the pins of every .sym are listed in the SPICE port order.
- The kit's hv transistor symbols do not pass as, ad, ps and pd. The gated junctions override the symbol's format on the instance to carry their drawn junction areas.
- The third terminal of rppd and rhigh is the symbol's body attribute, a net name, not a wire.
- xschem exits with status 0 when a symbol is missing and leaves that instance out of the netlist, and it does the same with a malformed file. The check reads xschem's messages and the netlist's comments and fails on either.
- The kit's own xschemrc picks its kit from the PDK variable, which can name another kit, so xschem/xschemrc sets the library path itself.
- pad_core's include lines sit in a code block inside its subcircuit, with paths from build/xschem, where the netlist is written.
- With an empty HOME, xschem's first run creates ~/.xschem and prints that it did; the first clean-clone CI run failed on that line, so the check now takes it as one of xschem's own messages.
