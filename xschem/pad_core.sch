v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Protection core of one pad} -300 -360 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 1 {name=p1 lab=PAD}
C {devices/iopin.sym} -300 -200 0 1 {name=p2 lab=VDDW}
C {devices/iopin.sym} -300 -160 0 1 {name=p3 lab=VSSW}
C {devices/iopin.sym} 1700 -240 0 0 {name=p4 lab=INT}
C {devices/iopin.sym} 1700 -200 0 0 {name=p5 lab=TAP}
C {devices/iopin.sym} 1700 -160 0 0 {name=p6 lab=FTAP}
C {devices/iopin.sym} 1700 -120 0 0 {name=p7 lab=VDDE}
C {devices/iopin.sym} 1700 -80 0 0 {name=p8 lab=VSSE}
C {devices/code_shown.sym} 1100 -360 0 0 {name=drawn only_toplevel=false value=".include ../layout/pad_core_drawn.spice
.include ../layout/pad_wiring.spice"}
T {path resistances, forward-model areas and the PAD wiring come from the drawn core;
the include paths are from build/xschem, where the netlist is written} 1100 -420 0 0 0.2 0.2 {}
T {primary to VDD and its forward model at the kit-equivalent area} -60 -120 0 0 0.3 0.3 {}
C {devices/res.sym} 0 0 0 0 {name=rpad_up value="\{r_pad_up\}" m=1}
N 0 -30 0 -60 {}
N 0 30 0 60 {}
C {devices/lab_pin.sym} 0 -60 0 1 {lab=PAD}
C {devices/lab_pin.sym} 0 60 0 1 {lab=pad_up}
T {drawn path metal} -40 80 0 0 0.2 0.2 {}
C {diode_up.sym} 400 0 0 0 {name=xup}
C {devices/lab_pin.sym} 280 0 0 0 {lab=pad_up}
C {devices/lab_pin.sym} 520 0 0 1 {lab=up_rail}
C {devices/diode.sym} 800 0 0 0 {name=dup model=esd_fwd_p area="\{area_up_fwd\}"}
N 800 -30 800 -60 {}
N 800 30 800 60 {}
C {devices/lab_pin.sym} 800 -60 0 1 {lab=pad_up}
C {devices/lab_pin.sym} 800 60 0 1 {lab=up_rail}
T {drawn p+ area} 760 80 0 0 0.2 0.2 {}
C {devices/res.sym} 1100 0 0 0 {name=rup value="\{r_up_rail\}" m=1}
N 1100 -30 1100 -60 {}
N 1100 30 1100 60 {}
C {devices/lab_pin.sym} 1100 -60 0 1 {lab=up_rail}
C {devices/lab_pin.sym} 1100 60 0 1 {lab=vdd}
T {drawn path metal} 1060 80 0 0 0.2 0.2 {}
T {primary to VSS and its forward model} -60 180 0 0 0.3 0.3 {}
C {devices/res.sym} 0 300 0 0 {name=rpad_down value="\{r_pad_down\}" m=1}
N 0 270 0 240 {}
N 0 330 0 360 {}
C {devices/lab_pin.sym} 0 240 0 1 {lab=PAD}
C {devices/lab_pin.sym} 0 360 0 1 {lab=pad_down}
T {drawn path metal} -40 380 0 0 0.2 0.2 {}
C {diode_down.sym} 400 300 0 0 {name=xdown}
C {devices/lab_pin.sym} 280 300 0 0 {lab=pad_down}
C {devices/lab_pin.sym} 520 300 0 1 {lab=down_rail}
C {devices/diode.sym} 800 300 0 0 {name=ddown model=esd_fwd_n area="\{area_down_fwd\}"}
N 800 270 800 240 {}
N 800 330 800 360 {}
C {devices/lab_pin.sym} 800 240 0 1 {lab=down_rail}
C {devices/lab_pin.sym} 800 360 0 1 {lab=pad_down}
T {drawn n+ area} 760 380 0 0 0.2 0.2 {}
C {devices/res.sym} 1100 300 0 0 {name=rdown value="\{r_down_rail\}" m=1}
N 1100 270 1100 240 {}
N 1100 330 1100 360 {}
C {devices/lab_pin.sym} 1100 240 0 1 {lab=down_rail}
C {devices/lab_pin.sym} 1100 360 0 1 {lab=vss}
T {drawn path metal} 1060 380 0 0 0.2 0.2 {}
T {secondary pair behind the series resistor} -60 480 0 0 0.3 0.3 {}
C {secondary.sym} 400 620 0 0 {name=xsecondary}
C {devices/lab_pin.sym} 280 600 0 0 {lab=PAD}
C {devices/lab_pin.sym} 520 600 0 1 {lab=INT}
C {devices/lab_pin.sym} 520 620 0 1 {lab=vdd}
C {devices/lab_pin.sym} 520 640 0 1 {lab=vss}
C {devices/diode.sym} 800 600 0 0 {name=dsecondary_up model=esd_fwd_p area="\{area_secondary_up_fwd\}"}
N 800 570 800 540 {}
N 800 630 800 660 {}
C {devices/lab_pin.sym} 800 540 0 1 {lab=INT}
C {devices/lab_pin.sym} 800 660 0 1 {lab=vdd}
T {drawn p+ area} 760 680 0 0 0.2 0.2 {}
C {devices/diode.sym} 1100 600 0 0 {name=dsecondary_down model=esd_fwd_n area="\{area_secondary_down_fwd\}"}
N 1100 570 1100 540 {}
N 1100 630 1100 660 {}
C {devices/lab_pin.sym} 1100 540 0 1 {lab=vss}
C {devices/lab_pin.sym} 1100 660 0 1 {lab=INT}
T {drawn n+ area} 1060 680 0 0 0.2 0.2 {}
T {sense tap, taken at the pad itself} -60 780 0 0 0.3 0.3 {}
C {sense_tap.sym} 400 920 0 0 {name=xsense}
C {devices/lab_pin.sym} 280 900 0 0 {lab=PAD}
C {devices/lab_pin.sym} 520 900 0 1 {lab=TAP}
C {devices/lab_pin.sym} 520 920 0 1 {lab=vdd}
C {devices/lab_pin.sym} 520 940 0 1 {lab=vss}
C {devices/diode.sym} 800 900 0 0 {name=dsense_up model=esd_fwd_p area="\{area_sense_up_fwd\}"}
N 800 870 800 840 {}
N 800 930 800 960 {}
C {devices/lab_pin.sym} 800 840 0 1 {lab=TAP}
C {devices/lab_pin.sym} 800 960 0 1 {lab=vdd}
T {drawn p+ area} 760 980 0 0 0.2 0.2 {}
C {devices/diode.sym} 1100 900 0 0 {name=dsense_down model=esd_fwd_n area="\{area_sense_down_fwd\}"}
N 1100 870 1100 840 {}
N 1100 930 1100 960 {}
C {devices/lab_pin.sym} 1100 840 0 1 {lab=vss}
C {devices/lab_pin.sym} 1100 960 0 1 {lab=TAP}
T {drawn n+ area} 1060 980 0 0 0.2 0.2 {}
T {force tap, beside the sense tap} -60 1080 0 0 0.3 0.3 {}
C {force_tap.sym} 400 1220 0 0 {name=xforce}
C {devices/lab_pin.sym} 280 1200 0 0 {lab=PAD}
C {devices/lab_pin.sym} 520 1200 0 1 {lab=FTAP}
C {devices/lab_pin.sym} 520 1220 0 1 {lab=vdd}
C {devices/lab_pin.sym} 520 1240 0 1 {lab=vss}
C {devices/diode.sym} 800 1200 0 0 {name=dforce_up model=esd_fwd_p area="\{area_force_up_fwd\}"}
N 800 1170 800 1140 {}
N 800 1230 800 1260 {}
C {devices/lab_pin.sym} 800 1140 0 1 {lab=FTAP}
C {devices/lab_pin.sym} 800 1260 0 1 {lab=vdd}
T {drawn p+ area} 760 1280 0 0 0.2 0.2 {}
C {devices/diode.sym} 1100 1200 0 0 {name=dforce_down model=esd_fwd_n area="\{area_force_down_fwd\}"}
N 1100 1170 1100 1140 {}
N 1100 1230 1100 1260 {}
C {devices/lab_pin.sym} 1100 1140 0 1 {lab=vss}
C {devices/lab_pin.sym} 1100 1260 0 1 {lab=FTAP}
T {drawn n+ area} 1060 1280 0 0 0.2 0.2 {}
T {rail clamp and its straps} -60 1380 0 0 0.3 0.3 {}
C {devices/res.sym} 0 1500 0 0 {name=rclamp_vdd value="\{r_clamp_vdd\}" m=1}
N 0 1470 0 1440 {}
N 0 1530 0 1560 {}
C {devices/lab_pin.sym} 0 1440 0 1 {lab=vdd}
C {devices/lab_pin.sym} 0 1560 0 1 {lab=clamp_vdd}
T {drawn path metal} -40 1580 0 0 0.2 0.2 {}
C {rail_clamp.sym} 400 1500 0 0 {name=xclamp}
C {devices/lab_pin.sym} 280 1500 0 0 {lab=clamp_vdd}
C {devices/lab_pin.sym} 520 1500 0 1 {lab=clamp_vss}
C {devices/res.sym} 800 1500 0 0 {name=rclamp_vss value="\{r_clamp_vss\}" m=1}
N 800 1470 800 1440 {}
N 800 1530 800 1560 {}
C {devices/lab_pin.sym} 800 1440 0 1 {lab=clamp_vss}
C {devices/lab_pin.sym} 800 1560 0 1 {lab=vss}
T {drawn path metal} 760 1580 0 0 0.2 0.2 {}
T {rails, half a cell either side of its centre, and the straps on PAD} -60 1680 0 0 0.3 0.3 {}
C {devices/res.sym} 0 1800 0 0 {name=rvdd_west value="\{r_rail_vdd / 2\}" m=1}
N 0 1770 0 1740 {}
N 0 1830 0 1860 {}
C {devices/lab_pin.sym} 0 1740 0 1 {lab=VDDW}
C {devices/lab_pin.sym} 0 1860 0 1 {lab=vdd}
T {half the drawn rail} -40 1880 0 0 0.2 0.2 {}
C {devices/res.sym} 300 1800 0 0 {name=rvdd_east value="\{r_rail_vdd / 2\}" m=1}
N 300 1770 300 1740 {}
N 300 1830 300 1860 {}
C {devices/lab_pin.sym} 300 1740 0 1 {lab=vdd}
C {devices/lab_pin.sym} 300 1860 0 1 {lab=VDDE}
T {half the drawn rail} 260 1880 0 0 0.2 0.2 {}
C {devices/res.sym} 600 1800 0 0 {name=rvss_west value="\{r_rail_vss / 2\}" m=1}
N 600 1770 600 1740 {}
N 600 1830 600 1860 {}
C {devices/lab_pin.sym} 600 1740 0 1 {lab=VSSW}
C {devices/lab_pin.sym} 600 1860 0 1 {lab=vss}
T {half the drawn rail} 560 1880 0 0 0.2 0.2 {}
C {devices/res.sym} 900 1800 0 0 {name=rvss_east value="\{r_rail_vss / 2\}" m=1}
N 900 1770 900 1740 {}
N 900 1830 900 1860 {}
C {devices/lab_pin.sym} 900 1740 0 1 {lab=vss}
C {devices/lab_pin.sym} 900 1860 0 1 {lab=VSSE}
T {half the drawn rail} 860 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1800 0 0 {name=cpad value="\{c_pad_wiring\}" m=1}
N 1200 1770 1200 1740 {}
N 1200 1830 1200 1860 {}
C {devices/lab_pin.sym} 1200 1740 0 1 {lab=PAD}
C {devices/lab_pin.sym} 1200 1860 0 1 {lab=vss}
T {extracted straps on PAD} 1160 1880 0 0 0.2 0.2 {}
