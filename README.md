# budpadguard

budpadguard is a four-channel, ESD-protected analog input macro on IHP SG13G2 for the 12-bit SAR ADC of
a 3.3 V microcontroller. Each pad has its own protection core, a gated p+ junction to VDD and a gated n+
junction to VSS with an RC-triggered rail clamp, and behind it a T-switch channel into the shared output
AOUT, which drives the SAR's sampling network. A test switch pair ties the selected pad to separate force
and sense lines for continuity and resistance tests. Every transistor is an sg13_hv device.

```
            pad cell (drawn), one a pad                                       channel, one a pad
 PADn ──┬───────────────┬──────── rppd 300 ──┬─── S1 ──┬── S2 ──┬── AOUT ── SAR sampling network
        │ gated p+       │ gated n+            │ small    │ shunt   │          (4 pF, in track or hold)
        │ to VDD         │ to VSS              │ pair     │ to VSS  ├── AOUT force switch ── FORCE
        ├── rppd 100 ── small pair ── sense switch ── SENSE          │
        └── rppd 200 ── tiny pair ── force tap switch ── FORCE       │
 VDD ── rhigh/cap_cmim timer ── 3 inverters ── 2000 um hv nfet ── VSS   (one clamp a pad cell)
 SELn, TEST, CONT (VDDL) ── level shifters ── mode decode ── switch drivers;  VDDL detector resets every shifter
```

The primaries are gated junctions: hv transistors whose source and drain are both the pad, with the gate
held at its own rail through rppd. The gate bounds the junction instead of trench isolation, and since it
sits at the rail the region under it never inverts, so the pin sees the junction and the gate overlap and
nothing more. No device has a drain-source path from the pad to a rail, so a discharge can only cross a
forward junction into a rail and the four clamps, which share it through the rails.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| PAD0 to PAD3 | analog | -0.3 V to VDD+0.3 V in use | bonded analog inputs |
| AOUT | analog | 0 to VDD | mux output to the SAR sampling network |
| FORCE | analog | -0.8 V to VDD+0.8 V | test force line, shared |
| SENSE | analog | -0.8 V to VDD+0.8 V | test sense line, shared, high impedance |
| SEL0 to SEL3 | input, VDDL level | | channel enables, one-hot, active high |
| TEST | input, VDDL level | | ties the selected pad to FORCE and SENSE: FORCE at AOUT through the on channel |
| CONT | input, VDDL level | | with TEST, FORCE at the selected pad's own force tap, its channel off (diode continuity) |
| VDD | supply | 3.0 to 3.6 V | analog and protection supply |
| VDDL | supply | 1.08 to 1.32 V | core supply of the select inputs |
| VSS | ground | 0 V | ground and substrate |

Each select and TEST goes through its own level shifter. A detector in the VDD domain resets every shifter
while VDDL is below about 0.6 V, so every channel and test switch is off at power-up or after VDDL is lost,
provided an absent VDDL is held at 0 V or keeps its core domain's decoupling and leakage on it (see the
datasheet, section "Power-up and VDDL sequencing").
The selects must be one-hot with a break-before-make gap of at least the shifter delay (under 5 ns at every
corner, see below). In test mode the selected channel stays on, the force switch ties AOUT to FORCE and the
selected pad's sense switch ties its sense tap to SENSE, so a current forced on FORCE crosses the channel
and the pad's series resistor, and SENSE reads the pad node itself. With CONT also high the selected
channel and the AOUT force switch are off, and FORCE reaches the pad through its own force tap, so with the
pad open the forced current crosses the pad's own primaries (diode continuity). CONT without TEST does
nothing.

| Part | TEST | TEST and CONT |
|---|---|---|
| selected channel | on | off |
| AOUT force switch | on | off |
| selected pad's force tap switch | off | on |
| selected pad's sense switch | on | on |

## Layout

The protection core of one pad is drawn in Magic by the scripts in layout/ from the kit's device
generators, boxes and via arrays: diode_up, diode_down, the secondary, the sense tap, the force tap and
the rail clamp, each a leaf, and pad_cell, which places them and straps them together (80 um wide,
abutting west to east). `make layout` writes build/layout/*.gds, adds the resistor markers that Magic
leaves out (scripts/gds_markers.py), and computes from the drawn shapes each discharge-path segment's
resistance and each junction's kit-equivalent area (scripts/layout_figures.py), which pad_core includes.
`make extracted` takes Magic's extraction of the junction leaves and gives each finger its drawn junction
area (scripts/junction_areas.py), since Magic puts a shorted source and drain's whole diffusion on one
finger, and writes the assembly's own wiring capacitance on PAD (scripts/pad_wiring.py). The channels,
level shifters, detector, decode and test switches stay schematic.

![Pad cell](doc/plots/pad_cell.png)

The picture is drawn by scripts/layout_png.py from the pad_cell GDS that `make layout` built.

## Results

The discharge, capacitance and every other row that a drawn leaf takes part in now run on the extracted
protection core: the leaves from their layout (capacitance only, the gated junctions with their drawn
junction areas), pad_core with the path resistances and forward-model areas computed from the drawn
GDS and the assembly's extracted wiring on PAD; the channels, shifters, detector, decode and test
switches stay schematic. The main figures below come from the clean-clone `.ci/run` of commit 1c37c35
on 2026-12-24 (empty HOME), at tt, ss and ff; the macro's configuration ended SIGNOFF OPEN with the
failing items on signoff/pending, and every leaf configuration SIGNOFF PASS. doc/datasheet.md lists every
row of that run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| PS peak pad voltage, 2 ns to 1 us | at most 7 V | 5.51 V | ss, 125 C |
| ND peak pad voltage, 2 ns to 1 us | at most 7 V | 5.43 V | ss, 125 C |
| Pad capacitance, 1 MHz, VDD/2 | at most 1.2 pF | 1.07 pF | ss |
| Track-mode THD | at most -70 dBc | -73.2 dBc | ss |
| Test-mode sense error | at most 1 mV | 0.74 mV | ff |
| Each channel in turn onto AOUT | at most 0.4 mV | 0.18 mV | ss |
| Static current, 125 C fast | at most 10 uA | 0.38 uA | ff |
| Clamp on-time | at least 600 ns | 1834 ns | ff |
| Ramp clamp current | at most 5 mA | 0.25 mA | ff |
| Device stress, PS and ND | at most 5.0 V | 4.97 V | ss, 125 C |
| Device stress, pin to pin | at most 5.0 V | 4.97 V | ss, 125 C |
| Current reaching an open pad's primaries | at least 90 uA | 72.6 uA, not met | ss |
| A missing primary's shift of the sensed voltage | at least 50 mV | 52.1 mV | ss |
| diode_up with its own wiring, VDD/2 | at most 0.20 pF | 0.2195 pF, not met | ss |

Each drawn leaf and the pad cell (one cell and four abutted) end SIGNOFF PASS in their own
configurations: zero DRC errors, LVS matched and one row on the block alone.

The table below is the first landing's, all schematic, kept for comparison.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak pad voltage to VSS, PS mode, 2 ns to 1 us | at most 7 | 5.2204 | V | ss temp=125 | 4.7167 | 5.2204 | met on the schematic |
| Peak pad voltage to VDD, ND mode, 2 ns to 1 us | at most 7 | 5.2331 | V | ss temp=125 | 4.7126 | 5.2331 | met on the schematic |
| Clamp gate above VDD/2 after a 10 ns step to 3.3 V | at least 600 | 1810.9 | ns | ff | 1810.9 | 5157.9 | met on the schematic |
| Clamp on-time over mismatch samples | at least 600 | 3176.7 | ns | tt sample 7 | 3176.7 | 3385.7 | met on the schematic |
| Peak VDD current during a 100 us ramp to 3.6 V | at most 5 | 0.21126 | mA | ff | 0.0018845 | 0.21126 | met on the schematic |
| Static VDD and VDDL current at 27 C, typical | at most 0.5 | 0.049143 | uA | tt | 0.049143 | 0.049143 | met on the schematic |
| Static VDD and VDDL current, up to 125 C fast | at most 10 | 0.38451 | uA | ff | 0.041331 | 0.38451 | met on the schematic |
| Pad capacitance at 1 MHz, VDD/2, channel on, SAR in hold | at most 1.2 | 0.93693 | pF | ss | 0.90186 | 0.93693 | met on the schematic |
| Pad capacitance, stretch | at most 0.8 | 0.93693 | pF | ss | 0.90186 | 0.93693 | missed on the schematic (stretch) |
| Track-mode THD, 100 kHz, 0.2 V to VDD-0.2 V, 1 kohm into 4 pF | at most -70 | -73.42 | dBc | ss | -77.74 | -73.42 | met on the schematic |
| Track-mode THD, stretch | at most -80 | -73.42 | dBc | ss | -77.74 | -73.42 | missed on the schematic (stretch) |
| Sense error against the pad node, 100 uA forced either way | at most 1 | 0.77774 | mV | ff | 0.46793 | 0.77774 | met on the schematic |
| Each channel in turn reaches AOUT within half an LSB, typical corner | at most 0.4 | 0.151 | mV | tt | 0.151 | 0.151 | met on the schematic |
| Each channel in turn reaches AOUT within half an LSB | at most 0.4 | 0.169 | mV | ss | 0.128 | 0.169 | met on the schematic |
| Model ND-mode peak pad voltage against the transistors | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench of the select logic around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the select logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Largest voltage across any MOS device but the primaries, PS | at most 5 | 4.5334 | V | ss temp=125 | 3.9231 | 4.5334 | met on the schematic |
| Largest voltage across any MOS device but the primaries, ND | at most 5 | 4.6205 | V | ss temp=125 | 3.9934 | 4.6205 | met on the schematic |
| Largest voltage across any MOS device but the primaries, NS | at most 5 | 2.1605 | V | ff temp=-40 | 1.9896 | 2.1605 | met on the schematic |
| Largest voltage across any MOS device but the primaries, PD | at most 5 | 2.3096 | V | ff temp=-40 | 2.1098 | 2.3096 | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 positive against PAD1 | at most 5 | 4.7236 | V | ss temp=125 | 4.5873 | 4.7236 | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 negative against PAD1 | at most 5 | 4.6943 | V | ss temp=125 | 4.5637 | 4.6943 | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 positive against PAD3 | at most 5 | 4.7289 | V | ss temp=-40 | 4.5786 | 4.7289 | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 negative against PAD3 | at most 5 | 4.7921 | V | ss temp=125 | 4.6598 | 4.7921 | met on the schematic |
| Peak pad voltage to the grounded rail, NS mode, 2 ns to 1 us | at most 7 | 3.1 | V | tt temp=-40 | 3.0041 | 3.1 | met on the schematic |
| Peak pad voltage to the grounded rail, PD mode, 2 ns to 1 us | at most 7 | 3.1061 | V | tt temp=-40 | 2.9903 | 3.1061 | met on the schematic |
| Gate oxide voltage of the primaries, PS mode | at most 6.8 | 4.8948 | V | ss temp=125 | 4.3912 | 4.8948 | met on the schematic |
| Reverse junction voltage of the primaries, PS mode | at most 12 | 4.8948 | V | ss temp=125 | 4.3911 | 4.8948 | met on the schematic |
| Gate oxide voltage of the primaries, ND mode | at most 6.8 | 4.9075 | V | ss temp=125 | 4.387 | 4.9075 | met on the schematic |
| Reverse junction voltage of the primaries, ND mode | at most 12 | 4.9073 | V | ss temp=125 | 4.3871 | 4.9073 | met on the schematic |
| Up diode forward drop at 1.33 A, transistor with the forward model | at most 2.5 | 2.4712 | V | ss | 2.3564 | 2.4712 | met on the schematic |
| Down diode forward drop at 1.33 A, transistor with the forward model | at most 2.5 | 2.4698 | V | ss | 2.3716 | 2.4698 | met on the schematic |
| Up diode at VDD/2, 1 MHz | at most 0.2 | 0.17227 | pF | ss | 0.14738 | 0.17227 | met on the schematic |
| Down diode at VDD/2, 1 MHz | at most 0.2 | 0.14546 | pF | ss | 0.12598 | 0.14546 | met on the schematic |
| Secondary protection seen from the pad | at most 0.04 | 0.032433 | pF | ss | 0.028978 | 0.032433 | met on the schematic |
| ng=4 against four fingers, transistor junction alone | at most 1 | 62.86 | % | ss | 62.738 | 62.86 | missed on the schematic |
| ng=4 against four fingers, with the forward model | at most 1 | 0.44434 | % | ff | 0.40376 | 0.44434 | met on the schematic |
| Clamp transistor channel, ng=10 against ten fingers | at most 1 | 0.021806 | % | ss | 0.0037537 | 0.021806 | met on the schematic |
| Clamp drop at 0.33 A with its gate at the rail | at most 3 | 2.3421 | V | ss temp=125 | 1.7391 | 2.3421 | met on the schematic |
| One clamp leaking at VDD, settled by a transient | at most 1.5 | 0.077504 | uA | ff | 1.5016e-07 | 0.077504 | met on the schematic |
| Clamp on-time against the timer spread | at least 1200 | 1810.9 | ns | ff | 1810.9 | 5157.9 | met on the schematic |
| Timer lag behind VDD during the 100 us ramp | at most 0.25 | 0.24456 | V | ss | 0.08396 | 0.24456 | met on the schematic |
| Track-mode THD at the slow corner, 3.0 V, 125 C | at most -70 | -73.79 | dBc | ss temp=125 | -73.79 | -73.79 | met on the schematic |
| THD measurement floor on an ideal 1 kohm, 4 pF RC | at most -100 | -219.43 | dBc | ss | -222.17 | -219.43 | met |
| Channel resistance change over 0.2 V to VDD-0.2 V times its added capacitance | at most 60 | 51.336 | ps | ss | 51.336 | 51.336 | met on the schematic |
| Capacitance an on channel adds to its pad, 1 MHz, VDD/2 | at most 0.35 | 0.34944 | pF | ff | 0.33141 | 0.34944 | met on the schematic |
| SAR sampling switch on-resistance at VDD/2 (bench load) | at most 50 | 42.47 | ohm | ss | 35.672 | 42.47 | met |
| Select level shifter delay, worst edge, ss, -40 C, VDD 3.6 V, VDDL 1.08 V | at most 100 | 3.6359 | ns | ss vdd=3.6 | 3.6359 | 3.6359 | met on the schematic |
| Select level shifter delay, worst edge | at most 100 | 3.5259 | ns | ss | 2.3508 | 3.5259 | met on the schematic |
| Select level shifter static current, either state | at most 0.01 | 0.00079841 | uA | ff | 2.4815e-08 | 0.00079841 | met on the schematic |
| Channel 0 and test switches off after VDDL falls through 0.6 V, in 1 us or floating | at most 10 | 5.4668 | us | ff | 2.422 | 5.4668 | met on the schematic |
| Channel 0 and the test switches on before VDDL is lost and off after | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No switch enabled during a 10 ns step or a 100 us ramp of VDD without VDDL | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Forced current reaching the open pad's own primary diodes, worst polarity | at least 90 | 27.13 | uA | ss | 27.13 | 54.811 | missed on the schematic |

Rows whose names are not in the specification are the project's own, from the design review. The
primaries' limits are the gate oxide's minimum thickness (6.8 nm) times 10 MV/cm, and the hv junction
breakdown of 12 V, both from the kit's process specification. In the pin-to-pin benches the pad reaches
7.2 to 7.7 V against the grounded pad, across two forward junctions and a clamp; the specification sets
no limit there, and those benches are judged on device stress only.

Every discharge figure uses the kit's forward-fitted ESD diode fit across each junction. The kit's hv PSP
cards carry almost no forward junction current at these levels (a drawn primary alone drops 290 V to
530 V at 1.33 A), so the pad core places a diode with the DC terms of diodevdd_mod or diodevss_mod, at the
drawn junction area and with no charge terms, across every primary, secondary and sense-tap junction; the
transistors keep their capacitance and leakage.

![PS discharge](doc/plots/hbm_ps.png)
![ND discharge](doc/plots/hbm_nd.png)

The plots are drawn by scripts/plot_discharge.py from the discharge.raw files that `make plots` wrote
(signoff sim of hbm_ps and hbm_nd at ss and ff, commit 6f0d1c4 with the layout scripts of the following
commit, which draw the same GDS), on the extracted core: ss at 125 C and ff at -40 C. The grey line is the
7.0 V limit, which applies from 2 ns on.

### Run time

On the schematic (the first landing), CPU time of one run at ss, single-threaded ngspice: vddl_loss 368 s,
test_sense 175 to 250 s, thd 100 to 145 s, mux 83 s, each discharge bench 7 to 8 s a temperature, and the
whole `.ci/run` 14.0 minutes on 8 cores.

On the extracted core with every clamp finger its own instance (Magic's netlist), measured with
/usr/bin/time and ps while other runs shared the machine:

| Bench | Time |
|---|---|
| hbm_nd at ss, both temperatures | 68 CPU s (about 15 on the schematic) |
| test_sense | 330 CPU s at tt, 525 at ss |
| vddl_loss | 26 minutes wall at tt, about 15 CPU minutes a corner |
| thd at ss | over 16 CPU minutes, so its time-out is 60 minutes |
| the whole macro configuration | 44 minutes wall with seven workers, the planted fault included |

The clamp's 243 extracted devices (200 clamp fingers and the drivers' fingers) made the four clamps
nearly a thousand PSP instances. The project now signs off its own extraction of the rail clamp
(scripts/merge_fingers.py, with tests), Magic's netlist with the parallel fingers of each device merged
into one kit device with m and the summed junction areas, so that each clamp is 8 devices. With it, on the
same commit and benches (`signoff sim` and `signoff run` here, 2026-12-23): hbm_nd at ss, both
temperatures, 24 s wall (ND peak 5.39 V, as before), vddl_loss at tt 9.6 minutes (off time 2.93 us, as
before), and `signoff run signoff/budpadguard.toml` 19.8 minutes wall and 119 CPU minutes, while three
other jobs shared the machine.

With the leaf configurations running at low priority beside the macro's (`make signoff`), the clean-clone
`.ci/run` of commit 1c37c35 took 25.3 minutes wall and 130 CPU minutes on 8 cores (2026-12-24, empty HOME),
with the macro's spec group at 1261 s and its planted faults at 210 s. The longest single run is thd at ss,
about 17 CPU minutes.
The clean-clone `.ci/run` of commit 0248f8e, whose circuits and benches are those of 1c37c35, took
30.7 minutes wall and 166.5 CPU minutes (2026-12-24, empty HOME, timed with bash's `time`), with the spec
group at 1527 s and the planted faults at 263 s. That is over the 150 CPU minutes the project allows CI,
so CI time stands in signoff/pending. `.ci/run` prints its own CPU time as its last line: 182.1 minutes
for the clean-clone run of commit 1d3a730 (2026-12-25, empty HOME, 36.5 minutes wall, spec group 1813 s).
The specification's three commands, which `.ci/run` now runs first, took 6.2 CPU minutes together
here (`make` of each on a built tree, 2026-12-25).

## Running it

On a fresh machine with the tools below, from a clone of this repository:

    bash .ci/run                   # what CI runs: the specification's three commands (sim, hbm ND at ss,
                                   # model-check at ff), unit tests, the whole sign-off, the open items
    make sim CORNER=tt TEMP=27     # the main function: each channel in turn onto AOUT

`make hbm MODE=PS CORNER=tt` runs one discharge bench (PS, NS, PD or ND), `make bench BENCH=thd CORNER=ss`
any bench of the configuration, and `make model-check CORNER=ff` the real-number model against the
transistors at one corner. Outside CI, `make model-decay` runs the model's 10 us decay of every mode,
`make crossings` the corner crossings, `make flow` the select logic's OpenROAD flow alone, and
`make plots` and `make datasheet-plots` redraw the curves of doc/plots. The datasheet is doc/datasheet.md.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off, on PATH. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means every failing item is on the pending list |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 |
| Python 3 with NumPy and pytest | the THD and stress measurements and their tests; .ci/run installs pytest |
| matplotlib | scripts/plot_discharge.py and scripts/datasheet_plots.py, which draw the plots in doc/plots; CI does not use it |
| GNU make | the targets above |
| Magic 8.3 | draws the protection core from layout/ with the kit's device generators (`make layout`) |
| KLayout's Python module | resistor markers, path figures and the layout picture from the GDS; .ci/run installs it if missing |
| xschem | netlists the schematics in xschem/ for their check against the SPICE cells |
| Icarus Verilog 13 | the select logic's bench and reset test, the real-number model, and the logic in the mux bench through d_cosim |
| Yosys and OpenROAD-flow-scripts | the select logic's stock flow, in $FLOW_HOME (default /opt/orfs/flow) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; pad_core and budpadguard are the levels above the leaf cells, pad_cell and pad_cell4 the drawn assembly's netlists |
| layout/ | Magic scripts of the drawn leaves and the pad-cell assembly |
| sweeps/ | the configuration of the corner crossings that `make crossings` runs outside CI |
| benches/ | ngspice decks, one a figure group, and the bench loads (SAR network, discharge tester) |
| scripts/ | measurements written here (THD from an FFT, device stress from a raw file) and the layout's generators (markers, path figures, junction areas, pad wiring, picture) |
| signoff/ | the configuration, the locked limits and the pending list |
| rtl/ | the select logic (select_control) in SystemVerilog |
| model/ | the real-number SystemVerilog model of the macro, a block a module |
| flow/ | the select logic's OpenROAD flow script and its configuration |
| xschem/ | schematics and symbols of every cell |
| tests/ | tests of the measurements, and the planted faults |
| doc/ | the design review table and notes on each design failure |
