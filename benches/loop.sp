Cenrad loop gains: amp N at code 0, amp P at code 1023, the servo and the tail replicas
.include environment.inc

* The amplifier loops are swept from 10 kHz up. Below about 1 kHz the servo holds vgn
* through the null port, so the loop broken at the amplifier input loses its gain there.
.include loop_taps.sp
.include static_code.inc

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amp N, no leg on vgn
alter vcode dc=0
alter @v.xdac.xtap_ampn.vinj[acmag]=1
ac dec 20 10k 1g
let vreturn = v(xdac.xtap_ampn.tap_probe)
let vsense = v(xdac.vgn_ampn)
wrdata loop_n_v.txt vreturn vsense
alter @v.xdac.xtap_ampn.vinj[acmag]=0
alter @i.xdac.xtap_ampn.iinj[acmag]=1
ac dec 20 10k 1g
let iprobe = i(v.xdac.xtap_ampn.vinj)
wrdata loop_n_i.txt iprobe
alter @i.xdac.xtap_ampn.iinj[acmag]=0

* amp P, every leg on vgn
alter vcode dc=1023
alter @v.xdac.xtap_ampp.vinj[acmag]=1
ac dec 20 10k 1g
let vreturn = v(xdac.xtap_ampp.tap_probe)
let vsense = v(xdac.vgp_ampp)
wrdata loop_p_v.txt vreturn vsense
alter @v.xdac.xtap_ampp.vinj[acmag]=0
alter @i.xdac.xtap_ampp.iinj[acmag]=1
ac dec 20 10k 1g
let iprobe = i(v.xdac.xtap_ampp.vinj)
wrdata loop_p_i.txt iprobe
alter @i.xdac.xtap_ampp.iinj[acmag]=0

* servo, broken at amp N's null input
alter vcode dc=512
alter @v.xdac.xnull.vinj[acmag]=1
ac dec 20 0.01 100meg
let vreturn = v(xdac.xnull.tap_probe)
let vsense = v(xdac.null_ampn)
wrdata loop_servo_v.txt vreturn vsense
alter @v.xdac.xnull.vinj[acmag]=0
alter @i.xdac.xnull.iinj[acmag]=1
ac dec 20 0.01 100meg
let iprobe = i(v.xdac.xnull.vinj)
wrdata loop_servo_i.txt iprobe
alter @i.xdac.xnull.iinj[acmag]=0

* tail replica of amp N, broken at its gate
alter @v.xdac.xrep_n.vinj[acmag]=1
ac dec 20 10 1g
let vreturn = v(xdac.xrep_n.tap_probe)
let vsense = v(xdac.tailgate_n)
wrdata loop_rep_n_v.txt vreturn vsense
alter @v.xdac.xrep_n.vinj[acmag]=0
alter @i.xdac.xrep_n.iinj[acmag]=1
ac dec 20 10 1g
let iprobe = i(v.xdac.xrep_n.vinj)
wrdata loop_rep_n_i.txt iprobe
alter @i.xdac.xrep_n.iinj[acmag]=0

* tail replica of amp P
alter @v.xdac.xrep_p.vinj[acmag]=1
ac dec 20 10 1g
let vreturn = v(xdac.xrep_p.tap_probe)
let vsense = v(xdac.tailgate_p)
wrdata loop_rep_p_v.txt vreturn vsense
alter @v.xdac.xrep_p.vinj[acmag]=0
alter @i.xdac.xrep_p.iinj[acmag]=1
ac dec 20 10 1g
let iprobe = i(v.xdac.xrep_p.vinj)
wrdata loop_rep_p_i.txt iprobe
.endc
.end
