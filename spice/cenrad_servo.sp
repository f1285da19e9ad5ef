* cenrad_servo: virtual-ground servo, drives amp N's null port until vgn = vgp

.subckt cenrad_servo vgp vgn vcm null ib vdd vss

* vcm decoupling, 22 pF (20 pF at cap low)
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=106 l=106

* isolation from the virtual grounds
* Each code step's glitch on the virtual grounds charges the pair's large gates
* through these strips, and the charge flows back through the feedback units. The
* charge falls as 1/R and its return current as 1/R^2, so at 400 kOhm the output was
* still 60 uV off one period after a full-scale step. 4000 um strips (about 4.4 MOhm)
* leave 3 uV, and the servo's loop keeps 87 degrees at tt.
xrisop vgp inp vss sky130_fd_pr__res_high_po_0p35 l=4000
xrison vgn inn vss sky130_fd_pr__res_high_po_0p35 l=4000

* bias from ib
* ib is 1 uA. The 20:1 ratio gives about 60 nA in each branch (narrow-width effects
* add a quarter to the drawn ratio).
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.20 as=23.20 pd=160.58 ps=160.58
xmpt tailref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb1 tailref tailref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2 tailref tailref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* Weak inversion at about 32 nA a side. The pair's gm over the 80 pF on null puts
* the loop crossover near 90 Hz. vgp drives the diode side, so null rises while vgp
* is above vgn.
xmt1 tail tailref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail tailref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail tailref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail tailref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin dn1 inp tail vss sky130_fd_pr__nfet_01v8 w=270 l=20 ad=78.30 as=78.30 pd=540.58 ps=540.58
xmip o2 inn tail vss sky130_fd_pr__nfet_01v8 w=270 l=20 ad=78.30 as=78.30 pd=540.58 ps=540.58

* pair cascodes
* The cascode gate is a diode above the tail node, short enough that the pair keeps
* only 0.14 to 0.17 V. Any more and null could not reach 0.75 V at fast_hot. The
* cascodes are 8 um long because their DIBL was the largest systematic offset, with
* dn and null up to half a volt apart.
xmpc cgate ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb cgate cgate tail vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn dn cgate dn1 vss sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.20 as=23.20 pd=160.58 ps=160.58
xmcp null cgate o2 vss sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.20 as=23.20 pd=160.58 ps=160.58

* degenerated load mirror
* Each source resistor drops about 0.4 V, so the PMOS threshold mismatch is cut
* by 1 + gm R and the resistors' own mismatch sets the load's share. Each side is
* a stack of four (W/L near 1 overall). The bodies sit on the sources for headroom
* at slow_cold.
xrln vdd sn vdd sky130_fd_pr__res_high_po_0p35 l=12000
xrlp vdd sp vdd sky130_fd_pr__res_high_po_0p35 l=12000
xmln1 na dn sn sn sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmln2 nb dn na sn sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmln3 nc dn nb sn sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmln4 nd dn nc sn sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmlp1 pa dn sp sp sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmlp2 pb dn pa sp sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmlp3 pc dn pb sp sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58
xmlp4 pd dn pc sp sky130_fd_pr__pfet_01v8_lvt w=60 l=15 ad=17.40 as=17.40 pd=120.58 ps=120.58

* load cascodes
* Self-biased from dn. At 120 times the stack's W/L they leave 0.16 to 0.21 V
* across the stack, which keeps its last device saturated.
xmlnc dn dn nd sn sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.80 as=34.80 pd=240.58 ps=240.58
xmlpc null dn pd sp sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.80 as=34.80 pd=240.58 ps=240.58

* integrating capacitor, 80 pF
* The servo is a single stage on purpose. With no output stage after the capacitor,
* every device's noise reaches null integrated, so it falls off above the crossover
* instead of passing into vgn through the null port.
xcint1 null vss sky130_fd_pr__cap_mim_m3_1 w=141 l=142
xcint2 null vss sky130_fd_pr__cap_mim_m3_1 w=141 l=142

* power-on hold
* From power-up the gate clamps null to vcm, where it settles in operation, until a
* tiny copy of ib has charged the timer capacitor past the inverter's threshold,
* 0.5 to 0.7 ms after power-up. Left alone, the integrator would start at 0 V
* with the null port saturated and take 9 to 12 ms to lock. Once open, the gate sits
* with only the servo's trim (tens of mV) across it.
xmtim timer ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 nA, 1/400 of xmpb
xctim timer vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF; at 2 pF the gate opened before the servo itself had settled
xrearm vdd vdd timer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timer into a falling vdd so the hold acts again; off with timer at or under vdd
xhold_n hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crossover current on the slow ramp
xhold_p hold timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold_n
xholdb_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold_n
xholdb_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold_n
xclamp_n null hold vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges 80 pF in a few us
xclamp_p null holdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xclamp_n

.ends cenrad_servo
