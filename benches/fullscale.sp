Cenrad full-scale steps, 0 to 1023 and back, each held 100 us
.include environment.inc
.include ../spice/cenrad_taps.sp

* code clock as in the other transient benches; every data line rises 0.6 us in and
* falls 100 us later, so the codes change at 1.5 us and 101.5 us
vclk clk_source 0 pulse(0 {vdd} 500n 2n 2n 998n 2000n)
rclk clk_source clk 50
vd0 d0_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd0 d0_source d0 50
vd1 d1_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd1 d1_source d1 50
vd2 d2_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd2 d2_source d2 50
vd3 d3_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd3 d3_source d3 50
vd4 d4_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd4 d4_source d4 50
vd5 d5_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd5 d5_source d5 50
vd6 d6_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd6 d6_source d6 50
vd7 d7_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd7 d7_source d7 50
vd8 d8_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd8 d8_source d8 50
vd9 d9_source 0 pwl(0 0 600n 0 602n {vdd} 100600n {vdd} 100602n 0 201500n 0)
rd9 d9_source d9 50

.save v(outp) v(outn) v(xdac.vgp) v(xdac.vgn)

.control
set num_threads=1

* A 20 ns step limit let every latch lose its 1 at fast_hot, a numerical upset that
* 2 ns steps do not show; 5 ns as in the settle bench.
set wr_singlescale
set wr_vecnames
tran 5n 201.5u 0 5n
let vout = v(outp) - v(outn)
let vg = v(xdac.vgp) - v(xdac.vgn)
wrdata fullscale.txt vout vg

* settling to 0.5 LSB, from the final value of each hold
meas tran vout_high find vout at=101.49u
meas tran vout_low find vout at=201.49u
let error_up = abs(vout - vout_high)
let error_down = abs(vout - vout_low)
meas tran t_up_end when error_up=488u cross=last from=1.5u to=101.49u
meas tran t_down_end when error_down=488u cross=last from=101.5u to=201.49u
let t_up_us = (t_up_end - 1.5u) * 1e6
let t_down_us = (t_down_end - 101.5u) * 1e6

* error one and two periods after each step, read like a clocked sample
meas tran vout_up_1 find vout at=3.49u
meas tran vout_up_2 find vout at=5.49u
meas tran vout_down_1 find vout at=103.49u
meas tran vout_down_2 find vout at=105.49u
let up_1p_uv = (vout_up_1 - vout_high) * 1e6
let up_2p_uv = (vout_up_2 - vout_high) * 1e6
let down_1p_uv = (vout_down_1 - vout_low) * 1e6
let down_2p_uv = (vout_down_2 - vout_low) * 1e6
echo "up_1p_uv = $&up_1p_uv"
echo "up_2p_uv = $&up_2p_uv"
echo "down_1p_uv = $&down_1p_uv"
echo "down_2p_uv = $&down_2p_uv"

* what still moves in the last 40 us of each hold
meas tran vout_pp_high pp vout from=61.5u to=101.49u
meas tran vout_pp_low pp vout from=161.5u to=201.49u
meas tran vg_pp_high pp vg from=61.5u to=101.49u
meas tran vg_pp_low pp vg from=161.5u to=201.49u
let vout_pp_uv = max(vout_pp_high, vout_pp_low) * 1e6
let vg_pp_uv = max(vg_pp_high, vg_pp_low) * 1e6
echo "t_up_us = $&t_up_us"
echo "t_down_us = $&t_down_us"
echo "vout_pp_uv = $&vout_pp_uv"
echo "vg_pp_uv = $&vg_pp_uv"
.endc
.end
