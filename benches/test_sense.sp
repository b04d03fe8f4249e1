test_sense: sense error against pad 0 with 100 uA forced either way, pad held and open, and continuity
.include cells/budpadguard.spice
.include benches/sar_network.spice

* supplies ramp from zero, so every latch starts from the detector's reset
Vvdd VDD 0 PWL(0 0 2u {vdd})
Vvddl VDDL 0 PWL(0 0 2.5u 0 3u {vddl})
Vsar VSAR 0 PWL(0 0 2u {vdd})

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL 0 budpadguard

* SAR network in hold
Xsar AOUT TRACK CAP VSAR 0 sar_network
Rtrack TRACK 0 100

* pad 0 behind 1 kohm at a share of VDD plus an offset, both following the supply ramp;
* the loop below sets the level and opens the pad
Vshare SHARE 0 0
Voffset OFFSET 0 0.2
Bpad0 PADSRC 0 V = V(VDD) * (V(SHARE) + V(OFFSET) / {vdd})
Rpad0 PADSRC PAD0 1k
* the other pads at mid-supply behind 1 kohm
Bmid MID 0 V = V(VDD) / 2
Rpad1 MID PAD1 1k
Rpad2 MID PAD2 1k
Rpad3 MID PAD3 1k

* channel 0 and test mode selected from core logic at VDDL
Rsel0 VDDL SEL0 1k
Rsel1 SEL1 0 1k
Rsel2 SEL2 0 1k
Rsel3 SEL3 0 1k
Rtest VDDL TEST 1k

* CONT from core logic as well, raised by the loop below for the continuity case
Vcontinuity CONTINUITY 0 0
Bcont CONTSRC 0 V = V(VDDL) * V(CONTINUITY)
Rcont CONTSRC CONT 1k

* tester: force current with 20 ns edges, 1 Gohm output, 5 pF of line; meter of 10 Mohm and 5 pF
Iforce 0 FORCE PWL(0 0 5u 0 5.02u 100u 8u 100u 8.02u -100u 11u -100u)
Rforce FORCE 0 1g
Cforce FORCE 0 5p
Rmeter SENSE 0 10meg
Cmeter SENSE 0 5p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VDD) v(SENSE) v(PAD0) @r.xdut.xpad0.rup[i] @r.xdut.xpad0.rdown[i]

* results gathered across runs; made before the first analysis so that they live in const
let errors = vector(10) * 0 + 1000
let pads = vector(10)
let case = 0

* test mode: pad 0 at 0.2 V, mid-supply and VDD - 0.2 V, then open;
* continuity mode: pad 0 open, forced at its own tap
while const.case < 5
  if const.case = 1
    alter vshare dc = 0.5
    alter voffset dc = 0
  end
  if const.case = 2
    alter vshare dc = 1
    alter voffset dc = -0.2
  end
  if const.case = 3
    alter vshare dc = 0.5
    alter voffset dc = 0
    alter rpad0 resistance = 1e12
  end
  if const.case = 4
    alter vcontinuity dc = 1
  end
  tran 2n 11u uic

  let diff = v(SENSE) - v(PAD0)
  meas tran error_pos avg diff from=7.7u to=8u
  meas tran error_neg avg diff from=10.7u to=11u
  meas tran pad_pos avg v(PAD0) from=7.7u to=8u
  meas tran pad_neg avg v(PAD0) from=10.7u to=11u
  let index = 2 * const.case
  let const.errors[index] = abs(error_pos) * 1e3
  let const.errors[index + 1] = abs(error_neg) * 1e3
  let const.pads[index] = pad_pos
  let const.pads[index + 1] = pad_neg
  let const.case = const.case + 1
end

* continuity mode: current through pad 0's primary diodes, both gated junctions and forward models
meas tran up_pos avg @r.xdut.xpad0.rup[i] from=7.7u to=8u
meas tran down_neg avg @r.xdut.xpad0.rdown[i] from=10.7u to=11u

* figures
let errors = const.errors
let pads = const.pads
let low_pos = errors[0]
let low_neg = errors[1]
let mid_pos = errors[2]
let mid_neg = errors[3]
let high_pos = errors[4]
let high_neg = errors[5]
let open_pos = errors[6]
let open_neg = errors[7]
echo "error_low_pos_mv = $&low_pos"
echo "error_low_neg_mv = $&low_neg"
echo "error_mid_pos_mv = $&mid_pos"
echo "error_mid_neg_mv = $&mid_neg"
echo "error_high_pos_mv = $&high_pos"
echo "error_high_neg_mv = $&high_neg"
echo "error_open_pos_mv = $&open_pos"
echo "error_open_neg_mv = $&open_neg"
let test_errors = errors[0,7]
let worst = vecmax(test_errors)
echo "error_mv = $&worst"
let open_pad_pos = pads[6]
let open_pad_neg = pads[7]
echo "pad_open_pos_v = $&open_pad_pos"
echo "pad_open_neg_v = $&open_pad_neg"

* continuity mode
let continuity_pos = errors[8]
let continuity_neg = errors[9]
echo "error_continuity_pos_mv = $&continuity_pos"
echo "error_continuity_neg_mv = $&continuity_neg"
let continuity_worst = max(continuity_pos, continuity_neg)
echo "error_continuity_mv = $&continuity_worst"
let continuity_pad_pos = pads[8]
let continuity_pad_neg = pads[9]
echo "pad_continuity_pos_v = $&continuity_pad_pos"
echo "pad_continuity_neg_v = $&continuity_pad_neg"

* forced current that reaches the pad's own diodes, out of 100 uA each way
let diode_pos = up_pos * 1e6
let diode_neg = -down_neg * 1e6
echo "diode_current_pos_ua = $&diode_pos"
echo "diode_current_neg_ua = $&diode_neg"
let diode_worst = min(diode_pos, diode_neg)
echo "diode_current_ua = $&diode_worst"
.endc
.end
