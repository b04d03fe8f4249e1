hbm_ptp_far_pos: 2 kV pin-to-pin discharge, PAD0 positive against PAD3, unpowered
.param vzap = 2000
Vzapped ZAP PAD0 0
Vground PAD3 0 0
.include benches/hbm_discharge.spice
.end
