* SAR sampling switch on-resistance against signal level

.include benches/sar_network.spice

Vvdd vdd 0 {vdd}
Vtrack track 0 {vdd}

* IN from 0.2 V to VDD-0.2 V, CAP held 10 mV below IN
Vsweep unit 0 0.5
Vbase base 0 0.2
Escale in base unit 0 {vdd-0.4}
Efollow follow 0 in 0 1
Vstep follow cap 0.01
Xsar in track cap vdd 0 sar_network

.option method=gear
.control
set num_threads=1
save i(vstep)

dc vsweep 0 1 0.01
let resistance = 0.01/abs(i(vstep))
let sar_r_low = resistance[0]
let sar_r_mid = resistance[50]
let sar_r_high = resistance[100]
let sar_dr = vecmax(resistance) - vecmin(resistance)
echo "sar_r_low_ohm = $&sar_r_low"
echo "sar_r_mid_ohm = $&sar_r_mid"
echo "sar_r_high_ohm = $&sar_r_high"
echo "sar_dr_ohm = $&sar_dr"
.endc
.end
