hbm_pd: 2 kV human-body discharge, PAD3 positive against VDD, unpowered
.param vzap = 2000
Vzapped ZAP PAD3 0
Vground VDD 0 0
.include benches/hbm_discharge.spice
.end
