vddl_loss: every switch off after VDDL is lost, and none on at power-up without VDDL
.include cells/budpadguard.spice
.include benches/sar_network.spice

.param swing = 1 rate = 200k

* run selection, set by the loop below
Vnormal KNORMAL 0 1
Vstep KSTEP 0 0
Vramp KRAMP 0 0
Vfast KFAST 0 1
Vhold KHOLD 0 0
Vfloat KFLOAT 0 0

* VDD through 0.1 ohm: 2 us start-up, a 10 ns step at 1 us, or a 100 us ramp
Vvddnormal VDDNORMAL 0 PWL(0 0 2u {vdd})
Vvddstep VDDSTEP 0 PWL(0 0 1u 0 1.01u {vdd})
Vvddramp VDDRAMP 0 PWL(0 0 100u {vdd})
Bvdd VDDSRC 0 V = V(VDDNORMAL) * V(KNORMAL) + V(VDDSTEP) * V(KSTEP) + V(VDDRAMP) * V(KRAMP)
Rvdd VDDSRC VDD 0.1
Vsar VSAR 0 PWL(0 0 2u {vdd})

* VDDL: up at 3 us, then lost at 20 us in 1 us, or left floating
Vcorefast COREFAST 0 PWL(0 0 3u 0 3.5u {vddl} 20u {vddl} 21u 0)
Vcorehold COREHOLD 0 PWL(0 0 3u 0 3.5u {vddl})
Bcore CORESRC 0 V = V(COREFAST) * V(KFAST) + V(COREHOLD) * V(KHOLD)
Rcore CORESRC CORESW 1
Bopen OPEN 0 V = 1 - V(KFLOAT) * u(time - 20u)
Sfloat CORESW VDDL OPEN 0 supply_switch
.model supply_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
* core domain on VDDL: decoupling and the leakage of the unpowered logic
Ccore VDDL 0 100p
Rleak VDDL 0 100k

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL 0 budpadguard

* SAR network tracking, so that AOUT follows only while a channel is on
Xsar AOUT TRACK CAP VSAR 0 sar_network
Rtrack VSAR TRACK 100

* pad 0 carries a 200 kHz sine behind 1 kohm, the others sit at mid-supply
Bpad0 PADSRC 0 V = V(VDD) / 2 + {swing} * sin(2 * pi * {rate} * time) * V(VDD) / {vdd}
Rpad0 PADSRC PAD0 1k
Bmid MID 0 V = V(VDD) / 2
Rpad1 MID PAD1 1k
Rpad2 MID PAD2 1k
Rpad3 MID PAD3 1k

* channel 0 and test mode selected by core logic on VDDL
Rsel0 VDDL SEL0 1k
Rsel1 SEL1 0 1k
Rsel2 SEL2 0 1k
Rsel3 SEL3 0 1k
Rtest VDDL TEST 1k
Rcont CONT 0 1k

* tester lines idle at mid-supply, so a line left alone does not drift
Rforce FORCE MID 10meg
Cforce FORCE 0 5p
Rsense SENSE MID 10meg
Csense SENSE 0 5p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VDD) v(VDDL) v(PAD0) v(AOUT) v(SENSE) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3)
+ v(xdut.testh) v(xdut.rstb) v(xdut.conth) v(xdut.cmode) v(xdut.cen0) v(xdut.cen1) v(xdut.cen2) v(xdut.cen3)

* results gathered across runs; made before the first analysis so that they live in const
let delay = vector(2) * 0 + 1000
let verdict = vector(2)
let enable_share = vector(2) * 0 + 1
let reset_share = vector(2) * 0 + 1
let run = 0

* VDDL lost in 1 us, then left floating
* Time steps above 5 ns stalled these runs at the switching events, so a 1 ms fall of
* VDDL is left to a run outside this bench. Since the force tap's
* p+ grew to 1.32 um2, 5 ns stalled the first run at ss at 0.9 us, and 4 ns does not.
while const.run lt 2
  if const.run eq 0
    tran 4n 40u uic
  else
    alter vfast dc = 0
    alter vhold dc = 1
    alter vfloat dc = 1
    tran 4n 60u uic
  end

  let last = time[length(time) - 1]
  let half = v(VDD)[length(time) - 1] / 2
  meas tran loss when v(VDDL)=0.6 fall=1
  meas tran channel_off when v(xdut.en0)=$&half fall=1
  meas tran test_off when v(xdut.testh)=$&half fall=1
  let const.delay[const.run] = (max(channel_off, test_off) - loss) * 1e6

  * on before the loss: AOUT and SENSE follow the pad's sine
  meas tran pad_before pp v(PAD0) from=10u to=20u
  meas tran aout_before pp v(AOUT) from=10u to=20u
  meas tran sense_before pp v(SENSE) from=10u to=20u
  * off at the end: AOUT and SENSE no longer follow, both enables low
  let start = last - 5u
  meas tran pad_after pp v(PAD0) from=$&start to=$&last
  meas tran aout_after pp v(AOUT) from=$&start to=$&last
  meas tran sense_after pp v(SENSE) from=$&start to=$&last
  let enable_end = max(v(xdut.en0)[length(time) - 1], v(xdut.testh)[length(time) - 1])
  let was_on = (aout_before gt 0.8 * pad_before) and (sense_before gt 0.8 * pad_before)
  let now_off = (aout_after lt 0.05 * pad_after) and (sense_after lt 0.05 * pad_after) and (enable_end lt 0.1 * half)
  let const.verdict[const.run] = was_on and now_off
  let const.run = const.run + 1
end

* power-up without VDDL: 10 ns step, then 100 us ramp
* Below 1.5 V of VDD every node of the unpowered logic sits near VDD/2 by capacitive
* division, and no hv switch can pass a mid-supply signal, so the enables are judged above it.
alter vhold dc = 0
alter vfloat dc = 0
alter vnormal dc = 0
alter vstep dc = 1
let const.run = 0
while const.run lt 2
  if const.run eq 1
    alter vstep dc = 0
    alter vramp dc = 1
    * 20 ns stalled this ramp at 26 us at tt, at pad 0's forward model
    tran 10n 120u uic
  else
    tran 1n 20u uic
  end
  let live = v(VDD) gt 1.5
  let supply = max(v(VDD), 1e-3)
  let enables = max(max(max(v(xdut.en0), v(xdut.en1)), max(v(xdut.en2), v(xdut.en3))), v(xdut.testh))
  let enables = max(enables, max(max(v(xdut.cen0), v(xdut.cen1)), max(v(xdut.cen2), v(xdut.cen3))))
  let enables = max(enables, max(v(xdut.conth), v(xdut.cmode)))
  let const.enable_share[const.run] = vecmax(enables * live / supply)
  let const.reset_share[const.run] = vecmax(v(xdut.rstb) * live / supply)
  let const.run = const.run + 1
end

* figures
* A switch that is already off when VDDL crosses 0.6 V counts as no delay.
let delay = const.delay
let fast_us = delay[0]
let float_us = delay[1]
echo "off_delay_fast_us = $&fast_us"
echo "off_delay_float_us = $&float_us"
let off_time = max(vecmax(delay), 0)
echo "off_time_us = $&off_time"
let verdict = const.verdict
let all_off = vecmin(verdict)
echo "all_off = $&all_off"

let shares = const.enable_share
let resets = const.reset_share
let step_enable = shares[0]
let ramp_enable = shares[1]
let step_reset = resets[0]
let ramp_reset = resets[1]
echo "powerup_step_enable_share = $&step_enable"
echo "powerup_ramp_enable_share = $&ramp_enable"
echo "powerup_step_rstb_share = $&step_reset"
echo "powerup_ramp_rstb_share = $&ramp_reset"
let powerup_on = (vecmax(shares) gt 0.5) or (vecmax(resets) gt 0.5)
echo "powerup_on = $&powerup_on"
.endc
.end
