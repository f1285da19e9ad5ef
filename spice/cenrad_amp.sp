* cenrad_amp: three-stage nested-Miller amplifier for the I-V converters
.subckt cenrad_amp inp inn nullp nulln out ib bt btg vdd vss

* bias from the 10 uA pin current
xmb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, the density every ib mirror copies
xmb1 bn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmb2 bn bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, long for low flicker on bn
xmb3 cn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmb4 cn cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgs plus about 0.2 V for xm9
xmb5 cp bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
xmb6 cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ splits xm7 and xm8b headroom at fast_hot

* tail bias by a replica of one input device
* The tail sits about 30 mV under vdd at slow_cold, so its reference runs at the same drain voltage.
* The loop leaves the cell at bt and returns at btg, so that the loop bench can break it
* in the top level's tap wire like the other loops.
xmb9 bt bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
xmbt rt btg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ quarter of xmt1
xmrep bt inp rt rt sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ half of xm1a, same density
xcbt vdd bt sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, dominant pole of the replica loop

* input pair
xmt1 tail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 40 uA, triode at slow_cold
xm1a vd inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 480 um2 for flicker, weak inversion for headroom
xm1b v1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ as xm1a
* The loads are degenerated to cut their flicker noise, which otherwise dominates the input noise.
xm3a vd vd sa vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ small, keeps the mirror pole well above crossover
xrd3a sa vss vss sky130_fd_pr__res_high_po_1p41 l=65 $ 15 kOhm, gm x R near 3
xm3b v1 vd sb vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xm3a
xrd3b sb vss vss sky130_fd_pr__res_high_po_1p41 l=65 $ as xrd3a

* null port
* An nmos pair keeps working with nullp up to 1.05 V at 1.7 V, where a pmos pair would need its source above vdd.
xmt2a nsa bn vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 5 uA, long for low flicker into v1
xmt2b nsb bn vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xmt2a
xm2a v1 nullp nsa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for headroom
xm2b vd nulln nsb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xm2a
xrn nsa nsb vss sky130_fd_pr__res_high_po_0p35 l=117 $ 117 kOhm sets alpha

* quiet copy of the v1 level for the other stage 2 input
* Driving xm5b from vd would bypass cm1 and flatten the loop gain near crossover.
xmr vr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 7.5 uA, half the load current
xm3c vr vr sc vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xm3a
xrd3c sc vss vss sky130_fd_pr__res_high_po_1p41 l=130 $ twice xrd3a
xcr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters the reference noise

* folded cascode
xmt3 t2 bn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA
xm5a fa v1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ modest gm2 keeps cm2 small
xm5b fb vr t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm5a
xm7a fa ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA, 20 uA of it into the cascode
xm7b fb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as xm7a
xm8a lb cp fa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, low vdsat under pa
xm8b pa cp fb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xm8a
xm10a lb cn ma vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm9a
xm10b nb cn mb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm9a
xm9a ma lb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, fits under nb at slow_cold
xm9b mb lb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm9a

* class-AB control
xmpab nb pab pa pa sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmpd2
xmnab pa nab nb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmnd2
xmpd1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/28 of xmpo
xmpd2 pab pab pd pd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmpab
xmb7 pab bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, simple mirror for headroom
xmnd1 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/28 of xmno
xmnd2 nab nab nd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmnab
xmb8 nab ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, simple mirror for headroom

* output
xmpo out pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=169 l=0.5 ad=49.01 as=49.01 pd=338.58 ps=338.58 $ about 0.46 mA quiescent, gm3 near 8 mS sets the third pole
xmno out nb vss vss sky130_fd_pr__nfet_01v8_lvt w=57 l=0.5 ad=16.53 as=16.53 pd=114.58 ps=114.58 $ as xmpo

* compensation
* Cm1 is set by amp P at the mid codes. There the legs on vgp make the feedback factor
* lag near the Rf Cf zero and the step rings, less so the faster the amplifier. The
* output stage's gm3 and Rz hold the factor-1 loop's margin at that speed.
xcm1 v1 vz sky130_fd_pr__cap_mim_m3_1 w=43.65 l=43.65 $ 3.8 pF, unity gain near 11 MHz with gm1
xcm2p pa vz sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pF, half of cm2
xcm2n nb vz sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pF, half of cm2
xrz vz out vss sky130_fd_pr__res_high_po_5p73 l=48 $ 2.8 kOhm, zero near 15 MHz lifts the phase at the factor-1 crossover

.ends cenrad_amp
