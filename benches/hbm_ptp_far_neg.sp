hbm_ptp_far_neg: 2 kV pin-to-pin discharge, PAD0 negative against PAD3, unpowered
.param vzap = -2000
Vzapped ZAP PAD0 0
Vground PAD3 0 0
.include benches/hbm_discharge.spice
.end
