test_switch_off: an off test switch with its lines swept 0.8 V past either rail

* supplies ramp from zero so the switch's latches start defined; TEST and SEL held low
Vvdd VDD 0 PWL(0 0 2u {vdd})

* line A swept slowly down to 0.8 V below VSS, up to 0.8 V above VDD and back, from 1 kohm;
* line B held at VSS or VDD through a current meter
Vsweep SWEEP 0 PWL(0 0 20u 0 40u -0.8 140u {vdd + 0.8} 240u -0.8)
Rsweep SWEEP A 1k
Xdut A B 0 0 VDD 0 test_switch
Vline B 0 0

* the same with line B at VDD
Rsweep2 SWEEP A2 1k
Xdut2 A2 B2 0 0 VDD 0 test_switch
Vline2 B2 VDD2 0
Vvdd2 VDD2 0 PWL(0 0 2u {vdd})

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(A) i(Vline) i(Vline2)
tran 20n 240u
let through_low = abs(i(Vline))
let through_high = abs(i(Vline2))
meas tran low_ua max through_low from=20u to=240u
meas tran high_ua max through_high from=20u to=240u
let off_current_ua = max(low_ua, high_ua) * 1e6
echo "off_current_ua = $&off_current_ua"
.endc
.end
