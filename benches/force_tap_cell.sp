* force tap alone: capacitance seen from the pad at VDD/2, 1 MHz, TAP open, and the
* series resistance from the pad to TAP at VDD/2

vdd VDD 0 {vdd}
vprobe probe 0 dc {vdd/2} ac 1
rprobe probe PAD 50
xdut PAD TAP VDD 0 force_tap

vseries PADR 0 {vdd/2 + 0.01}
vtap TAPR 0 {vdd/2}
xseries PADR TAPR VDD 0 force_tap

.control
set num_threads=1
save i(vprobe) v(PAD) i(vseries)
op
let series_ohm = -0.01 / i(vseries)
echo "series_ohm = $&series_ohm"
ac lin 1 1meg 1meg
let cpad_pf = 1e12 * imag(i(vprobe) / v(PAD)) / (-2 * pi * 1e6)
echo "cpad_pf = $&cpad_pf"
.endc
.end
