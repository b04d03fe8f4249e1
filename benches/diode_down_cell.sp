* diode_down alone: capacitance at VDD/2, 1 MHz

vprobe probe 0 dc {vdd/2} ac 1
rprobe probe PAD 50
xdut PAD 0 diode_down

.control
set num_threads=1
save i(vprobe) v(PAD)
ac lin 1 1meg 1meg
let cpad_pf = 1e12 * imag(i(vprobe) / v(PAD)) / (-2 * pi * 1e6)
echo "cpad_pf = $&cpad_pf"
.endc
.end
