level_shifter: delay and static current of one select shifter on its real load

* supplies; the shifter has its own VDD source so its current is seen alone
Vvdd VDD 0 {vdd}
Vvddls VDDLS 0 {vdd}
Vvddl VDDL 0 {vddl}

* select from a core gate at VDDL, 2 kohm output, 0.5 ns edges
Vsel SELSRC 0 PWL(0 0 1u 0 1.0005u {vddl} 2u {vddl} 2.0005u 0)
Rsel SELSRC SEL 2k

* reset from the real detector
Xdetector VDDL RSTB VDD 0 vddl_detector

Xdut SEL EN ENB RSTB VDDLS VDDL 0 level_shifter

* load: one channel's drivers and one sense switch's logic
Xlevel PAD PADHIGH PADLOW VDD 0 pad_level
Xchan PAD AOUT EN ENB PADHIGH PADLOW VDD 0 channel
Xsense PAD SENSE VDD EN VDD 0 test_switch
Vpad PAD 0 {vdd/2}
Raout AOUT 0 1meg
Rsense SENSE 0 10meg

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(SEL) v(EN) v(VDD) v(VDDL) i(Vvddls) i(Vvddl)
tran 0.1n 3u

let halfl = v(VDDL)[0] / 2
let half = v(VDD)[0] / 2
meas tran rise_s trig v(SEL) val=$&halfl rise=1 targ v(EN) val=$&half rise=1
meas tran fall_s trig v(SEL) val=$&halfl fall=1 targ v(EN) val=$&half fall=1
let rise = rise_s * 1e9
let fall = fall_s * 1e9
echo "ls_rise_ns = $&rise"
echo "ls_fall_ns = $&fall"
let worst = max(rise, fall)
echo "ls_delay_ns = $&worst"

* static current, each state after settling
meas tran supply_low avg i(Vvddls) from=0.8u to=0.95u
meas tran core_low avg i(Vvddl) from=0.8u to=0.95u
meas tran supply_high avg i(Vvddls) from=1.8u to=1.95u
meas tran core_high avg i(Vvddl) from=1.8u to=1.95u
let static_low = -1e6 * (supply_low + core_low)
let static_high = -1e6 * (supply_high + core_high)
echo "ls_static_low_ua = $&static_low"
echo "ls_static_high_ua = $&static_high"
let static = max(static_low, static_high)
echo "ls_static_ua = $&static"
.endc
.end
