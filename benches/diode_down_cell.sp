* diode_down alone: forward drop at its kit-equivalent area, and capacitance at VDD/2

* forward-model area from the drawn stripes, written by make layout
.include ../build/layout/pad_core_drawn.spice

vdd VDD 0 {vdd}

* 1.33 A pulled out of the pad from VSS through the drawn transistor and its forward model
vsweep sweep 0 0
xdrop drop 0 diode_down
ddrop 0 drop esd_fwd_n area={area_down_fwd}
gdrop drop 0 sweep 0 1

* capacitance through 50 ohm
vprobe probe 0 dc {vdd/2} ac 1
rprobe probe PAD 50
xdut PAD 0 diode_down

.option method=gear
.control
set num_threads=1
save i(vprobe) v(PAD) v(drop)
dc vsweep 0.01 1.34 0.01
let forward = -v(drop)
meas dc drop_1a33_v find forward at=1.33
ac lin 1 1meg 1meg
let cpad_pf = 1e12 * imag(i(vprobe) / v(PAD)) / (-2 * pi * 1e6)
echo "cpad_pf = $&cpad_pf"
.endc
.end
