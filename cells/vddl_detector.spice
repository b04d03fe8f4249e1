* VDDL-present detector in the VDD domain

.subckt vddl_detector VDDL RSTB VDD VSS

* sense stage
* 0.5 um / 1 um: trips at 0.4 to 0.7 V of VDDL falling and 0.65 to 0.9 V rising over the corners
xsense sense VDDL VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
* 0.3 um / 200 um: 20 to 60 nA against the sense nfet over the corners, since its gate on
* VDDL takes two thirds off its full current; with VDDL gone it charges sense in a few us
xload sense VDDL VDD VDD sg13_hv_pmos w=0.3u l=200u ng=1
* 0.3 um / 20 um: once VDDL is judged absent, holds sense high, for about 0.25 V of hysteresis
xhold sense present VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1

* power-up
* A 10 ns VDD step would leave sense behind its weak load and glitch RSTB high.
* The capacitor lifts sense with VDD, so the detector starts in the absent state.
* 12 um x 12 um: about 220 fF, so sense jumps to two thirds of a VDD step
xlift VDD sense cap_cmim w=12u l=12u

* buffers
* 0.5 um / 1 um: trips low, so the weak load needs little swing
xpresentp present sense VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
xpresentn present sense VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* 1 um / 0.5 um: small load
xabsentp absent present VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xabsentn absent present VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* 4 um / 2 um: RSTB drives five level shifters, about 20 fF
xrstbp RSTB absent VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xrstbn RSTB absent VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

.ends vddl_detector
