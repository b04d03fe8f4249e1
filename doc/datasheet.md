# budpadguard datasheet

budpadguard is a four-channel analog input macro on IHP SG13G2 for the 12-bit SAR ADC of a 3.3 V
microcontroller. Each pad has its own ESD protection: a gated p+ junction to VDD, a gated n+ junction to
VSS, a 300 ohm rppd and a small second pair, and an RC-triggered rail clamp in its pad cell. Behind the
protection, a T-switch channel connects the selected pad to the shared output AOUT, which drives the SAR's
sampling network. Force and sense lines let a tester measure each channel's resistance and each pad's
diode continuity. Every transistor is an sg13_hv device, and the bond pads are outside the macro.

## Pins

| Pin | Direction | Range in use | Function |
|---|---|---|---|
| PAD0 to PAD3 | analog | -0.3 V to VDD+0.3 V | bonded analog inputs |
| AOUT | analog | 0 to VDD | mux output to the SAR sampling network |
| FORCE | analog | -0.8 V to VDD+0.8 V | test force line, shared by the four pads |
| SENSE | analog | -0.8 V to VDD+0.8 V | test sense line, shared, high impedance |
| SEL0 to SEL3 | input, VDDL level | | channel selects, one-hot, active high |
| TEST | input, VDDL level | | test mode: the selected pad to FORCE and SENSE |
| CONT | input, VDDL level | | with TEST, diode continuity through the pad's own force tap |
| VDD | supply | 3.0 V to 3.6 V | analog and protection supply |
| VDDL | supply | 1.08 V to 1.32 V | core supply of the select inputs |
| VSS | ground | 0 V | ground and substrate |

The selects, TEST and CONT are driven by the select logic (select_control) in the core domain. It makes
the selects one-hot with a break-before-make gap, allows TEST only with a channel selected and CONT only
with TEST, and drops both before any channel change.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Pad signal for the THD figure | 0.2 | | VDD-0.2 | V |
| Source impedance for the THD figure | | 1 | | kohm |
| SAR sampling capacitor (bench load) | | 4 | | pF |

The three sign-off corners are tt (3.3 V, VDDL 1.2 V, 27 C), ss (3.0 V, 1.08 V, -40 C, slow passives)
and ff (3.6 V, 1.32 V, 125 C, fast passives). The discharge figures are also taken at -40 C and 125 C at
each corner. The crossings that the three corners miss were run once outside CI; their results and the
rows they added are in the crossings table (doc/crossings.md).

## Absolute limits

| Parameter | Limit | Reason |
|---|---|---|
| Pad, FORCE and SENSE | -0.8 V to VDD+0.8 V | the test switches keep their off state to 0.8 V past a rail |
| Voltage across any device but the primaries | 5.0 V | below the hv devices' 5.3 V drain-source breakdown |
| Gate oxide of the primaries | 6.8 V | the oxide's minimum thickness at 10 MV/cm |
| Reverse junction voltage of the primaries | 12 V | the hv junction breakdown |
| HBM discharge at any pad | 2 kV | CESD 100 pF, RESD 1.5 kohm, the tester network below |

Note that an off test switch with a line brought 0.45 V to 0.7 V below VSS at power-up conducts tens to
hundreds of microamps until its gate selector follows the line. This is listed as an open item below.

## Power-up and VDDL sequencing

VDD may come up before, with or after VDDL. A detector in the VDD domain resets every level shifter
and holds every channel and test switch off while VDDL is absent. Its falling trip lies between 0.42 V (ff,
125 C) and 0.64 V (ss, -40 C), with 0.23 V to 0.31 V of hysteresis, and its release is below 0.9 V at
every corner.

While VDDL is absent it must be held at 0 V or keep its core domain's own decoupling and leakage on it
(the VDDL-loss bench uses 100 pF and 100 kohm). A VDDL left floating with only a few gates on it is
lifted past the detector's release by a VDD step, and the selected switches then turn on.

After VDDL is lost (in 1 us, or cut off and left floating with that decoupling and leakage on it), every
switch is off within 5.5 us of VDDL falling through 0.6 V. For a slow fall (1 ms), the switches go off
within 1 ns of the detector's trip, which at ff and 125 C is about 100 us after VDDL passes 0.6 V. During
a 10 ns VDD step or a 100 us VDD ramp with VDDL held at 0 V, no switch is enabled.

The select logic must hold every select low for at least twice the level shifter's delay between one
channel and the next. The shifter's worst delay is 3.6 ns (ss, -40 C, VDD 3.6 V, VDDL 1.08 V), and the
select logic keeps a gap of at least 200 ns.

## Discharge modelling

The kit's hv PSP cards carry almost no forward junction current at ESD levels, so every discharge
figure in this datasheet uses the kit's forward-fitted ESD diode model (diodevdd_mod and diodevss_mod)
across each primary, secondary and tap junction. Its area is the kit-equivalent area computed from the
drawn stripes (271.7 um2 p+ and 196.7 um2 n+ a pad), and its charge terms are zero, so the transistors
keep their own capacitance and leakage. The discharge path's metal resistances are computed from the
drawn widths, lengths and via counts with the kit's typical sheet and via resistances. Snapback and
avalanche are not modelled, which is why the stress rows hold every device below its breakdown.

The discharge tester is CESD 100 pF charged to 2 kV, a switch closing with a 0.15 ns edge, RESD
1.5 kohm with 1 pF across it, 5 uH in series and 10 pF from the pin to the tester ground. The zapped pad
is an end pad (PAD3, or PAD0 pin to pin), which gives the worst sharing between the four clamps.

![PS discharge](plots/hbm_ps.png)

PS mode (PAD3 positive against VSS) on the extracted core with the forward ESD model, ss at 125 C and
ff at -40 C, from `make plots` (see the README's results section for its run). The grey line is the
7.0 V limit from 2 ns on.

![ND discharge](plots/hbm_nd.png)

ND mode (PAD3 negative against VDD), the same run and modelling.

## Signal path

![Channel on-resistance](plots/channel_rv.png)

The channel's on-resistance against the signal level (schematic channel, tt), and the shares of S1 and
S2. Its change over 0.2 V to VDD-0.2 V times the capacitance it adds sets the distortion.

![Pad capacitance](plots/pad_cv.png)

Pad capacitance at 1 MHz against the pad's level with channel 0 on and the SAR in hold (extracted core,
tt). The grey line is the 1.2 pF limit, which applies at VDD/2.

![THD spectrum](plots/thd_spectrum.png)

Track-mode spectrum on the SAR capacitor for a 100 kHz sine from 0.2 V to VDD-0.2 V behind 1 kohm
(extracted core, tt). The grey line is the -70 dBc limit on the harmonics' sum.

![Model against transistors](plots/model_nd.png)

The real-number model (model/, its parameters fitted at the same corner from the block benches) against
the transistors on the extracted core in ND mode at tt. Over the corners the model's ND peak lies within
0.6% of the transistors' (model_check bench).

These four curves are drawn by scripts/datasheet_plots.py from `make datasheet-plots` runs of this tree
on 2026-12-23 (signoff sim at tt; the model check from a clone of commit 0eaaef6, whose cells are the
same); the commit in each title is the one the picture was drawn at.

## Test mode

The tester reaches each pad through FORCE and SENSE. The SAR must be in hold with its sampling switch
open during both measurements, so that AOUT is loaded only by the macro.

| Part | TEST | TEST and CONT |
|---|---|---|
| selected channel | on | off |
| AOUT force switch | on | off |
| selected pad's force tap switch | off | on |
| selected pad's sense switch | on | on |

Channel resistance (TEST). The pad is held by the tester (for example at VDD/2 through 1 kohm). Select
the channel, then raise TEST. A current forced into FORCE enters at AOUT, crosses the channel and the
pad's series resistor, and SENSE reads the pad node itself. The channel resistance is the difference
between FORCE and SENSE over the forced current. With 100 uA forced either way, SENSE reads the pad node
within 0.41 mV at every corner (test_sense bench, pad held at 0.2 V, VDD/2 and VDD-0.2 V).

Diode continuity (TEST and CONT). The pad is left open. Select the channel, raise TEST and then CONT.
The channel and the AOUT force switch turn off, and FORCE reaches the pad through its own force tap, so
the forced current crosses the pad's own primaries. SENSE then reads one forward drop past a rail.

| Reading, 100 uA forced | tt | ss | ff |
|---|---|---|---|
| SENSE, +100 uA, intact pad | 4.02 V | 3.81 V | 4.14 V |
| SENSE, -100 uA, intact pad | -0.711 V | -0.828 V | -0.525 V |
| SENSE, +100 uA, up diode missing | 4.11 V | 3.88 V | 4.25 V |
| SENSE, -100 uA, down diode missing | -0.779 V | -0.880 V | -0.611 V |
| Shift of a missing primary, worst polarity | 68 mV | 52 mV | 85 mV |
| Current reaching the primaries, worst polarity | 80.3 uA | 72.6 uA | 79.0 uA |

A missing primary shifts the reading by at least 52 mV at every corner, against a spread of the intact
reading of about 0.3 V over the corners, so the tester compares each pad against the other pads of the
same part rather than against a fixed value. These readings are on the extracted core (missing_primary
and test_sense benches, the clean-clone `.ci/run` of commit 1c37c35 on 2026-12-24). With -100 uA only 73 to 80 uA of the
current reaches the open pad's primaries at present, against the 90 uA aimed for; this is an open item.

## Figures

<!-- figures begin: generated by scripts/datasheet_table.py -->

Figures of the clean-clone `.ci/run` of commit 1c37c35 on 2026-12-24 (empty HOME; extracted protection core, schematic channel and control; SIGNOFF OPEN with every failing row on the pending list). Verdicts as signoff gave them.

| Figure | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| Peak pad voltage to VSS, PS mode, 2 ns to 1 us | at most 7 | 5.5106 | V | ss temp=125 | extracted core | met on the schematic |
| Peak pad voltage to VDD, ND mode, 2 ns to 1 us | at most 7 | 5.431 | V | ss temp=125 | extracted core | met on the schematic |
| Clamp gate above VDD/2 after a 10 ns step to 3.3 V | at least 600 | 1834.5 | ns | ff | extracted clamp | met |
| Clamp on-time over mismatch samples | at least 600 | 3218.7 | ns | tt sample 4 | extracted clamp | met |
| Peak VDD current during a 100 us ramp to 3.6 V | at most 5 | 0.24608 | mA | ff | extracted clamp | met |
| Static VDD and VDDL current at 27 C, typical | at most 0.5 | 0.049045 | uA | tt | extracted core | met on the schematic |
| Static VDD and VDDL current, up to 125 C fast | at most 10 | 0.37775 | uA | ff | extracted core | met on the schematic |
| Pad capacitance at 1 MHz, VDD/2, channel on, SAR in hold | at most 1.2 | 1.0698 | pF | ss | extracted core | met on the schematic |
| Pad capacitance, stretch | at most 0.8 | 1.0698 | pF | ss | extracted core | missed on the schematic (stretch) |
| Track-mode THD, 100 kHz, 0.2 V to VDD-0.2 V, 1 kohm into 4 pF | at most -70 | -73.2 | dBc | ss | extracted core | met on the schematic |
| Track-mode THD, stretch | at most -80 | -73.2 | dBc | ss | extracted core | missed on the schematic (stretch) |
| Sense error against the pad node, 100 uA forced either way | at most 1 | 0.73803 | mV | ff | extracted core | met on the schematic |
| Each channel in turn reaches AOUT within half an LSB, typical corner | at most 0.4 | 0.154 | mV | tt | extracted core | met on the schematic |
| Each channel in turn reaches AOUT within half an LSB | at most 0.4 | 0.178 | mV | ss | extracted core | met on the schematic |
| Model ND-mode peak pad voltage against the transistors | at most 10 | 0.59595 | % | ss | model against extracted core | met on the schematic |
| Self-checking bench of the select logic around the model | at most 0 | 0 |  | tt | logic and model | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | logic | met |
| Routing and DRC violations of the select logic | at most 0 | 0 |  | tt | routed logic | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 14.442 | ns | tt | routed logic | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1262 | ns | tt | routed logic | met |
| Largest voltage across any MOS device but the primaries, PS | at most 5 | 4.879 | V | ss temp=125 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, ND | at most 5 | 4.9743 | V | ss temp=125 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, NS | at most 5 | 2.1586 | V | ff temp=-40 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, PD | at most 5 | 2.3313 | V | ff temp=-40 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 positive against PAD1 | at most 5 | 4.9653 | V | ss temp=125 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 negative against PAD1 | at most 5 | 4.9625 | V | ss temp=125 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 positive against PAD3 | at most 5 | 4.9682 | V | ss temp=125 | extracted core | met on the schematic |
| Largest voltage across any MOS device but the primaries, PAD0 negative against PAD3 | at most 5 | 4.9552 | V | ss temp=125 | extracted core | met on the schematic |
| Peak pad voltage to the grounded rail, NS mode, 2 ns to 1 us | at most 7 | 3.1308 | V | ss temp=-40 | extracted core | met on the schematic |
| Peak pad voltage to the grounded rail, PD mode, 2 ns to 1 us | at most 7 | 3.31 | V | ss temp=-40 | extracted core | met on the schematic |
| Gate oxide voltage of the primaries, PS mode | at most 6.8 | 5.4491 | V | ss temp=125 | extracted core | met on the schematic |
| Reverse junction voltage of the primaries, PS mode | at most 12 | 5.4491 | V | ss temp=125 | extracted core | met on the schematic |
| Gate oxide voltage of the primaries, ND mode | at most 6.8 | 5.3313 | V | ss temp=125 | extracted core | met on the schematic |
| Reverse junction voltage of the primaries, ND mode | at most 12 | 5.3313 | V | ss temp=125 | extracted core | met on the schematic |
| Up diode forward drop at 1.33 A, transistor with the forward model | at most 2.5 | 2.4635 | V | ss | extracted leaves | met |
| Down diode forward drop at 1.33 A, transistor with the forward model | at most 2.5 | 2.4578 | V | ss | extracted leaves | met |
| Up diode at VDD/2, 1 MHz | at most 0.2 | 0.21954 | pF | ss | extracted leaves | missed |
| Down diode at VDD/2, 1 MHz | at most 0.2 | 0.19354 | pF | ss | extracted leaves | met |
| Down diode at VDD/2, 1 MHz, slow devices hot at 3.0 V | at most 0.2 | 0.19886 | pF | ss temp=125 | extracted leaves | met |
| Secondary protection seen from the pad | at most 0.04 | 0.03711 | pF | ss | extracted leaves | met |
| ng=4 against four fingers, transistor junction alone | at most 1 | 63.112 | % | ss | extracted leaves | missed |
| ng=4 against four fingers, with the forward model | at most 1 | 0.19896 | % | ff | extracted leaves | met |
| Clamp transistor channel, ng=10 against ten fingers | at most 1 | 0.021806 | % | ss | extracted leaves | met |
| Clamp drop at 0.33 A with its gate at the rail | at most 3 | 2.3422 | V | ss temp=125 | extracted clamp | met |
| One clamp leaking at VDD, settled by a transient | at most 1.5 | 0.074177 | uA | ff | extracted clamp | met |
| Clamp on-time against the timer spread | at least 1200 | 1834.5 | ns | ff | extracted clamp | met |
| Timer lag behind VDD during the 100 us ramp | at most 0.25 | 0.24723 | V | ss | extracted clamp | met |
| Track-mode THD at the slow corner, 3.0 V, 125 C | at most -70 | -74.06 | dBc | ss temp=125 | extracted core | met on the schematic |
| THD measurement floor on an ideal 1 kohm, 4 pF RC | at most -100 | -219.43 | dBc | ss | ideal RC | met |
| Channel resistance change over 0.2 V to VDD-0.2 V times its added capacitance | at most 60 | 57.718 | ps | ff | schematic | met on the schematic |
| Channel resistance change times its capacitance, slow and fast devices hot at 3.0 V | at most 60 | 68.793 | ps | ff temp=125 vdd=3.0 | schematic | missed on the schematic |
| Capacitance an on channel adds to its pad, 1 MHz, VDD/2 | at most 0.35 | 0.34547 | pF | ff | schematic | met on the schematic |
| SAR sampling switch on-resistance at VDD/2 (bench load) | at most 50 | 42.47 | ohm | ss | schematic (bench load) | met |
| Select level shifter delay, worst edge, ss, -40 C, VDD 3.6 V, VDDL 1.08 V | at most 100 | 3.6344 | ns | ss vdd=3.6 | schematic | met on the schematic |
| Select level shifter delay, worst edge | at most 100 | 3.5248 | ns | ss | schematic | met on the schematic |
| Select level shifter delay over mismatch samples at its worst crossing | at most 100 | 3.8189 | ns | ss vdd=3.6 sample 10 | schematic | met on the schematic |
| VDDL at which the detector releases the shifters, rising | at most 1 | 0.87254 | V | ss | schematic | met on the schematic |
| Detector release over mismatch samples | at most 1 | 0.83257 | V | tt sample 1 | schematic | met on the schematic |
| VDDL at which the detector resets the shifters, falling | at least 0.3 | 0.41692 | V | ff | schematic | met on the schematic |
| Detector trip over mismatch samples | at least 0.3 | 0.54187 | V | tt sample 6 | schematic | met on the schematic |
| S2 and test-switch gate latches, each gate past VDD/2 toward its rail, on and off | at least 0.5 | 0.88185 | V | ss | schematic | met on the schematic |
| Gate latches over mismatch samples | at least 0.5 | 1.1408 | V | tt sample 2 | schematic | met on the schematic |
| Select level shifter static current, either state | at most 0.01 | 0.00079841 | uA | ff | schematic | met on the schematic |
| Channel 0 and test switches off after VDDL falls through 0.6 V, in 1 us or floating | at most 10 | 5.4674 | us | ff | extracted core | met on the schematic |
| Channel 0 and the test switches on before VDDL is lost and off after | at least 1 | 1 |  | tt | extracted core | met on the schematic |
| Channel 0 and test enables off after VDDL falls through 0.6 V in 1 ms, select path alone | at most 10 | 102.64 | us | ff | schematic | missed on the schematic |
| Channel 0 and test switches off after the detector trips, VDDL falling in 1 ms | at most 10 | 0.0008 | us | ff | schematic | met on the schematic |
| Channel 0 and test enables on before the 1 ms fall of VDDL and off after | at least 1 | 1 |  | tt | schematic | met on the schematic |
| No switch enabled during a 10 ns step or a 100 us ramp of VDD without VDDL | at most 0 | 0 |  | tt | extracted core | met on the schematic |
| Off test switch, lines swept 0.8 V past either rail, largest current through it | at most 0.1 | 219.59 | uA | ss | schematic | missed on the schematic |
| Forced current reaching the open pad's own primary diodes, worst polarity | at least 90 | 72.6 | uA | ss | extracted core | missed on the schematic |
| Sensed shift of an open pad with one primary missing, 100 uA forced each way | at least 50 | 52.089 | mV | ss | extracted core | met on the schematic |
| The model's own ND-mode peak pad voltage, 2 ns to 1 us | at most 7 | 5.1695 | V | ff | model against extracted core | met on the schematic |

<!-- figures end -->

## Open items

Every figure that is not met yet, and every part of the specification still being built, is listed
with its best figure and the attempts made in the project's pending list (signoff/pending), which CI
prints.
