vddl_detector: trip points of the VDDL-present detector on a slow VDDL ramp

Vvdd VDD 0 {vdd}

* VDDL up to its level and back down, 100 us each way, from a 1 kohm source
Vvddlsrc VDDLSRC 0 PWL(0 0 20u 0 120u {vddl} 170u {vddl} 270u 0)
Rvddl VDDLSRC VDDL 1k

Xdut VDDL RSTB VDD 0 vddl_detector

* load: the five select level shifters of the macro
Xshift0 0 en0 enb0 RSTB VDD VDDL 0 level_shifter
Xshift1 0 en1 enb1 RSTB VDD VDDL 0 level_shifter
Xshift2 0 en2 enb2 RSTB VDD VDDL 0 level_shifter
Xshift3 0 en3 enb3 RSTB VDD VDDL 0 level_shifter
Xshiftt 0 ent enbt RSTB VDD VDDL 0 level_shifter

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(VDDL) v(RSTB) v(VDD)
tran 20n 290u

let half = v(VDD)[0] / 2
meas tran release_v find v(VDDL) when v(RSTB)=$&half rise=1
meas tran trip_v find v(VDDL) when v(RSTB)=$&half fall=1
echo "release_v = $&release_v"
echo "trip_v = $&trip_v"
let hysteresis = release_v - trip_v
echo "hysteresis_v = $&hysteresis"
.endc
.end
