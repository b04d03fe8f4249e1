missing_primary: continuity reading of an open pad with a primary missing, against an intact one
.include cells/pad_core.spice
.include benches/pad_core_missing.spice
.include benches/sar_network.spice

* supplies ramp from zero, so every latch starts from a defined state
Vvdd VDD 0 PWL(0 0 2u {vdd})

* One pad's continuity path a rig: its core, the channel off with its level cell, and
* the force and sense switches on with the lines of their own. The rigs differ in the
* core alone: intact, without the up primary, without the down primary.
Xintact PAD_I INT_I TAP_I FTAP_I VDD VDD_IE 0 VSS_IE pad_core
Xnoup PAD_U INT_U TAP_U FTAP_U VDD VDD_UE 0 VSS_UE pad_core_no_up
Xnodown PAD_D INT_D TAP_D FTAP_D VDD VDD_DE 0 VSS_DE pad_core_no_down

Xlevel_i FTAP_I HIGH_I LOW_I VDD 0 pad_level
Xlevel_u FTAP_U HIGH_U LOW_U VDD 0 pad_level
Xlevel_d FTAP_D HIGH_D LOW_D VDD 0 pad_level
Xchan_i INT_I AOUT_I 0 VDD HIGH_I LOW_I VDD 0 channel
Xchan_u INT_U AOUT_U 0 VDD HIGH_U LOW_U VDD 0 channel
Xchan_d INT_D AOUT_D 0 VDD HIGH_D LOW_D VDD 0 channel

* SAR network in hold on each output
Xsar_i AOUT_I TRACK CAP_I VDD 0 sar_network
Xsar_u AOUT_U TRACK CAP_U VDD 0 sar_network
Xsar_d AOUT_D TRACK CAP_D VDD 0 sar_network
Rtrack TRACK 0 100

* force and sense switches on, as in continuity mode
Xforce_i FORCE_I FTAP_I VDD VDD VDD 0 test_switch
Xforce_u FORCE_U FTAP_U VDD VDD VDD 0 test_switch
Xforce_d FORCE_D FTAP_D VDD VDD VDD 0 test_switch
Xsense_i TAP_I SENSE_I VDD VDD VDD 0 test_switch
Xsense_u TAP_U SENSE_U VDD VDD VDD 0 test_switch
Xsense_d TAP_D SENSE_D VDD VDD VDD 0 test_switch

* tester on each rig: force current with 20 ns edges, 1 Gohm output, 5 pF of line;
* meter of 10 Mohm and 5 pF
Iforce_i 0 FORCE_I PWL(0 0 3u 0 3.02u 100u 5u 100u 5.02u -100u 7u -100u)
Iforce_u 0 FORCE_U PWL(0 0 3u 0 3.02u 100u 5u 100u 5.02u -100u 7u -100u)
Iforce_d 0 FORCE_D PWL(0 0 3u 0 3.02u 100u 5u 100u 5.02u -100u 7u -100u)
Rforce_i FORCE_I 0 1g
Rforce_u FORCE_U 0 1g
Rforce_d FORCE_D 0 1g
Cforce_i FORCE_I 0 5p
Cforce_u FORCE_U 0 5p
Cforce_d FORCE_D 0 5p
Rmeter_i SENSE_I 0 10meg
Rmeter_u SENSE_U 0 10meg
Rmeter_d SENSE_D 0 10meg
Cmeter_i SENSE_I 0 5p
Cmeter_u SENSE_U 0 5p
Cmeter_d SENSE_D 0 5p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(SENSE_I) v(SENSE_U) v(SENSE_D)
tran 2n 7u uic

meas tran intact_pos avg v(SENSE_I) from=4.7u to=5u
meas tran intact_neg avg v(SENSE_I) from=6.7u to=7u
meas tran noup_pos avg v(SENSE_U) from=4.7u to=5u
meas tran nodown_neg avg v(SENSE_D) from=6.7u to=7u

* figures
echo "sense_intact_pos_v = $&intact_pos"
echo "sense_intact_neg_v = $&intact_neg"
echo "sense_missing_up_v = $&noup_pos"
echo "sense_missing_down_v = $&nodown_neg"
let up_shift = (noup_pos - intact_pos) * 1e3
let down_shift = (intact_neg - nodown_neg) * 1e3
echo "missing_up_shift_mv = $&up_shift"
echo "missing_down_shift_mv = $&down_shift"
let worst = min(up_shift, down_shift)
echo "missing_primary_shift_mv = $&worst"
.endc
.end
