* cenrad_bias: 10 uA bench current into NMOS mirrors that sink each block's bias

.subckt cenrad_bias ibias ibamp_p ibamp_n ibservo ibdrv vdd vss

* reference diode
* Every mirror device carries 1 uA per 4 um of width at L = 2 um, which keeps it
* saturated with 0.2 V across it. The diode sits under a cascode of its own, so its
* drain matches the outputs'.
xmrc ibias vcas ref vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
xmr ref ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58

* cascode gate
* vcas is one diode Vgs plus 5 uA across 50 kOhm, which leaves about 0.2 V on
* every mirror device at every corner. The helper sink is not cascoded, so the
* loop through vcas cannot hold everything off at power-up.
xmaux paux ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xmpa paux paux vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.90 as=2.90 pd=20.58 ps=20.58
xmpb vcas paux vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.90 as=2.90 pd=20.58 ps=20.58
xrshift vcas vshift vss sky130_fd_pr__res_high_po_0p35 l=50
xmd vshift vshift vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58

* ibamp_p, 10 uA
xmapc ibamp_p vcas sap vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
xmap sap ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58

* ibamp_n, 10 uA
xmanc ibamp_n vcas san vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
xman san ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58

* ibservo, 1 uA
* Two 8 um devices in series stand in for one 4 um device, which would lose about
* 12 % to narrow-width effects.
xmsvc ibservo vcas ssv vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsv1 ssv ibias ssv2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsv2 ssv2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ibdrv, 5 uA
* A plain mirror. The driver's pfet_01v8 diode needs about 1.24 V at slow_cold and
* leaves this pin near 0.45 V, less than 0.2 V above a cascode's compliance (its
* source plus vdsat, about 0.29 V).
xmdr ibdrv ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58

.ends cenrad_bias
