static_current: VDD and VDDL current of the idle macro, pads at mid-supply
.include cells/budpadguard.spice
.include benches/sar_network.spice

* supplies on from the operating point, so the clamp timers start charged
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vsar VSAR 0 {vdd}

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL 0 budpadguard
Xsar AOUT TRACK CAP VSAR 0 sar_network
Rtrack VSAR TRACK 100

* pads at mid-supply behind 1 kohm, channel 0 selected
Vmid MID 0 {vdd / 2}
Rsrc0 MID PAD0 1k
Rsrc1 MID PAD1 1k
Rsrc2 MID PAD2 1k
Rsrc3 MID PAD3 1k
Rsel0 VDDL SEL0 1k
Rsel1 SEL1 0 1k
Rsel2 SEL2 0 1k
Rsel3 SEL3 0 1k
Rtest TEST 0 1k
Rcont CONT 0 1k
Rforce FORCE 0 10meg
Rsense SENSE 0 10meg

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(Vvdd) i(Vvddl)
tran 100n 30u
meas tran ivdd avg i(Vvdd) from=20u to=30u
meas tran ivddl avg i(Vvddl) from=20u to=30u
let idd = -1e6 * (ivdd + ivddl)
echo "idd_ua = $&idd"
let vdd_ua = -1e6 * ivdd
let vddl_ua = -1e6 * ivddl
echo "vdd_part_ua = $&vdd_ua"
echo "vddl_part_ua = $&vddl_ua"
.endc
.end
