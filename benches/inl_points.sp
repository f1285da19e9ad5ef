Cenrad operating points at a dozen codes, a spot reference for the linearity set
.include environment.inc
.include ../spice/cenrad_taps.sp
.include static_code.inc

* A fresh operating point can find the servo's integrator near 0 V, so null starts
* from its working level.
.nodeset v(null)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1023 85 171 213 341 511 512 682 768 852 938
  alter vcode dc = $code
  op
  let vout = v(outp) - v(outn)
  let vg = v(xdac.vgp) - v(xdac.vgn)
  wrdata point_$code vout vg
end
.endc
.end
