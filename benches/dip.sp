Cenrad supply dip: power-up, lock, vdd down for 50 us (to 0 V unless dip_level says), back in 10 us, clock held at code 0
.include ../spice/cenrad_dac.sp
.include ../spice/cenrad_wires.sp
.include ../spice/cenrad_taps.sp

* Every bench input ramps up in 10 us like the startup bench, and falls with vdd at
* 3 ms, since on the chip they come from the same rail. dip_level is the fraction of
* its value that each keeps through the dip (0: down to 0 V).
.param dip_start=3m dip_level=0
vdd vdd 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start+10u} {dip_level*vdd} {dip_start+60u} {dip_level*vdd} {dip_start+70u} {vdd})
vref vref_source 0 pwl(0 0 10u 1.4 {dip_start} 1.4 {dip_start+10u} {dip_level*1.4} {dip_start+60u} {dip_level*1.4} {dip_start+70u} 1.4)
rref vref_source vref 10
vcm vcm_source 0 pwl(0 0 10u 0.9 {dip_start} 0.9 {dip_start+10u} {dip_level*0.9} {dip_start+60u} {dip_level*0.9} {dip_start+70u} 0.9)
rcm vcm_source vcm 1k
ibias vdd ibias pwl(0 0 10u 10u {dip_start} 10u {dip_start+10u} {dip_level*10u} {dip_start+60u} {dip_level*10u} {dip_start+70u} 10u)
rbias vdd ibias 10meg

xdac vdd 0 vref vcm ibias clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn cenrad_dac

* code 0, clock low
vclk clk 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0

rload_p outp 0 10k
cload_p outp 0 50p
rload_n outn 0 10k
cload_n outn 0 50p

* Gear, as in the startup bench
.option method=gear

.save v(xdac.vgp) v(xdac.vgn) v(xdac.null_ampn) v(xdac.xservo.hold) v(xdac.xservo.timer) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 11m uic
let vg = v(xdac.vgp) - v(xdac.vgn)
let timer = v(xdac.xservo.timer)
let null = v(xdac.null_ampn)

* timer and null at the end of the dip, vgp - vgn before it and at the end
meas tran timer_low find timer at=3.06m
meas tran null_low find null at=3.06m
meas tran null_after min null from=3.07m to=11m
meas tran vg_before find vg at=2.99m
meas tran vg_end find vg at=11m

* the last time vgp - vgn leaves the 0.1 mV band after the dip
let outside = abs(vg) - 0.1m
meas tran t_out when outside=0 cross=last from=3.07m to=11m
let t_lock_ms = (t_out - 3.07m) * 1e3
let vg_before_uv = vg_before * 1e6
let vg_end_uv = vg_end * 1e6
echo "timer_low_v = $&timer_low"
echo "null_low_v = $&null_low"
echo "null_after_min_v = $&null_after"
echo "vg_before_uv = $&vg_before_uv"
echo "vg_end_uv = $&vg_end_uv"
echo "t_lock_ms = $&t_lock_ms"
wrdata dip.txt vg timer null v(xdac.xservo.hold) v(vdd)
.endc
.end
