Cenrad model block: the converters and the servo in the whole circuit

* Operating points at codes 256 and 768 give each converter's offset, the
* servo's residual vgp - vgn, the reference at the core and the feedback wires, and
* the DC gain from the move of vgp. An AC current into vgp and the same current out
* of vgn, as a code step moves them, gives each converter's closed-loop response at
* the two codes of the half-scale step with its real source (the ladder and switches
* at that code), Cf, load and the coupling through the ladder, from 1 Hz, below the
* servo's loop, whose slow correction follows every step. A code step switches
* the legs' currents at the virtual grounds, not at vref, so the ladder's own delay
* from vref is left out.
.include ../environment.inc
.include ../../spice/cenrad_taps.sp
.include ../static_code.inc
* ngspice names the flattened nodes xdac.vgp and xdac.vgn, so these sources reach
* the star taps without a change to the top level.
iac_p 0 xdac.vgp dc 0 ac 1u
iac_n 0 xdac.vgn dc 0 ac 1u 180
.save v(outp) v(outn) v(xdac.vgp) v(xdac.vgn) v(vcm) v(xdac.vref_core) v(xdac.outp_rf) v(xdac.outn_rf)

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vcode dc=256
op
let vgp = v(xdac.vgp)
echo "vgp_256 = $&vgp"
let vref = v(xdac.vref_core)
echo "vref_256 = $&vref"
let outp = v(outp)
echo "outp_256 = $&outp"
let outn = v(outn)
echo "outn_256 = $&outn"
let offset_p_uv = (v(xdac.vgp) - v(vcm))*1e6
echo "offset_p_uv_256 = $&offset_p_uv"
let residual_uv = (v(xdac.vgp) - v(xdac.vgn))*1e6
echo "residual_uv_256 = $&residual_uv"
let wire_p_uv = (v(xdac.outp_rf) - v(outp))*1e6
echo "wire_p_uv_256 = $&wire_p_uv"
let wire_n_uv = (v(xdac.outn_rf) - v(outn))*1e6
echo "wire_n_uv_256 = $&wire_n_uv"
ac dec 40 1 200meg
let outp = v(outp)
let outn = v(outn)
wrdata converters_ac_256.txt outp outn
alter vcode dc=768
op
let vgp = v(xdac.vgp)
echo "vgp_768 = $&vgp"
let vref = v(xdac.vref_core)
echo "vref_768 = $&vref"
let outp = v(outp)
echo "outp_768 = $&outp"
let outn = v(outn)
echo "outn_768 = $&outn"
let offset_p_uv = (v(xdac.vgp) - v(vcm))*1e6
echo "offset_p_uv_768 = $&offset_p_uv"
let residual_uv = (v(xdac.vgp) - v(xdac.vgn))*1e6
echo "residual_uv_768 = $&residual_uv"
let wire_p_uv = (v(xdac.outp_rf) - v(outp))*1e6
echo "wire_p_uv_768 = $&wire_p_uv"
let wire_n_uv = (v(xdac.outn_rf) - v(outn))*1e6
echo "wire_n_uv_768 = $&wire_n_uv"
ac dec 40 1 200meg
let outp = v(outp)
let outn = v(outn)
wrdata converters_ac_768.txt outp outn
.endc
.end
