* human-body discharge tester

.subckt hbm_tester PIN GND vzap=2000
Cesd charged GND 100p ic={vzap}

* relay closing: conductance sweeps 1e-12 S to 10 S, log-linear over 0.15 ns
Brelay charged released I = V(charged, released) * pow(10, -12 + 13 * min(max(time / 0.15n, 0), 1))

Resd released coil 1.5k
Cs released coil 1p
Ls coil PIN 5u
Ct PIN GND 10p
.ends hbm_tester
