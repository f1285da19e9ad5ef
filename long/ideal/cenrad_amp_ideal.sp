* cenrad_amp as a linear amplifier: 100 dB, one pole, 10 MHz unity gain, no offset
.subckt cenrad_amp inp inn nullp nulln out ib bt btg vdd vss

* The null port steers the output with the sign of inp, as the null pair does on v1.
bin x vss v = v(inp) - v(inn) + {null_gain} * (v(nullp) - v(nulln))
gin vss stage x vss {stage_gm}
rstage stage vss {dc_gain / stage_gm}
cstage stage vss {stage_gm / (6.283185 * unity_gain)}
bout out vss v = v(inp) + v(stage)

* dc paths for the bias pin and the tail replica nodes
rib vdd ib 50k
rbt bt vss 1meg
rbtg btg vss 1meg
.param dc_gain=1e5 unity_gain=10meg stage_gm=1m null_gain=0.02
.ends cenrad_amp
