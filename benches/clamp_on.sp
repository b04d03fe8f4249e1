* Rail clamp on-time after a 10 ns supply step

* 3.3 V step in 10 ns through 0.1 ohm
vstep step 0 pwl(0 0 100n 0 110n 3.3)
rstep step vdd1 0.1

* clamp under test and the other three clamps of the macro's rail,
* 0.1 ohm apart (estimated wire load of the rail between pad cells)
x1 vdd1 0 rail_clamp
rrail12 vdd1 vdd2 0.1
x2 vdd2 0 rail_clamp
rrail23 vdd2 vdd3 0.1
x3 vdd3 0 rail_clamp
rrail34 vdd3 vdd4 0.1
x4 vdd4 0 rail_clamp

bhalf half 0 v=0.5*v(vdd1)
btau tau_level 0 v=0.4*v(vdd1)

.option method=gear
.control
set num_threads=1
save v(vdd1) v(half) v(tau_level) v(x1.gate) v(x1.timer)
tran 2n 20u 0 10n
meas tran gate_rise when v(x1.gate)=v(half) rise=1 td=101n
meas tran gate_fall when v(x1.gate)=v(half) fall=last
let on_time_ns = 1e9 * (gate_fall - gate_rise)
echo "on_time_ns = $&on_time_ns"
meas tran timer_tau when v(x1.timer)=v(tau_level) rise=1 td=101n
* timer time constant, from the step midpoint to 40% of VDD
let timer_tau_us = 1e6 * (timer_tau - 105n) / ln(1 / 0.6)
echo "timer_tau_us = $&timer_tau_us"
meas tran vdd_at_2v7 when v(vdd1)=2.7 rise=1
meas tran gate_at_2v7 when v(x1.gate)=2.7 rise=1
let gate_delay_ns = 1e9 * (gate_at_2v7 - vdd_at_2v7)
echo "gate_delay_ns = $&gate_delay_ns"
.endc
.end
