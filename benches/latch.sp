latch: the S2 and test-switch gate latches flip both ways on their real drivers

* supplies ramp from zero, VDDL last, so the detector starts in reset
Vvdd VDD 0 PWL(0 0 2u {vdd})
Vvddl VDDL 0 PWL(0 0 2.5u 0 3u {vddl})

* select and test from core logic at VDDL, 1 kohm, 0.5 ns edges: off, on, off, on
Vsel SELSRC 0 PWL(0 0 5u 0 5.0005u {vddl} 8u {vddl} 8.0005u 0 11u 0 11.0005u {vddl})
Rsel SELSRC SEL 1k
Rtest VDDL TEST 1k

Xdetector VDDL RSTB VDD 0 vddl_detector
Xshift SEL EN ENB RSTB VDD VDDL 0 level_shifter
Xshiftt TEST TESTH TESTHB RSTB VDD VDDL 0 level_shifter

* channel from a pad at mid-supply into a light output, and the pad's sense switch
Bmid MID 0 V = V(VDD) / 2
Rpad MID PAD 1k
Xlevel PAD PADHIGH PADLOW VDD 0 pad_level
Xchan PAD AOUT EN ENB PADHIGH PADLOW VDD 0 channel
Raout AOUT 0 1meg
Xsense PAD SENSE TESTH EN VDD 0 test_switch
Rsense SENSE 0 10meg

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VDD) v(xchan.gate2p) v(xchan.gate2n) v(xsense.gatep) v(xsense.gaten)
tran 2n 14u

* each gate at the end of each window, counted from VDD/2 toward the rail it must reach
let half = v(VDD)[length(v(VDD)) - 1] / 2
meas tran off1_s2p find v(xchan.gate2p) at=4.9u
meas tran off1_s2n find v(xchan.gate2n) at=4.9u
meas tran off1_tsp find v(xsense.gatep) at=4.9u
meas tran off1_tsn find v(xsense.gaten) at=4.9u
meas tran on1_s2p find v(xchan.gate2p) at=7.9u
meas tran on1_s2n find v(xchan.gate2n) at=7.9u
meas tran on1_tsp find v(xsense.gatep) at=7.9u
meas tran on1_tsn find v(xsense.gaten) at=7.9u
meas tran off2_s2p find v(xchan.gate2p) at=10.9u
meas tran off2_s2n find v(xchan.gate2n) at=10.9u
meas tran off2_tsp find v(xsense.gatep) at=10.9u
meas tran off2_tsn find v(xsense.gaten) at=10.9u
meas tran on2_s2p find v(xchan.gate2p) at=13.9u
meas tran on2_s2n find v(xchan.gate2n) at=13.9u
meas tran on2_tsp find v(xsense.gatep) at=13.9u
meas tran on2_tsn find v(xsense.gaten) at=13.9u

* off: pfet gates high, nfet gates low; on: the other way
let off_margins = vector(8)
let off_margins[0] = off1_s2p - half
let off_margins[1] = half - off1_s2n
let off_margins[2] = off1_tsp - half
let off_margins[3] = half - off1_tsn
let off_margins[4] = off2_s2p - half
let off_margins[5] = half - off2_s2n
let off_margins[6] = off2_tsp - half
let off_margins[7] = half - off2_tsn
let on_margins = vector(8)
let on_margins[0] = half - on1_s2p
let on_margins[1] = on1_s2n - half
let on_margins[2] = half - on1_tsp
let on_margins[3] = on1_tsn - half
let on_margins[4] = half - on2_s2p
let on_margins[5] = on2_s2n - half
let on_margins[6] = half - on2_tsp
let on_margins[7] = on2_tsn - half
let off_margin = vecmin(off_margins)
let on_margin = vecmin(on_margins)
let latch_margin = min(off_margin, on_margin)
echo "latch_off_margin_v = $&off_margin"
echo "latch_on_margin_v = $&on_margin"
echo "latch_margin_v = $&latch_margin"
.endc
.end
