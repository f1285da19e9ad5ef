Cenrad linearity set: code 0, the single bits and the bit pairs in one transient, clock held low
.include environment.inc
.include ../spice/cenrad_taps.sp
.include stimulus/inl.inc
.save v(outp) v(outn) v(xdac.vgp) v(xdac.vgn)

* The holds are static, so the steps grow to the 1 us limit. The trapezoidal rule
* rings from step to step there (hundreds of uV on vgp - vgn), so Gear is used. KLU
* solves the matrix about a fifth faster than the default SPARSE 1.3 (2026-12-23).
.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&tstop 0 1u
let vout = v(outp) - v(outn)
let vg = v(xdac.vgp) - v(xdac.vgn)
wrdata inl_set.txt vout vg
.endc
.end
