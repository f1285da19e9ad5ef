Cenrad model block: the core alone, the current into each virtual ground

* Both virtual grounds and both feedback ends are held by bench sources, so every
* point gives the current into each side. Only the core's ports are read, since a
* layout that fails LVS keeps no inner net names. cenrad.blocks writes the points
* (core_points.inc): the code, a step of vgn and a step of the feedback ends, each a
* PWL of the sweep index.
.include core_points.inc

vdd vdd 0 {vdd}
vref vref_source 0 1.4
rref vref_source vref 10
vvgp vgp vgp_source 0
vvgn vgn vgn_source 0
voutp outp outp_source 0
voutn outn outn_source 0
bvgp vgp_source 0 v=0.9
bvgn vgn_source 0 v=0.9 + v(vg_step)
boutp outp_source 0 v=0.9 - v(out_step)
boutn outn_source 0 v=0.9 - v(out_step)

* Bit k of the code sets leg k's four gate lines. A 1 steers the leg to vgn.
.func bit(k) {floor((v(code)+0.5)/2**k) - 2*floor((v(code)+0.5)/2**(k+1))}
bn0 gn0_source 0 v={vdd}*bit(0)
bn1 gn1_source 0 v={vdd}*bit(1)
bn2 gn2_source 0 v={vdd}*bit(2)
bn3 gn3_source 0 v={vdd}*bit(3)
bn4 gn4_source 0 v={vdd}*bit(4)
bn5 gn5_source 0 v={vdd}*bit(5)
bn6 gn6_source 0 v={vdd}*bit(6)
bn7 gn7_source 0 v={vdd}*bit(7)
bn8 gn8_source 0 v={vdd}*bit(8)
bn9 gn9_source 0 v={vdd}*bit(9)
bp0 gp0_source 0 v={vdd}*(1-bit(0))
bp1 gp1_source 0 v={vdd}*(1-bit(1))
bp2 gp2_source 0 v={vdd}*(1-bit(2))
bp3 gp3_source 0 v={vdd}*(1-bit(3))
bp4 gp4_source 0 v={vdd}*(1-bit(4))
bp5 gp5_source 0 v={vdd}*(1-bit(5))
bp6 gp6_source 0 v={vdd}*(1-bit(6))
bp7 gp7_source 0 v={vdd}*(1-bit(7))
bp8 gp8_source 0 v={vdd}*(1-bit(8))
bp9 gp9_source 0 v={vdd}*(1-bit(9))

* gate lines through the drivers' source resistance
rgn0 gn0_source gn0 50
rgnb0 gp0_source gnb0 50
rgp0 gp0_source gp0 50
rgpb0 gn0_source gpb0 50
rgn1 gn1_source gn1 50
rgnb1 gp1_source gnb1 50
rgp1 gp1_source gp1 50
rgpb1 gn1_source gpb1 50
rgn2 gn2_source gn2 50
rgnb2 gp2_source gnb2 50
rgp2 gp2_source gp2 50
rgpb2 gn2_source gpb2 50
rgn3 gn3_source gn3 50
rgnb3 gp3_source gnb3 50
rgp3 gp3_source gp3 50
rgpb3 gn3_source gpb3 50
rgn4 gn4_source gn4 50
rgnb4 gp4_source gnb4 50
rgp4 gp4_source gp4 50
rgpb4 gn4_source gpb4 50
rgn5 gn5_source gn5 50
rgnb5 gp5_source gnb5 50
rgp5 gp5_source gp5 50
rgpb5 gn5_source gpb5 50
rgn6 gn6_source gn6 50
rgnb6 gp6_source gnb6 50
rgp6 gp6_source gp6 50
rgpb6 gn6_source gpb6 50
rgn7 gn7_source gn7 50
rgnb7 gp7_source gnb7 50
rgp7 gp7_source gp7 50
rgpb7 gn7_source gpb7 50
rgn8 gn8_source gn8 50
rgnb8 gp8_source gnb8 50
rgp8 gp8_source gp8 50
rgpb8 gn8_source gpb8 50
rgn9 gn9_source gn9 50
rgnb9 gp9_source gnb9 50
rgp9 gp9_source gp9 50
rgpb9 gn9_source gpb9 50

* The core comes first, as in cenrad_dac, so that it draws the same mismatch as in
* the whole circuit.
xcore vref vgp vgn outp outn
+ gn0 gnb0 gp0 gpb0 gn1 gnb1 gp1 gpb1 gn2 gnb2 gp2 gpb2 gn3 gnb3 gp3 gpb3 gn4 gnb4 gp4 gpb4
+ gn5 gnb5 gp5 gpb5 gn6 gnb6 gp6 gpb6 gn7 gnb7 gp7 gpb7 gn8 gnb8 gp8 gpb8 gn9 gnb9 gp9 gpb9
+ vdd 0 cenrad_core

.options klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vindex 0 $&points 1
let played = v(code)
let ip = i(vvgp)
let in = i(vvgn)
let ifp = i(voutp)
let ifn = i(voutn)
let vvref = v(vref)
wrdata core_points.txt played ip in ifp ifn vvref
.endc
.end
