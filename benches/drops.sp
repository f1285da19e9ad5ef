Cenrad switch drops (I*Ron of every leg and of the terminating dummy), servo residual and bias pin margins
.include environment.inc
.include ../spice/cenrad_taps.sp
.include static_code.inc

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1

* every leg on vgp
alter vcode dc=0
op
let drop_p0_uv = (v(xdac.xcore.leg0) - v(xdac.vgp)) * 1e6
let drop_p1_uv = (v(xdac.xcore.leg1) - v(xdac.vgp)) * 1e6
let drop_p2_uv = (v(xdac.xcore.leg2) - v(xdac.vgp)) * 1e6
let drop_p3_uv = (v(xdac.xcore.leg3) - v(xdac.vgp)) * 1e6
let drop_p4_uv = (v(xdac.xcore.leg4) - v(xdac.vgp)) * 1e6
let drop_p5_uv = (v(xdac.xcore.leg5) - v(xdac.vgp)) * 1e6
let drop_p6_uv = (v(xdac.xcore.leg6) - v(xdac.vgp)) * 1e6
let drop_p7_uv = (v(xdac.xcore.leg7) - v(xdac.vgp)) * 1e6
let drop_p8_uv = (v(xdac.xcore.leg8) - v(xdac.vgp)) * 1e6
let drop_p9_uv = (v(xdac.xcore.leg9) - v(xdac.vgp)) * 1e6
let drop_t_uv = (v(xdac.xcore.legt) - v(xdac.vgp)) * 1e6
let drops = vector(11)
let drops[0] = drop_p0_uv
let drops[1] = drop_p1_uv
let drops[2] = drop_p2_uv
let drops[3] = drop_p3_uv
let drops[4] = drop_p4_uv
let drops[5] = drop_p5_uv
let drops[6] = drop_p6_uv
let drops[7] = drop_p7_uv
let drops[8] = drop_p8_uv
let drops[9] = drop_p9_uv
let drops[10] = drop_t_uv
let drop_spread_p_uv = vecmax(drops) - vecmin(drops)
echo "drop_p0_uv = $&drop_p0_uv"
echo "drop_p1_uv = $&drop_p1_uv"
echo "drop_p2_uv = $&drop_p2_uv"
echo "drop_p3_uv = $&drop_p3_uv"
echo "drop_p4_uv = $&drop_p4_uv"
echo "drop_p5_uv = $&drop_p5_uv"
echo "drop_p6_uv = $&drop_p6_uv"
echo "drop_p7_uv = $&drop_p7_uv"
echo "drop_p8_uv = $&drop_p8_uv"
echo "drop_p9_uv = $&drop_p9_uv"
echo "drop_t_uv = $&drop_t_uv"
echo "drop_spread_p_uv = $&drop_spread_p_uv"
let vg_code0_uv = (v(xdac.vgp) - v(xdac.vgn)) * 1e6
echo "vg_code0_uv = $&vg_code0_uv"

* every leg on vgn
alter vcode dc=1023
op
let drop_n0_uv = (v(xdac.xcore.leg0) - v(xdac.vgn)) * 1e6
let drop_n1_uv = (v(xdac.xcore.leg1) - v(xdac.vgn)) * 1e6
let drop_n2_uv = (v(xdac.xcore.leg2) - v(xdac.vgn)) * 1e6
let drop_n3_uv = (v(xdac.xcore.leg3) - v(xdac.vgn)) * 1e6
let drop_n4_uv = (v(xdac.xcore.leg4) - v(xdac.vgn)) * 1e6
let drop_n5_uv = (v(xdac.xcore.leg5) - v(xdac.vgn)) * 1e6
let drop_n6_uv = (v(xdac.xcore.leg6) - v(xdac.vgn)) * 1e6
let drop_n7_uv = (v(xdac.xcore.leg7) - v(xdac.vgn)) * 1e6
let drop_n8_uv = (v(xdac.xcore.leg8) - v(xdac.vgn)) * 1e6
let drop_n9_uv = (v(xdac.xcore.leg9) - v(xdac.vgn)) * 1e6
let drops = vector(10)
let drops[0] = drop_n0_uv
let drops[1] = drop_n1_uv
let drops[2] = drop_n2_uv
let drops[3] = drop_n3_uv
let drops[4] = drop_n4_uv
let drops[5] = drop_n5_uv
let drops[6] = drop_n6_uv
let drops[7] = drop_n7_uv
let drops[8] = drop_n8_uv
let drops[9] = drop_n9_uv
let drop_spread_n_uv = vecmax(drops) - vecmin(drops)
echo "drop_n0_uv = $&drop_n0_uv"
echo "drop_n1_uv = $&drop_n1_uv"
echo "drop_n2_uv = $&drop_n2_uv"
echo "drop_n3_uv = $&drop_n3_uv"
echo "drop_n4_uv = $&drop_n4_uv"
echo "drop_n5_uv = $&drop_n5_uv"
echo "drop_n6_uv = $&drop_n6_uv"
echo "drop_n7_uv = $&drop_n7_uv"
echo "drop_n8_uv = $&drop_n8_uv"
echo "drop_n9_uv = $&drop_n9_uv"
echo "drop_spread_n_uv = $&drop_spread_n_uv"
let vg_code1023_uv = (v(xdac.vgp) - v(xdac.vgn)) * 1e6
echo "vg_code1023_uv = $&vg_code1023_uv"

* bias pins, and their margin over each mirror's compliance (the cascode's source
* plus its vdsat, or the plain mirror's vdsat)
let bias_amp_p_v = v(xdac.ibamp_p)
let bias_amp_n_v = v(xdac.ibamp_n)
let bias_servo_v = v(xdac.ibservo)
let bias_drv_v = v(xdac.ibdrv)
let margin_amp_p_v = bias_amp_p_v - v(xdac.xbias.sap) - @m.xdac.xbias.xmapc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_amp_n_v = bias_amp_n_v - v(xdac.xbias.san) - @m.xdac.xbias.xmanc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_servo_v = bias_servo_v - v(xdac.xbias.ssv) - @m.xdac.xbias.xmsvc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_drv_v = bias_drv_v - @m.xdac.xbias.xmdr.msky130_fd_pr__nfet_01v8[vdsat]
echo "bias_amp_p_v = $&bias_amp_p_v"
echo "bias_amp_n_v = $&bias_amp_n_v"
echo "bias_servo_v = $&bias_servo_v"
echo "bias_drv_v = $&bias_drv_v"
echo "margin_amp_p_v = $&margin_amp_p_v"
echo "margin_amp_n_v = $&margin_amp_n_v"
echo "margin_servo_v = $&margin_servo_v"
echo "margin_drv_v = $&margin_drv_v"
.endc
.end
