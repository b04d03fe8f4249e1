* human-body discharge of the unpowered macro, loaded by the SAR sampling network
* The deck ties the tester's node ZAP to one pad and its reference node 0 to one pin,
* each through a 0 V ammeter, and sets vzap; every other pin floats.
.include cells/budpadguard.spice
.include benches/sar_network.spice
.include benches/hbm_tester.spice

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL VSS budpadguard
Xsar AOUT TRACK CAP VDD VSS sar_network
Rtrack TRACK VSS 10k
Xzap ZAP 0 hbm_tester vzap={vzap}

* rshunt gives the floating pins a DC path of 1 Tohm
.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12

.control
set num_threads=1

* save only the MOS terminals, which the stress figure needs
listing e > devices.lst
shell 'python3 $ROOT/scripts/stress.py --nodes --listing devices.lst > nodes.lst'
set nodes = ( `cat nodes.lst` )
save $nodes v(ZAP) v(VDD) v(VSS) i(Vzapped) @r.xdut.xpad0.rclamp_vdd[i] @r.xdut.xpad1.rclamp_vdd[i] @r.xdut.xpad2.rclamp_vdd[i] @r.xdut.xpad3.rclamp_vdd[i]
tran 0.5n 1u 0 2n uic
write discharge.raw

let pad = abs(v(ZAP))
let rail = abs(v(VDD) - v(VSS))
let clamp0 = abs(@r.xdut.xpad0.rclamp_vdd[i])
let clamp1 = abs(@r.xdut.xpad1.rclamp_vdd[i])
let clamp2 = abs(@r.xdut.xpad2.rclamp_vdd[i])
let clamp3 = abs(@r.xdut.xpad3.rclamp_vdd[i])
let zap_current = abs(i(Vzapped))
meas tran peak_v max pad from=2n to=1u
meas tran early_v max pad from=0 to=2n
meas tran rail_v max rail from=0 to=1u
meas tran zap_peak_a max zap_current from=0 to=1u
meas tran clamp0_peak_a max clamp0 from=0 to=1u
meas tran clamp1_peak_a max clamp1 from=0 to=1u
meas tran clamp2_peak_a max clamp2 from=0 to=1u
meas tran clamp3_peak_a max clamp3 from=0 to=1u
.endc
