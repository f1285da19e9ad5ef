* Cenrad DAC top level

* The leaf blocks come from their own files (spice/cenrad_core.sp and the rest),
* which signoff supplies to every deck. The decks also include cenrad_wires.sp and
* cenrad_taps.sp, or the loop bench's probed taps.
.subckt cenrad_dac vdd vss vref vcm ibias clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn

* ladder, switches and feedback units
xcore vref_core vgp vgn outp_rf outn_rf
+ gn0 gnb0 gp0 gpb0 gn1 gnb1 gp1 gpb1 gn2 gnb2 gp2 gpb2 gn3 gnb3 gp3 gpb3 gn4 gnb4 gp4 gpb4
+ gn5 gnb5 gp5 gpb5 gn6 gnb6 gp6 gpb6 gn7 gnb7 gp7 gpb7 gn8 gnb8 gp8 gpb8 gn9 gnb9 gp9 gpb9
+ vdd vss cenrad_core

* latches and make-before-break drivers
xdrv d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk
+ gn0_drv gnb0_drv gp0_drv gpb0_drv gn1_drv gnb1_drv gp1_drv gpb1_drv gn2_drv gnb2_drv gp2_drv gpb2_drv gn3_drv gnb3_drv gp3_drv gpb3_drv gn4_drv gnb4_drv gp4_drv gpb4_drv
+ gn5_drv gnb5_drv gp5_drv gpb5_drv gn6_drv gnb6_drv gp6_drv gpb6_drv gn7_drv gnb7_drv gp7_drv gpb7_drv gn8_drv gnb8_drv gp8_drv gpb8_drv gn9_drv gnb9_drv gp9_drv gpb9_drv
+ ibdrv vdd vss cenrad_drv
xgates
+ gn0_drv gnb0_drv gp0_drv gpb0_drv gn1_drv gnb1_drv gp1_drv gpb1_drv gn2_drv gnb2_drv gp2_drv gpb2_drv gn3_drv gnb3_drv gp3_drv gpb3_drv gn4_drv gnb4_drv gp4_drv gpb4_drv
+ gn5_drv gnb5_drv gp5_drv gpb5_drv gn6_drv gnb6_drv gp6_drv gpb6_drv gn7_drv gnb7_drv gp7_drv gpb7_drv gn8_drv gnb8_drv gp8_drv gpb8_drv gn9_drv gnb9_drv gp9_drv gpb9_drv
+ gn0 gnb0 gp0 gpb0 gn1 gnb1 gp1 gpb1 gn2 gnb2 gp2 gpb2 gn3 gnb3 gp3 gpb3 gn4 gnb4 gp4 gpb4
+ gn5 gnb5 gp5 gpb5 gn6 gnb6 gp6 gpb6 gn7 gnb7 gp7 gpb7 gn8 gnb8 gp8 gpb8 gn9 gnb9 gp9 gpb9
+ vss cenrad_gate_wires

* I-V converters; amp P's null port rests on vcm, and each tail replica loop closes
* through a tap wire
xampp vcm_ampp vgp_ampp vcm_ampp vcm_ampp outp ibamp_p tail_p tailgate_p vdd vss cenrad_amp
xampn vcm_ampn vgn_ampn null_ampn vcm_ampn outn ibamp_n tail_n tailgate_n vdd vss cenrad_amp
xrep_p tail_p tailgate_p vss cenrad_tap_wire length=20
xrep_n tail_n tailgate_n vss cenrad_tap_wire length=20

* virtual-ground servo and bias
xservo vgp_servo vgn_servo vcm null ibservo vdd vss cenrad_servo
xbias ibias ibamp_p ibamp_n ibservo ibdrv vdd vss cenrad_bias

* star taps: Rf, the amplifier input and the servo sense meet at vgp and vgn
xtap_ampp vgp vgp_ampp vss cenrad_tap_wire length=120
xtap_ampn vgn vgn_ampn vss cenrad_tap_wire length=120
xtap_servo_p vgp vgp_servo vss cenrad_wire length=200 width=1
xtap_servo_n vgn vgn_servo vss cenrad_wire length=200 width=1
xnull null null_ampn vss cenrad_tap_wire length=150

* reference, feedback returns and common mode
xref vref vref_core vss cenrad_wire length=300 width=4 sheet=0.047
xrf_p outp outp_rf vss cenrad_wire length=150 width=2
xrf_n outn outn_rf vss cenrad_wire length=150 width=2
xcm_p vcm vcm_ampp vss cenrad_wire length=200 width=1
xcm_n vcm vcm_ampn vss cenrad_wire length=200 width=1
.ends cenrad_dac
