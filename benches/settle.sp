Cenrad half-scale step settling, 256 to 768 and back
.include environment.inc
.include ../spice/cenrad_taps.sp
.include stimulus/settle.inc
.save v(outp) v(outn)

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&tstop 0 5n
let vout = v(outp) - v(outn)
wrdata settle.txt vout
.endc
.end
