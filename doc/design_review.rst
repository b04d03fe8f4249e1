Design review
=============

The plan of budpadguard was reviewed before design work by reading and hand calculation, and a
second set of cases was raised later against the plan and the specification. Each fault that held
is listed here with its failing case, its severity, the fix taken in the circuit and the bench or
row that covers it. Rows named in the last column are in ``signoff/budpadguard.toml``; a row that
is not met yet stands in ``signoff/pending`` with its best figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Diode continuity test with the pad open and 100 uA forced: pad and SENSE sit about 0.6 V
       past a rail, the unselected sense switches and the off channels' S2 reach threshold, the
       sense error grows to several mV and up to 45% of the forced current bypasses the diode.
     - blocker
     - Every switch on a shared line keeps its off pfet gate and n-well at the higher of VDD
       and the line and its off nfet gate at the lower of VSS and the line: the sense and force
       switches, and the S2 switch of every channel, which sits on AOUT. Each sense tap sits
       behind its own rppd (100 ohm) and a small pair. The nfet drain junctions on AOUT and the
       SAR sampling network still take part of the forced current below VSS and in hold, so the
       continuity row is not met yet.
     - ``test_sense`` (pad held at 0.2 V, VDD/2, VDD-0.2 V and open, both polarities), own
       row ``continuity_diode_current`` (not met yet)
   * - R2
     - The clamp gate is driven from the rail it clamps, so its gate voltage equals its drop;
       one clamp alone would need about 9,000 um and four of them would leak 37 uA at ff, 125 C.
     - major
     - All four clamps share the discharge through rails under 0.1 ohm between cells; each clamp
       is sized for 0.33 A at 3.0 V with its gate at the rail and leaks at most 1.5 uA at ff,
       125 C.
     - ``hbm_ps`` and ``hbm_nd`` zap the far end pad and print each clamp's peak current;
       own rows ``clamp_drop`` and ``clamp_leakage``
   * - R3
     - VDDL is lost while a channel and TEST are selected: the level shifter latches hold and the
       switches stay on.
     - major
     - A VDDL-present detector in the VDD domain resets every level shifter below about 0.6 V of
       VDDL and draws at most 0.1 uA with VDDL present.
     - own rows ``vddl_loss_off_time``, ``vddl_loss_all_off`` and ``vddl_powerup_off`` on the
       ``vddl_loss`` bench (1 us fall and floating VDDL; the 1 ms fall is not run yet)
   * - R4
     - THD at ss, -40 C, 3.0 V: the pfet's back bias at mid-swing leaves 0.3 V of overdrive and
       the switch resistance changes by 340 to 390 ohm over the swing.
     - major
     - The S1 and S2 pfet wells follow the signal while the channel is on; each switch is held
       to 30 ps of resistance change times its added capacitance.
     - ``thd`` at every corner, own rows ``thd_slow_hot`` and ``channel_drc``
   * - R5
     - Judged on the kit's PSP cards alone, a gated junction carries almost no forward current at
       discharge levels (a substrate network of tens to hundreds of ohms sits in series with each
       junction), so the discharge rows would fail for a reason that is the model's.
     - blocker
     - Across each primary, secondary and sense-tap junction the pad core places a diode with the
       DC terms of the kit's forward-fitted ESD model at the drawn junction area and no charge
       terms; capacitance and leakage stay with PSP. Junctions of at least 270 um2 (p+) and
       193 um2 (n+).
     - ``diode`` bench (PSP alone, kit model alone, both, at 10 mA, 100 mA and 1.33 A), own rows
       ``primary_up_drop`` and ``primary_down_drop``
   * - R6
     - Pin-to-pin discharge: two pads end up about 8 V apart and the sense switches link them
       through SENSE, so one switch sees about 6.8 V drain to source.
     - major
     - Sense taps behind their own rppd and pair; a stress figure in every discharge bench.
     - own rows ``hbm_*_stress`` (``stress_v`` of every discharge bench, at most 5.0 V, pin to pin
       against the nearest and the farthest pad in both polarities); met at 4.955 to 4.968 V at ss,
       125 C since the force tap's p+ grew to 1.32 um2 (clean-clone CI run of 1c37c35)
   * - R7
     - Level shifter at ss, -40 C, VDD 3.6 V, VDDL 1.08 V: the input nfet has 0.27 V of overdrive
       against a stronger latch pfet and may not flip.
     - major
     - Pull-down sized for twice the ratio needed at that point.
     - own row ``level_shifter_delay_worst_crossing`` at ss with VDD 3.6 V
   * - R8
     - One instance a finger made the clamps about 3,700 instances and one discharge run about an
       hour.
     - major
     - Every device is one kit instance with ng fingers.
     - ``diode`` bench: ng=N against N repeated instances, own rows ``finger_equivalence`` (PSP alone, not met: the kit's cards scale the well and bulk
       resistance with ng), ``finger_equivalence_with_model`` and ``finger_equivalence_clamp``; CPU
       times in the README
   * - R9
     - rhigh's -2300 ppm/K widens the timer's spread to 0.54x to 1.6x, so a typical tau of 3 us
       gives under 1.2 us of on-time at ff, 125 C.
     - minor
     - Typical tau of at least 4.2 us.
     - ``clamp_on`` at every corner, own rows ``clamp_on_time_design`` and ``ramp_timer_lag``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - PS and ND discharges put the full pad voltage (about 5.8 V) from drain to source across a
       primary whose drain is the pad and whose source is the rail. That exceeds the hv devices'
       5.3 V drain-source breakdown, and the models have neither avalanche nor snapback, so a
       narrow primary could snap back unseen.
     - major
     - Source and drain of each primary are both tied to the pad, with the gate held at its own
       rail through rppd, so no drain-source path remains. The primaries are judged on their gate
       oxide and junction voltages instead.
     - own rows ``hbm_ps_primary_oxide``, ``hbm_ps_primary_junction`` and their ND twins, and
       ``stress_v`` in every discharge bench

Review of the schematic macro, and of the layout plan
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The forward model took the drawn diffusion area, but the kit's fit was made on a 1.26 um
       stripe with a tap ring 0.99 um away, and its resistance is a spreading resistance to that
       ring.
     - major
     - Every junction of the primaries, the secondary and both taps is drawn in 1.26 um (or
       narrower) stripes with a tap of the other type 0.99 um from each long edge. The forward
       model's area is computed stripe by stripe from the drawn GDS as the smaller of the drawn
       area and 0.63 um times each tap-facing edge: 271.7 um2 (p+) and 196.7 um2 (n+).
     - ``scripts/layout_figures.py`` and its tests; own rows ``primary_up_drop`` and
       ``primary_down_drop`` at the equivalent area (the diode bench prints the drawn area too);
       ``forward_drop`` in the diode_up and diode_down configurations; the discharge rows on the
       extracted core
   * - L2
     - The 0.2 ohm path budget counted metal only.
     - major
     - Each segment's resistance is computed from the drawn strips and the via counts read from
       the GDS, level by level, and written into the include of pad_core. The primaries stand at
       0.27 and 0.22 ohm (up) and 0.19 and 0.20 ohm (down) against 0.04 and 0.06 ohm of budget;
       the discharge rows carry those figures.
     - ``tests/test_layout_figures.py`` (hand-worked strip and via array, missing and garbled
       layout); the discharge rows
   * - L3
     - With the pad open, 27 to 55 uA of 100 uA reached the primaries.
     - blocker for the test mode
     - A force tap at each pad and a CONT input (see V1).
     - own rows ``continuity_diode_current`` (71 to 86 uA, not met) and
       ``continuity_missing_primary``
   * - L4
     - ``channel_drc`` ran at ss alone, but read 60.3 ps at ff.
     - minor
     - S1 and S2 pfets 39.2 um instead of 40 um: 54, 33 and 58 ps at ss, tt and ff.
     - own row ``channel_drc`` at every corner
   * - L5
     - The discharge plot's right panel had no legend and other colours.
     - minor
     - Both panels labelled, one colour a run.
     - ``scripts/plot_discharge.py``
   * - V1
     - A force switch bare on the pad sees its full excursion, and forcing at AOUT cannot reach
       the primaries alone.
     - major
     - Force tap (200 ohm rppd, 0.6 um2 pair) with a test switch behind it, CONT with its own
       level shifter, a mode decode that turns the channel and the AOUT force switch off, and
       pad_level cells that keep an off S1 off past the rails.
     - ``test_sense``, ``missing_primary``; ``sense_switch_stress_v`` and
       ``force_switch_stress_v`` in every discharge bench
   * - V2
     - Crediting 0.63 um a facing edge whatever the stripe's width overstates narrow stripes.
     - major
     - The credit is the smaller of the drawn area and the edge figure, stripe by stripe.
     - ``tests/test_layout_figures.py`` (wide, narrow and far-tap stripes)
   * - V3
     - The extracted macro holds many more instances, so the discharge runs may fill CI.
     - major
     - The first extracted hbm_nd run at ss took 68 CPU seconds for its two temperatures against
       about 15 on the schematic, so every row runs on the extracted core. The powered benches were
       slowed most (vddl_loss 26 minutes a corner), so the project signs off its own extraction of
       the rail clamp with the identical fingers merged into kit devices with m (8 devices a clamp
       against 243): hbm_nd at ss 24 s wall with the same peak, vddl_loss 9.6 minutes, the macro
       configuration 19.8 minutes wall. With the leaf configurations beside the macro's, the
       clean-clone .ci/run of commit 1c37c35 took 25.3 minutes.
     - run times in the README; ``tests/test_merge_fingers.py``
   * - V4
     - The assembly had no DRC, LVS or extraction of its own.
     - major
     - signoff/pad_cell.toml: DRC of one cell and of four abutted, LVS against the leaves as
       wired, and the cell's capacitance on PAD; its extracted wiring on PAD replaces the estimate
       in pad_core.
     - SIGNOFF PASS of that configuration; the planted fault ``pad_strap_on_vss``
   * - V5
     - One via column from TopMetal2 to diffusion is 56 ohm, and tight pad and rail fingers add
       capacitance.
     - minor
     - Via arrays are counted level by level; diode_up's plates stop 7 um short of the gate line,
       trading 60 mohm for 24 fF (doc/notes/layout_junctions.md).
     - ``pad_capacitance`` on the extracted core; own row ``primary_up_capacitance`` (not met)
   * - V6
     - Bare floating VDDL: a VDD step lifts it through the detector's load pfet; channel 0 and TEST
       turn on.
     - major
     - Datasheet: hold an absent VDDL at 0 V or on core decoupling and leakage.
     - ``vddl_loss`` (100 pF, 100 kohm)
