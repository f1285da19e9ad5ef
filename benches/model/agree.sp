Cenrad model agreement: the carry sequence through the whole circuit

* The func bench's code list through the same circuit, corner and sample as the
* model's block benches; cenrad.model agree reads the settled output of each code.
.include ../environment.inc
.include ../../spice/cenrad_taps.sp
.include ../stimulus/func.inc
.save v(outp) v(outn)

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
