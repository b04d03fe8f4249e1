hbm_ps: 2 kV human-body discharge, PAD3 positive against VSS, unpowered
.param vzap = 2000
Vzapped ZAP PAD3 0
Vground VSS 0 0
.include benches/hbm_discharge.spice
.end
