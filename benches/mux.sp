mux: each channel selected in turn, the other pads switching full swing at 1 MHz
.include cells/budpadguard.spice
.include benches/sar_network.spice

.param level0 = 0.45 level1 = 1.30 level2 = 2.15 level3 = 2.85
.param window = 1u edge = 5n ahead = 200n

* supplies
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vsar VSAR 0 {vdd}

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL 0 budpadguard
Xsar AOUT TRACK CAP VSAR 0 sar_network
Vtrack TRACKD 0 {vdd}
Rtrack TRACKD TRACK 100

* pad sources behind 1 kohm: a level while their channel is selected, a 1 MHz square otherwise;
* the squares switch inside the windows where AOUT is judged. The idle pads start at
* mid-supply and begin to switch at 0.3 us: with a pad resting on a rail the operating
* point fails at ss and -40 C.
Vsq0 SQ0 0 PULSE(0 {vdd} 0.92u {edge} {edge} {0.5u - edge} 1u)
Vsq1 SQ1 0 PULSE(0 {vdd} 0.94u {edge} {edge} {0.5u - edge} 1u)
Vsq2 SQ2 0 PULSE(0 {vdd} 0.96u {edge} {edge} {0.5u - edge} 1u)
Vsq3 SQ3 0 PULSE(0 {vdd} 0.93u {edge} {edge} {0.5u - edge} 1u)
Vwin0 WIN0 0 PWL(0 1 {window} 1 {window + edge} 0)
Vwin1 WIN1 0 PWL(0 0 {window - ahead} 0 {window - ahead + edge} 1 {2 * window} 1 {2 * window + edge} 0)
Vwin2 WIN2 0 PWL(0 0 {2 * window - ahead} 0 {2 * window - ahead + edge} 1 {3 * window} 1 {3 * window + edge} 0)
Vwin3 WIN3 0 PWL(0 0 {3 * window - ahead} 0 {3 * window - ahead + edge} 1)
Vrun RUN 0 PWL(0 0 0.3u 0 {0.3u + edge} 1)
Bsrc0 SRC0 0 V = level0 * V(WIN0) + (1 - V(WIN0)) * (V(SQ0) * V(RUN) + {vdd / 2} * (1 - V(RUN)))
Bsrc1 SRC1 0 V = level1 * V(WIN1) + (1 - V(WIN1)) * (V(SQ1) * V(RUN) + {vdd / 2} * (1 - V(RUN)))
Bsrc2 SRC2 0 V = level2 * V(WIN2) + (1 - V(WIN2)) * (V(SQ2) * V(RUN) + {vdd / 2} * (1 - V(RUN)))
Bsrc3 SRC3 0 V = level3 * V(WIN3) + (1 - V(WIN3)) * (V(SQ3) * V(RUN) + {vdd / 2} * (1 - V(RUN)))
Rsrc0 SRC0 PAD0 1k
Rsrc1 SRC1 PAD1 1k
Rsrc2 SRC2 PAD2 1k
Rsrc3 SRC3 PAD3 1k

* selects from the select logic, run by Icarus inside ngspice (make logic-cosim builds it)
* The requests name a channel a window from the start; the logic breaks before it makes,
* so channel 0 comes on about 0.3 us after reset and each later one about 0.26 us into its window.
.param reset_end = 50n
Vrst RSTV 0 PWL(0 0 {reset_end} 0 {reset_end + 1n} 1)
Vch1 CH1V 0 PWL(0 0 {2 * window} 0 {2 * window + 1n} 1)
Vch0 CH0V 0 PWL(0 0 {window} 0 {window + 1n} 1 {2 * window} 1 {2 * window + 1n} 0 {3 * window} 0 {3 * window + 1n} 1)
Ven ENV 0 1
Vtestreq TESTV 0 0
Vcontreq CONTV 0 0
Arequests [RSTV CH1V CH0V ENV TESTV CONTV] [rst_d ch1_d ch0_d en_d test_d cont_d] request_bridge
Alogic [rst_d ch1_d ch0_d en_d test_d cont_d] [sel3_d sel2_d sel1_d sel0_d testout_d contout_d] select_logic
Apins [sel0_d sel1_d sel2_d sel3_d testout_d contout_d] [LOGIC0 SELD1 SELD2 SELD3 TESTD CONTD] pin_bridge
.model request_bridge adc_bridge in_low=0.5 in_high=0.5
.model select_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/select_cosim.vvp"]
.model pin_bridge dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
* a core-logic output's source resistance
Rsel0 SELD0 SEL0 1k
Rsel1 SELD1 SEL1 1k
Rsel2 SELD2 SEL2 1k
Rsel3 SELD3 SEL3 1k
Rtest TESTD TEST 1k
Rcont CONTD CONT 1k

* SEL0 is also held high for the first 2 ns, so that the operating point has channel 0 on.
* The logic starts in reset with every select low, and from that state the operating point
* failed at ss and ff (gmin and source stepping, then the transient operating point). From 3 ns
* the logic alone drives SEL0, low until it raises it at about 0.33 us.
Vstart START 0 PWL(0 {vddl} 2n {vddl} 3n 0)
Bsel0 SELD0 0 V = max(V(LOGIC0), V(START))

* tester lines idle
Rforce FORCE 0 10meg
Rsense SENSE 0 10meg

* The direct Newton step of the operating point starts from NaN somewhere in the select
* path, and gmin stepping after it failed at ff; begun by gmin stepping it converges.
.option method=gear reltol=1e-4 noopiter

.control
set num_threads=1
* With XSPICE devices in the deck ngspice lowers the truncation tolerance from 7 to 1 for the
* whole circuit. xtrtol keeps the default of the bench without the logic.
set xtrtol=7
save v(AOUT) v(SRC0) v(SRC1) v(SRC2) v(SRC3) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(TEST) v(CONT)
tran 1n 4u
let channel = vector(4)

meas tran high0 max v(AOUT) from=0.89u to=0.99u
meas tran low0 min v(AOUT) from=0.89u to=0.99u
meas tran source0 avg v(SRC0) from=0.89u to=0.99u
meas tran high1 max v(AOUT) from=1.89u to=1.99u
meas tran low1 min v(AOUT) from=1.89u to=1.99u
meas tran source1 avg v(SRC1) from=1.89u to=1.99u
meas tran high2 max v(AOUT) from=2.89u to=2.99u
meas tran low2 min v(AOUT) from=2.89u to=2.99u
meas tran source2 avg v(SRC2) from=2.89u to=2.99u
meas tran high3 max v(AOUT) from=3.89u to=3.99u
meas tran low3 min v(AOUT) from=3.89u to=3.99u
meas tran source3 avg v(SRC3) from=3.89u to=3.99u

* error of a window: the larger excursion of AOUT from its source, in mV
let excursion = vector(2)
let excursion[0] = abs(high0 - source0)
let excursion[1] = abs(low0 - source0)
let channel[0] = 1e3 * vecmax(excursion)
let excursion[0] = abs(high1 - source1)
let excursion[1] = abs(low1 - source1)
let channel[1] = 1e3 * vecmax(excursion)
let excursion[0] = abs(high2 - source2)
let excursion[1] = abs(low2 - source2)
let channel[2] = 1e3 * vecmax(excursion)
let excursion[0] = abs(high3 - source3)
let excursion[1] = abs(low3 - source3)
let channel[3] = 1e3 * vecmax(excursion)
let error = vecmax(channel)
let error0 = channel[0]
let error1 = channel[1]
let error2 = channel[2]
let error3 = channel[3]

* The figures count only if the logic held SEL0 low after the start, selected each channel in
* its window and left TEST and CONT low. A run whose logic did not start would otherwise print
* large errors as figures.
meas tran selected0 min v(SEL0) from=0.5u to=0.99u
meas tran selected1 min v(SEL1) from=1.5u to=1.99u
meas tran selected2 min v(SEL2) from=2.5u to=2.99u
meas tran selected3 min v(SEL3) from=3.5u to=3.99u
meas tran released0 max v(SEL0) from=0.1u to=0.3u
meas tran test_peak max v(TEST)
meas tran cont_peak max v(CONT)
let selected = vector(4)
let selected[0] = selected0
let selected[1] = selected1
let selected[2] = selected2
let selected[3] = selected3
let logic_ok = (vecmin(selected) gt 0.5) and (released0 lt 0.1) and (test_peak lt 0.1) and (cont_peak lt 0.1)
if logic_ok
  echo "channel0_error_mv = $&error0"
  echo "channel1_error_mv = $&error1"
  echo "channel2_error_mv = $&error2"
  echo "channel3_error_mv = $&error3"
  echo "error_mv = $&error"
else
  echo "select logic did not select each channel in turn: selects $&selected V, SEL0 before its select $&released0 V, TEST $&test_peak V, CONT $&cont_peak V"
end
.endc
.end
