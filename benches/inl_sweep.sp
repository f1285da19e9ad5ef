Cenrad INL and DNL, DC sweep through the codes
.include environment.inc
.include ../spice/cenrad_taps.sp
.include static_code.inc

* Every DC point of the whole circuit is solved afresh here, which takes seconds, so
* the sweep runs as eight parts of 128 codes (chunk 0 to 7) side by side.
.param chunk=0

* A fresh operating point can find the servo's integrator near 0 V, 34 mV between the
* virtual grounds (code 200 in the first sweep), so null starts from its working level.
.nodeset v(null)=0.9
.csparam first_code = {chunk*128}
.csparam last_code = {chunk*128 + 127}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode $&first_code $&last_code 1
let vout = v(outp) - v(outn)
wrdata inl.txt vout

* servo residual over the sweep
let residual = abs(v(xdac.vgp) - v(xdac.vgn))
let residual_uv = vecmax(residual) * 1e6
echo "vg_residual_uv = $&residual_uv"
.endc
.end
