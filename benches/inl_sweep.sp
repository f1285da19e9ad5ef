Cenrad INL and DNL, every code played in rising order with the clock held low, one part of eight
.include environment.inc
.include ../spice/cenrad_taps.sp
.param chunk=0
.include stimulus/inl_sweep.inc
.save v(outp) v(outn) v(xdac.vgp) v(xdac.vgn)

* Each part starts from its own operating point at its first code. A fresh operating
* point once found the servo's integrator near 0 V (34 mV between the virtual
* grounds), so null starts from its working level; post sweep prints vgp - vgn at
* every part's first code.
.nodeset v(xdac.null)=0.9
.csparam chunk_number = {chunk}

* Gear, as in the inl bench
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&tstop 0 1u
let vout = v(outp) - v(outn)
let vg = v(xdac.vgp) - v(xdac.vgn)
let part = 0 * vout + $&chunk_number
wrdata inl_part.txt vout vg part
.endc
.end
