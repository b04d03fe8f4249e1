* Level shifter, VDDL select to VDD switch enable, with reset

.subckt level_shifter IN OUT OUTB RSTB VDD VDDL VSS

* input inverter on VDDL
* 2 um / 1 um: drives the 4 um pull-down gate within a few ns at VDDL 1.08 V, ss, -40 C
xinvp inb IN VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1
xinvn inb IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* cross-coupled latch
* 0.3 um / 1 um: weak pull-ups, about 20 uA at full gate drive
xlatchp latch latchb VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
xlatchpb latchb latch VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1

* pull-downs
* 4 um: twice the 2 um that pulls a node to mid-rail against a fully-on pull-up
* at ss, -40 C, VDD 3.6 V, VDDL 1.08 V
xpulln latch IN armed VSS sg13_hv_nmos w=4u l=0.6u ng=1
xpullnb latchb inb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
* 4 um: the series enable matches its pull-down so the pair keeps the same margin
xarm armed RSTB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* reset
* While RSTB is low the pull-down side is cut off and latchb is held low,
* so the outputs stay off whatever IN does, also with VDDL absent.
* 1 um / 0.5 um: a small inverter drives one 2 um gate
xrstp rst RSTB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xrstn rst RSTB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* 2 um: overpowers the 0.3 um pull-up at full gate drive by ten times
xclear latchb rst VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* output buffers
* 2 um / 1 um: drive the channel's gate drivers and the test switches' logic, tens of fF
xoutp OUT latch VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoutn OUT latch VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xoutbp OUTB latchb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoutbn OUTB latchb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

.ends level_shifter
