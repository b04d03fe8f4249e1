vddl_fall: channel and test enables off after a 1 ms fall of VDDL, on the select path alone

* The whole macro stalls at the switching events of so slow a fall, so the select path runs
* alone: the detector, the five shifters and the drivers they load.

Vvdd VDD 0 {vdd}

* VDDL up from 2 us to 4 us, then down to zero in 1 ms from 20 us, from a 10 ohm source
Vcore CORESRC 0 PWL(0 0 2u 0 4u {vddl} 20u {vddl} 1.02m 0)
Rcore CORESRC VDDL 10
* core domain on VDDL: decoupling and the leakage of the unpowered logic
Ccore VDDL 0 100p
Rleak VDDL 0 100k

Xdetector VDDL RSTB VDD 0 vddl_detector

* channel 0 and test selected by core logic on VDDL, the other selects low
Rsel0 VDDL SEL0 1k
Rtest VDDL TEST 1k
Xshift0 SEL0 EN0 ENB0 RSTB VDD VDDL 0 level_shifter
Xshift1 0 EN1 ENB1 RSTB VDD VDDL 0 level_shifter
Xshift2 0 EN2 ENB2 RSTB VDD VDDL 0 level_shifter
Xshift3 0 EN3 ENB3 RSTB VDD VDDL 0 level_shifter
Xshiftt TEST TESTH TESTHB RSTB VDD VDDL 0 level_shifter

* loads: channel 0 from a pad at mid-supply, and pad 0's sense switch
Bmid MID 0 V = V(VDD) / 2
Rpad MID PAD 1k
Xlevel PAD PADHIGH PADLOW VDD 0 pad_level
Xchan PAD AOUT EN0 ENB0 PADHIGH PADLOW VDD 0 channel
Raout AOUT 0 1meg
Xsense PAD SENSE TESTH EN0 VDD 0 test_switch
Rsense SENSE MID 10meg

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VDD) v(VDDL) v(EN0) v(TESTH) v(RSTB)
tran 20n 1.1m

let half = v(VDD)[0] / 2
meas tran channel_on find v(EN0) at=15u
meas tran test_on find v(TESTH) at=15u
meas tran loss when v(VDDL)=0.6 fall=1
meas tran channel_off when v(EN0)=$&half fall=1
meas tran test_off when v(TESTH)=$&half fall=1
let slow_fall_us = (max(channel_off, test_off) - loss) * 1e6
let off_time = max(slow_fall_us, 0)
echo "slow_fall_off_time_us = $&off_time"
* the same counted from the detector's own trip (RSTB falling), the time the detector states
meas tran trip when v(RSTB)=$&half fall=1
let after_trip = max((max(channel_off, test_off) - trip) * 1e6, 0)
echo "slow_fall_off_after_trip_us = $&after_trip"
meas tran trip_vddl find v(VDDL) when v(RSTB)=$&half fall=1
echo "slow_fall_trip_v = $&trip_vddl"

let last = length(time) - 1
let was_on = (channel_on gt 0.9 * 2 * half) and (test_on gt 0.9 * 2 * half)
let now_off = (v(EN0)[last] lt 0.1 * half) and (v(TESTH)[last] lt 0.1 * half)
let slow_fall_all_off = was_on and now_off
echo "slow_fall_all_off = $&slow_fall_all_off"
.endc
.end
