* Pad cores with one primary missing, for the continuity test
* Each is cells/pad_core.spice less one primary transistor and its forward model, and
* must otherwise follow that file.

.subckt pad_core_no_up PAD INT TAP FTAP VDDW VDDE VSSW VSSE

* down primary alone; the up primary and its forward model are left out
xdown pad_metal down_rail diode_down
ddown down_rail pad_metal esd_fwd_n area=195

* secondary pair behind the series resistor
xsecondary pad_metal INT vdd vss secondary
dsecondary_up INT vdd esd_fwd_p area=20
dsecondary_down vss INT esd_fwd_n area=16

* sense tap, taken at the pad itself
xsense PAD TAP vdd vss sense_tap
dsense_up TAP vdd esd_fwd_p area=3
dsense_down vss TAP esd_fwd_n area=2.5

* force tap, beside the sense tap
xforce PAD FTAP vdd vss force_tap
dforce_up FTAP vdd esd_fwd_p area=0.6
dforce_down vss FTAP esd_fwd_n area=0.6

xclamp clamp_vdd clamp_vss rail_clamp

* Metal of the discharge path, estimated until the core is drawn: 0.2 ohm from
* the pad through either diode and the clamp to the far rail at the cell centre.
rpad PAD pad_metal 0.04
rup up_rail vdd 0.06
rdown down_rail vss 0.06
rclamp_vdd vdd clamp_vdd 0.05
rclamp_vss clamp_vss vss 0.05

* rail segments, estimated: 0.1 ohm between adjacent pad cells
rvdd_west VDDW vdd 0.05
rvdd_east vdd VDDE 0.05
rvss_west VSSW vss 0.05
rvss_east vss VSSE 0.05

* pad wiring, estimated wire load
cpad PAD vss 30f
.ends pad_core_no_up

.subckt pad_core_no_down PAD INT TAP FTAP VDDW VDDE VSSW VSSE

* up primary alone; the down primary and its forward model are left out
xup pad_metal up_rail diode_up
dup pad_metal up_rail esd_fwd_p area=270

* secondary pair behind the series resistor
xsecondary pad_metal INT vdd vss secondary
dsecondary_up INT vdd esd_fwd_p area=20
dsecondary_down vss INT esd_fwd_n area=16

* sense tap, taken at the pad itself
xsense PAD TAP vdd vss sense_tap
dsense_up TAP vdd esd_fwd_p area=3
dsense_down vss TAP esd_fwd_n area=2.5

* force tap, beside the sense tap
xforce PAD FTAP vdd vss force_tap
dforce_up FTAP vdd esd_fwd_p area=0.6
dforce_down vss FTAP esd_fwd_n area=0.6

xclamp clamp_vdd clamp_vss rail_clamp

* Metal of the discharge path, estimated until the core is drawn: 0.2 ohm from
* the pad through either diode and the clamp to the far rail at the cell centre.
rpad PAD pad_metal 0.04
rup up_rail vdd 0.06
rdown down_rail vss 0.06
rclamp_vdd vdd clamp_vdd 0.05
rclamp_vss clamp_vss vss 0.05

* rail segments, estimated: 0.1 ohm between adjacent pad cells
rvdd_west VDDW vdd 0.05
rvdd_east vdd VDDE 0.05
rvss_west VSSW vss 0.05
rvss_east vss VSSE 0.05

* pad wiring, estimated wire load
cpad PAD vss 30f
.ends pad_core_no_down
