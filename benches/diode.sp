* Primary diodes: forward drop, finger equivalence and capacitance

* forward-model areas in um2 from the drawn stripes, kit-equivalent and drawn, written by make layout
.include ../build/layout/pad_core_drawn.spice
.param area_up_equivalent={area_up_fwd} area_down_equivalent={area_down_fwd}

* forward current, swept as a voltage and applied by transconductance
vsweep sweep 0 0

* up diode: PSP alone, kit ESD model alone, both as in the pad core
xup_psp up_psp 0 diode_up
gup_psp 0 up_psp sweep 0 1
dup_kit up_kit 0 diodevdd_mod area={area_up_equivalent}
gup_kit 0 up_kit sweep 0 1
xup_both up_both 0 diode_up
dup_both up_both 0 esd_fwd_p area={area_up_equivalent}
gup_both 0 up_both sweep 0 1

* down diode: current pulled out of the pad
xdown_psp down_psp 0 diode_down
gdown_psp down_psp 0 sweep 0 1
ddown_kit 0 down_kit diodevss_mod area={area_down_equivalent}
gdown_kit down_kit 0 sweep 0 1
xdown_both down_both 0 diode_down
ddown_both 0 down_both esd_fwd_n area={area_down_equivalent}
gdown_both down_both 0 sweep 0 1

* the same at the drawn areas
xup_drawn up_drawn 0 diode_up
dup_drawn up_drawn 0 esd_fwd_p area={area_up_drawn}
gup_drawn 0 up_drawn sweep 0 1
xdown_drawn down_drawn 0 diode_down
ddown_drawn 0 down_drawn esd_fwd_n area={area_down_drawn}
gdown_drawn down_drawn 0 sweep 0 1

* finger equivalence: four gates of the primaries' stripes as one ng=4 instance and as four
* single-gate instances, each gate with a 1.26 um by 15.4 um (p+) or 11.15 um (n+) junction on both sides
xup_ng up_ng 0 up_ng 0 sg13_hv_pmos w=5.04u l=0.5u ng=4 as=77.62p ad=77.62p ps=133.28u pd=133.28u
gup_ng 0 up_ng sweep 0 1
xup_f1 up_fingers 0 up_fingers 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
xup_f2 up_fingers 0 up_fingers 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
xup_f3 up_fingers 0 up_fingers 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
xup_f4 up_fingers 0 up_fingers 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
gup_fingers 0 up_fingers sweep 0 1
xdown_ng down_ng 0 down_ng 0 sg13_hv_nmos w=5.04u l=0.6u ng=4 as=56.20p ad=56.20p ps=99.28u pd=99.28u
gdown_ng down_ng 0 sweep 0 1
xdown_f1 down_fingers 0 down_fingers 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
xdown_f2 down_fingers 0 down_fingers 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
xdown_f3 down_fingers 0 down_fingers 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
xdown_f4 down_fingers 0 down_fingers 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
gdown_fingers down_fingers 0 sweep 0 1

* the same pairs with the forward models across them, at the four gates' share of the area
.param area_up_four={area_up_equivalent * 4 / 7} area_down_four={area_down_equivalent * 4 / 7}
xup_ng_both up_ng_both 0 up_ng_both 0 sg13_hv_pmos w=5.04u l=0.5u ng=4 as=77.62p ad=77.62p ps=133.28u pd=133.28u
dup_ng_both up_ng_both 0 esd_fwd_p area={area_up_four}
gup_ng_both 0 up_ng_both sweep 0 1
xup_fb1 up_fingers_both 0 up_fingers_both 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
xup_fb2 up_fingers_both 0 up_fingers_both 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
xup_fb3 up_fingers_both 0 up_fingers_both 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
xup_fb4 up_fingers_both 0 up_fingers_both 0 sg13_hv_pmos w=1.26u l=0.5u ng=1 as=19.40p ad=19.40p ps=33.32u pd=33.32u
dup_fingers_both up_fingers_both 0 esd_fwd_p area={area_up_four}
gup_fingers_both 0 up_fingers_both sweep 0 1
xdown_ng_both down_ng_both 0 down_ng_both 0 sg13_hv_nmos w=5.04u l=0.6u ng=4 as=56.20p ad=56.20p ps=99.28u pd=99.28u
ddown_ng_both 0 down_ng_both esd_fwd_n area={area_down_four}
gdown_ng_both down_ng_both 0 sweep 0 1
xdown_fb1 down_fingers_both 0 down_fingers_both 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
xdown_fb2 down_fingers_both 0 down_fingers_both 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
xdown_fb3 down_fingers_both 0 down_fingers_both 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
xdown_fb4 down_fingers_both 0 down_fingers_both 0 sg13_hv_nmos w=1.26u l=0.6u ng=1 as=14.05p ad=14.05p ps=24.82u pd=24.82u
ddown_fingers_both 0 down_fingers_both esd_fwd_n area={area_down_four}
gdown_fingers_both down_fingers_both 0 sweep 0 1

* finger equivalence of the clamp transistor's channel, gate and drain at 3.0 V
vclamp_ng clamp_ng 0 3.0
xclamp_ng clamp_ng clamp_ng 0 0 sg13_hv_nmos w=100u l=0.6u ng=10
vclamp_fingers clamp_fingers 0 3.0
xclamp_f1 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f2 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f3 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f4 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f5 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f6 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f7 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f8 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f9 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1
xclamp_f10 clamp_fingers clamp_fingers 0 0 sg13_hv_nmos w=10u l=0.6u ng=1

* capacitance at VDD/2, probed through 50 ohm
vdd vdd 0 {vdd}
vprobe_up probe_up 0 dc {vdd/2} ac 1
rprobe_up probe_up cup 50
xcup cup vdd diode_up
vprobe_down probe_down 0 dc {vdd/2} ac 1
rprobe_down probe_down cdown 50
xcdown cdown 0 diode_down

* secondary and sense-tap protection seen from the pad, their far ends open
vprobe_secondary probe_secondary 0 dc {vdd/2} ac 1
rprobe_secondary probe_secondary csecondary 50
xcsecondary csecondary secondary_int vdd 0 secondary
vprobe_sense probe_sense 0 dc {vdd/2} ac 1
rprobe_sense probe_sense csense 50
xcsense csense sense_tap vdd 0 sense_tap

.option method=gear
.control
set num_threads=1
save v(up_psp) v(up_kit) v(up_both) v(down_psp) v(down_kit) v(down_both) v(up_drawn) v(down_drawn)
+ v(up_ng) v(up_fingers) v(down_ng) v(down_fingers)
+ v(up_ng_both) v(up_fingers_both) v(down_ng_both) v(down_fingers_both)
+ i(vprobe_up) v(cup) i(vprobe_down) v(cdown) i(vprobe_secondary) v(csecondary)
+ i(vprobe_sense) v(csense) i(vclamp_ng) i(vclamp_fingers)
dc vsweep 0.005 1.34 0.005

let up_psp = v(up_psp)
let up_kit = v(up_kit)
let up_both = v(up_both)
let down_psp = -v(down_psp)
let down_kit = -v(down_kit)
let down_both = -v(down_both)
meas dc up_psp_0a01_v find up_psp at=0.01
meas dc up_psp_0a1_v find up_psp at=0.1
meas dc up_psp_1a33_v find up_psp at=1.33
meas dc up_kit_0a01_v find up_kit at=0.01
meas dc up_kit_0a1_v find up_kit at=0.1
meas dc up_kit_1a33_v find up_kit at=1.33
meas dc up_both_0a01_v find up_both at=0.01
meas dc up_both_0a1_v find up_both at=0.1
meas dc up_both_1a33_v find up_both at=1.33
meas dc down_psp_0a01_v find down_psp at=0.01
meas dc down_psp_0a1_v find down_psp at=0.1
meas dc down_psp_1a33_v find down_psp at=1.33
meas dc down_kit_0a01_v find down_kit at=0.01
meas dc down_kit_0a1_v find down_kit at=0.1
meas dc down_kit_1a33_v find down_kit at=1.33
meas dc down_both_0a01_v find down_both at=0.01
meas dc down_both_0a1_v find down_both at=0.1
meas dc down_both_1a33_v find down_both at=1.33
let up_drawn = v(up_drawn)
let down_drawn = -v(down_drawn)
meas dc up_drawn_1a33_v find up_drawn at=1.33
meas dc down_drawn_1a33_v find down_drawn at=1.33

* finger equivalence over the whole sweep, relative to the ng instance
let up_error = abs(v(up_fingers) - v(up_ng)) / abs(v(up_ng))
let down_error = abs(v(down_fingers) - v(down_ng)) / abs(v(down_ng))
let up_error_max = vecmax(up_error)
let down_error_max = vecmax(down_error)
let ng_match = 100 * max(up_error_max, down_error_max)
echo "ng_match_pct = $&ng_match"
let up_error_both = abs(v(up_fingers_both) - v(up_ng_both)) / abs(v(up_ng_both))
let down_error_both = abs(v(down_fingers_both) - v(down_ng_both)) / abs(v(down_ng_both))
let ng_match_both = 100 * max(vecmax(up_error_both), vecmax(down_error_both))
echo "ng_match_both_pct = $&ng_match_both"

op
let clamp_ng = -i(vclamp_ng)
let clamp_fingers = -i(vclamp_fingers)
let clamp_match = 100 * abs(clamp_fingers - clamp_ng) / clamp_ng
echo "ng_match_clamp_pct = $&clamp_match"

ac lin 1 1meg 1meg
let cup = imag(i(vprobe_up) / v(cup)) / (-2 * pi * 1e6)
let cdown = imag(i(vprobe_down) / v(cdown)) / (-2 * pi * 1e6)
let cup_pf = cup * 1e12
let cdown_pf = cdown * 1e12
echo "cup_pf = $&cup_pf"
echo "cdown_pf = $&cdown_pf"
let csecondary_pf = 1e12 * imag(i(vprobe_secondary) / v(csecondary)) / (-2 * pi * 1e6)
let csense_pf = 1e12 * imag(i(vprobe_sense) / v(csense)) / (-2 * pi * 1e6)
echo "csecondary_pf = $&csecondary_pf"
echo "csense_pf = $&csense_pf"
.endc
.end
