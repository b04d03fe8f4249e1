* channel on-resistance against signal level, and its capacitance

.param vmid={vdd/2}

* supplies and controls, channel on
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0

* resistance sweep, IN from 0.2 V to VDD-0.2 V, OUT held 10 mV below IN
Vsweep unit 0 0.5
Vbase base 0 0.2
Escale in base unit 0 {vdd-0.4}
Efollow follow 0 in 0 1
Vstep follow out 0.01
Xsweep in out en enb vdd 0 vdd 0 channel

* capacitance at 1 MHz, OUT left open
Vac acin 0 dc {vmid} ac 1
Xac acin acout en enb vdd 0 vdd 0 channel

.option method=gear
.control
set num_threads=1
save i(vstep) v(in) v(xsweep.mid) i(vac)

dc vsweep 0 1 0.01
let current = abs(i(vstep))
let resistance = 0.01/current
let resistance_s1 = abs(v(in) - v(xsweep.mid))/current
let resistance_s2 = resistance - resistance_s1
let channel_dr = vecmax(resistance) - vecmin(resistance)
let s1_dr = vecmax(resistance_s1) - vecmin(resistance_s1)
let s2_dr = vecmax(resistance_s2) - vecmin(resistance_s2)
let channel_rmax = vecmax(resistance)
let channel_rmin = vecmin(resistance)
echo "channel_rmin_ohm = $&channel_rmin"
echo "channel_rmax_ohm = $&channel_rmax"
echo "s1_dr_ohm = $&s1_dr"
echo "s2_dr_ohm = $&s2_dr"
echo "channel_dr_ohm = $&channel_dr"

* the curve for the datasheet: IN, then the channel, S1 and S2 resistances
wrdata switch_rv.txt v(in) resistance resistance_s1 resistance_s2

ac lin 1 1meg 1meg
let channel_c = abs(imag(i(vac)))/(2*pi*1e6)*1e12
let channel_drc = dc1.channel_dr*channel_c
echo "channel_c_pf = $&channel_c"
echo "channel_drc_ps = $&channel_drc"
.endc
.end
