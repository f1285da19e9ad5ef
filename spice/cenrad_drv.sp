* Cenrad drivers: latch row and make-before-break gate drivers

* one bit: latch, break-after-make logic and the four gate drivers
* s is the number of unit gates on each of the leg's gate lines
.subckt cenrad_drv_slice d clkb clkd gn gnb gp gpb vbp vdd vss s=1

* latch, transparent while clk is low
* The hold inverter is cut off while clk is low, so the DC solution is unique and the
* input gate never fights it. Its devices are of minimum length: long ones let a bit
* flip at the rising edge, where the hold's own turn-on charge and the pass gates'
* charge fall on m while it is held by neither path.
xlatch_n d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_p d clkd m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb_n qb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb_p qb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xhold_p1 hold_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_p2 m clkb hold_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_n2 m clkd hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_n1 hold_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* make before break
* A side may turn off only once the other side has been fully on for the delay,
* which holds whatever the skew between q and qb. The gates grow with s to drive
* the first buffer of the big legs.
xonn_n1 onn qb onn_x vss sky130_fd_pr__nfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonn_n2 onn_x readyp vss vss sky130_fd_pr__nfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonn_p1 onn qb vdd vdd sky130_fd_pr__pfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonn_p2 onn readyp vdd vdd sky130_fd_pr__pfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonp_n1 onp q onp_x vss sky130_fd_pr__nfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonp_n2 onp_x readyn vss vss sky130_fd_pr__nfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonp_p1 onp q vdd vdd sky130_fd_pr__pfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}
xonp_p2 onp readyn vdd vdd sky130_fd_pr__pfet_01v8 w={wnand} l=0.15 ad={wnand*0.29} as={wnand*0.29} pd={2*(wnand+0.29)} ps={2*(wnand+0.29)}

* vgn side drivers
xside_n onn gn gnb readyn vbp vdd vss cenrad_drv_side s={s}

* vgp side drivers
xside_p onp gp gpb readyp vbp vdd vss cenrad_drv_side s={s}

.param wnand={max(0.84, 0.06*s)}
.ends cenrad_drv_slice

* gate drivers of one switch and its delayed ready signal
.subckt cenrad_drv_side on g gb ready vbp vdd vss s=1

* buffers
* Widths scale with s, so every leg sees about the same edges on its gate lines.
xbuf_n1 onb on vss vss sky130_fd_pr__nfet_01v8 w={w1n} l=0.15 ad={w1n*0.29} as={w1n*0.29} pd={2*(w1n+0.29)} ps={2*(w1n+0.29)}
xbuf_p1 onb on vdd vdd sky130_fd_pr__pfet_01v8 w={w1p} l=0.15 ad={w1p*0.29} as={w1p*0.29} pd={2*(w1p+0.29)} ps={2*(w1p+0.29)}
xbuf_n3 onc onb vss vss sky130_fd_pr__nfet_01v8 w={w3n} l=0.15 ad={w3n*0.29} as={w3n*0.29} pd={2*(w3n+0.29)} ps={2*(w3n+0.29)}
xbuf_p3 onc onb vdd vdd sky130_fd_pr__pfet_01v8 w={w3p} l=0.15 ad={w3p*0.29} as={w3p*0.29} pd={2*(w3p+0.29)} ps={2*(w3p+0.29)}

* NMOS gate line
xg_n g onb vss vss sky130_fd_pr__nfet_01v8 w={w2n} l=0.15 ad={w2n*0.29} as={w2n*0.29} pd={2*(w2n+0.29)} ps={2*(w2n+0.29)}
xg_p g onb vdd vdd sky130_fd_pr__pfet_01v8 w={w2p} l=0.15 ad={w2p*0.29} as={w2p*0.29} pd={2*(w2p+0.29)} ps={2*(w2p+0.29)}

* PMOS gate line, one stage later than the NMOS line
xgb_n gb onc vss vss sky130_fd_pr__nfet_01v8 w={w4n} l=0.15 ad={w4n*0.29} as={w4n*0.29} pd={2*(w4n+0.29)} ps={2*(w4n+0.29)}
xgb_p gb onc vdd vdd sky130_fd_pr__pfet_01v8 w={w4p} l=0.15 ad={w4p*0.29} as={w4p*0.29} pd={2*(w4p+0.29)} ps={2*(w4p+0.29)}

* ready delay
* The PMOS gate line is the later of the two, so it starts the delay. A mirrored
* copy of the ibd current (four times 5 uA) charges a MIM capacitor, so the delay
* moves far less over the corners than a chain of gates would.
xramp_src ramp_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xramp_sw ramp gb ramp_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_rst ramp gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The capacitor sets about 1.5 to 2 ns of overlap at tt.
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xready_n1 readyb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p1 readyb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xready_n2 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p2 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.param w1n={max(0.42, 0.15*s)} w1p={max(0.84, 0.36*s)}
.param w2n={max(0.42, 0.6*s)} w2p={max(0.84, 1.5*s)}
.param w3n={max(0.42, 0.08*s)} w3p={max(0.84, 0.2*s)}
.param w4n={max(0.42, 0.3*s)} w4p={max(0.84, 0.75*s)}
.ends cenrad_drv_side

.subckt cenrad_drv d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk
+ gn0 gnb0 gp0 gpb0 gn1 gnb1 gp1 gpb1 gn2 gnb2 gp2 gpb2 gn3 gnb3 gp3 gpb3
+ gn4 gnb4 gp4 gpb4 gn5 gnb5 gp5 gpb5 gn6 gnb6 gp6 gpb6 gn7 gnb7 gp7 gpb7
+ gn8 gnb8 gp8 gpb8 gn9 gnb9 gp9 gpb9 ibd vdd vss

* bias, 5 uA sunk at ibd
* The diode is a quarter of each ramp source. Twenty ramps start together on a
* full-scale step, so the gate line carries a large decoupling capacitor.
xbias ibd ibd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_cap vdd ibd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* clock buffers
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xclkd_n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkd_p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* slices, sized for the unit gates on each leg's lines
xbit9 d9 clkb clkd gn9 gnb9 gp9 gpb9 ibd vdd vss cenrad_drv_slice s=16
xbit8 d8 clkb clkd gn8 gnb8 gp8 gpb8 ibd vdd vss cenrad_drv_slice s=8
xbit7 d7 clkb clkd gn7 gnb7 gp7 gpb7 ibd vdd vss cenrad_drv_slice s=4
xbit6 d6 clkb clkd gn6 gnb6 gp6 gpb6 ibd vdd vss cenrad_drv_slice s=2
xbit5 d5 clkb clkd gn5 gnb5 gp5 gpb5 ibd vdd vss cenrad_drv_slice s=2
xbit4 d4 clkb clkd gn4 gnb4 gp4 gpb4 ibd vdd vss cenrad_drv_slice s=1
xbit3 d3 clkb clkd gn3 gnb3 gp3 gpb3 ibd vdd vss cenrad_drv_slice s=1
xbit2 d2 clkb clkd gn2 gnb2 gp2 gpb2 ibd vdd vss cenrad_drv_slice s=1
xbit1 d1 clkb clkd gn1 gnb1 gp1 gpb1 ibd vdd vss cenrad_drv_slice s=1
xbit0 d0 clkb clkd gn0 gnb0 gp0 gpb0 ibd vdd vss cenrad_drv_slice s=1

.ends cenrad_drv
