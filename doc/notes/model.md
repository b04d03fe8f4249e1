# Real-number model notes

The real-number model is the macro written as a small circuit simulator in SystemVerilog, for Icarus (`iverilog -g2012`). Every node voltage is a `real` in the package `nodal`, and every block is a module that adds its branch currents and their derivatives to one Newton system. Its parameters are never typed in. scripts/model_fit.py simulates the blocks at the corner in hand, fits them and writes the package `budpadguard_params` into build/model/CORNER/params.sv, whose first line says that it is generated. The model_check bench then discharges the model and the transistors the same way and compares the peaks.

## Blocks

| File | Module | Contents |
|---|---|---|
| model/nodal.sv | package nodal | node map, Newton system, band elimination, drives on the pins |
| model/esd_junction.sv | esd_junction | one junction with its forward model: exponential current behind a series resistance, depletion charge |
| model/resistor.sv, model/capacitor.sv | resistor, capacitor | path and rail metal, series rppd, wiring |
| model/rail_clamp_model.sv | rail_clamp_model | timer, gate lag, the clamp's on-resistance against its gate, its capacitance |
| model/analog_switch.sv | analog_switch | channel or test switch, on-resistance against signal level, open when off |
| model/pad_core_model.sv | pad_core_model | one pad: primaries, secondary, sense and force taps, rail clamp, wiring |
| model/select_path.sv | select_path | detector, level shifters and mode decode as logic |
| model/budpadguard_model.sv | budpadguard_model | the top: four pad cores on the rails, the switches, the select path, the time step |
| model/hbm_tester.sv | hbm_tester | the discharge tester, the same network as benches/hbm_tester.spice |
| benches/model/hbm_model.sv | hbm_model | discharge bench of the unpowered model |

The top's ports are the select path's inputs. The pins are driven through the package instead, because Icarus has no analog ports.

| Port | Type | Use |
|---|---|---|
| vddl | real | VDDL in volts, to the detector |
| sel[3:0], test, cont | logic | selects and test inputs at VDDL level |
| nodal::drive_conductance[node], nodal::drive_current[node] | real | Norton drive of a pin for the next step (tester, supply or ground) |
| advance(dt) | task | one time step of dt seconds |

## Time step

A bench clears the drives, sets its own, calls `dut.advance(dt)` and moves `$time` on by dt, all in one always block. advance takes one backward-Euler step. It starts Newton from the last two time points extrapolated, evaluates every block at the present voltages, and solves for the update, each node's change limited to 1 V, until the largest change is under 1 uV, in at most 100 iterations. A step that runs out of them is counted, and the bench then fails. After the step each clamp commits its gate and timer. We chose backward Euler because the rails (0.02 to 0.04 ohm) against a few pF give time constants of a tenth of a picosecond, so an explicit step would have to be far smaller than any waveform needs.

The node map groups each pad cell's six nodes (VDD, VSS, pad, INT, sense tap, force tap), so the Jacobian is a band six wide plus AOUT, FORCE and SENSE at the end, which only the switches reach. Elimination runs without pivoting, since every branch is monotonic and every node has a capacitance or 1e-12 S to ground, as the transistor benches' rshunt. A grounded pin is 1 MS to the model's ground.

The discharge bench's grid is 10 ps to 30 ns, 100 ps to 100 ns, 0.5 ns to 1 us and 2 ns beyond. One ND run of 1 us takes 5,501 steps and about 7,400 Newton iterations, 29 CPU seconds in Icarus 13, most of it in the elimination.

## Equations

**Junction.** Each primary, secondary and tap junction is the kit's forward model across the gated transistor, as in pad_core, fitted as one branch from anode to cathode:

    I = IS (exp(Vj / (N VT)) - 1),   V = Vj + RS I,   VT = k (T + 273.15) / q

The inner equation is solved for Vj by Newton from above, where V(Vj) is convex and the iteration cannot overshoot. For a primary, RS is the fitted resistance plus the pad-side and rail-side path metal from the layout's generated figures (r_pad_up and r_up_rail, r_pad_down and r_down_rail). The charge is the SPICE depletion charge with a constant term for the gate overlap and wiring,

    C(V) = C0 + CJ (1 - V / VJ)^-M   below V = VJ / 2, continued linearly above,

and the step's current adds (Q(V) - Q(Vprevious)) / dt.

**Rail clamp.** The clamp transistor's gate is driven from the rail it clamps, so once the drivers have caught up, gate and drain sit at the same voltage. The model therefore takes the clamp as a resistance set by its gate, exact at drain equals gate:

    Ion(g) = K x^2 / (1 + THETA x),   x = SMOOTH (ln(1 + e^((g - VTH) / SMOOTH)) - ln(1 + e^(-VTH / SMOOTH)))
    I = Vch Ion(g) / g,   V = Vch + (r_clamp_vdd + r_clamp_vss) I

The gate lags its target with TAU_GATE, implicitly over the step. On a rising rail the drivers only take the gate to the rail above CLAMP_DRIVE (0.575 V at tt, below which they hold the gate at a quarter of the rail and the clamp carries under a microamp), so the target rises from VSS to Vch across CLAMP_DRIVE_WIDTH around it. Once the rail has passed that level the target is Vch however low the rail falls, as the transistors' drivers do on a decaying rail, until the timer trips, and VSS after that. The timer charges as u' = (Vch - u) / TAU_TIMER and trips, latched, when u exceeds TRIP times Vch with Vch above CLAMP_DRIVE, which is how the first inverter sees it on a falling rail too. The clamp's capacitance between the rails, CLAMP_C, is constant.

**Switches.** A channel (S1 and S2 together) and each test switch are a resistance R(level) between knots every 0.1 V from 0.2 V to VDD - 0.2 V, held flat beyond, with level the mean of its two ends against VSS. Off, a switch is left out of the system. The select path's outputs turn them on (channel_on, sense_on, force_tap_on, aout_force_on). Unpowered, as in every discharge, VDDL is 0 and every switch is off.

**Rails.** The VDD and VSS rails are one r_rail_vdd (r_rail_vss) between adjacent cell centres, and the pins land half a cell west of cell 0, as in budpadguard.spice.

**Tester.** CESD 100 pF charged to VZAP, the relay's conductance swept log-linearly from 1e-12 S to 10 S over 0.15 ns, RESD 1.5 kohm with Cs 1 pF across it, Ls 5 uH, and Ct 10 pF from the pin to the tester's ground. The values are read from benches/hbm_tester.spice by the fit, so the two cannot drift apart. Each element takes a backward-Euler step, and the series chain is linear, so over one step it is a source E behind an impedance Z at the pin:

    Z = dt / CESD + 1 / g(t) + 1 / (1 / RESD + Cs / dt) + Ls / dt
    E = Vcesd - (Cs Vresd / dt) / (1 / RESD + Cs / dt) + Ls Iprevious / dt

## The fit

model_fit is a command bench on the blocks it simulates (diode_up, diode_down, secondary, sense_tap, force_tap, rail_clamp, channel, test_switch), through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the drawn leaves are their extractions and the corner's models and temperature are the corner's own. It runs three decks in its folder and stops with an error on any ngspice error, failed measurement, missing or garbled output.

| Parameters | Simulation | Fit |
|---|---|---|
| IS, N, RS of each junction | DC sweep of the cell with the forward model at the pad core's area, and the pairs swept both ways with each rail through its own source | least squares of V = N VT ln(I / IS) + RS I on 60 log-spaced currents from 1 uA to 1.6 A (or the sweep's top) |
| C0, CJ, VJ, M | AC at 1 MHz at 11 biases from 3.6 V reverse to 0.3 V forward, each rail's current apart | VJ and M on a grid, C0 and CJ by least squares in relative error, points up to 0.15 V forward |
| R_SECONDARY, R_SENSE, R_FORCE | the pad swept over 1 V either way, inner node and rails at 0 | line |
| CLAMP_K, VTH, SMOOTH, THETA | 35 clamps at 0.3 V to 5 V, each first stepped to at least 1.5 V in 0.1 ns so that its drivers switch, then brought down to its level, with the current at 150 ns and every gate checked at its rail | VTH and SMOOTH on a grid, then a finer one, K and THETA by least squares, each point's relative current error weighed by the rail's change for it, so that the fit holds the rail voltage at a given current |
| CLAMP_DRIVE, CLAMP_DRIVE_WIDTH | 15 clamps stepped straight to 0.3 V to 1.0 V | midway between the last level whose gate stays under 90% of the rail and the next |
| CLAMP_TAU_GATE | the steps to 1.5 V to 3.5 V | gate half-way after TAU ln 2, mean |
| CLAMP_TAU_TIMER, CLAMP_TRIP | steps to 2.0 V and 3.3 V, 20 us | timer at 40% of the rail after TAU ln(1/0.6), and the timer over the rail when the gate falls, each the mean of the two |
| CLAMP_C | AC between the rails at 0 to VDD, clamp off | mean |
| channel_ohm, test_switch_ohm | DC, 10 mV across, level 0.2 V to VDD - 0.2 V in 20 mV | linear interpolation at 0.1 V knots |
| metal, wiring, tester | build/layout/pad_core_drawn.spice, pad_wiring.spice, cells/budpadguard.spice, benches/hbm_tester.spice | read as they are |

Its figures from `signoff sim signoff/dev_model.toml model_fit --corner C`:

| Figure | tt | ss | ff |
|---|---|---|---|
| junction_fit_error_mv, worst of eight junctions | 19.0 | 14.6 | 24.1 |
| up_rs_ohm, down_rs_ohm | 1.069, 1.065 | 1.067, 1.054 | 1.063, 1.079 |
| secondary_series_ohm | 301.4 | 328.1 | 276.7 |
| capacitance_fit_error_pct | 0.04 | 0.05 | 0.76 |
| clamp_fit_error_mv | 48 | 53 | 34 |
| clamp_drive_v | 0.575 | 0.725 | 0.425 |
| clamp_c_pf | 3.58 | 3.59 | 3.51 |
| gate_lag_ns | 0.61 | 0.60 | 0.67 |
| timer_tau_us | 4.40 | 7.03 | 2.37 |
| clamp_trip_share | 0.536 | 0.520 | 0.564 |
| clamp_on_time_ns, 3.3 V step, one clamp | 3234 | 4988 | 1826 |
| switch_fit_error_ohm | 6.5 | 12.0 | 2.3 |

The worst junction error is the down primary's at its lowest currents. At 1.33 A each fit is within a few millivolts. The clamp's error is in rail voltage at the same current, largest near 0.8 V and 1.7 V.

## Check against the transistors

model_check runs the fit, compiles the model, and then runs each discharge twice, the model in Icarus and the transistors in ngspice, two at a time. The transistor deck is benches/hbm_discharge.spice's circuit (budpadguard with the extracted core where drawn, as signoff's netlist gives it, the SAR network and the tester) with the zapped pin, grounded pin and vzap of benches/hbm_MODE.sp, at the corner's own temperature, and a control block that saves only the pad and the tester current. Both sides take the peak of the pad's magnitude against the grounded pin from 2 ns to 1 us, as hbm_nd's peak_v, and

    nd_peak_error_pct = 100 |model - transistors| / transistors

Results from `signoff sim signoff/dev_model.toml model_check --corner C`, one corner at a time, on the tree as this note was written (tt 27 C, ss -40 C, ff 125 C):

| Mode | Figure | tt | ss | ff |
|---|---|---|---|---|
| ND, PAD3 at -2 kV against VDD | model peak | 5.057 V | 5.061 V | 5.132 V |
| | transistor peak | 5.086 V | 5.091 V | 5.141 V |
| | nd_peak_error_pct (at most 10) | 0.58 | 0.60 | 0.17 |
| PS, PAD3 at +2 kV against VSS | model, transistors | 5.176, 5.217 V | 5.187, 5.226 V | 5.236, 5.260 V |
| | ps_peak_error_pct | 0.77 | 0.73 | 0.46 |
| NS, PAD3 at -2 kV against VSS | model, transistors | 3.063, 3.054 V | 3.100, 3.093 V | 3.002, 2.992 V |
| | ns_peak_error_pct | 0.28 | 0.21 | 0.35 |
| PD, PAD3 at +2 kV against VDD | model, transistors | 3.260, 3.265 V | 3.305, 3.310 V | 3.185, 3.191 V |
| | pd_peak_error_pct | 0.14 | 0.17 | 0.20 |

Each corner took about 2.5 minutes wall and 4 CPU minutes while other work shared the machine. The tester currents agree to 0.5% (1.357 A model, 1.359 A transistors in ND at tt). The model sits lowest against the transistors in PS and ND, where the clamps carry the current, because the clamp's fit puts the rail about 40 mV low near 2 V.

Outside the locked row, two more comparisons ran at tt on the trial configuration's benches. model_check_ptp (`--modes ptp_near_pos ptp_far_neg`) gave 8.091 V model against 8.113 V transistors (0.27%) for PAD0 at +2 kV against PAD1, and 8.108 V against 8.131 V (0.28%) for PAD0 at -2 kV against PAD3. model_check_decay (`--modes nd ps --stop-ns 10000`) ran both sides for 10 us, which gives the ND waveform below, pad voltage against VDD in volts:

| Time | 1 ns | 2 ns | 7.5 ns | 100 ns | 500 ns | 1 us | 2 us | 5 us | 10 us |
|---|---|---|---|---|---|---|---|---|---|
| model | -3.08 | -3.67 | -5.06 | -3.59 | -1.90 | -1.49 | -1.12 | -0.95 | -0.88 |
| transistors | -2.59 | -3.69 | -5.09 | -3.64 | -1.86 | -1.43 | -1.14 | -1.00 | -0.95 |

PS is the mirror image within 0.02 V. In the same transistor run with the clamp's nodes saved (the deck of model_check_decay with v(xdut.xpad3.xclamp.gate) and the timer added), PAD3's clamp gate followed its rail down to 0.37 V at 10 us and the timer reached 0.36 V without tripping, which is what the model's drive latch and trip condition do.

## Decay of every mode

`make model-decay` fits the tt parameters and runs the model for 10 us in each mode at both polarities: PAD3 against VSS (PS and NS), PAD3 against VDD (PD and ND), and PAD0 against PAD1 and against PAD3. A run that fails keeps its row, with the reason.

<!-- model-decay table: written by make model-decay -->

Made by `make model-decay` on the tt parameters, 10 us a run, tester at plus and minus 2000 V.

| Mode | Peak, 2 ns to 1 us | At | At 1 us | At 10 us | Peak current | Clamps timed out | Last at | CPU |
|---|---|---|---|---|---|---|---|---|
| PS | 5.176 V | 7.50 ns | 1.487 V | 0.893 V | 1.357 A | 0 of 4 |  | 61 s |
| NS | 3.063 V | 7.60 ns | 0.807 V | 0.547 V | 1.358 A | 0 of 4 |  | 58 s |
| PD | 3.260 V | 7.61 ns | 0.809 V | 0.567 V | 1.358 A | 0 of 4 |  | 67 s |
| ND | 5.057 V | 7.49 ns | 1.485 V | 0.875 V | 1.357 A | 0 of 4 |  | 61 s |
| PAD0 to PAD1, positive | 8.091 V | 7.55 ns | 2.297 V | 1.503 V | 1.355 A | 0 of 4 |  | 53 s |
| PAD0 to PAD1, negative | 8.082 V | 7.55 ns | 2.297 V | 1.503 V | 1.355 A | 0 of 4 |  | 51 s |
| PAD0 to PAD3, positive | 8.108 V | 7.55 ns | 2.297 V | 1.503 V | 1.355 A | 0 of 4 |  | 57 s |
| PAD0 to PAD3, negative | 8.108 V | 7.55 ns | 2.297 V | 1.503 V | 1.355 A | 0 of 4 |  | 56 s |

<!-- end of model-decay table -->

No clamp times out within 10 us in any mode at tt. In PS, ND and pin to pin the rail falls below CLAMP_DRIVE before the timer reaches its trip share, and in NS and PD the clamps are not on the path and their rail never comes up.

## What the model leaves out

- Everything on an off switch. An off channel or test switch is open in the model, so the off S1's selectors and well junctions, the test switches' selectors and the SAR network on AOUT take no current. In the transistors they take little in a discharge, as the pin-to-pin comparison shows, but the model says nothing about their stress.
- The first two nanoseconds. The model has no gate-coupled channel in the primaries and lumps the clamp's capacitance, so its pad leads the transistors' by up to 0.5 V at 1 ns. The peak's window starts at 2 ns, where the two are within 0.02 V.
- The clamp's drain junction. With VDD below VSS the model's clamp conducts only through a gate that has not yet fallen.
- The clamp outside drain equals gate. During the gate's lag the model's current is the resistance Vch / Ron(g), not the transistor's saturation current. The fitted form is a compact one and misses the transistors' rail by up to 53 mV at a given current (ss), which is most of the peaks' error, and the low-rail part of it is why the model's pad is 0.07 V lower than the transistors' at 10 us.
- The timer's trip share is one number for every rail, the mean of the 2.0 V and 3.3 V steps (they differ by 3%), and the drivers' turn-on is a level, not their own dynamics.
- Switches at the corner's VDD only, with no capacitance, no resistance past the rails (held at the end knot), and no hold of AOUT in continuity mode. Their slope against level is left out of the Jacobian.
- Reverse junction current beyond IS, breakdown, snapback and self-heating. The forward fits cover 1 uA to 1.6 A and extrapolate beyond.
- The wire loads of AOUT, SENSE, FORCE and INT are the top's estimates, as in the transistor netlist.
- Temperature. The parameters are fitted at the corner's own temperature. The discharge rows that run each corner at -40 C and 125 C would need a fit at each.
