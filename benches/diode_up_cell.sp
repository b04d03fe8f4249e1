* diode_up alone: capacitance at VDD/2, 1 MHz

vdd VDD 0 {vdd}
vprobe probe 0 dc {vdd/2} ac 1
rprobe probe PAD 50
xdut PAD VDD diode_up

.control
set num_threads=1
save i(vprobe) v(PAD)
ac lin 1 1meg 1meg
let cpad_pf = 1e12 * imag(i(vprobe) / v(PAD)) / (-2 * pi * 1e6)
echo "cpad_pf = $&cpad_pf"
.endc
.end
