# Protection design notes

Figures in this note come from `signoff sim` runs of the named benches on the schematic, at the corner given (the size table's last column from the drawn leaves' own configurations), on the cells as they stood when the paragraph was written. The README's table holds the figures of the latest whole run.

Each pad cell holds two gated junctions (p+ to VDD and n+ to VSS), a 300 ohm rppd to the channel with a small pair behind it, a 100 ohm sense tap with its own pair, and an RC-triggered rail clamp. The junctions are hv transistors with source and drain both on the pad and the gate tied to its own rail through about 2 kohm of rppd, so no device has a drain-source path between pad and rail. A kit ESD diode model with its charge terms zeroed sits across every junction in the pad core, because the hv PSP cards cannot carry forward current at discharge levels (see below).

| Part | Size | Figure (tt, 27 C) |
|---|---|---|
| diode_up | seven 1.26 um stripes, each split by a 0.5 um gate, 271.7 um2 of p+ | 2.42 V at 1.33 A, 0.205 pF at VDD/2 with its own wiring, extracted |
| diode_down | seven 1.26 um stripes, each split by a 0.6 um gate, 196.7 um2 of n+ | 2.42 V at 1.33 A, 0.185 pF at VDD/2 with its own wiring, extracted |
| secondary | rppd 6 um by 6.7 um, pair 20 um2 and 16 um2 | 0.031 pF with INT open |
| sense_tap | rppd 12 um by 4.35 um (100 ohm), pair 3 um2 and 2.5 um2 | 14.4 fF from the pad, extracted |
| force_tap | rppd 12 um by 8.9 um (200 ohm), pair 0.6 um2 each | 17.0 fF from the pad, extracted |
| rail_clamp | 2000 um at L 0.6 um, timer 1.64 Mohm and 2.65 pF | 1.99 V at 0.33 A, on for 3.20 us |

The diode drops are from the diode testbench with the PSP transistor and the forward model together. Capacitances are small-signal at 1 MHz, and the pad core adds an estimated 30 fF of pad wiring.

## Rail clamp

The timer holds the first inverter's input low for about 0.75 tau after a fast rise of VDD, and three inverters then hold the 2000 um nfet on. The clamp stays on for 3.20 us at tt, 1.81 us at ff and 125 C, and 5.16 us at ss and -40 C after a 10 ns step to 3.3 V with the other three clamps of the macro on the same rail. R times C is 4.35 us typical. rhigh moves it to 2.33 us at ff and 125 C and to 6.95 us at ss and -40 C.

The first two inverters are sized for the first nanosecond of a discharge rather than for the timer. The first is 16 um and 4 um, and the second has a 32 um nfet, twice its pfet, because the last stage's 240 um pfet couples the second inverter's output up with the rail. The first inverter keeps the 4 to 1 ratio, so its trip point stays and the on-time moved by 4% at most.

A weak pfet from VDD to the timer, gated by the first inverter's output, snaps the timer to VDD once the first inverter flips. While the chip is powered it also holds the timer at VDD with a time constant of about 30 ns, so a 0.3 V step of VDD in 1 ns leaves the clamp gate below 10 mV at tt.

## Junction models

The hv PSP cards put a substrate network in series with each junction, so the drawn transistor alone drops 294 V (p+) and 529 V (n+) at 1.33 A in DC. The kit's diodevdd_mod and diodevss_mod at the drawn areas drop 2.44 V at the same current, and esd_fwd_p and esd_fwd_n carry their DC terms with cj0 and tt set to zero. With both in parallel the forward model carries nearly all the current and PSP keeps the capacitance and leakage.

An ng=4 instance and four single-finger instances of the same primary transistor differ by 63% in forward drop when PSP is alone. The cards scale the well and bulk resistances as ng/w for the whole instance, which gives an ng=N instance N times the resistance of N separate fingers in parallel (125 ohm more for the pfet and 250 ohm more for the nfet, which is exactly the offset seen at 10 mA). With the forward model across them the two forms differ by 0.42%, and the clamp transistor's channel current agrees within 0.01%. The extracted core should therefore keep the forward models at the pad-core level, whatever way the extractor splits the fingers.

## Design failures met

Clamp chatter at turn-off. With four clamps on a rail fed through 0.1 ohm, VDD sat at 3.02 V while the clamps were on and rose to 3.3 V as they let go. That lifted the first inverter's trip point by about 0.16 V above the timer, so the clamps turned on and off again for about 1 us, and one run took 24,000 time points instead of 3,000. The latch pfet on the timer fixed it, and the gate now falls once.

Timer lag against on-time. A first cut with a 45 um capacitor gave 0.29 V of timer lag during the 100 us ramp at ss and -40 C, and a 41 um capacitor brought R times C to 4.14 us, below the 4.2 us floor. A 42 um capacitor gives 4.35 us and 0.245 V of lag.

Residual current in the secondary rppd. In a 2 kV positive discharge the 300 ohm resistor carries about 5.2 mA at 27 C, and more with the lower rppd of the fast corner. The resistor was widened from 5 um to 6 um, which allows 7.2 mA at 1.2 mA/um.

Early pad peak. In the first 2 ns of a discharge, while the clamp gate is still rising, the pad reached 6.05 V at ss and 125 C. Doubling the second and last inverters (last pfet 120 um to 240 um) brought it to 5.88 V. After 2 ns the pad stays near 5.2 V at that corner.

Device stress in the first nanosecond. In a 2 kV PS discharge at ss and 125 C the S1 nfet of the zapped pad's channel saw 5.29 V from drain to bulk at 0.85 ns (5.31 V on the secondary up pfet in ND). The rail had risen to 4.57 V before the clamp gate passed 1.5 V, and INT sits one secondary diode above the rail. The 4 um first inverter lagged the rail by more than 1 V, and the 8 um second-stage nfet lost to the coupling through the last pfet's gate, so the second inverter's output rose with the rail to 2.3 V before it fell. An 8.4 pF MIM between the rails in each pad cell only brought the figure to 5.20 V: the driver switches on the rail's voltage, not on its slope, so a slower rise only moved the peak later. The 32 um second-stage nfet alone gave 4.98 V, and with the 16 um first inverter the figure is 4.39 V (PS) and 4.42 V (ND), with the early pad peak down from 5.82 V to 4.88 V.

Clamp current at the bottom of the supply ramp. With the stronger second stage, the clamp gate follows VDD near 0.39 V at ff and 125 C, where the inverters are still in subthreshold and the first has not yet decided, and the ramp current peaks at 0.21 mA there (0.021 mA before). A first inverter of 16 um and 16 um removed the bump but cut the on-time at ff and 125 C from 1.81 us to 1.24 us, and 16 um and 8 um gave 0.088 mA and 1.50 us. The 4 to 1 ratio stays, since 0.21 mA is far below the 5 mA row and the on-time is the harder margin.

Sense tap error in the continuity test. Once the forced current reached the open pad's own diodes, the pad sat 0.5 to 0.8 V past a rail, and the sense tap's pair and its forward models, in parallel with the primaries, carried 2.5 uA (tt) to 3.5 uA (ff, 125 C) through the 1.5 kohm tap resistor: 3.6 to 5.0 mV between TAP and the pad against 1 mV. The resistor is now 100 ohm and the pair 3 um2 of p+ and 2.5 um2 of n+. The tap drop is 0.32 mV at ff and 125 C. The sense switch's stress in a pad-to-pad discharge rose from 4.13 V to 4.53 V (ss, 125 C), and 200 ohm gave 4.46 V with 0.64 mV. The forward models of the pad core's sense tap still carry the old areas (10 and 8 um2); at the new areas the tap drop falls further and the discharge stress rises a little.

## Simulation traps

The kit's diode corner library already loads its ESD models, so including sg13g2_esd.lib again only redefines its subcircuits with warnings. The forward models need only cells/esd_forward.lib.

With reltol=1e-4 a 2 kV discharge into four pad cores stopped with "timestep too small" at the switch's 0.15 ns edge (at ss and 125 C), on a node inside an rppd. Adding abstol=1e-10 let it run, and the result at tt matched the run at the default reltol.

The clamp drop is measured with the timer held at VSS through a source on the inner node, so the cell's own inverters drive the gate to the drain, as in a discharge.
