* Rail clamp: drop at 0.33 A with its gate at the rail, and leakage

* drop: the timer held at VSS, so the inverters drive the clamp gate to VDD
xdrop drop 0 rail_clamp
vtimer_low xdrop.timer 0 0
idrop 0 drop 0

* leakage: one clamp powered by a slow ramp to VDD, then settled
xleak leak 0 rail_clamp
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply leak 0.1

.option method=gear
.control
set num_threads=1
save v(drop) v(xdrop.gate) i(vsupply)
dc idrop 0.30 0.36 0.01
meas dc clamp_v_at_0a33 find v(drop) at=0.33
meas dc clamp_gate_v_at_0a33 find v(xdrop.gate) at=0.33

tran 100n 300u
meas tran supply_current avg i(vsupply) from=280u to=300u
let clamp_leak_ua = -1e6 * supply_current
echo "clamp_leak_ua = $&clamp_leak_ua"
.endc
.end
