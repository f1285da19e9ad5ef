Cenrad model block: steps across each bit's carry, clock held low

* The codes come from cenrad.blocks, written into the run folder as glitch_steps.inc.
.include ../environment.inc
.include ../../spice/cenrad_taps.sp
.include glitch_steps.inc
.save v(outp) v(outn)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 50n
let vout = v(outp) - v(outn)
wrdata glitch_steps.txt vout
.endc
.end
