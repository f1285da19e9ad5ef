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

* leg 5, 2 in parallel of 2 in series
xswn5_1_1 leg5 swn5_1_1 gn5 gnb5 vdd vss cenrad_core_tg
xswn5_1_2 swn5_1_1 vgn gn5 gnb5 vdd vss cenrad_core_tg
xswn5_2_1 leg5 swn5_2_1 gn5 gnb5 vdd vss cenrad_core_tg
xswn5_2_2 swn5_2_1 vgn gn5 gnb5 vdd vss cenrad_core_tg
xswp5_1_1 leg5 swp5_1_1 gp5 gpb5 vdd vss cenrad_core_tg
xswp5_1_2 swp5_1_1 vgp gp5 gpb5 vdd vss cenrad_core_tg
xswp5_2_1 leg5 swp5_2_1 gp5 gpb5 vdd vss cenrad_core_tg
xswp5_2_2 swp5_2_1 vgp gp5 gpb5 vdd vss cenrad_core_tg

* leg 4, 2 in series
xswn4_1 leg4 swn4_1 gn4 gnb4 vdd vss cenrad_core_tg
xswn4_2 swn4_1 vgn gn4 gnb4 vdd vss cenrad_core_tg
xswp4_1 leg4 swp4_1 gp4 gpb4 vdd vss cenrad_core_tg
xswp4_2 swp4_1 vgp gp4 gpb4 vdd vss cenrad_core_tg

* leg 3, 4 in series
xswn3_1 leg3 swn3_1 gn3 gnb3 vdd vss cenrad_core_tg
xswn3_2 swn3_1 swn3_2 gn3 gnb3 vdd vss cenrad_core_tg
xswn3_3 swn3_2 swn3_3 gn3 gnb3 vdd vss cenrad_core_tg
xswn3_4 swn3_3 vgn gn3 gnb3 vdd vss cenrad_core_tg
xswp3_1 leg3 swp3_1 gp3 gpb3 vdd vss cenrad_core_tg
xswp3_2 swp3_1 swp3_2 gp3 gpb3 vdd vss cenrad_core_tg
xswp3_3 swp3_2 swp3_3 gp3 gpb3 vdd vss cenrad_core_tg
xswp3_4 swp3_3 vgp gp3 gpb3 vdd vss cenrad_core_tg

* leg 2, 8 in series
xswn2_1 leg2 swn2_1 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_2 swn2_1 swn2_2 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_3 swn2_2 swn2_3 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_4 swn2_3 swn2_4 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_5 swn2_4 swn2_5 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_6 swn2_5 swn2_6 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_7 swn2_6 swn2_7 gn2 gnb2 vdd vss cenrad_core_tg
xswn2_8 swn2_7 vgn gn2 gnb2 vdd vss cenrad_core_tg
xswp2_1 leg2 swp2_1 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_2 swp2_1 swp2_2 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_3 swp2_2 swp2_3 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_4 swp2_3 swp2_4 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_5 swp2_4 swp2_5 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_6 swp2_5 swp2_6 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_7 swp2_6 swp2_7 gp2 gpb2 vdd vss cenrad_core_tg
xswp2_8 swp2_7 vgp gp2 gpb2 vdd vss cenrad_core_tg

* leg 1, 16 in series
xswn1_1 leg1 swn1_1 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_2 swn1_1 swn1_2 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_3 swn1_2 swn1_3 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_4 swn1_3 swn1_4 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_5 swn1_4 swn1_5 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_6 swn1_5 swn1_6 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_7 swn1_6 swn1_7 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_8 swn1_7 swn1_8 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_9 swn1_8 swn1_9 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_10 swn1_9 swn1_10 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_11 swn1_10 swn1_11 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_12 swn1_11 swn1_12 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_13 swn1_12 swn1_13 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_14 swn1_13 swn1_14 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_15 swn1_14 swn1_15 gn1 gnb1 vdd vss cenrad_core_tg
xswn1_16 swn1_15 vgn gn1 gnb1 vdd vss cenrad_core_tg
xswp1_1 leg1 swp1_1 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_2 swp1_1 swp1_2 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_3 swp1_2 swp1_3 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_4 swp1_3 swp1_4 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_5 swp1_4 swp1_5 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_6 swp1_5 swp1_6 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_7 swp1_6 swp1_7 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_8 swp1_7 swp1_8 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_9 swp1_8 swp1_9 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_10 swp1_9 swp1_10 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_11 swp1_10 swp1_11 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_12 swp1_11 swp1_12 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_13 swp1_12 swp1_13 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_14 swp1_13 swp1_14 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_15 swp1_14 swp1_15 gp1 gpb1 vdd vss cenrad_core_tg
xswp1_16 swp1_15 vgp gp1 gpb1 vdd vss cenrad_core_tg

* leg 0, 32 in series
xswn0_1 leg0 swn0_1 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_2 swn0_1 swn0_2 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_3 swn0_2 swn0_3 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_4 swn0_3 swn0_4 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_5 swn0_4 swn0_5 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_6 swn0_5 swn0_6 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_7 swn0_6 swn0_7 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_8 swn0_7 swn0_8 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_9 swn0_8 swn0_9 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_10 swn0_9 swn0_10 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_11 swn0_10 swn0_11 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_12 swn0_11 swn0_12 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_13 swn0_12 swn0_13 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_14 swn0_13 swn0_14 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_15 swn0_14 swn0_15 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_16 swn0_15 swn0_16 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_17 swn0_16 swn0_17 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_18 swn0_17 swn0_18 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_19 swn0_18 swn0_19 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_20 swn0_19 swn0_20 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_21 swn0_20 swn0_21 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_22 swn0_21 swn0_22 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_23 swn0_22 swn0_23 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_24 swn0_23 swn0_24 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_25 swn0_24 swn0_25 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_26 swn0_25 swn0_26 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_27 swn0_26 swn0_27 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_28 swn0_27 swn0_28 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_29 swn0_28 swn0_29 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_30 swn0_29 swn0_30 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_31 swn0_30 swn0_31 gn0 gnb0 vdd vss cenrad_core_tg
xswn0_32 swn0_31 vgn gn0 gnb0 vdd vss cenrad_core_tg
xswp0_1 leg0 swp0_1 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_2 swp0_1 swp0_2 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_3 swp0_2 swp0_3 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_4 swp0_3 swp0_4 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_5 swp0_4 swp0_5 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_6 swp0_5 swp0_6 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_7 swp0_6 swp0_7 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_8 swp0_7 swp0_8 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_9 swp0_8 swp0_9 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_10 swp0_9 swp0_10 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_11 swp0_10 swp0_11 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_12 swp0_11 swp0_12 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_13 swp0_12 swp0_13 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_14 swp0_13 swp0_14 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_15 swp0_14 swp0_15 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_16 swp0_15 swp0_16 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_17 swp0_16 swp0_17 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_18 swp0_17 swp0_18 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_19 swp0_18 swp0_19 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_20 swp0_19 swp0_20 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_21 swp0_20 swp0_21 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_22 swp0_21 swp0_22 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_23 swp0_22 swp0_23 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_24 swp0_23 swp0_24 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_25 swp0_24 swp0_25 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_26 swp0_25 swp0_26 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_27 swp0_26 swp0_27 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_28 swp0_27 swp0_28 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_29 swp0_28 swp0_29 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_30 swp0_29 swp0_30 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_31 swp0_30 swp0_31 gp0 gpb0 vdd vss cenrad_core_tg
xswp0_32 swp0_31 vgp gp0 gpb0 vdd vss cenrad_core_tg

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
