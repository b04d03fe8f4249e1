# Corner crossings

Each block's shortest bench run once at the crossings of the specification's ranges that the
three corners miss, on the schematic, by `make crossings` (scripts/crossings.sh) at commit
841361e on 2026-12-23.
The verdicts are signoff's own, for every row whose figure the bench prints.

| Case | Bench | Row | Verdict |
|---|---|---|---|
| slow_hot_3v0 | diode | primary_up_drop | met: 2.348441 V (at most 2.5) at ss temp=125.0 |
| slow_hot_3v0 | diode | primary_down_drop | met: 2.359401 V (at most 2.5) at ss temp=125.0 |
| slow_hot_3v0 | diode | primary_up_capacitance | missed: 0.226394 pF (at most 0.2) at ss temp=125.0 |
| slow_hot_3v0 | diode | primary_down_capacitance | missed: 0.200886 pF (at most 0.2) at ss temp=125.0 |
| slow_hot_3v0 | diode | secondary_capacitance | met: 0.0380506 pF (at most 0.04) at ss temp=125.0 |
| slow_hot_3v0 | diode | finger_equivalence | missed: 63.07 % (at most 1) at ss temp=125.0 |
| slow_hot_3v0 | diode | finger_equivalence_with_model | met: 0.19895 % (at most 1) at ss temp=125.0 |
| slow_hot_3v0 | diode | finger_equivalence_clamp | met: 0.006063 % (at most 1) at ss temp=125.0 |
| slow_hot_3v0 | clamp_dc | clamp_drop | met: 2.342208 V (at most 3) at ss temp=125.0 |
| slow_hot_3v0 | clamp_dc | clamp_leakage | met: 0.00937787 uA (at most 1.5) at ss temp=125.0 |
| slow_hot_3v0 | clamp_on | clamp_on_time | met: 3681.87 ns (at least 600) at ss temp=125.0 |
| slow_hot_3v0 | clamp_on | clamp_on_time_mismatch | met: 3665.21 ns (at least 600) at ss temp=125.0 sample 4; 10 values from 3665.2 to 3777.9 |
| slow_hot_3v0 | clamp_on | clamp_on_time_design | met: 3681.87 ns (at least 1200) at ss temp=125.0 |
| slow_hot_3v0 | supply_ramp | ramp_clamp_current | met: 0.921951 mA (at most 5) at ss temp=125.0 |
| slow_hot_3v0 | supply_ramp | ramp_timer_lag | met: 0.1677067 V (at most 0.25) at ss temp=125.0 |
| slow_hot_3v0 | hbm_nd | hbm_nd_peak | met on the schematic: 5.392924 V (at most 7) at ss temp=125.0 |
| slow_hot_3v0 | hbm_nd | hbm_nd_stress | met on the schematic: 4.9725 V (at most 5) at ss temp=125.0 |
| slow_hot_3v0 | hbm_nd | hbm_nd_primary_oxide | met on the schematic: 5.2933 V (at most 6.8) at ss temp=125.0 |
| slow_hot_3v0 | hbm_nd | hbm_nd_primary_junction | met on the schematic: 5.2933 V (at most 12) at ss temp=125.0 |
| slow_hot_3v0 | switch_rv | channel_drc | missed on the schematic: 61.2392 ps (at most 60) at ss temp=125.0 |
| slow_hot_3v0 | switch_rv | channel_capacitance | met on the schematic: 0.323231 pF (at most 0.35) at ss temp=125.0 |
| slow_hot_3v0 | thd | thd | met on the schematic: -74.06 dBc (at most -70) at ss temp=125.0 |
| slow_hot_3v0 | thd | thd_stretch | missed on the schematic: -74.06 dBc (at most -80) at ss temp=125.0 |
| slow_hot_3v0 | thd | thd_slow_hot | met on the schematic: -74.06 dBc (at most -70) at ss temp=125.0 |
| slow_hot_3v0 | level_shifter | level_shifter_delay_worst_crossing | met on the schematic: 3.90169 ns (at most 100) at ss temp=125.0 vdd=3.6 |
| slow_hot_3v0 | level_shifter | level_shifter_delay | met on the schematic: 4.04987 ns (at most 100) at ss temp=125.0 |
| slow_hot_3v0 | level_shifter | level_shifter_delay_mismatch | met on the schematic: 3.99384 ns (at most 100) at ss temp=125.0 vdd=3.6 sample 10; 10 values from 3.8798 to 3.9938 |
| slow_hot_3v0 | level_shifter | level_shifter_static | met on the schematic: 0.000105954 uA (at most 0.01) at ss temp=125.0 |
| slow_hot_3v0 | vddl_detector | vddl_detector_release | met on the schematic: 0.766746 V (at most 1) at ss temp=125.0; 2 values from 0.76675 to 0.76675 |
| slow_hot_3v0 | vddl_detector | vddl_detector_release_mismatch | met on the schematic: 0.778364 V (at most 1) at ss temp=125.0 sample 1; 17 values from 0.74735 to 0.77836 |
| slow_hot_3v0 | vddl_detector | vddl_detector_trip | met on the schematic: 0.444995 V (at least 0.3) at ss temp=125.0; 2 values from 0.44499 to 0.445 |
| slow_hot_3v0 | vddl_detector | vddl_detector_trip_mismatch | met on the schematic: 0.430584 V (at least 0.3) at ss temp=125.0 sample 6; 19 values from 0.43058 to 0.45471 |
| slow_hot_3v0 | latch | gate_latch_margin | met on the schematic: 1.07884 V (at least 0.5) at ss temp=125.0 |
| slow_hot_3v0 | latch | gate_latch_margin_mismatch | met on the schematic: 1.0565 V (at least 0.5) at ss temp=125.0 sample 2; 10 values from 1.0565 to 1.0892 |
| slow_hot_3v0 | mux | mux_typical | met on the schematic: 0.192 mV (at most 0.4) at ss temp=125.0 |
| slow_hot_3v0 | mux | mux | met on the schematic: 0.192 mV (at most 0.4) at ss temp=125.0 |
| fast_hot_3v0 | diode | primary_up_drop | met: 2.348441 V (at most 2.5) at ff vdd=3.0 |
| fast_hot_3v0 | diode | primary_down_drop | met: 2.359401 V (at most 2.5) at ff vdd=3.0 |
| fast_hot_3v0 | diode | primary_up_capacitance | met: 0.199001 pF (at most 0.2) at ff vdd=3.0 |
| fast_hot_3v0 | diode | primary_down_capacitance | met: 0.179327 pF (at most 0.2) at ff vdd=3.0 |
| fast_hot_3v0 | diode | secondary_capacitance | met: 0.0342739 pF (at most 0.04) at ff vdd=3.0 |
| fast_hot_3v0 | diode | finger_equivalence | missed: 63.07 % (at most 1) at ff vdd=3.0 |
| fast_hot_3v0 | diode | finger_equivalence_with_model | met: 0.198951 % (at most 1) at ff vdd=3.0 |
| fast_hot_3v0 | diode | finger_equivalence_clamp | met: 0.00375373 % (at most 1) at ff vdd=3.0 |
| fast_hot_3v0 | clamp_dc | clamp_drop | met: 2.098761 V (at most 3) at ff temp=125 vdd=3.0; 2 values from 1.7391 to 2.0988 |
| fast_hot_3v0 | clamp_dc | clamp_leakage | met: 0.0640491 uA (at most 1.5) at ff vdd=3.0 |
| fast_hot_3v0 | clamp_on | (none) | no row verdict, see the log: SIGNOFF ERROR: the deck of bench clamp_on never uses {vdd}, which this row or its corners set |
| fast_hot_3v0 | supply_ramp | (none) | no row verdict, see the log: SIGNOFF ERROR: the deck of bench supply_ramp never uses {vdd}, which this row or its corners set |
| fast_hot_3v0 | hbm_nd | (none) | no row verdict, see the log: SIGNOFF ERROR: the deck of bench hbm_nd never uses {vdd}, which this row or its corners set |
| fast_hot_3v0 | switch_rv | channel_drc | missed on the schematic: 68.7926 ps (at most 60) at ff vdd=3.0 |
| fast_hot_3v0 | switch_rv | channel_capacitance | met on the schematic: 0.342907 pF (at most 0.35) at ff vdd=3.0 |
| fast_hot_3v0 | thd | thd | met on the schematic: -74.78 dBc (at most -70) at ff vdd=3.0 |
| fast_hot_3v0 | thd | thd_stretch | missed on the schematic: -74.78 dBc (at most -80) at ff vdd=3.0 |
| fast_hot_3v0 | thd | thd_slow_hot | met on the schematic: -74.78 dBc (at most -70) at ff temp=125 vdd=3.0 |
| fast_hot_3v0 | level_shifter | level_shifter_delay_worst_crossing | met on the schematic: 2.64159 ns (at most 100) at ff vdd=3.0 |
| fast_hot_3v0 | level_shifter | level_shifter_delay | met on the schematic: 2.64159 ns (at most 100) at ff vdd=3.0 |
| fast_hot_3v0 | level_shifter | level_shifter_delay_mismatch | met on the schematic: 2.66558 ns (at most 100) at ff vdd=3.0 sample 2; 10 values from 2.6227 to 2.6656 |
| fast_hot_3v0 | level_shifter | level_shifter_static | met on the schematic: 0.000703123 uA (at most 0.01) at ff vdd=3.0 |
| fast_hot_3v0 | vddl_detector | vddl_detector_release | met on the schematic: 0.680728 V (at most 1) at ff vdd=3.0; 2 values from 0.68073 to 0.68073 |
| fast_hot_3v0 | vddl_detector | vddl_detector_release_mismatch | met on the schematic: 0.6924032 V (at most 1) at ff vdd=3.0 sample 1; 19 values from 0.66145 to 0.6924 |
| fast_hot_3v0 | vddl_detector | vddl_detector_trip | met on the schematic: 0.377696 V (at least 0.3) at ff vdd=3.0; 2 values from 0.3777 to 0.3777 |
| fast_hot_3v0 | vddl_detector | vddl_detector_trip_mismatch | met on the schematic: 0.3628127 V (at least 0.3) at ff vdd=3.0 sample 6; 19 values from 0.36281 to 0.38769 |
| fast_hot_3v0 | latch | gate_latch_margin | met on the schematic: 1.18578 V (at least 0.5) at ff vdd=3.0 |
| fast_hot_3v0 | latch | gate_latch_margin_mismatch | met on the schematic: 1.1623 V (at least 0.5) at ff vdd=3.0 sample 2; 10 values from 1.1623 to 1.1992 |
| fast_hot_3v0 | mux | mux_typical | met on the schematic: 0.138 mV (at most 0.4) at ff vdd=3.0 |
| fast_hot_3v0 | mux | mux | met on the schematic: 0.138 mV (at most 0.4) at ff vdd=3.0 |
| slow_cold_3v6 | diode | primary_up_drop | met: 2.463456 V (at most 2.5) at ss vdd=3.6 |
| slow_cold_3v6 | diode | primary_down_drop | met: 2.457819 V (at most 2.5) at ss vdd=3.6 |
| slow_cold_3v6 | diode | primary_up_capacitance | missed: 0.212594 pF (at most 0.2) at ss vdd=3.6 |
| slow_cold_3v6 | diode | primary_down_capacitance | met: 0.190979 pF (at most 0.2) at ss vdd=3.6 |
| slow_cold_3v6 | diode | secondary_capacitance | met: 0.0362144 pF (at most 0.04) at ss vdd=3.6 |
| slow_cold_3v6 | diode | finger_equivalence | missed: 63.1121 % (at most 1) at ss vdd=3.6 |
| slow_cold_3v6 | diode | finger_equivalence_with_model | met: 0.176393 % (at most 1) at ss vdd=3.6 |
| slow_cold_3v6 | diode | finger_equivalence_clamp | met: 0.0218064 % (at most 1) at ss vdd=3.6 |
| slow_cold_3v6 | clamp_dc | clamp_drop | met: 2.342208 V (at most 3) at ss temp=125 vdd=3.6; 2 values from 1.9514 to 2.3422 |
| slow_cold_3v6 | clamp_dc | clamp_leakage | met: 2.56009e-07 uA (at most 1.5) at ss vdd=3.6 |
| slow_cold_3v6 | clamp_on | (none) | no row verdict, see the log: SIGNOFF ERROR: the deck of bench clamp_on never uses {vdd}, which this row or its corners set |
| slow_cold_3v6 | supply_ramp | (none) | no row verdict, see the log: SIGNOFF ERROR: the deck of bench supply_ramp never uses {vdd}, which this row or its corners set |
| slow_cold_3v6 | hbm_nd | (none) | no row verdict, see the log: SIGNOFF ERROR: the deck of bench hbm_nd never uses {vdd}, which this row or its corners set |
| slow_cold_3v6 | switch_rv | channel_drc | met on the schematic: 34.6424 ps (at most 60) at ss vdd=3.6 |
| slow_cold_3v6 | switch_rv | channel_capacitance | met on the schematic: 0.330009 pF (at most 0.35) at ss vdd=3.6 |
| slow_cold_3v6 | thd | thd | not measured: 1 of 1 runs gave no value: at ss vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/slow_cold_3v6_thd/spec/thd/ss_vdd_3.6/run.log |
| slow_cold_3v6 | thd | thd_stretch | not measured: 1 of 1 runs gave no value: at ss vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/slow_cold_3v6_thd/spec/thd/ss_vdd_3.6/run.log |
| slow_cold_3v6 | thd | thd_slow_hot | not measured: 1 of 1 runs gave no value: at ss temp=125 vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/slow_cold_3v6_thd/spec/thd/ss_temp_125_vdd_3.6/run.log |
| slow_cold_3v6 | level_shifter | level_shifter_delay_worst_crossing | met on the schematic: 3.63442 ns (at most 100) at ss vdd=3.6 |
| slow_cold_3v6 | level_shifter | level_shifter_delay | met on the schematic: 3.63442 ns (at most 100) at ss vdd=3.6 |
| slow_cold_3v6 | level_shifter | level_shifter_delay_mismatch | met on the schematic: 3.81891 ns (at most 100) at ss vdd=3.6 sample 10; 10 values from 3.5881 to 3.8189 |
| slow_cold_3v6 | level_shifter | level_shifter_static | met on the schematic: 3.5795e-08 uA (at most 0.01) at ss vdd=3.6 |
| slow_cold_3v6 | vddl_detector | vddl_detector_release | met on the schematic: 0.911904 V (at most 1) at ss vdd=3.6 |
| slow_cold_3v6 | vddl_detector | vddl_detector_release_mismatch | met on the schematic: 0.923784 V (at most 1) at ss vdd=3.6 sample 1; 20 values from 0.89246 to 0.92378 |
| slow_cold_3v6 | vddl_detector | vddl_detector_trip | met on the schematic: 0.679349 V (at least 0.3) at ss vdd=3.6 |
| slow_cold_3v6 | vddl_detector | vddl_detector_trip_mismatch | met on the schematic: 0.6629298 V (at least 0.3) at ss vdd=3.6 sample 6; 20 values from 0.66293 to 0.68996 |
| slow_cold_3v6 | latch | gate_latch_margin | met on the schematic: 1.18177 V (at least 0.5) at ss vdd=3.6 |
| slow_cold_3v6 | latch | gate_latch_margin_mismatch | met on the schematic: 1.17147 V (at least 0.5) at ss vdd=3.6 sample 8; 10 values from 1.1715 to 1.1924 |
| slow_cold_3v6 | mux | mux_typical | not measured: 1 of 1 runs gave no value: at ss vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 21 more; see build/crossings/slow_cold_3v6_mux/spec/mux/ss_vdd_3.6/run.log |
| slow_cold_3v6 | mux | mux | not measured: 1 of 1 runs gave no value: at ss vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 21 more; see build/crossings/slow_cold_3v6_mux/spec/mux/ss_vdd_3.6/run.log |
| passives_wcs | diode | primary_up_drop | met: 2.420536 V (at most 2.5) at tt_passives_wcs |
| passives_wcs | diode | primary_down_drop | met: 2.420642 V (at most 2.5) at tt_passives_wcs |
| passives_wcs | diode | primary_up_capacitance | missed: 0.205174 pF (at most 0.2) at tt_passives_wcs |
| passives_wcs | diode | primary_down_capacitance | met: 0.184684 pF (at most 0.2) at tt_passives_wcs |
| passives_wcs | diode | secondary_capacitance | met: 0.0351594 pF (at most 0.04) at tt_passives_wcs |
| passives_wcs | diode | finger_equivalence | missed: 63.0878 % (at most 1) at tt_passives_wcs |
| passives_wcs | diode | finger_equivalence_with_model | met: 0.18079 % (at most 1) at tt_passives_wcs |
| passives_wcs | diode | finger_equivalence_clamp | met: 0.009746 % (at most 1) at tt_passives_wcs |
| passives_wcs | clamp_dc | clamp_drop | met: 2.216359 V (at most 3) at tt_passives_wcs temp=125; 2 values from 1.8412 to 2.2164 |
| passives_wcs | clamp_dc | clamp_leakage | met: 5.08084e-05 uA (at most 1.5) at tt_passives_wcs |
| passives_wcs | clamp_on | clamp_on_time | met: 4427.79 ns (at least 600) at tt_passives_wcs |
| passives_wcs | clamp_on | clamp_on_time_mismatch | met: 4405.23 ns (at least 600) at tt_passives_wcs sample 4; 10 values from 4405.2 to 4580.5 |
| passives_wcs | clamp_on | clamp_on_time_design | met: 4427.79 ns (at least 1200) at tt_passives_wcs |
| passives_wcs | supply_ramp | ramp_clamp_current | met: 0.00185515 mA (at most 5) at tt_passives_wcs |
| passives_wcs | supply_ramp | ramp_timer_lag | met: 0.2100367 V (at most 0.25) at tt_passives_wcs |
| passives_wcs | hbm_nd | hbm_nd_peak | met on the schematic: 5.264766 V (at most 7) at tt_passives_wcs temp=125; 2 values from 4.9786 to 5.2648 |
| passives_wcs | hbm_nd | hbm_nd_stress | met on the schematic: 4.7121 V (at most 5) at tt_passives_wcs temp=125; 2 values from 4.3625 to 4.7121 |
| passives_wcs | hbm_nd | hbm_nd_primary_oxide | met on the schematic: 5.1651 V (at most 6.8) at tt_passives_wcs temp=125; 2 values from 4.8791 to 5.1651 |
| passives_wcs | hbm_nd | hbm_nd_primary_junction | met on the schematic: 5.1651 V (at most 12) at tt_passives_wcs temp=125; 2 values from 4.8792 to 5.1651 |
| passives_wcs | switch_rv | channel_drc | met on the schematic: 33.2329 ps (at most 60) at tt_passives_wcs |
| passives_wcs | switch_rv | channel_capacitance | met on the schematic: 0.336619 pF (at most 0.35) at tt_passives_wcs |
| passives_wcs | thd | thd | met on the schematic: -77.49 dBc (at most -70) at tt_passives_wcs |
| passives_wcs | thd | thd_stretch | missed on the schematic: -77.49 dBc (at most -80) at tt_passives_wcs |
| passives_wcs | thd | thd_slow_hot | met on the schematic: -75.33 dBc (at most -70) at tt_passives_wcs temp=125 |
| passives_wcs | level_shifter | level_shifter_delay_worst_crossing | met on the schematic: 2.3579 ns (at most 100) at tt_passives_wcs vdd=3.6 |
| passives_wcs | level_shifter | level_shifter_delay | met on the schematic: 2.42655 ns (at most 100) at tt_passives_wcs |
| passives_wcs | level_shifter | level_shifter_delay_mismatch | met on the schematic: 2.38747 ns (at most 100) at tt_passives_wcs vdd=3.6 sample 10; 10 values from 2.3487 to 2.3875 |
| passives_wcs | level_shifter | level_shifter_static | met on the schematic: 1.29904e-06 uA (at most 0.01) at tt_passives_wcs |
| passives_wcs | vddl_detector | vddl_detector_release | met on the schematic: 0.8216085 V (at most 1) at tt_passives_wcs; 2 values from 0.82161 to 0.82161 |
| passives_wcs | vddl_detector | vddl_detector_release_mismatch | met on the schematic: 0.833409 V (at most 1) at tt_passives_wcs sample 1; 19 values from 0.80224 to 0.83341 |
| passives_wcs | vddl_detector | vddl_detector_trip | met on the schematic: 0.5540546 V (at least 0.3) at tt_passives_wcs; 2 values from 0.55405 to 0.55405 |
| passives_wcs | vddl_detector | vddl_detector_trip_mismatch | met on the schematic: 0.538408 V (at least 0.3) at tt_passives_wcs sample 6; 19 values from 0.53841 to 0.56435 |
| passives_wcs | latch | gate_latch_margin | met on the schematic: 1.15815 V (at least 0.5) at tt_passives_wcs |
| passives_wcs | latch | gate_latch_margin_mismatch | met on the schematic: 1.14082 V (at least 0.5) at tt_passives_wcs sample 2; 10 values from 1.1408 to 1.1687 |
| passives_wcs | mux | mux_typical | met on the schematic: 0.15 mV (at most 0.4) at tt_passives_wcs |
| passives_wcs | mux | mux | met on the schematic: 0.15 mV (at most 0.4) at tt_passives_wcs |
| passives_bcs | diode | primary_up_drop | met: 2.420536 V (at most 2.5) at tt_passives_bcs |
| passives_bcs | diode | primary_down_drop | met: 2.420642 V (at most 2.5) at tt_passives_bcs |
| passives_bcs | diode | primary_up_capacitance | missed: 0.205174 pF (at most 0.2) at tt_passives_bcs |
| passives_bcs | diode | primary_down_capacitance | met: 0.184684 pF (at most 0.2) at tt_passives_bcs |
| passives_bcs | diode | secondary_capacitance | met: 0.0351594 pF (at most 0.04) at tt_passives_bcs |
| passives_bcs | diode | finger_equivalence | missed: 63.0878 % (at most 1) at tt_passives_bcs |
| passives_bcs | diode | finger_equivalence_with_model | met: 0.18079 % (at most 1) at tt_passives_bcs |
| passives_bcs | diode | finger_equivalence_clamp | met: 0.009746 % (at most 1) at tt_passives_bcs |
| passives_bcs | clamp_dc | clamp_drop | met: 2.216356 V (at most 3) at tt_passives_bcs temp=125; 2 values from 1.8412 to 2.2164 |
| passives_bcs | clamp_dc | clamp_leakage | met: 5.08267e-05 uA (at most 1.5) at tt_passives_bcs |
| passives_bcs | clamp_on | clamp_on_time | met: 2197.24 ns (at least 600) at tt_passives_bcs |
| passives_bcs | clamp_on | clamp_on_time_mismatch | met: 2186.21 ns (at least 600) at tt_passives_bcs sample 4; 10 values from 2186.2 to 2272.3 |
| passives_bcs | clamp_on | clamp_on_time_design | met: 2197.24 ns (at least 1200) at tt_passives_bcs |
| passives_bcs | supply_ramp | ramp_clamp_current | met: 0.00285718 mA (at most 5) at tt_passives_bcs |
| passives_bcs | supply_ramp | ramp_timer_lag | met: 0.1081383 V (at most 0.25) at tt_passives_bcs |
| passives_bcs | hbm_nd | hbm_nd_peak | met on the schematic: 5.260124 V (at most 7) at tt_passives_bcs temp=125; 2 values from 4.9741 to 5.2601 |
| passives_bcs | hbm_nd | hbm_nd_stress | met on the schematic: 4.7381 V (at most 5) at tt_passives_bcs temp=125; 2 values from 4.3846 to 4.7381 |
| passives_bcs | hbm_nd | hbm_nd_primary_oxide | met on the schematic: 5.1605 V (at most 6.8) at tt_passives_bcs temp=125; 2 values from 4.8747 to 5.1605 |
| passives_bcs | hbm_nd | hbm_nd_primary_junction | met on the schematic: 5.1605 V (at most 12) at tt_passives_bcs temp=125; 2 values from 4.8747 to 5.1605 |
| passives_bcs | switch_rv | channel_drc | met on the schematic: 33.2329 ps (at most 60) at tt_passives_bcs |
| passives_bcs | switch_rv | channel_capacitance | met on the schematic: 0.336619 pF (at most 0.35) at tt_passives_bcs |
| passives_bcs | thd | thd | not measured: 1 of 1 runs gave no value: at tt_passives_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/passives_bcs_thd/spec/thd/tt_passives_bcs/run.log |
| passives_bcs | thd | thd_stretch | not measured: 1 of 1 runs gave no value: at tt_passives_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/crossings/passives_bcs_thd/spec/thd/tt_passives_bcs/run.log |
| passives_bcs | thd | thd_slow_hot | met on the schematic: -76.37 dBc (at most -70) at tt_passives_bcs temp=125 |
| passives_bcs | level_shifter | level_shifter_delay_worst_crossing | met on the schematic: 2.3579 ns (at most 100) at tt_passives_bcs vdd=3.6 |
| passives_bcs | level_shifter | level_shifter_delay | met on the schematic: 2.42655 ns (at most 100) at tt_passives_bcs |
| passives_bcs | level_shifter | level_shifter_delay_mismatch | met on the schematic: 2.38747 ns (at most 100) at tt_passives_bcs vdd=3.6 sample 10; 10 values from 2.3487 to 2.3875 |
| passives_bcs | level_shifter | level_shifter_static | met on the schematic: 1.29904e-06 uA (at most 0.01) at tt_passives_bcs |
| passives_bcs | vddl_detector | vddl_detector_release | met on the schematic: 0.819925 V (at most 1) at tt_passives_bcs |
| passives_bcs | vddl_detector | vddl_detector_release_mismatch | met on the schematic: 0.8317073 V (at most 1) at tt_passives_bcs sample 1; 19 values from 0.80054 to 0.83171 |
| passives_bcs | vddl_detector | vddl_detector_trip | met on the schematic: 0.5612717 V (at least 0.3) at tt_passives_bcs; 2 values from 0.56127 to 0.56127 |
| passives_bcs | vddl_detector | vddl_detector_trip_mismatch | met on the schematic: 0.54542 V (at least 0.3) at tt_passives_bcs sample 6; 20 values from 0.54542 to 0.57163 |
| passives_bcs | latch | gate_latch_margin | met on the schematic: 1.15815 V (at least 0.5) at tt_passives_bcs |
| passives_bcs | latch | gate_latch_margin_mismatch | met on the schematic: 1.14082 V (at least 0.5) at tt_passives_bcs sample 2; 10 values from 1.1408 to 1.1687 |
| passives_bcs | mux | mux_typical | met on the schematic: 0.159 mV (at most 0.4) at tt_passives_bcs |
| passives_bcs | mux | mux | met on the schematic: 0.159 mV (at most 0.4) at tt_passives_bcs |
