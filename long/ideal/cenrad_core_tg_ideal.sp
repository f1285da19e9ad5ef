* cenrad_core_tg as an ideal switch: the conductance of the transmission gate and no charge
* Included ahead of spice/cenrad_core.sp, whose own cenrad_core_tg ngspice then ignores.
* The NMOS and PMOS conductances, 2.365 mS and 0.1437 mS, are each device's alone at tt
* with 1 mV across at 0.9 V.
.subckt cenrad_core_tg a b on onb vdd vss
bswitch a b i = (v(a) - v(b)) * (2.365m * 0.5 * (1 + tanh((v(on) - v(vdd) / 2) / 0.2))
+ + 0.1437m * 0.5 * (1 + tanh((v(vdd) / 2 - v(onb)) / 0.2)))

* Without them the inner nodes of an open stack float and ngspice's step collapses.
* They load the gate lines and the channel's ends to ground, and couple nothing across.
cgate on vss 20f
cgateb onb vss 20f
ca a vss 5f
cb b vss 5f
.ends cenrad_core_tg
