* Pad cores with one primary missing, for the continuity test
* Each is cells/pad_core.spice less one primary transistor and its forward model, and
* must otherwise follow that file, whose include gives the parameters.

.subckt pad_core_no_up PAD INT TAP FTAP VDDW VDDE VSSW VSSE

* down primary alone; the up primary and its forward model are left out
xdown pad_down down_rail diode_down
ddown down_rail pad_down esd_fwd_n area={area_down_fwd}

* secondary pair behind the series resistor
xsecondary PAD INT vdd vss secondary
dsecondary_up INT vdd esd_fwd_p area={area_secondary_up_fwd}
dsecondary_down vss INT esd_fwd_n area={area_secondary_down_fwd}

* sense tap, taken at the pad itself
xsense PAD TAP vdd vss sense_tap
dsense_up TAP vdd esd_fwd_p area={area_sense_up_fwd}
dsense_down vss TAP esd_fwd_n area={area_sense_down_fwd}

* force tap, beside the sense tap
xforce PAD FTAP vdd vss force_tap
dforce_up FTAP vdd esd_fwd_p area={area_force_up_fwd}
dforce_down vss FTAP esd_fwd_n area={area_force_down_fwd}

xclamp clamp_vdd clamp_vss rail_clamp

* discharge path metal and vias of the drawn cell
rpad_up PAD pad_up {r_pad_up}
rpad_down PAD pad_down {r_pad_down}
rup up_rail vdd {r_up_rail}
rdown down_rail vss {r_down_rail}
rclamp_vdd vdd clamp_vdd {r_clamp_vdd}
rclamp_vss clamp_vss vss {r_clamp_vss}

* rails, half a cell either side of its centre
rvdd_west VDDW vdd {r_rail_vdd / 2}
rvdd_east vdd VDDE {r_rail_vdd / 2}
rvss_west VSSW vss {r_rail_vss / 2}
rvss_east vss VSSE {r_rail_vss / 2}

* the assembly's straps on PAD, extracted
cpad PAD vss {c_pad_wiring}
.ends pad_core_no_up

.subckt pad_core_no_down PAD INT TAP FTAP VDDW VDDE VSSW VSSE

* up primary alone; the down primary and its forward model are left out
xup pad_up up_rail diode_up
dup pad_up up_rail esd_fwd_p area={area_up_fwd}

* secondary pair behind the series resistor
xsecondary PAD INT vdd vss secondary
dsecondary_up INT vdd esd_fwd_p area={area_secondary_up_fwd}
dsecondary_down vss INT esd_fwd_n area={area_secondary_down_fwd}

* sense tap, taken at the pad itself
xsense PAD TAP vdd vss sense_tap
dsense_up TAP vdd esd_fwd_p area={area_sense_up_fwd}
dsense_down vss TAP esd_fwd_n area={area_sense_down_fwd}

* force tap, beside the sense tap
xforce PAD FTAP vdd vss force_tap
dforce_up FTAP vdd esd_fwd_p area={area_force_up_fwd}
dforce_down vss FTAP esd_fwd_n area={area_force_down_fwd}

xclamp clamp_vdd clamp_vss rail_clamp

* discharge path metal and vias of the drawn cell
rpad_up PAD pad_up {r_pad_up}
rpad_down PAD pad_down {r_pad_down}
rup up_rail vdd {r_up_rail}
rdown down_rail vss {r_down_rail}
rclamp_vdd vdd clamp_vdd {r_clamp_vdd}
rclamp_vss clamp_vss vss {r_clamp_vss}

* rails, half a cell either side of its centre
rvdd_west VDDW vdd {r_rail_vdd / 2}
rvdd_east vdd VDDE {r_rail_vdd / 2}
rvss_west VSSW vss {r_rail_vss / 2}
rvss_east vss VSSE {r_rail_vss / 2}

* the assembly's straps on PAD, extracted
cpad PAD vss {c_pad_wiring}
.ends pad_core_no_down
