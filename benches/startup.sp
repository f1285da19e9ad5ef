Cenrad power-up from 0 V, then codes 0, 1023, 171 and 852 after 20 ms
.include ../spice/cenrad_dac.sp
.include ../spice/cenrad_wires.sp
.include ../spice/cenrad_taps.sp
.include startup_codes.inc

* bench inputs, ramped from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref_source 0 pwl(0 0 10u 1.4)
rref vref_source vref 10
vcm vcm_source 0 pwl(0 0 10u 0.9)
rcm vcm_source vcm 1k
ibias vdd ibias pwl(0 0 10u 10u)
rbias vdd ibias 10meg

xdac vdd 0 vref vcm ibias clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn cenrad_dac

* loads
rload_p outp 0 10k
cload_p outp 0 50p
rload_n outn 0 10k
cload_n outn 0 50p

* Gear, because trapezoidal steps of microseconds ring on the settled codes (0.25 mV
* from point to point at tt).
.option method=gear

.save v(outp) v(outn) v(xdac.vgp) v(xdac.vgn) v(xdac.null_ampn) v(xdac.xservo.hold)

* KLU solves the whole circuit's matrix about a fifth faster than ngspice's default
* SPARSE 1.3, with the same equations (2026-12-23, inl and func at tt).
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The clock rests through the wait, so ngspice keeps to the 10 us step limit there.
tran 10u $&tstop uic
let vout = v(outp) - v(outn)
let vg = v(xdac.vgp) - v(xdac.vgn)
wrdata startup.txt vout vg
wrdata startup_servo.txt v(xdac.null_ampn) v(xdac.xservo.hold)
.endc
.end
