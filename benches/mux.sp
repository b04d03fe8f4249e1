mux: each channel selected in turn, the other pads switching full swing at 1 MHz
.include cells/budpadguard.spice
.include benches/sar_network.spice

.param level0 = 0.45 level1 = 1.30 level2 = 2.15 level3 = 2.85
.param window = 1u gap = 20n edge = 5n ahead = 200n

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

* selects from core logic at VDDL, break before make; channel 0 is selected from the
* start, so the operating point finds AOUT and the SAR capacitor driven
Vsel0 SELD0 0 PWL(0 {vddl} {window} {vddl} {window + 2n} 0)
Vsel1 SELD1 0 PWL(0 0 {window + gap} 0 {window + gap + 2n} {vddl} {2 * window} {vddl} {2 * window + 2n} 0)
Vsel2 SELD2 0 PWL(0 0 {2 * window + gap} 0 {2 * window + gap + 2n} {vddl} {3 * window} {vddl} {3 * window + 2n} 0)
Vsel3 SELD3 0 PWL(0 0 {3 * window + gap} 0 {3 * window + gap + 2n} {vddl} {4 * window} {vddl})
Vtest TESTD 0 0
Rsel0 SELD0 SEL0 1k
Rsel1 SELD1 SEL1 1k
Rsel2 SELD2 SEL2 1k
Rsel3 SELD3 SEL3 1k
Rtest TESTD TEST 1k
Rcont TESTD CONT 1k

* tester lines idle
Rforce FORCE 0 10meg
Rsense SENSE 0 10meg

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(AOUT) v(SRC0) v(SRC1) v(SRC2) v(SRC3)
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
echo "channel0_error_mv = $&error0"
echo "channel1_error_mv = $&error1"
echo "channel2_error_mv = $&error2"
echo "channel3_error_mv = $&error3"
echo "error_mv = $&error"
.endc
.end
