Cenrad glitch areas with the code clock running, the check of the glitch bench's held clock
.include environment.inc
.include ../spice/cenrad_taps.sp
.include stimulus/glitch_clocked.inc
.save v(outp) v(outn)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 5 ns, as in the func bench, whose latches lost their state at 20 ns at fast_hot
tran 5n $&tstop 0 5n
let vout = v(outp) - v(outn)
wrdata glitch.txt vout
.endc
.end
