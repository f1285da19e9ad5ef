Cenrad core alone: DNL from the steered current, rebuilt from the linearity set

* The virtual grounds and the feedback ends are held at the 0.9 V common mode, so
* the bench reads the current that each side's star tap delivers.
vdd vdd 0 {vdd}
vref vref_source 0 1.4
rref vref_source vref 10
vvgp vgp 0 0.9
vvgn vgn 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9

* With both virtual grounds fixed the steered current is a quadratic form in the
* bits, so code 0, the ten single bits and the 45 bit pairs fix every code. The
* sweep plays that set in the order of cenrad.rebuild.set_codes(), then the check
* codes 171, 511, 512, 852 and 1023. Each .dc point is solved afresh and the
* extracted core takes about a second a point, too long for all 1024 codes.
vindex index 0 0
bcode code 0 v=pwl(v(index),
+ 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32, 7,64, 8,128, 9,256, 10,512, 11,3, 12,5, 13,9,
+ 14,17, 15,33, 16,65, 17,129, 18,257, 19,513, 20,6, 21,10, 22,18, 23,34, 24,66,
+ 25,130, 26,258, 27,514, 28,12, 29,20, 30,36, 31,68, 32,132, 33,260, 34,516, 35,24,
+ 36,40, 37,72, 38,136, 39,264, 40,520, 41,48, 42,80, 43,144, 44,272, 45,528, 46,96,
+ 47,160, 48,288, 49,544, 50,192, 51,320, 52,576, 53,384, 54,640, 55,768, 56,171,
+ 57,511, 58,512, 59,852, 60,1023)

* Bit k of the code sets leg k's four gate lines. A 1 steers the leg to vgn: gn
* and gpb high, gnb and gp low.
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

xcore vref vgp vgn outp outn
+ gn0 gnb0 gp0 gpb0 gn1 gnb1 gp1 gpb1 gn2 gnb2 gp2 gpb2 gn3 gnb3 gp3 gpb3 gn4 gnb4 gp4 gpb4
+ gn5 gnb5 gp5 gpb5 gn6 gnb6 gp6 gpb6 gn7 gnb7 gp7 gpb7 gn8 gnb8 gp8 gpb8 gn9 gnb9 gp9 gpb9
+ vdd 0 cenrad_core

* KLU, and 1 TOhm from every node to ground, let each point converge without gmin
* stepping: the inner nodes of the off series stacks otherwise float on leakage.
* The shunts draw under 1.5 pA a node, 5e-5 LSB.
.options klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vindex 0 60 1
* current steered to vgn less that to vgp, rising with the code
let played = v(code)
let idiff = i(vvgn) - i(vvgp)
wrdata core.txt played idiff
.endc
.end
