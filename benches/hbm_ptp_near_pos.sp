hbm_ptp_near_pos: 2 kV pin-to-pin discharge, PAD0 positive against PAD1, unpowered
.param vzap = 2000
Vzapped ZAP PAD0 0
Vground PAD1 0 0
.include benches/hbm_discharge.spice
.end
