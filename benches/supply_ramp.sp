* Supply current of the macro's four protection cores during a slow ramp

.include cells/pad_core.spice

* 0 to 3.6 V in 100 us through 0.1 ohm
vsupply supply 0 pwl(0 0 100u 3.6)
rsupply supply vdd 0.1

* four pad cells abutted on the rails
xpad0 pad0 int0 tap0 ftap0 vdd vdd01 0 vss01 pad_core
xpad1 pad1 int1 tap1 ftap1 vdd01 vdd12 vss01 vss12 pad_core
xpad2 pad2 int2 tap2 ftap2 vdd12 vdd23 vss12 vss23 pad_core
xpad3 pad3 int3 tap3 ftap3 vdd23 vdd_end vss23 vss_end pad_core

* inputs held at ground by their 1 kohm sources
rsource0 pad0 0 1k
rsource1 pad1 0 1k
rsource2 pad2 0 1k
rsource3 pad3 0 1k

* next stages: off channel on INT, off sense switch on TAP (estimated)
cchannel0 int0 0 100f
cchannel1 int1 0 100f
cchannel2 int2 0 100f
cchannel3 int3 0 100f
csense0 tap0 0 20f
csense1 tap1 0 20f
csense2 tap2 0 20f
csense3 tap3 0 20f

.option method=gear
.control
set num_threads=1
save i(vsupply) v(vdd) v(xpad0.clamp_vdd) v(xpad0.xclamp.timer) v(xpad0.xclamp.gate)
tran 50n 120u
let supply_current = -i(vsupply)
meas tran peak_current max supply_current from=0 to=120u
let clamp_current_ma = 1e3 * peak_current
echo "clamp_current_ma = $&clamp_current_ma"
let lag = v(xpad0.clamp_vdd) - v(xpad0.xclamp.timer)
meas tran timer_lag_v max lag from=0 to=100u
meas tran gate_peak_v max v(xpad0.xclamp.gate) from=0 to=120u
.endc
.end
