* Drawn rail clamp: drop at 0.33 A with its gate at the rail

* the timer held at VSS, so the inverters drive the clamp gate to VDD
xdrop drop 0 rail_clamp
vtimer_low xdrop.timer 0 0
idrop 0 drop 0

.option method=gear
.control
set num_threads=1
save v(drop) v(xdrop.gate)
dc idrop 0.30 0.36 0.01
meas dc clamp_v_at_0a33 find v(drop) at=0.33
meas dc clamp_gate_v_at_0a33 find v(xdrop.gate) at=0.33
.endc
.end
