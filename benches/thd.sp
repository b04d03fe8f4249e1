* track-mode THD of channel 0 into the SAR network

.include cells/budpadguard.spice
.include benches/sar_network.spice

.param vmid={vdd/2} amplitude={vdd/2-0.2}

* supplies
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

Xdut PAD0 PAD1 PAD2 PAD3 AOUT FORCE SENSE SEL0 SEL1 SEL2 SEL3 TEST CONT VDD VDDL 0 budpadguard
Xsar AOUT TRACK CAP VDD 0 sar_network

* SAR tracking throughout
Vtrack TRACKD 0 {vdd}
Rtrack TRACKD TRACK 1k

* 100 kHz sine into PAD0 from 1 kohm, the other pads held at mid-supply
Vsig SRC0 0 sin({vmid} {amplitude} 100k)
Rsrc0 SRC0 PAD0 1k
Vhold HOLD 0 {vmid}
Rsrc1 HOLD PAD1 1k
Rsrc2 HOLD PAD2 1k
Rsrc3 HOLD PAD3 1k

* channel 0 selected, TEST low
* Channel 0 is on from the start: with every channel off, AOUT and the SAR
* capacitor float, and the operating point fails at -40 C.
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

* The operating point at ss stalled on a change of a few ppm in the clamp's extracted
* perimeters; a nodeset at mid-supply on the channel's output lets it converge.
.nodeset v(aout)='vmid' v(cap)='vmid'

.option method=gear
.control
set num_threads=1
save v(cap)

* two periods to settle, six measured on a 10 ns grid
tran 10n 80u 20u 10n
linearize v(cap)
wrdata thd_wave.txt v(cap)
.endc
.end
