pad_cell: capacitance the drawn pad cell puts on PAD, 1 MHz, VDD/2

Vvdd VDD 0 {vdd}
Vprobe PROBE 0 dc {vdd/2} ac 1
Rprobe PROBE PAD 50

* channel, sense and force lines open, as behind off switches
Xdut PAD INT TAP FTAP VDD 0 pad_cell

.option method=gear
.control
set num_threads=1
save i(Vprobe)
ac lin 1 1meg 1meg
let cell_c = abs(imag(i(Vprobe))) / (2 * pi * 1e6) * 1e12
echo "pad_cell_pf = $&cell_c"
.endc
.end
