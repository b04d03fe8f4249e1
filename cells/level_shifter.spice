* Level shifter, VDDL select to VDD switch enable, with reset

.subckt level_shifter IN OUT OUTB RSTB VDD VDDL VSS

* input inverter on VDDL
* 2 um / 1 um: drives the 4 um pull-down gate within a few ns at VDDL 1.08 V, ss, -40 C
xinvp inb IN VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
xinvn inb IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* cross-coupled latch
* 0.3 um / 1 um: weak pull-ups, a few tens of uA at full gate drive
xlatchp latch latchb VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
xlatchpb latchb latch VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1

* pull-downs
* 4 um: twice the 1.85 um that pulls a node to mid-rail against a fully-on pull-up
* at ss, -40 C, VDD 3.6 V, VDDL 1.08 V
xpulln latch IN armed VSS sg13_hv_nmos w=4u l=0.6u ng=1
xpullnb latchb inb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
* 4 um: the series enable matches its pull-down so the pair keeps the same margin
xarm armed RSTB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* reset
* While RSTB is low the pull-down side is cut off and latchb is held low,
* so the outputs stay off whatever IN does, also with VDDL absent.
* 1 um / 0.5 um: a small inverter drives the 2 um clear gate and the output NOR
xrstp rst RSTB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xrstn rst RSTB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* 2 um: many times the 0.3 um pull-up, so the reset wins in any state
xclear latchb rst VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* outputs
* OUT is a NOR of the latch node and the reset, so it stays low while a fast VDD step
* outruns the weak latch pull-ups; OUTB is high in reset anyway.
* 4 um series pfets, 1 um nfets: the drive of a 2 um / 1 um inverter into the channel's
* gate drivers and the test switches' logic, tens of fF
xoutpr outpull rst VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xoutp OUT latch outpull VDD sg13_hv_pmos w=4u l=0.5u ng=1
xoutn OUT latch VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xoutnr OUT rst VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* 2 um / 1 um: same load as OUT
xoutbp OUTB latchb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoutbn OUTB latchb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

.ends level_shifter
