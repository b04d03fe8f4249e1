# Select logic notes

select_control is the synthesisable logic in the core (VDDL) domain that drives the macro's SEL0 to SEL3, TEST and CONT pins. The core asks for a channel by its address and for test or continuity mode, and the logic turns that into one-hot selects with a break-before-make gap and the TEST and CONT interlock of the modes table in the README. Every output comes straight from a flip-flop, so the pins never glitch. It is mapped onto the kit's sg13g2 standard cells by the stock OpenROAD flow.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | input | 1 | core clock, 50 MHz |
| rst_n | input | 1 | reset, asserted asynchronously, released through two flip-flops on clk |
| channel | input | 2 | address of the channel to select |
| channel_enable | input | 1 | a channel is wanted at all |
| test_request | input | 1 | test mode on the selected channel |
| cont_request | input | 1 | continuity mode, together with test_request |
| sel | output | 4 | to SEL0 to SEL3, one-hot or zero |
| test | output | 1 | to TEST |
| cont | output | 1 | to CONT |

The requests are taken to come from core logic on the same clock, so they are not synchronised. The only parameter is GAP_CYCLES, 12 by default.

## Sequence

After reset every output is low, and the logic waits GAP_CYCLES clocks before it raises the first select. When the address changes, or channel_enable falls, TEST and CONT drop on the next edge, the old select drops on the edge after that, and every select then stays low for exactly GAP_CYCLES clocks before the new one rises. TEST rises only once its channel has been on for GAP_CYCLES clocks, and CONT is set and cleared on the same edge as TEST, so CONT is never high without TEST at the pins. A request that would break these rules is held off until it is allowed: TEST or CONT with no channel, CONT without TEST, and a new channel during the gap. An asynchronous reset drops everything at once.

The example below is the cosim wrapper alone in Icarus at 50 MHz, with the first rising clock edge at 10 ns:

| Time | Event |
|---|---|
| 50 ns | rst_n released, channel 0 requested |
| 90 ns | internal reset released |
| 330 ns | SEL0 rises |
| 500 ns | TEST and CONT requested |
| 570 ns | TEST and CONT rise, 240 ns after SEL0 |
| 1000 ns | channel 1 requested |
| 1010 ns | TEST and CONT fall |
| 1030 ns | SEL0 falls |
| 1270 ns | SEL1 rises, 240 ns after SEL0 fell |
| 1510 ns | TEST and CONT rise again |

## Gap

The selects reach the switches through level shifters whose delay budget is 100 ns (3.6 ns measured at the worst corner, ss at VDD 3.6 V). Break-before-make has to hold at the switch drivers, not just at the pins, so the gap covers an old select whose shifter falls as slowly as the budget allows while the new one rises at once. We take twice the budget, 200 ns, so that the margin equals the whole budget again. At 50 MHz that needs 10 clocks, but 10 clocks give exactly 200 ns at the pins, and the logic bench's skewed path (shifters rising 1.25 ns faster than they fall) then sees 198.75 ns and fails. GAP_CYCLES is therefore 12 (240 ns), which still gives 200 ns with the clock up to 60 MHz. TEST waits the same 12 clocks after its select, so the channel's enable has passed its shifter before TEST can.

## Select path model

select_path (model/select_path.sv) is the macro's select path for the real-number model: the VDDL detector, the five level shifters and the mode decode, in 1 ns / 1 ps time units. The detector looks at the real input vddl with hysteresis and starts in the absent state. While VDDL is judged absent every shifter output is held low at once, and a shifter passes each edge of its input after its own delay.

| Parameter | Default | From |
|---|---|---|
| VDDL_TRIP | 0.57 V | falling trip at tt, 0.42 to 0.64 V over the corners |
| VDDL_RELEASE | 0.82 V | rising trip at tt, 0.73 to 0.87 V over the corners |
| DETECT_DELAY_NS | 1.0 | switches off within 1 ns of the trip in the slow VDDL fall |
| SHIFT_RISE_NS, SHIFT_FALL_NS | 3.6 | worst shifter delay, ss at VDD 3.6 V |

| Output | Meaning |
|---|---|
| vddl_present | detector output, high while VDDL is judged present |
| sel_vdd, test_vdd, cont_vdd | the shifters' VDD-domain outputs (EN0 to EN3, TESTH, CONTH) |
| continuity | TEST and CONT both high (CMODE) |
| channel_on | channel switch enables, off in continuity mode |
| sense_on | the selected pad's sense switch, in either test mode |
| force_tap_on | the selected pad's force tap switch, in continuity mode |
| aout_force_on | the force switch at AOUT, with TEST alone |
| aout_hold | AOUT held at VSS, in continuity mode |

A model top is expected to pass fitted values for the thresholds and delays.

## Benches

The logic bench (benches/logic/logic_bench.sv) runs select_control into two copies of select_path, one with the default delays and one whose shifters rise in 2.35 ns and fall in 3.6 ns, each watched by its own checker. The checkers look at the select path's outputs 1 ps after each change and count a failure, with a line that describes it, for any of these:

- two selects or two channel enables on at once,
- a select rising less than 200 ns after the last one fell,
- TEST on without exactly one select, or less than 200 ns after its select rose,
- CONT on without TEST, or a decoded switch enable that the modes table does not allow,
- any output on from the shifters' fall delay after reset until reset ends, or from the detector delay after VDDL falls below the trip until it rises above the release,
- any unknown output,
- a request held steady for 64 clocks with VDDL present and not served exactly.

The stimulus is a directed part (every channel in every mode, changes out of test and continuity mode, held-off requests, a new channel every few clocks, a reset and three VDDL losses in continuity mode) followed by 5000 request changes drawn with seed 1, with occasional resets and VDDL losses, some with the core held in reset and some with the pin alone. At the end the bench also fails if a channel was never selected or a mode never entered.

The reset test (benches/logic/logic_reset.sv) starts with every input and rst_n unknown and the clock running, asserts reset with the requests still unknown, and samples the six outputs at every clock edge for 8 clocks in reset and 40 clocks after it is released with channel_enable low. It counts the output bits found unknown or floating.

Both run from `scripts/logic_sim.sh logic_bench` (or `logic_reset`), which fails if Icarus cannot compile or run the bench or if the figure line is missing.

## Flow

flow/run.sh runs the stock ORFS flow for ihp-sg13g2 from synthesis to the final report in build/flow, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5% derate in the SDC and 0.1 ns of hold margin. The die is 145 um square and the core starts 20 um in, so the power ring fits outside it, and the rows snap the core to 104.6 um by 102.1 um. The routing tracks are on the cells' grid and the layer adjustment is 0.3. The requests carry 4 ns of input delay (0.5 ns for hold) and the outputs 4 ns of output delay into 50 fF, and rst_n is a false path into the synchroniser. The flow's own `make lvs` is not used.

scripts/logic_flow_figures.py reads the router's DRC report, the routing log and a per-corner slack report that the final step writes. The DRC count must agree with the router's last count in the log, the antenna figure is the last count of violating nets, and any missing or unreadable report fails the run.

## Mux bench

The mux bench selects each channel in turn through the real logic. Icarus runs select_cosim, a wrapper with its own 50 MHz clock and one input and one output vector, inside ngspice's d_cosim, which maps the first XSPICE bit of a vector to its most significant bit. The requests come from PWL sources through ADC bridges, and the six outputs go through DAC bridges at VDDL levels with 1 ns edges and then 1 kohm each, a core-logic output's source resistance. The compiled wrapper, build/logic/select_cosim.vvp, must be built by make before the bench runs, because signoff refuses a d_cosim model whose file is missing.

Two things differ from a plain deck. The logic starts in reset with every select low, and from that state the operating point of the whole macro did not converge at ss or ff. Gmin and source stepping failed at both, and the transient operating point that ngspice tries next stopped with a time step too small. The same happened at ss with AOUT held at channel 0's level by an initial condition, and with plain 0 V sources in place of the logic the transient operating point had not finished after 30 minutes at ss. SEL0 is therefore also held high by a source for the first 2 ns, which gives the operating point that the bench had before, with channel 0 on. From 3 ns the logic alone drives SEL0, holds it low until 0.33 us and raises it itself. Second, ngspice lowers the truncation tolerance of the whole circuit from 7 to 1 when a deck has XSPICE devices, so the deck sets xtrtol back to the default of 7 that the bench had before. That changed no figure at tt, ss or ff by more than 1 uV and took the run at ss from 1069 s to 983 s. The bench without the logic took 697 s at ss in the last whole run, which shared the machine with other runs.

The bench prints its figures only if SEL0 stayed low between 0.1 us and 0.3 us, every select was high in its window and TEST and CONT stayed low, since a run whose logic did not start would otherwise print large errors as if they were measured.

## Results

| Item | Figure | Command |
|---|---|---|
| Logic bench | failures = 0 (2726 selections, 607 test-mode and 605 continuity entries) | `scripts/logic_sim.sh logic_bench` |
| Reset test | unknown_outputs = 0 | `scripts/logic_sim.sh logic_reset` |
| Routing DRC and antenna nets | 0 and 0 | `flow/run.sh` |
| Setup slack, slow and fast | 14.44 ns and 15.41 ns | `flow/run.sh` |
| Hold slack, slow and fast | 0.301 ns and 0.126 ns | `flow/run.sh` |
| Area | 1359 um2 of cells, 13% of the core, every output a flip-flop behind one buffer | `flow/run.sh` |
| Mux bench, tt, ss and ff | error 0.154, 0.178 and 0.133 mV | `signoff sim` of the mux bench at each corner |

Before the values above were kept, each of these changes to the logic was run through the logic bench and failed it: a gap of 10 clocks, the select dropped while TEST was still on, CONT passed without TEST, TEST passed before its select settled, the previous address used for the new select, a channel change ignored while selected, and the reset left out of the synchroniser. So was a model whose shifters ignored the detector.
