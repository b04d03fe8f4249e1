hbm_nd: a deck without its ground
.param vzap = -2000
Vzapped ZAP PAD3 0
.include benches/hbm_discharge.spice
.end
