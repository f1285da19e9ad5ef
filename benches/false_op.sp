Cenrad code 200 from the servo's false operating point, then a transient with the clock held
.include environment.inc
.include ../spice/cenrad_taps.sp
.include static_code.inc

* The false point of the first full sweep had the integrator near 0 V. Here the
* operating point is solved with null held at 0 V, and the transient starts from it
* with null let go. The power-on hold has long ended in that state (its timer rests
* at vdd), so the servo must recover alone.
.ic v(xdac.null_ampn)=0

.save v(xdac.vgp) v(xdac.vgn) v(xdac.null_ampn) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vcode dc=200
tran 10u 20m
let vg = v(xdac.vgp) - v(xdac.vgn)
let vout = v(outp) - v(outn)
meas tran vg_start find vg at=0
meas tran vout_start find vout at=0
meas tran vout_end find vout at=20m
meas tran vg_100us find vg at=100u
meas tran vg_1ms find vg at=1m
meas tran vg_5ms find vg at=5m
meas tran vg_10ms find vg at=10m
meas tran vg_20ms find vg at=20m
let vg_start_uv = vg_start * 1e6
let vout_shift_lsb = (vout_start - vout_end) * 1024
let vg_100us_uv = vg_100us * 1e6
let vg_1ms_uv = vg_1ms * 1e6
let vg_5ms_uv = vg_5ms * 1e6
let vg_10ms_uv = vg_10ms * 1e6
let vg_20ms_uv = vg_20ms * 1e6
echo "vg_start_uv = $&vg_start_uv"
echo "vout_shift_lsb = $&vout_shift_lsb"
echo "vg_100us_uv = $&vg_100us_uv"
echo "vg_1ms_uv = $&vg_1ms_uv"
echo "vg_5ms_uv = $&vg_5ms_uv"
echo "vg_10ms_uv = $&vg_10ms_uv"
echo "vg_20ms_uv = $&vg_20ms_uv"
wrdata false_op.txt vg vout v(xdac.null_ampn)
.endc
.end
