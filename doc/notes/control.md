# Control and test switch notes

Figures in this note come from `signoff sim` runs of the named benches on the schematic (no layout exists yet), at the corner given, on the cells as they stood when the paragraph was written. The README's table holds the figures of the latest whole run.

The select and test inputs arrive at VDDL from core logic. Each goes through its own level shifter, whose complementary outputs drive a channel's gate drivers and the test switches' logic at VDD. One VDDL-present detector resets every shifter while VDDL is missing, so every channel and test switch is off at power-up without VDDL and after VDDL is lost, as long as an absent VDDL is held as the datasheet's section "Power-up and VDDL sequencing" requires. The test switches tie the selected pad to FORCE and SENSE and stay off when a line is driven past a rail in a diode continuity test.

## Level shifter

A cross-coupled pair of weak pfets (0.3 um by 1 um) is pulled down by two 4 um nfets, one driven by IN and one by an inverter on VDDL. The worst crossing is ss, -40 C, VDD 3.6 V and VDDL 1.08 V, where a pull-down driven at VDDL has about 0.25 V of overdrive against a fully-on pfet. A DC sweep there showed that 1.85 um pulls the latch node to mid-rail, so 4 um gives twice the needed ratio. While RSTB is low a series nfet cuts the IN side off and a 2 um nfet holds the other side low, so OUT is low and OUTB high whatever IN does. OUT is a NOR of the latch node and the reset, so a fast VDD step cannot lift it before the latch settles.

| Corner | Delay, worst edge | Static current |
|---|---|---|
| tt, 3.3 V, VDDL 1.2 V | 2.43 ns | 1.3 pA |
| ss, -40 C, 3.0 V, VDDL 1.08 V | 3.53 ns | under 0.1 pA |
| ss, -40 C, 3.6 V, VDDL 1.08 V | 3.64 ns | under 0.1 pA |
| ff, 125 C, 3.6 V, VDDL 1.32 V | 2.35 ns | 0.8 nA |

The delay is from the select input (driven at VDDL through 2 kohm with 0.5 ns edges) to OUT crossing VDD/2, with one channel and one test switch as the load.

## VDDL detector

An nfet gated by VDDL (0.5 um by 1 um) pulls a sense node low against a 0.3 um by 200 um pfet whose gate is also on VDDL. The long load keeps the static current at 20 to 60 nA at every corner, and with VDDL gone it charges the sense node in a few microseconds. A weak pfet from VDD, on while VDDL is judged absent, gives about 0.25 V of hysteresis. A 220 fF MIM capacitor from VDD to the sense node makes a 10 ns VDD step start the detector in the absent state.

| Corner | VDDL falling trip | VDDL rising trip | Static current |
|---|---|---|---|
| tt, 3.3 V | 0.57 V | 0.82 V | 37 nA |
| ss, -40 C, 3.0 V | 0.66 V | 0.87 V | 22 nA |
| ss, -40 C, 3.6 V | 0.69 V | 0.91 V | 62 nA |
| ff, 125 C, 3.6 V | 0.44 V | 0.72 V | 47 nA |
| ff, 125 C, 3.0 V | 0.40 V | 0.67 V | 20 nA |

The trips follow the nfet threshold, which is what the shifters' pull-downs need as well. The rising trip stays 0.17 V below the lowest VDDL at its worst.

## Loss of VDDL and power-up

The whole macro is powered with channel 0 and test mode selected while pad 0 carries a 200 kHz sine. VDDL then falls to zero in 1 us, or its supply is disconnected and the core domain's 100 pF and 100 kohm let it decay. The time is counted from VDDL falling through 0.6 V to both the channel 0 and the TEST shifter outputs falling through VDD/2. Afterwards neither AOUT nor SENSE follows the pad.

| Corner | 1 us fall | Floating | Power-up enable peak, 10 ns step | 100 us ramp |
|---|---|---|---|---|
| tt | 2.2 us | 2.9 us | 0.09 VDD | under 1e-6 VDD |
| ss | 2.4 us | 2.2 us | 0.20 VDD | under 1e-6 VDD |
| ff | 2.2 us | 5.5 us | 0.05 VDD | under 1e-6 VDD |

The enable peaks count only while VDD is above 1.5 V, because below it every node of the unpowered logic sits near VDD/2 by capacitive division and no hv switch can pass a mid-supply signal.

A 1 ms fall of VDDL was run with an earlier version of the bench, with 20 ns (tt) and 50 ns (ff) time steps. At tt the switches were off 1.8 us before VDDL reached 0.6 V; at ff and 125 C they were off 103 us after it, when VDDL reached the 0.44 V trip. The delay after 0.6 V is the time the fall takes to reach the trip, so a slow fall is bounded by the trip and not by the detector's response.

## Test switch

An hv transmission gate (8 um nfet, 16 um pfet) is on when TEST and SEL are both high. Two cascaded pairs of small pfets pick the highest of VDD, A and B for the pfet well and its off gate, and two pairs of nfets pick the lowest of VSS, A and B for the nfet's off gate, so a line past one rail never connects to the other line. The pfet gate is driven by a latch whose pull-ups sit on that highest node, and the nfet gate by a latch whose pull-downs sit on the lowest, so neither draws static current from a line past a rail. A diode-connected transistor and a MOS capacitor keep each of these nodes near its rail when no pair conducts.

Within a threshold of a rail neither pair conducts, so the off gate floats there. The keepers hold it inside a threshold of the rail, and a switch turned off with its line 0.2 V from a rail leaks a few nA for some microseconds afterwards. A line has to be more than a threshold past the rail before the pair drives the off gate with it, which the continuity test reaches (0.46 to 0.65 V past the rail with the pad open).

On-resistance at ss is 216 ohm at 0.2 V, 650 ohm at mid-supply and 410 ohm at VDD - 0.2 V. The sense meter draws V/10 Mohm, so the switch adds at most 0.15 mV to the sense error.

## Design failures met

Time steps in the VDDL-loss bench. With the maximum time step at 20 ns or more, the whole-macro runs stopped at switching events with a time step too small at the pad's forward diode models (a 1 ms fall at ss with 20 ns steps and at tt with 50 and 100 ns, and a floating VDDL at ss with 20 ns). A 100 us VDD ramp, which keeps the rail clamps off, did not cure it. The bench kept 5 ns steps and runs the 1 us fall and the floating case only. Once the force tap's p+ grew to 1.32 um2, the 1 us fall stalled at 0.9 us at ss with 5 ns steps, and the 100 us VDD ramp at 26 us at tt with 20 ns steps, both at pad 0's forward models, so those runs now take 4 ns and 10 ns (checked on copies at tt, ss and ff, then in the clean-clone CI run of 1c37c35).

Operating point of the macro at ss. With 150 fF MIM capacitors on the test switches' high and low nodes the operating point of the whole macro failed at ss (gmin and source stepping both gave up), although the capacitors carry no DC current. The keepers' capacitors are now inverted hv transistors and the operating point converges at every corner.

Output glitch at power-up. With an inverter after the latch node, a 10 ns VDD step lifted OUT to 0.84 V for a few nanoseconds while the weak latch pull-up caught up. OUT is now a NOR of the latch node and the reset, and the peak fell to 0.62 V, at a time when VDD is still about 1.15 V and every node of the unpowered logic sits near VDD/2.

Detector threshold. The first sizing (2 um sense nfet, 0.3 um by 4 um hold pfet) tripped at 0.33 to 0.64 V of falling VDDL. A slow loss of VDDL then left the switches on for up to 200 us after VDDL passed 0.6 V. A narrower, longer sense nfet and a weaker hold pfet raised the falling trip to 0.40 to 0.69 V.

Force current does not reach an open pad. With pad 0 open and 100 uA forced into FORCE, only 22 nA (tt) reaches pad 0's primary up diode and 0.75 uA its down diode. AOUT is held about 0.5 V past a rail by the off channels and the SAR network: their pfet wells are parked at VDD and their nfets are not held off below VSS, so the forced current leaves there. This is outside the test switch, which keeps its well and gates on the line, and it is not fixed yet.

Sense tap error at ff. With pad 0 open and -100 uA forced at ff and 125 C, the error is 1.81 mV against 1 mV. The sense tap's own down junction carries about 1.1 uA there, and its 1.5 kohm resistor turns that into 1.7 mV between TAP0 and PAD0. The three unselected sense switches leak about 7 nA each, which adds only 40 uV. Not fixed yet.

## Test switch swept past the rails

The bench test_switch_off brings one line of an off test switch slowly to 0.8 V below VSS and then 0.8 V
above VDD through 1 kohm while the other line sits at a rail (project row test_switch_off_leakage, 0.1 uA).

First run (schematic, signoff sim at each corner): 70 uA at tt, 220 uA at ss, 5 uA at ff, all below VSS.
Node voltages of the ss run read with a copy of the bench: at power-up the off nfet's gate node (low)
sat at +0.59 V, not at VSS. Its hold capacitor went to VDD, so VDD's rise lifted it, and the diode keeper
only brings it back to a threshold above VSS, slowly. With the line 0.4 V below VSS the off nfet then had
about 1 V of gate drive. Once the line had been below VSS once, low followed it and stayed negative, and
the second excursion of the sweep passed nothing. The high node had the mirror fault: its capacitor to
VSS held it near 0 V while VDD rose, so it sat a threshold inside VDD.

Attempt 1, not kept: each hold capacitor moved to the rail its node guards (low to VSS, high to VDD),
40 um by 5 um, so that a line rising with VDD couples the node less than 0.1 V. Cap sizes of 10, 20 and
40 um and selector widths of 0.5, 2 and 4 um were tried on a copy of the ss run; wider selectors put more
of the line's rise on the node. test_switch_off then read 1.22 uA at tt, 1.90 uA at ss and 0.96 uA at ff
(schematic, signoff sim). But with that cell the operating point of vddl_fall (the select path with one
test switch) failed at ss at every cap size tried (10, 20 and 40 um), and the run at tt stopped with
"timestep too small" at the detector's trip; a 200 ns step limit mended tt and not ss. The cell was put
back as it was, and the row stays at its first figures.

What is left is the selector's own dead zone. The selector that makes low (the lower of VSS and each line)
turns on only once a line is a threshold below VSS, and at that moment the off nfet, whose gate is still
at VSS, has the same gate drive and a 16 times wider channel; it passes current until low has followed the
line. The same holds above VDD. A stiffer keeper makes this worse (the selector must then overcome it
with the same gate drive), and a selector wider than the pass device loads the lines.

Attempt 2, not kept: two gates in series (8 um nfet and 16 um pfet each) with their middle node shunted to
VSS by a 1 um nfet gated from the nfet latch's complement, and no hold capacitors, so that the gate on the
driven line may leak while the other one has nothing across it. test_switch_off read 3.5 nA at tt, 10.1 nA
at ss and 13.8 nA at ff (signoff sim), but test_sense_error read 1.81 mV at ff. In a copy of one on switch
with its lines at -0.52 V, low lagged the lines by 0.44 V and the shunt, gated from low, conducted. On
copies of test_switch_off, 32 um pfets let the off gate on a line crossing VDD pull the middle node up and
the other gate leak 1.4 uA (ff), and with the hold capacitors kept the ss run read 15.4 uA.

Attempt 3, not kept: the same pair with a 4 um pfet shunt to VDD, gated from the pfet latch's complement,
so that an on switch whose lines are below VSS holds it off. test_switch_off read 2.8 nA at tt, 14.9 nA at
ss and 11.2 nA at ff, test_sense_error 0.39, 0.44 and 0.79 mV, and vddl_loss met its rows at tt (signoff
sim). The pair's middle node adds n+ of its own on the on switch, so continuity_diode_current fell to
75.6, 67.4 and 73.9 uA (79 to 80 uA with the single gate). But static_current and vddl_fall then found no
operating point at ss and ff, also with the forward models' vj and m restored (signal path notes, THD operating point), so the cell
stays the single gate and the row stays open with its first figures.

Convergence of the select path. On copies of vddl_fall, the single-gate cell with its high keeper
widened from 0.5 to 0.6 um also found no operating point at ss, and with one hold capacitor at 9 um
instead of 10 um the tt run stopped at the falling trip. The first Newton step of vddl_fall's operating
point gives NaN with the committed cell as well, and still does with only the detector and one level
shifter left in the deck; the kit's devices alone (rppd, rhigh, cap_cmim, hv nfet and pfet) each give a
clean operating point at ss and -40 C. A 1 fS or 1 pS shunt on every node and a gmin of 10 pS did not let
the operating point of the attempt-3 deck converge. So these decks converge or not on small changes
anywhere, and a cell change here only moves the outcome. Not fixed yet.

## Detector trip on a 1 ms fall of VDDL

vddl_fall (the select path alone, VDDL falling to 0 in 1 ms) reads the switches off within 1 ns of the
detector's trip at every corner where it ran (tt 0.7 ns, ff 0.8 ns; signoff sim), but at ff and 125 C the
trip is at 0.46 V, about 100 us after VDDL passes 0.6 V (102.6 us against the project's 10 us row counted
from 0.6 V). The falling trip is where the sense nfet, its gate on VDDL, overcomes a 20 to 60 nA pfet
load; the 0.1 uA budget with VDDL present keeps that load weak, so the trip follows the nfet's threshold:
0.42 V at ff, 0.56 V at tt, 0.64 V at ss (vddl_detector bench). Attempt 2 lengthened the sense nfet to 2, 4
and 8 um on copies of the detector runs: the trip at ff rose to 0.43, 0.48 and 0.55 V, but the release
rose faster (0.84, 1.04 and 1.30 V at ff, and at ss none below VDDL at 4 and 8 um) against the 1.0 V row,
so the cell was kept. The row counted from 0.6 V stays on the pending list; vddl_slow_fall_off_after_trip
states the time counted from the trip.

Attempt 3, not kept: a comparator of VDDL against VDD/4. Four identical diode-connected pfets (0.3 um by
50 um, each in its own well) carry one current, so each drops VDD/4 whatever its threshold (0.75 to 0.9 V
over the corners). A 2 um by 2 um pfet pair on a 0.3 um by 200 um tail (gate on VDDL, as the old load)
compares VDDL with that node through a 1 um by 4 um nfet mirror, a second mirror copy switched in while
VDDL is present gives the hysteresis, a 10 um by 5 um inverted pfet lifts the tail on a VDD step, and a
second stage (4 um nfet against a 0.3 um by 400 um load, with a 0.3 um by 50 um keeper) drives the old
buffers. With signoff sim of that cell the release read 0.857, 0.778 and 0.939 V and the falling trip
0.768, 0.700 and 0.830 V at tt, ss and ff (10 mismatch samples within 0.02 V), the 1 ms fall turned the
switches off before VDDL reached 0.6 V at every corner (0 us), vddl_loss met its rows at tt, and the level
shifter and latch rows were unchanged. But static_current then found no operating point at tt, ss or ff
(gmin and source stepping both gave up), which converged without the keeper, and without the keeper the
power-up glitch on the switches came back. On the way, a 40 fF MIM lift on the sense node slowed the
release by 50 to 60 mV, a 0.3 um by 800 um tail with its gate on VSS pulled the tail to -2.4 V on a VDD
step, and a 0.3 um by 100 um stack lost the operating point of vddl_fall at ss. The cell stays as it was,
and the row stays open with the figure above after three attempts.
