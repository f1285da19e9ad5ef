Cenrad model agreement: the carry sequence through the whole circuit

* The func bench's code list through the same circuit, corner and sample as the
* model's block benches; cenrad.model agree reads the settled output of each code.
.include ../environment.inc
.include ../../spice/cenrad_taps.sp
.include ../stimulus/func.inc
.save v(outp) v(outn)

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 5 ns, as in the func bench, whose latches lost their state at 20 ns at fast_hot
tran 5n $&tstop 0 5n
let vout = v(outp) - v(outn)
wrdata agree.txt vout
.endc
.end
