Cenrad glitch areas: each single bit up and down and the major carries, clock held low

* The glitch bench of signoff/cenrad.toml; the model bench plays glitch_steps.sp.
.include ../environment.inc
.include ../../spice/cenrad_taps.sp
.include ../stimulus/glitch.inc
.save v(outp) v(outn)

* The clock is held low, so the latches pass the data lines straight through and no
* clock edge limits the step as in the func bench.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 50n
let vout = v(outp) - v(outn)
wrdata glitch.txt vout
.endc
.end
