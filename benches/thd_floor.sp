* THD measurement floor on an ideal RC

.param vmid={vdd/2} amplitude={vdd/2-0.2}

Vsig source 0 sin({vmid} {amplitude} 100k)
Rsource source cap 1k
Csample cap 0 4p

.option method=gear
.control
set num_threads=1
save v(cap)

* two periods to settle, six measured on a 10 ns grid
tran 10n 80u 20u 10n
linearize v(cap)
wrdata thd_wave.txt v(cap)
.endc
.end
