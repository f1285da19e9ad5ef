Cenrad model block: the noise of the blocks that the model does not solve

* The noise bench's circuit at code 512. The model computes the noise of the ladder,
* the switches, the feedback units and the amplifiers itself; from this run it takes
* each other device's share of the output noise from 100 Hz to 100 kHz, which
* cenrad.blocks adds up by block (servo, bias, reference, and the rest).
.include ../environment.inc
.include ../../spice/cenrad_taps.sp
.include ../static_code.inc
.options sparse

.control
set num_threads=1
alter vcode dc=512
alter @vref[acmag]=1
noise v(outp,outn) vref dec 20 100 100k 1
setplot noise2
print all
.endc
.end
