* Cenrad core: R-2R ladder, feedback units and switch array

* ladder unit, 16 kOhm at tt
.subckt cenrad_core_unit a b vss
* Four 5.73 um strips, two in series and two in parallel, 6440 um2 of body.
* The length includes the heads and puts the unit at 16.0 kOhm at tt.
xr1 a mid vss sky130_fd_pr__res_high_po_5p73 l=281.2
xr2 a mid vss sky130_fd_pr__res_high_po_5p73 l=281.2
xr3 mid b vss sky130_fd_pr__res_high_po_5p73 l=281.2
xr4 mid b vss sky130_fd_pr__res_high_po_5p73 l=281.2
.ends cenrad_core_unit

* unit transmission gate
.subckt cenrad_core_tg a b on onb vdd vss
* About 0.93 kOhm at slow_cold with the source at 0.9 V, where only 0.15 V of
* overdrive is left. There the threshold mismatch sets each leg's drop sigma, which
* goes as W^-1.5. At 15 um the worst leg had 15.6 uV, and 17.5 um (8.75 um2 of gate)
* brings it to 12.4 uV, under the 14 uV allowed.
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
* The PMOS barely conducts at 0.9 V, and its length is minimum. It keeps the 15 um
* that matched the earlier NMOS, so the pair's gate overlap feedthrough no longer
* cancels exactly.
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends cenrad_core_tg

.subckt cenrad_core vref vgp vgn outp outn gn0 gnb0 gp0 gpb0 gn1 gnb1 gp1 gpb1 gn2 gnb2 gp2 gpb2 gn3 gnb3 gp3 gpb3 gn4 gnb4 gp4 gpb4 gn5 gnb5 gp5 gpb5 gn6 gnb6 gp6 gpb6 gn7 gnb7 gp7 gpb7 gn8 gnb8 gp8 gpb8 gn9 gnb9 gp9 gpb9 vdd vss

* feedback units
xrfp outp vgp vss cenrad_core_unit
xrfn outn vgn vss cenrad_core_unit

* feedback capacitors
* About 7 pF across each unit. They sit here rather than in the amplifier so that
* the loop bench's break at the tap cuts every feedback path, and they hold the
* loop's high-frequency feedback factor up at the mid codes, where up to ten legs
* of ladder capacitance hang on a virtual ground. Each is four 29.5 um squares with
* the area of one 59 um square, since the kit's generator draws no side over 30 um.
xcfp1 outp vgp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfp2 outp vgp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfp3 outp vgp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfp4 outp vgp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfn1 outn vgn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfn2 outn vgn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfn3 outn vgn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcfn4 outn vgn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* series units
xs9 vref rung8 vss cenrad_core_unit
xs8 rung8 rung7 vss cenrad_core_unit
xs7 rung7 rung6 vss cenrad_core_unit
xs6 rung6 rung5 vss cenrad_core_unit
xs5 rung5 rung4 vss cenrad_core_unit
xs4 rung4 rung3 vss cenrad_core_unit
xs3 rung3 rung2 vss cenrad_core_unit
xs2 rung2 rung1 vss cenrad_core_unit
xs1 rung1 rung0 vss cenrad_core_unit

* legs, each 2R as two units
xa9 vref mid9 vss cenrad_core_unit
xb9 mid9 leg9 vss cenrad_core_unit
xa8 rung8 mid8 vss cenrad_core_unit
xb8 mid8 leg8 vss cenrad_core_unit
xa7 rung7 mid7 vss cenrad_core_unit
xb7 mid7 leg7 vss cenrad_core_unit
xa6 rung6 mid6 vss cenrad_core_unit
xb6 mid6 leg6 vss cenrad_core_unit
xa5 rung5 mid5 vss cenrad_core_unit
xb5 mid5 leg5 vss cenrad_core_unit
xa4 rung4 mid4 vss cenrad_core_unit
xb4 mid4 leg4 vss cenrad_core_unit
xa3 rung3 mid3 vss cenrad_core_unit
xb3 mid3 leg3 vss cenrad_core_unit
xa2 rung2 mid2 vss cenrad_core_unit
xb2 mid2 leg2 vss cenrad_core_unit
xa1 rung1 mid1 vss cenrad_core_unit
xb1 mid1 leg1 vss cenrad_core_unit
xa0 rung0 mid0 vss cenrad_core_unit
xb0 mid0 leg0 vss cenrad_core_unit

* terminating leg
xat rung0 midt vss cenrad_core_unit
xbt midt legt vss cenrad_core_unit

* switches
* Every leg drops the same I*Ron of one unit gate at 1/32 of the reference current.
* Each step up doubles the gates in parallel and each step down doubles them in
* series. Leg 5 is two by two rather than one gate, since a lone unit gate would
* put about 24 uV of sigma on its drop at slow_cold.
* Legs 0 to 5 share one string of always-on unit gates between both sides and switch
* only the last stage of each side. A leg's switch charge follows the gates that
* toggle, and whole stacks of 32 and 16 toggling gates on legs 0 and 1 put charge
* into the virtual grounds that is far from binary-weighted.

* leg 9, 16 in parallel
xswn9_1 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_2 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_3 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_4 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_5 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_6 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_7 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_8 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_9 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_10 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_11 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_12 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_13 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_14 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_15 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswn9_16 leg9 vgn gn9 gnb9 vdd vss cenrad_core_tg
xswp9_1 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_2 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_3 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_4 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_5 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_6 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_7 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_8 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_9 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_10 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_11 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_12 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_13 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_14 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_15 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg
xswp9_16 leg9 vgp gp9 gpb9 vdd vss cenrad_core_tg

* leg 8, 8 in parallel
xswn8_1 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_2 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_3 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_4 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_5 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_6 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_7 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswn8_8 leg8 vgn gn8 gnb8 vdd vss cenrad_core_tg
xswp8_1 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_2 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_3 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_4 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_5 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_6 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_7 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg
xswp8_8 leg8 vgp gp8 gpb8 vdd vss cenrad_core_tg

* leg 7, 4 in parallel
xswn7_1 leg7 vgn gn7 gnb7 vdd vss cenrad_core_tg
xswn7_2 leg7 vgn gn7 gnb7 vdd vss cenrad_core_tg
xswn7_3 leg7 vgn gn7 gnb7 vdd vss cenrad_core_tg
xswn7_4 leg7 vgn gn7 gnb7 vdd vss cenrad_core_tg
xswp7_1 leg7 vgp gp7 gpb7 vdd vss cenrad_core_tg
xswp7_2 leg7 vgp gp7 gpb7 vdd vss cenrad_core_tg
xswp7_3 leg7 vgp gp7 gpb7 vdd vss cenrad_core_tg
xswp7_4 leg7 vgp gp7 gpb7 vdd vss cenrad_core_tg

* leg 6, 2 in parallel
xswn6_1 leg6 vgn gn6 gnb6 vdd vss cenrad_core_tg
xswn6_2 leg6 vgn gn6 gnb6 vdd vss cenrad_core_tg
xswp6_1 leg6 vgp gp6 gpb6 vdd vss cenrad_core_tg
xswp6_2 leg6 vgp gp6 gpb6 vdd vss cenrad_core_tg

* leg 5, 2 always on in parallel, then two switches in parallel a side
xstr5_1 leg5 split5 vdd vss vdd vss cenrad_core_tg
xstr5_2 leg5 split5 vdd vss vdd vss cenrad_core_tg
xswn5_1 split5 vgn gn5 gnb5 vdd vss cenrad_core_tg
xswn5_2 split5 vgn gn5 gnb5 vdd vss cenrad_core_tg
xswp5_1 split5 vgp gp5 gpb5 vdd vss cenrad_core_tg
xswp5_2 split5 vgp gp5 gpb5 vdd vss cenrad_core_tg

* leg 4, 1 always on in series, then one switch a side
xstr4_1 leg4 split4 vdd vss vdd vss cenrad_core_tg
xswn4 split4 vgn gn4 gnb4 vdd vss cenrad_core_tg
xswp4 split4 vgp gp4 gpb4 vdd vss cenrad_core_tg

* leg 3, 3 always on in series, then one switch a side
xstr3_1 leg3 str3_1 vdd vss vdd vss cenrad_core_tg
xstr3_2 str3_1 str3_2 vdd vss vdd vss cenrad_core_tg
xstr3_3 str3_2 split3 vdd vss vdd vss cenrad_core_tg
xswn3 split3 vgn gn3 gnb3 vdd vss cenrad_core_tg
xswp3 split3 vgp gp3 gpb3 vdd vss cenrad_core_tg

* leg 2, 7 always on in series, then one switch a side
xstr2_1 leg2 str2_1 vdd vss vdd vss cenrad_core_tg
xstr2_2 str2_1 str2_2 vdd vss vdd vss cenrad_core_tg
xstr2_3 str2_2 str2_3 vdd vss vdd vss cenrad_core_tg
xstr2_4 str2_3 str2_4 vdd vss vdd vss cenrad_core_tg
xstr2_5 str2_4 str2_5 vdd vss vdd vss cenrad_core_tg
xstr2_6 str2_5 str2_6 vdd vss vdd vss cenrad_core_tg
xstr2_7 str2_6 split2 vdd vss vdd vss cenrad_core_tg
xswn2 split2 vgn gn2 gnb2 vdd vss cenrad_core_tg
xswp2 split2 vgp gp2 gpb2 vdd vss cenrad_core_tg

* leg 1, 15 always on in series, then one switch a side
xstr1_1 leg1 str1_1 vdd vss vdd vss cenrad_core_tg
xstr1_2 str1_1 str1_2 vdd vss vdd vss cenrad_core_tg
xstr1_3 str1_2 str1_3 vdd vss vdd vss cenrad_core_tg
xstr1_4 str1_3 str1_4 vdd vss vdd vss cenrad_core_tg
xstr1_5 str1_4 str1_5 vdd vss vdd vss cenrad_core_tg
xstr1_6 str1_5 str1_6 vdd vss vdd vss cenrad_core_tg
xstr1_7 str1_6 str1_7 vdd vss vdd vss cenrad_core_tg
xstr1_8 str1_7 str1_8 vdd vss vdd vss cenrad_core_tg
xstr1_9 str1_8 str1_9 vdd vss vdd vss cenrad_core_tg
xstr1_10 str1_9 str1_10 vdd vss vdd vss cenrad_core_tg
xstr1_11 str1_10 str1_11 vdd vss vdd vss cenrad_core_tg
xstr1_12 str1_11 str1_12 vdd vss vdd vss cenrad_core_tg
xstr1_13 str1_12 str1_13 vdd vss vdd vss cenrad_core_tg
xstr1_14 str1_13 str1_14 vdd vss vdd vss cenrad_core_tg
xstr1_15 str1_14 split1 vdd vss vdd vss cenrad_core_tg
xswn1 split1 vgn gn1 gnb1 vdd vss cenrad_core_tg
xswp1 split1 vgp gp1 gpb1 vdd vss cenrad_core_tg

* leg 0, 31 always on in series, then one switch a side
xstr0_1 leg0 str0_1 vdd vss vdd vss cenrad_core_tg
xstr0_2 str0_1 str0_2 vdd vss vdd vss cenrad_core_tg
xstr0_3 str0_2 str0_3 vdd vss vdd vss cenrad_core_tg
xstr0_4 str0_3 str0_4 vdd vss vdd vss cenrad_core_tg
xstr0_5 str0_4 str0_5 vdd vss vdd vss cenrad_core_tg
xstr0_6 str0_5 str0_6 vdd vss vdd vss cenrad_core_tg
xstr0_7 str0_6 str0_7 vdd vss vdd vss cenrad_core_tg
xstr0_8 str0_7 str0_8 vdd vss vdd vss cenrad_core_tg
xstr0_9 str0_8 str0_9 vdd vss vdd vss cenrad_core_tg
xstr0_10 str0_9 str0_10 vdd vss vdd vss cenrad_core_tg
xstr0_11 str0_10 str0_11 vdd vss vdd vss cenrad_core_tg
xstr0_12 str0_11 str0_12 vdd vss vdd vss cenrad_core_tg
xstr0_13 str0_12 str0_13 vdd vss vdd vss cenrad_core_tg
xstr0_14 str0_13 str0_14 vdd vss vdd vss cenrad_core_tg
xstr0_15 str0_14 str0_15 vdd vss vdd vss cenrad_core_tg
xstr0_16 str0_15 str0_16 vdd vss vdd vss cenrad_core_tg
xstr0_17 str0_16 str0_17 vdd vss vdd vss cenrad_core_tg
xstr0_18 str0_17 str0_18 vdd vss vdd vss cenrad_core_tg
xstr0_19 str0_18 str0_19 vdd vss vdd vss cenrad_core_tg
xstr0_20 str0_19 str0_20 vdd vss vdd vss cenrad_core_tg
xstr0_21 str0_20 str0_21 vdd vss vdd vss cenrad_core_tg
xstr0_22 str0_21 str0_22 vdd vss vdd vss cenrad_core_tg
xstr0_23 str0_22 str0_23 vdd vss vdd vss cenrad_core_tg
xstr0_24 str0_23 str0_24 vdd vss vdd vss cenrad_core_tg
xstr0_25 str0_24 str0_25 vdd vss vdd vss cenrad_core_tg
xstr0_26 str0_25 str0_26 vdd vss vdd vss cenrad_core_tg
xstr0_27 str0_26 str0_27 vdd vss vdd vss cenrad_core_tg
xstr0_28 str0_27 str0_28 vdd vss vdd vss cenrad_core_tg
xstr0_29 str0_28 str0_29 vdd vss vdd vss cenrad_core_tg
xstr0_30 str0_29 str0_30 vdd vss vdd vss cenrad_core_tg
xstr0_31 str0_30 split0 vdd vss vdd vss cenrad_core_tg
xswn0 split0 vgn gn0 gnb0 vdd vss cenrad_core_tg
xswp0 split0 vgp gp0 gpb0 vdd vss cenrad_core_tg

* dummy switch, always on, built like leg 0
xswt_1 legt swt_1 vdd vss vdd vss cenrad_core_tg
xswt_2 swt_1 swt_2 vdd vss vdd vss cenrad_core_tg
xswt_3 swt_2 swt_3 vdd vss vdd vss cenrad_core_tg
xswt_4 swt_3 swt_4 vdd vss vdd vss cenrad_core_tg
xswt_5 swt_4 swt_5 vdd vss vdd vss cenrad_core_tg
xswt_6 swt_5 swt_6 vdd vss vdd vss cenrad_core_tg
xswt_7 swt_6 swt_7 vdd vss vdd vss cenrad_core_tg
xswt_8 swt_7 swt_8 vdd vss vdd vss cenrad_core_tg
xswt_9 swt_8 swt_9 vdd vss vdd vss cenrad_core_tg
xswt_10 swt_9 swt_10 vdd vss vdd vss cenrad_core_tg
xswt_11 swt_10 swt_11 vdd vss vdd vss cenrad_core_tg
xswt_12 swt_11 swt_12 vdd vss vdd vss cenrad_core_tg
xswt_13 swt_12 swt_13 vdd vss vdd vss cenrad_core_tg
xswt_14 swt_13 swt_14 vdd vss vdd vss cenrad_core_tg
xswt_15 swt_14 swt_15 vdd vss vdd vss cenrad_core_tg
xswt_16 swt_15 swt_16 vdd vss vdd vss cenrad_core_tg
xswt_17 swt_16 swt_17 vdd vss vdd vss cenrad_core_tg
xswt_18 swt_17 swt_18 vdd vss vdd vss cenrad_core_tg
xswt_19 swt_18 swt_19 vdd vss vdd vss cenrad_core_tg
xswt_20 swt_19 swt_20 vdd vss vdd vss cenrad_core_tg
xswt_21 swt_20 swt_21 vdd vss vdd vss cenrad_core_tg
xswt_22 swt_21 swt_22 vdd vss vdd vss cenrad_core_tg
xswt_23 swt_22 swt_23 vdd vss vdd vss cenrad_core_tg
xswt_24 swt_23 swt_24 vdd vss vdd vss cenrad_core_tg
xswt_25 swt_24 swt_25 vdd vss vdd vss cenrad_core_tg
xswt_26 swt_25 swt_26 vdd vss vdd vss cenrad_core_tg
xswt_27 swt_26 swt_27 vdd vss vdd vss cenrad_core_tg
xswt_28 swt_27 swt_28 vdd vss vdd vss cenrad_core_tg
xswt_29 swt_28 swt_29 vdd vss vdd vss cenrad_core_tg
xswt_30 swt_29 swt_30 vdd vss vdd vss cenrad_core_tg
xswt_31 swt_30 swt_31 vdd vss vdd vss cenrad_core_tg
xswt_32 swt_31 vgp vdd vss vdd vss cenrad_core_tg

.ends cenrad_core
