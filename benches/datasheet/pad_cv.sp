* capacitance at PAD0 against its level, channel 0 on, SAR in hold, for the datasheet

.include cells/budpadguard.spice
.include benches/sar_network.spice

.param vmid={vdd/2}

* supplies
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL 0 budpadguard
Xsar AOUT TRACK CAP VDD 0 sar_network

* SAR in hold
* The held capacitor has no DC path and stops the operating point, so 1 Gohm
* to mid-supply stands in for the SAR's own leakage; it moves the 1 MHz
* admittance by nothing.
Vtrack TRACKD 0 0
Rtrack TRACKD TRACK 1k
Rleak CAP HOLD 1g

* PAD0 at mid-supply with 1 V of 1 MHz signal from 1 kohm, the other pads held at mid-supply
Vsig SRC0 0 dc {vmid} ac 1
Rsrc0 SRC0 PAD0 1k
Vhold HOLD 0 {vmid}
Rsrc1 HOLD PAD1 1k
Rsrc2 HOLD PAD2 1k
Rsrc3 HOLD PAD3 1k

* channel 0 selected, TEST low
Vsel0 SELD0 0 {vddl}
Vlow SELLOW 0 0
Rsel0 SELD0 SEL0 1k
Rsel1 SELLOW SEL1 1k
Rsel2 SELLOW SEL2 1k
Rsel3 SELLOW SEL3 1k
Rtest SELLOW TEST 1k
Rcont SELLOW CONT 1k

* tester lines idle
Rforce FORCE 0 10meg
Rsense SENSE 0 10meg

.option method=gear
.control
set num_threads=1
save v(pad0) i(vsig)

* one line a level: "cv LEVEL CAPACITANCE", read by scripts/datasheet_plots.py
echo "points = 11"
foreach level 0.2 0.5 0.8 1.1 1.4 1.65 1.9 2.2 2.5 2.8 3.0
  alter vsig dc = $level
  ac lin 1 1meg 1meg
  let capacitance = imag(-i(vsig)/v(pad0))/(2*pi*1e6)*1e12
  echo "cv $level $&capacitance"
end
.endc
.end
